import os
import tempfile
import unittest

import numpy as np

from ammonite import solver

T = np.linspace(0, 300e-9, 30001)


def runs(shifts):
    """Reference of three ramps and a run shifted by shifts(t) per stage."""
    ref = [1e6 * T, -2e6 * T, 0.5e6 * T]
    run = [r + s(T) for r, s in zip(ref, shifts)]
    return (T, ref), (T, run)


def in_window(lo, hi, value):
    """A shift of value inside [lo, hi) of every cycle, else 0."""
    return lambda t: np.where(((t % 10e-9) >= lo) & ((t % 10e-9) < hi), value, 0.0)


class DifferenceTest(unittest.TestCase):
    def test_known_offsets(self):
        ref, run = runs([lambda t: 0 * t + 1e-3, lambda t: 0 * t - 2e-3, lambda t: 0 * t])
        result = solver.differences(ref, run, 100e-9, 258e-9)
        self.assertAlmostEqual(result[0][0], 1e-3, places=9)
        self.assertAlmostEqual(result[1][0], 2e-3, places=9)
        self.assertAlmostEqual(result[2][0], 0.0, places=9)
        self.assertEqual([flips for _, flips in result], [0, 0, 0])

    def test_stage_two_read_mid_cycle(self):
        # a shift only around 5.2 ns reaches stage 2 alone; one around 0.2 ns stages 1 and 3
        ref, run = runs([in_window(5.1e-9, 5.4e-9, 4e-3)] * 3)
        worst = [w for w, _ in solver.differences(ref, run, 100e-9, 258e-9)]
        self.assertAlmostEqual(worst[1], 4e-3, places=9)
        self.assertAlmostEqual(worst[0], 0.0, places=9)
        self.assertAlmostEqual(worst[2], 0.0, places=9)
        ref, run = runs([in_window(0.1e-9, 0.4e-9, 4e-3)] * 3)
        worst = [w for w, _ in solver.differences(ref, run, 100e-9, 258e-9)]
        self.assertAlmostEqual(worst[0], 4e-3, places=9)
        self.assertAlmostEqual(worst[1], 0.0, places=9)

    def test_worst_in_both_orders(self):
        early = lambda t: np.where(t < 150e-9, 3e-3, 1e-3)
        late = lambda t: np.where(t < 150e-9, 1e-3, 3e-3)
        for shift in (early, late):
            ref, run = runs([shift, shift, shift])
            self.assertAlmostEqual(solver.differences(ref, run, 100e-9, 258e-9)[0][0], 3e-3, places=9)

    def test_flip_counted_not_worst(self):
        flip = lambda t: np.where((t > 140e-9) & (t < 141e-9), 0.3, 2e-3)
        ref, run = runs([flip, flip, flip])
        worst, flips = solver.differences(ref, run, 100e-9, 258e-9)[0]
        self.assertEqual(flips, 1)
        self.assertAlmostEqual(worst, 2e-3, places=9)

    def test_window_outside_runs(self):
        ref, run = runs([lambda t: 0 * t] * 3)
        with self.assertRaises(ValueError):
            solver.differences(ref, run, 100e-9, 400e-9)


class FileTest(unittest.TestCase):
    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                solver.held_residues(os.path.join(folder, "held.txt"))
            with self.assertRaises(FileNotFoundError):
                solver.usage(os.path.join(folder, "run.log"))

    def test_garbled_residues(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held.txt")
            with open(path, "w") as f:
                f.write("0 1 0 2 0 3\n1e-9 1 1e-9 x 1e-9 3\n")
            with self.assertRaises(ValueError):
                solver.held_residues(path)
            with open(path, "w") as f:
                f.write("0 1 0 2\n1e-9 1 1e-9 2\n")
            with self.assertRaises(ValueError):
                solver.held_residues(path)

    def test_usage_read_and_missing_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as f:
                f.write("Total analysis time (seconds) = 356.351\nMatrix factor time = 18.2995\n"
                        "Transient timepoints = 7866\nTransient iterations = 28354\n")
            self.assertEqual(solver.usage(path), {"cpu_s": 356.351, "factor_s": 18.2995,
                                                  "timepoints": 7866, "iterations": 28354})
            with open(path, "w") as f:
                f.write("Total analysis time (seconds) = 356.351\nTransient timepoints = 7866\n")
            with self.assertRaises(ValueError):
                solver.usage(path)


if __name__ == "__main__":
    unittest.main()

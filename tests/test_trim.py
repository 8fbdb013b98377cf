# ==============================================================================
# test_trim.py    trim-code search and held common mode
# ==============================================================================

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from ammonite import trim


def fake_simulation(slopes):
    """Common mode of each stage as a straight line in its own code, offset by the codes before it."""
    def simulate(folder, stage, codes, cycles=3):
        return 0.75 + slopes[stage - 1] * codes[stage - 1] - 0.004 * sum(codes[:stage - 1])
    return simulate


class SearchTest(unittest.TestCase):
    def test_falling_common_mode(self):
        with mock.patch.object(trim, "simulate", fake_simulation([-0.02] * 4)):
            codes, tried = trim.search(Path(tempfile.mkdtemp()))
        for stage, code in enumerate(codes, start=1):
            best = min(range(16), key=lambda c: abs(tried[stage].get(c, 9) - 0.6))
            self.assertEqual(code, best)
            self.assertLess(abs(tried[stage][code] - 0.6), 0.011)

    def test_rising_common_mode(self):
        with mock.patch.object(trim, "simulate", fake_simulation([0.015] * 4)):
            codes, tried = trim.search(Path(tempfile.mkdtemp()))
        self.assertEqual(codes[0], 0)
        with mock.patch.object(trim, "simulate", lambda folder, stage, codes, cycles=3: 0.5 + 0.015 * codes[stage - 1]):
            codes, _ = trim.search(Path(tempfile.mkdtemp()))
        self.assertEqual(codes, [7, 7, 7, 7])

    def test_ties_order_bits(self):
        lines = trim.ties([5, 0, 15, 8]).split("\n")
        self.assertIn("vtrim1_0 TRIM1_0 VDDA 0", lines)
        self.assertIn("vtrim1_1 TRIM1_1 0 0", lines)
        self.assertIn("vtrim1_2 TRIM1_2 VDDA 0", lines)
        self.assertIn("vtrim4_3 TRIM4_3 VDDA 0", lines)
        self.assertIn("vtrim4_0 TRIM4_0 0 0", lines)


class HeldCommonTest(unittest.TestCase):
    def write(self, folder, p2e_falls):
        lines = ["$timescale 1 fs $end", "$var wire 1 ! p1_edge $end", "$var wire 1 \" p2_edge $end",
                 "$enddefinitions $end", "$dumpvars", "0!", "0\"", "$end"]
        for time in p2e_falls:
            lines += [f"#{round((time - 4.6e-9) * 1e15)}", "1\"", f"#{round(time * 1e15)}", "0\""]
        (folder / "phases.vcd").write_text("\n".join(lines) + "\n")

    def test_reads_before_each_edge(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [9.8e-9, 19.8e-9, 29.8e-9])
        times = np.linspace(0, 40e-9, 4001)
        # held at 0.61 V until just after each P2E fall, then precharged to VDDA
        levels = np.where(((times - 0.2e-9) % 10e-9) < 9.65e-9, 0.61, 1.2)
        np.savetxt(folder / "common.txt", np.column_stack([times, levels]))
        self.assertAlmostEqual(trim.held_common(folder, 1, 3), 0.61, places=6)

    def test_even_stage_reads_p1e(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [9.8e-9, 19.8e-9, 29.8e-9])
        np.savetxt(folder / "common.txt", np.column_stack([[0, 4e-8], [0.6, 0.6]]))
        with self.assertRaises(ValueError):
            trim.held_common(folder, 2, 3)

    def test_missing_file(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [9.8e-9, 19.8e-9, 29.8e-9])
        with self.assertRaises(OSError):
            trim.held_common(folder, 1, 3)

    def test_too_few_edges(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [9.8e-9])
        np.savetxt(folder / "common.txt", np.column_stack([[0, 1e-8], [0.6, 0.6]]))
        with self.assertRaises(ValueError):
            trim.held_common(folder, 1, 3)


if __name__ == "__main__":
    unittest.main()

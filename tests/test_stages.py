# ==============================================================================
# test_stages.py    stage chain figures from a synthetic record
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from ammonite import residue, stages

VDD = 1.2
STEP = 10e-12


def square(times, rise, fall):
    """Logic level, high from rise to fall in every 10 ns cycle."""
    phase = np.mod(times, 10e-9)
    return np.where((phase >= rise) & (phase < fall), VDD, 0.0)


def record(common=(0.60, 0.62, 0.58, 0.61), gains=(1.95, 2.0, 1.9, 2.05), freeze=1.0e-9, low=0.45):
    """A chain whose stage n holds gains[n] x - d 0.4 V at the common mode common[n]."""
    times = np.arange(0, 200e-9, STEP)
    waves = {"p1e": square(times, 0.3e-9, 4.8e-9), "p2e": square(times, 5.3e-9, 9.8e-9),
             "amp1": square(times, 6.6e-9, 9.95e-9), "amp2": square(times, 1.6e-9, 4.95e-9)}
    values = np.array([-0.35, -0.25, -0.15, -0.07, -0.02, 0.03, 0.08, 0.18, 0.28, 0.37])
    cycle = np.clip(((times - 80e-9) // 10e-9).astype(int), 0, values.size - 1)
    waves["input"] = values[cycle]

    previous = waves["input"]
    for stage in range(1, 5):
        odd = stage % 2
        sample = 4.8e-9 if odd else 9.8e-9
        release = 6.6e-9 if odd else 1.6e-9
        # input held at each sampling edge, then amplified from the release
        instants = np.floor((times - sample) / 10e-9) * 10e-9 + sample
        held_input = np.interp(instants, times, previous)
        decision = np.where(held_input > 0.1, 1, np.where(held_input < -0.1, -1, 0))
        target = gains[stage - 1] * held_input - decision * 0.4
        since = np.mod(times - release, 10e-9)
        settled = np.clip(since / freeze, 0, 1)
        difference = target * settled
        waves[f"out{stage}p"] = common[stage - 1] + difference / 2
        waves[f"out{stage}n"] = common[stage - 1] - difference / 2
        waves[f"x{stage}"] = low + 0.5 * (1 - settled)
        waves[f"y{stage}"] = low + 0.02 + 0.5 * (1 - settled)
        waves[f"up{stage}"] = np.where(decision > 0, VDD, 0.0)
        waves[f"down{stage}"] = np.where(decision < 0, VDD, 0.0)
        previous = waves[f"out{stage}p"] - waves[f"out{stage}n"]
    return times, waves


def write(folder, times, waves, names=None):
    names = names or stages.signals()
    path = Path(folder) / "stages.txt"
    rows = np.column_stack([times, *[waves[name] for name in names]])
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows))
    return path


class FitTest(unittest.TestCase):
    def test_known_gains(self):
        inputs = np.array([-0.3, -0.2, -0.05, 0.04, 0.2, 0.3])
        decisions = np.array([-1, -1, 0, 0, 1, 1])
        held = 1.9 * inputs - 0.95 * decisions * 0.4 + 0.002
        gain, dac_gain, offset = residue.fit_decided(inputs, decisions, held)
        self.assertAlmostEqual(gain, 1.9)
        self.assertAlmostEqual(dac_gain, 0.95)
        self.assertAlmostEqual(offset, 0.002)

    def test_one_decision_cannot_fit(self):
        with self.assertRaises(ValueError):
            residue.fit_decided([0.01, 0.02, 0.03], [0, 0, 0], [0.02, 0.04, 0.06])

    def test_bad_decision(self):
        with self.assertRaises(ValueError):
            residue.fit_decided([-0.2, 0.0, 0.2], [-1, 0, 2], [0.0, 0.0, 0.0])


class StagesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_figures_of_a_known_chain(self):
        write(self.folder.name, *record())
        found = stages.figures(self.folder.name, 82e-9)
        for stage, common, gain in zip(range(1, 5), (0.60, 0.62, 0.58, 0.61), (1.95, 2.0, 1.9, 2.05)):
            self.assertAlmostEqual(found[stage]["cm_v"], common, places=6)
            self.assertAlmostEqual(found[stage]["gain"], gain, places=3)
            self.assertAlmostEqual(found[stage]["dac_gain"], 1.0, places=3)
            self.assertAlmostEqual(found[stage]["freeze_ns"], 1.0, delta=0.02)
            self.assertAlmostEqual(found[stage]["xy_min_v"], 0.45, places=6)
        self.assertLess(found[4]["output_min_v"], 0.61)

    def test_swapped_outputs_flip_the_gain(self):
        times, waves = record()
        waves["out2p"], waves["out2n"] = waves["out2n"], waves["out2p"]
        write(self.folder.name, times, waves)
        self.assertLess(stages.figures(self.folder.name, 82e-9)[2]["gain"], 0)

    def test_transfer_in_both_directions(self):
        nominal = {1: {"cm_v": 0.60}, 2: {"cm_v": 0.62}}
        higher = {1: {"cm_v": 0.65}, 2: {"cm_v": 0.63}}
        lower = {1: {"cm_v": 0.55}, 2: {"cm_v": 0.64}}
        self.assertAlmostEqual(stages.transfer(nominal, higher), 0.2)
        self.assertAlmostEqual(stages.transfer(nominal, lower), -0.4)
        self.assertAlmostEqual(stages.transfer(higher, nominal), 0.2)

    def test_transfer_needs_a_move(self):
        with self.assertRaises(ValueError):
            stages.transfer({1: {"cm_v": 0.600}, 2: {"cm_v": 0.62}}, {1: {"cm_v": 0.605}, 2: {"cm_v": 0.7}})

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            stages.figures(self.folder.name, 82e-9)

    def test_missing_column(self):
        times, waves = record()
        write(self.folder.name, times, waves, [name for name in stages.signals() if name != "x3"])
        with self.assertRaises(ValueError):
            stages.figures(self.folder.name, 82e-9)

    def test_garbled_row(self):
        path = write(self.folder.name, *record())
        path.write_text(path.read_text() + "\n1e-7 nan? 0.5\n")
        with self.assertRaises(ValueError):
            stages.figures(self.folder.name, 82e-9)

    def test_short_run(self):
        times, waves = record()
        keep = times < 120e-9
        write(self.folder.name, times[keep], {name: values[keep] for name, values in waves.items()})
        with self.assertRaises(ValueError):
            stages.figures(self.folder.name, 82e-9)


if __name__ == "__main__":
    unittest.main()

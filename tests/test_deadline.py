# ==============================================================================
# test_deadline.py    time constant and window of the deadline latch
# ==============================================================================

import io
import math
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

from ammonite import deadline

# ------------------------------------------------------------------------------
# Synthetic comparator
# ------------------------------------------------------------------------------

SUPPLY = 1.08
STEP = 1e-12
PERIOD = 10e-9
OFFSETS = [1e-2, -1e-2, 3e-3, -3e-3, 1e-3, -1e-3, 3e-4, -3e-4, 1e-4, -1e-4,
           3e-5, -3e-5, 1e-5, -1e-5, 3e-6, -3e-6, 1e-6, -1e-6]
KNEE = 1e-4
PRE_TAU = 100e-12


def settle_time(distance, tau, intercept):
    """Settling after the deadline, tau per e-fold inside the knee; outside it the decision beats the deadline."""
    if distance <= KNEE:
        return intercept - tau * math.log(distance)
    return -50e-12 - PRE_TAU * math.log(distance / KNEE)


def line_waves(time, tau, threshold, up_intercept, down_intercept, phase, stuck=None):
    """Input, sampling edge, deadline and outputs of one comparator, one offset a cycle."""
    count = len(OFFSETS) + 1
    offsets = [OFFSETS[0]] + OFFSETS
    sample = np.full_like(time, SUPPLY)
    line_deadline = np.zeros_like(time)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    value = np.zeros_like(time)
    ramp = 40e-12
    for cycle in range(count):
        base = phase + cycle * PERIOD
        edge = base + 5e-9
        rise = edge + 0.8e-9
        fall = base + 9e-9
        inside = (time >= base) & (time < base + PERIOD)
        value[inside] = threshold + offsets[cycle]
        sample[(time >= edge) & (time < base + PERIOD - 1e-9)] = 0.0
        edge_ramp = np.clip((time - rise) / ramp + 0.5, 0, 1)
        line_deadline[(time >= rise - ramp) & (time < fall)] = SUPPLY * edge_ramp[(time >= rise - ramp) & (time < fall)]
        distance = abs(offsets[cycle])
        intercept = up_intercept if offsets[cycle] > 0 else down_intercept
        settled = rise + settle_time(distance, tau, intercept)
        start = settled - ramp * (1 - deadline.RAIL_V / SUPPLY)
        level = SUPPLY * np.clip((time - start) / ramp, 0, 1)
        if stuck is not None and cycle == stuck:
            level = np.where(time > rise, 0.5, 0.0)
        window = (time >= edge) & (time < fall + 0.2e-9)
        winner = up if offsets[cycle] > 0 else down
        winner[window] = level[window]
    return value, sample, line_deadline, up, down


def synthetic(odd=(30e-12, 2e-7, -60e-12, -50e-12), even=(40e-12, -3e-7, -40e-12, -55e-12), stuck=None):
    count = len(OFFSETS) + 1
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    nodes = {"time": time, "supply": np.full_like(time, SUPPLY)}
    for line, settings, phase in (("odd", odd, 0.0), ("even", even, 2e-9)):
        waves = line_waves(time, *settings, phase, stuck=stuck if line == "even" else None)
        for name, wave in zip(deadline.VECTORS, waves):
            nodes[f"{line}_{name}"] = wave
    return nodes


def expected_window(tau, up_intercept, down_intercept, after=deadline.AFTER_S):
    return math.exp((up_intercept - after) / tau) + math.exp((down_intercept - after) / tau)


def raw_bytes(nodes):
    names = list(nodes)
    lines = ["Title: * synthetic", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(nodes['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    return header + np.column_stack([nodes[name] for name in names]).astype("<f8").tobytes()


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class DecisionTest(unittest.TestCase):
    def test_settling_instants_follow_the_law(self):
        nodes = synthetic()
        found = deadline.decisions(nodes, "odd", 8e-9)
        self.assertEqual(len(found), len(OFFSETS))
        for item, offset in zip(found, OFFSETS):
            intercept = -60e-12 if offset > 0 else -50e-12
            self.assertEqual(item.up, offset > 0)
            self.assertAlmostEqual(item.input, 2e-7 + offset, places=12)
            self.assertAlmostEqual(item.time, settle_time(abs(offset), 30e-12, intercept), delta=1.5e-12)

    def test_a_stuck_output_is_unsettled(self):
        found = deadline.decisions(synthetic(stuck=5), "even", 8e-9)
        self.assertFalse(found[4].settled)
        self.assertTrue(math.isnan(found[4].time))
        self.assertEqual(sum(not item.settled for item in found), 1)

    def test_a_glitch_on_the_losing_output_is_its_peak(self):
        nodes = synthetic()
        glitch = (nodes["time"] > 36.0e-9) & (nodes["time"] < 36.05e-9)
        nodes["odd_down_out"][glitch] = 0.45
        found = deadline.decisions(nodes, "odd", 8e-9)
        self.assertAlmostEqual(found[2].loser_peak, 0.45)
        self.assertEqual(max(item.loser_peak for item in found[3:]), 0.0)

    def test_a_missing_vector_fails(self):
        nodes = synthetic()
        del nodes["even_deadline"]
        with self.assertRaisesRegex(ValueError, "even_deadline"):
            deadline.decisions(nodes, "even", 8e-9)

    def test_a_missing_deadline_edge_fails(self):
        nodes = synthetic()
        nodes["odd_deadline"][(nodes["time"] > 40e-9) & (nodes["time"] < 50e-9)] = 0.0
        with self.assertRaisesRegex(ValueError, "deadline rises"):
            deadline.decisions(nodes, "odd", 8e-9)


class FitTest(unittest.TestCase):
    def check(self, tau, threshold, up_intercept, down_intercept, line):
        settings = (tau, threshold, up_intercept, down_intercept)
        nodes = synthetic(**{line: settings})
        result = deadline.fit(deadline.decisions(nodes, line, 8e-9))
        self.assertAlmostEqual(result.tau, tau, delta=0.5e-12)
        self.assertAlmostEqual(result.threshold, threshold, delta=2e-8)
        self.assertAlmostEqual(result.intercepts["up"], up_intercept, delta=3e-12)
        self.assertAlmostEqual(result.intercepts["down"], down_intercept, delta=3e-12)
        self.assertAlmostEqual(result.window / expected_window(tau, up_intercept, down_intercept), 1, delta=0.1)
        return result

    def test_known_time_constants(self):
        self.check(30e-12, 2e-7, -60e-12, -50e-12, "odd")
        self.check(60e-12, -3e-7, -40e-12, -55e-12, "even")

    def test_intercepts_in_both_orders(self):
        first = self.check(35e-12, 1e-7, -20e-12, -80e-12, "odd")
        second = self.check(35e-12, 1e-7, -80e-12, -20e-12, "odd")
        self.assertAlmostEqual(first.window, second.window, delta=first.window * 0.05)

    def test_only_inputs_from_3_to_100_uv_are_fitted(self):
        result = self.check(30e-12, 0.0, -60e-12, -60e-12, "odd")
        self.assertEqual(result.points, 8)

    def test_a_fast_latch_is_fitted_across_the_deadline(self):
        result = self.check(30e-12, 0.0, -300e-12, -320e-12, "odd")
        self.assertEqual(result.points, 8)
        self.assertEqual(result.after, 5)

    def test_swapped_outputs_fail(self):
        nodes = synthetic()
        nodes["odd_up_out"], nodes["odd_down_out"] = nodes["odd_down_out"], nodes["odd_up_out"]
        found = deadline.decisions(nodes, "odd", 8e-9)
        with self.assertRaisesRegex(ValueError, "interleave"):
            deadline.fit(found)

    def test_interleaving_below_the_resolution_is_read_as_the_threshold(self):
        found = deadline.decisions(synthetic(), "odd", 8e-9)
        flipped = next(item for item in found if abs(item.input - 3.2e-6) < 1e-9)
        flipped.up = False
        self.assertAlmostEqual(deadline.fit(found).threshold, 2.2e-6, delta=1e-9)
        flipped.input += 5e-6
        with self.assertRaisesRegex(ValueError, "interleave"):
            deadline.fit(found)

    def test_one_sided_sweep_fails(self):
        found = [item for item in deadline.decisions(synthetic(), "odd", 8e-9) if item.up]
        with self.assertRaisesRegex(ValueError, "same way"):
            deadline.fit(found)

    def test_too_few_points_fail(self):
        found = deadline.decisions(synthetic(), "odd", 8e-9)
        kept = [item for item in found if abs(item.input - 2e-7) > 2e-5]
        with self.assertRaisesRegex(ValueError, "three needed"):
            deadline.fit(kept)


class MainTest(unittest.TestCase):
    def run_main(self, nodes):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "deadline.raw").write_bytes(raw_bytes(nodes))
            output = io.StringIO()
            with redirect_stdout(output):
                deadline.main([folder, "--from", "8n"])
        return dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)

    def test_worst_line_in_both_orders(self):
        slow_odd = self.run_main(synthetic(odd=(45e-12, 0.0, -60e-12, -60e-12), even=(30e-12, 0.0, -60e-12, -60e-12)))
        slow_even = self.run_main(synthetic(odd=(30e-12, 0.0, -60e-12, -60e-12), even=(45e-12, 0.0, -60e-12, -60e-12)))
        for figures in (slow_odd, slow_even):
            self.assertAlmostEqual(float(figures["tau_ps"]), 45.0, delta=0.5)
            window = expected_window(45e-12, -60e-12, -60e-12) * 1e6
            self.assertAlmostEqual(float(figures["window_uv"]) / window, 1, delta=0.1)
        self.assertEqual(slow_odd["odd_unsettled"], "0")
        self.assertEqual(slow_odd["even_loser_peak_v"], "0.000")
        self.assertEqual(slow_even["even_decided_before_deadline"], "8")

    def test_missing_rawfile_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                deadline.main([folder])

    def test_truncated_rawfile_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "deadline.raw").write_bytes(raw_bytes(synthetic())[:-100])
            with self.assertRaisesRegex(ValueError, "data bytes"):
                deadline.main([folder])


if __name__ == "__main__":
    unittest.main()

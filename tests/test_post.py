# ==============================================================================
# test_post.py    whole-bench figures from synthetic run folders
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from ammonite import codes, post

PERIOD = 10e-9
OFFSET = 5.3e-9


def folder_with(code_of_sample, samples, first=8, extra_cycles=5, valid_from=0, vin=None, enable_from=0):
    """A run folder whose logic returns code_of_sample(k) three cycles after sample k."""
    folder = Path(tempfile.mkdtemp())
    cycles = first + samples + extra_cycles
    names = ["dclk", "dsample", "valid", *codes.BITS, "denable"]
    events = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        events += [(start, "dclk", 1), (start + PERIOD / 2, "dclk", 0)]
        events += [(start + 0.2e-9, "dsample", 1), (start + OFFSET, "dsample", 0)]
        sample = cycle - codes.LATENCY - first
        value = code_of_sample(sample) if 0 <= sample < samples else 0
        flag = 1 if 0 <= sample and cycle - codes.LATENCY >= valid_from else 0
        for bit, name in enumerate(codes.BITS):
            events.append((start + 1e-9, name, value >> (5 - bit) & 1))
        events.append((start + 1e-9, "valid", flag))
        events.append((start + 0.5e-9, "denable", 1 if cycle >= enable_from else 0))
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {chr(33 + index)} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + index)}" for index in range(len(names))] + ["$end"]
    for time, name, level in sorted(events):
        lines += [f"#{round(time * 1e15)}", f"{level}{chr(33 + names.index(name))}"]
    (folder / "codes.vcd").write_text("\n".join(lines) + "\n")
    times = np.linspace(0, cycles * PERIOD, 4 * cycles + 1)
    values = vin(times) if vin else np.zeros_like(times)
    np.savetxt(folder / "input.txt", np.column_stack([times, values]))
    return folder


def ramp_input(first, samples):
    start, stop = first * PERIOD + OFFSET, (first + samples - 1) * PERIOD + OFFSET
    return lambda times: np.clip(-0.4 + 0.8 * (times - start + 5e-9) / (stop - start + 10e-9), -0.4, 0.4)


class RampPostTest(unittest.TestCase):
    samples, first = 128, 8

    def ideal(self):
        line = ramp_input(self.first, self.samples)
        return [int(codes.ideal_code(line(np.array([(self.first + k) * PERIOD + OFFSET])))[0]) for k in range(self.samples)]

    def test_ideal_converter(self):
        ideal = self.ideal()
        folder = folder_with(lambda k: ideal[k], self.samples, vin=ramp_input(self.first, self.samples))
        figures = post.ramp(folder, 82e-9, self.samples)
        self.assertEqual(figures["max_error_lsb"], 0)
        self.assertEqual(figures["reversals"], 0)

    def test_one_cycle_late_is_caught(self):
        ideal = self.ideal()
        folder = folder_with(lambda k: ideal[max(k - 1, 0)], self.samples, vin=ramp_input(self.first, self.samples))
        self.assertEqual(post.ramp(folder, 82e-9, self.samples)["max_error_lsb"], 1)
        folder = folder_with(lambda k: ideal[max(k - 4, 0)], self.samples, vin=ramp_input(self.first, self.samples))
        self.assertGreaterEqual(post.ramp(folder, 82e-9, self.samples)["max_error_lsb"], 2)

    def test_invalid_sample_fails(self):
        ideal = self.ideal()
        folder = folder_with(lambda k: ideal[k], self.samples, valid_from=20, vin=ramp_input(self.first, self.samples))
        with self.assertRaises(ValueError):
            post.ramp(folder, 82e-9, self.samples)

    def test_missing_input_fails(self):
        ideal = self.ideal()
        folder = folder_with(lambda k: ideal[k], self.samples, vin=ramp_input(self.first, self.samples))
        (folder / "input.txt").unlink()
        with self.assertRaises(FileNotFoundError):
            post.ramp(folder, 82e-9, self.samples)

    def test_garbled_input_fails(self):
        ideal = self.ideal()
        folder = folder_with(lambda k: ideal[k], self.samples, vin=ramp_input(self.first, self.samples))
        (folder / "input.txt").write_text("0 0.1\n1e-9 zero\n")
        with self.assertRaises(ValueError):
            post.ramp(folder, 82e-9, self.samples)


class SupplyPostTest(unittest.TestCase):
    def test_span_of_held_codes(self):
        folder = folder_with(lambda k: 55 + (k % 3 == 0), 28, vin=lambda times: np.full_like(times, 0.29375))
        figures = post.supply(folder, 82e-9, 28)
        self.assertEqual(figures["code_span_lsb"], 1)
        self.assertEqual(figures["max_error_lsb"], 1)

    def test_too_few_samples(self):
        folder = folder_with(lambda k: 55, 10, extra_cycles=0, vin=lambda times: np.full_like(times, 0.29375))
        with self.assertRaises(ValueError):
            post.supply(folder, 82e-9, 28)


if __name__ == "__main__":
    unittest.main()


def vcmi_file(folder, step_at, high=0.7, low=0.6, wobble=0.0):
    """Reset level that falls from high to low at step_at and then alternates by wobble each cycle."""
    times = np.arange(0, 60, 0.05) * PERIOD
    values = np.where(times < step_at, high, low) + wobble * np.where(np.floor(times / PERIOD) % 2, 0.5, -0.5)
    np.savetxt(folder / "vcmi.txt", np.column_stack([times, values]))


class WakeupPostTest(unittest.TestCase):
    mid = int(codes.ideal_code(np.array([0.0]))[0])

    def folder(self, code=None, **keywords):
        value = self.mid if code is None else code
        return folder_with(lambda k: value, 40, extra_cycles=0, enable_from=2, **keywords)

    def test_known_counts(self):
        # EN is first high at the edge of cycle 3; the first valid code leaves at cycle 11
        folder = self.folder()
        vcmi_file(folder, step_at=62e-9)
        figures, notes = post.wakeup(folder)
        self.assertEqual(figures["cycles"], 8)
        self.assertEqual(figures["error_lsb"], 0)
        # reads at 35.3, 45.3 and 55.3 ns are still high, the fourth is settled
        self.assertEqual(figures["bias_cycles"], 4)
        self.assertAlmostEqual(figures["vcmi_mv"], 600.0, places=6)
        self.assertEqual(notes, [])

    def test_later_step_counts_more(self):
        folder = self.folder()
        vcmi_file(folder, step_at=92e-9)
        self.assertEqual(post.wakeup(folder)[0]["bias_cycles"], 7)

    def test_late_valid_flag_counts(self):
        folder = self.folder(valid_from=14)
        vcmi_file(folder, step_at=62e-9)
        self.assertEqual(post.wakeup(folder)[0]["cycles"], 14)

    def test_code_error_both_signs(self):
        for code, error in ((self.mid + 2, 2), (self.mid - 3, 3)):
            folder = self.folder(code=code)
            vcmi_file(folder, step_at=62e-9)
            self.assertEqual(post.wakeup(folder)[0]["error_lsb"], error)

    def test_unsettled_level_has_no_figure(self):
        folder = self.folder()
        vcmi_file(folder, step_at=62e-9, wobble=0.005)
        figures, notes = post.wakeup(folder)
        self.assertNotIn("bias_cycles", figures)
        self.assertEqual(figures["cycles"], 8)
        self.assertEqual(len(notes), 1)

    def test_missing_level_fails(self):
        folder = self.folder()
        with self.assertRaises(FileNotFoundError):
            post.wakeup(folder)

    def test_garbled_level_fails(self):
        folder = self.folder()
        (folder / "vcmi.txt").write_text("0 0.6\n1e-9 high\n")
        with self.assertRaises(ValueError):
            post.wakeup(folder)

    def test_never_enabled_fails(self):
        folder = folder_with(lambda k: self.mid, 40, enable_from=100)
        vcmi_file(folder, step_at=62e-9)
        with self.assertRaises(ValueError):
            post.wakeup(folder)

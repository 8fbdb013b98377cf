# ==============================================================================
# test_post.py    whole-bench figures from synthetic run folders
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from ammonite import codes, post, residue

PERIOD = 10e-9
OFFSET = 5.3e-9


def write_vcd(path, names, events):
    """A VCD file of one-bit signals from (time, name, level) events, every signal 0 at the start."""
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {chr(33 + index)} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + index)}" for index in range(len(names))] + ["$end"]
    for time, name, level in sorted(events):
        lines += [f"#{round(time * 1e15)}", f"{level}{chr(33 + names.index(name))}"]
    path.write_text("\n".join(lines) + "\n")


def folder_with(code_of_sample, samples, first=8, extra_cycles=5, valid_from=0, vin=None, enable_from=0,
                enabled=None, valid_of=None):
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
        if valid_of is not None:
            flag = int(valid_of(cycle))
        for bit, name in enumerate(codes.BITS):
            events.append((start + 1e-9, name, value >> (5 - bit) & 1))
        events.append((start + 1e-9, "valid", flag))
        on = enabled(cycle) if enabled is not None else cycle >= enable_from
        events.append((start + 0.5e-9, "denable", 1 if on else 0))
    write_vcd(folder / "codes.vcd", names, events)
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


def stage_gain_folder(input_gain=1.96, dac_gain=0.99, beta=0.4, loop=50.0, second_gain=2.0, drift=0.0, late_input=None,
                      inputs=(-0.35, -0.15, -0.05, 0.05, 0.15, 0.35, 0.3)):
    """A run folder of the stage_gain bench: one input a cycle from cycle 8, a residue that settles with
    a 0.2 ns time constant after release and freezes 1 ns later, and stage 2 behind it."""
    folder = Path(tempfile.mkdtemp())
    first, cycles = 8, 8 + len(inputs) + 2
    names = ["dclk", "dsample", "dflip", "drelease", "dhold"]
    events = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        events += [(start, "dclk", 1), (start + PERIOD / 2, "dclk", 0)]
        events += [(start + 0.2e-9, "dsample", 1), (start + 4.8e-9, "dsample", 0)]
        events += [(start + 5.05e-9, "dflip", 1), (start + 9.9e-9, "dflip", 0)]
        events += [(start + 6.1e-9, "drelease", 1), (start + 9.9e-9, "drelease", 0)]
        events += [(start + 5.1e-9, "dhold", 1), (start + 9.8e-9, "dhold", 0)]
    write_vcd(folder / "phases.vcd", names, events)

    times = np.arange(0, cycles * PERIOD, 5e-12)
    vin, res, top, second = (np.zeros_like(times) for _ in range(4))
    for index, x in enumerate(inputs):
        cycle = first + index
        start = cycle * PERIOD
        applied = late_input if (late_input is not None and index == 0) else x
        vin[(times >= start) & (times < start + PERIOD)] = applied
        final = input_gain * x - dac_gain * residue.decision(x) * 0.4
        after = times - (start + 6.1e-9)
        window = (times >= start + 5.05e-9) & (times < start + PERIOD + 5.05e-9)
        settled = final * (1 - np.exp(-np.clip(after, 0, 1e-9) / 0.2e-9)) + drift * np.clip(after - 1e-9, 0, None) / 1e-9
        res[window] = settled[window]
        frozen = final * (1 - np.exp(-5.0))
        top[window] = np.where(after[window] < 0, -2 * beta * x, -frozen / loop)
        stage_two = second_gain * frozen - residue.decision(frozen) * 0.4
        second[(times >= start + 9.8e-9) & (times < start + PERIOD + 9.8e-9)] = stage_two
    for name, values in (("input", vin), ("residue", res), ("top", top), ("residue2", second),
                         ("common", np.full_like(times, 0.6)), ("common2", np.full_like(times, 0.61))):
        np.savetxt(folder / f"{name}.txt", np.column_stack([times, values]))
    return folder


class StageGainPostTest(unittest.TestCase):
    def figures(self, **keywords):
        return post.stage_gain(stage_gain_folder(**keywords), 82e-9, [-0.35, -0.15, -0.05, 0.05, 0.15, 0.35, 0.3])

    def test_known_figures(self):
        figures = self.figures()
        frozen = 1 - np.exp(-5.0)
        self.assertAlmostEqual(figures["input_gain"], 1.96 * frozen, places=4)
        self.assertAlmostEqual(figures["dac_gain"], 0.99 * frozen, places=4)
        self.assertAlmostEqual(figures["beta_a"], 20.0, places=2)
        self.assertAlmostEqual(figures["stage2_gain"], 2.0, places=4)
        self.assertAlmostEqual(figures["stage2_cm_v"], 0.61, places=6)
        self.assertAlmostEqual(figures["residue_cm_v"], 0.6, places=6)
        self.assertAlmostEqual(figures["first_peak_ns"], 1.0, delta=0.02)
        largest = 1.96 * 0.35 - 0.99 * 0.4
        self.assertAlmostEqual(figures["freeze_ns"], -0.2 * np.log(1e-3 / largest + np.exp(-5.0)), delta=0.01)
        self.assertAlmostEqual(figures["hold_drift_mv"], 0.0, places=6)

    def test_gain_is_the_fitted_slope_not_a_chord(self):
        # a DAC step under half the input gain moves the chords, not the slope
        figures = self.figures(input_gain=1.90, dac_gain=0.93)
        frozen = 1 - np.exp(-5.0)
        self.assertAlmostEqual(figures["gain"], 1.90 * frozen, places=4)
        chord = (2 * frozen * (1.90 * 0.15 - 0.93 * 0.4) + 0.8) / 0.3
        self.assertAlmostEqual(figures["gain_150mv"], chord, places=4)
        self.assertGreater(figures["gain_150mv"], 2.08)
        self.assertAlmostEqual(figures["chord_furthest"], figures["gain_50mv"], places=9)

    def test_narrow_pairs_fail(self):
        narrow = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.3]
        with self.assertRaisesRegex(ValueError, "span"):
            post.stage_gain(stage_gain_folder(inputs=narrow), 82e-9, narrow)

    def test_gain_halved_is_caught(self):
        self.assertAlmostEqual(self.figures(input_gain=0.98, dac_gain=0.495)["input_gain"], 0.98 * (1 - np.exp(-5.0)), places=4)

    def test_stage_two_gain_and_drift(self):
        figures = self.figures(second_gain=1.9, drift=0.004)
        self.assertAlmostEqual(figures["stage2_gain"], 1.9, places=4)
        self.assertAlmostEqual(figures["hold_drift_mv"], 4.0 * (9.8 - 8.05), delta=0.05)

    def test_overshoot_gives_negative_beta_a(self):
        self.assertLess(self.figures(loop=-50.0)["beta_a"], 0)

    def test_wrong_input_fails(self):
        with self.assertRaises(ValueError):
            self.figures(late_input=0.35)

    def test_missing_file_fails(self):
        folder = stage_gain_folder()
        (folder / "top.txt").unlink()
        with self.assertRaises(FileNotFoundError):
            post.stage_gain(folder, 82e-9, [-0.35, -0.15, -0.05, 0.05, 0.15, 0.35, 0.3])

    def test_garbled_file_fails(self):
        folder = stage_gain_folder()
        (folder / "residue2.txt").write_text("0 0.1\n1e-9 not-a-number\n")
        with self.assertRaises(ValueError):
            post.stage_gain(folder, 82e-9, [-0.35, -0.15, -0.05, 0.05, 0.15, 0.35, 0.3])


if __name__ == "__main__":
    unittest.main()


def vcmi_file(folder, step_at, high=0.7, low=0.6, wobble=0.0):
    """Reset level that falls from high to low at step_at and then alternates by wobble each cycle."""
    times = np.arange(0, 60, 0.05) * PERIOD
    values = np.where(times < step_at, high, low) + wobble * np.where(np.floor(times / PERIOD) % 2, 0.5, -0.5)
    np.savetxt(folder / "vcmi.txt", np.column_stack([times, values]))


ONE_RUN = {".": "supply"}


class WakeupPostTest(unittest.TestCase):
    mid = int(codes.ideal_code(np.array([0.0]))[0])

    def folder(self, code=None, **keywords):
        value = self.mid if code is None else code
        return folder_with(lambda k: value, 40, extra_cycles=0, enable_from=2, **keywords)

    def test_known_counts(self):
        # EN is first high at the edge of cycle 3; the first valid code leaves at cycle 11
        folder = self.folder()
        vcmi_file(folder, step_at=62e-9)
        figures, notes = post.wakeup(folder, runs=ONE_RUN)
        self.assertEqual(figures["cycles"], 8)
        self.assertEqual(figures["error_lsb"], 0)
        # reads at 35.3, 45.3 and 55.3 ns are still high, the fourth is settled
        self.assertEqual(figures["bias_cycles"], 4)
        self.assertAlmostEqual(figures["vcmi_mv_supply1"], 600.0, places=6)
        self.assertEqual(notes, [])

    def test_later_step_counts_more(self):
        folder = self.folder()
        vcmi_file(folder, step_at=92e-9)
        self.assertEqual(post.wakeup(folder, runs=ONE_RUN)[0]["bias_cycles"], 7)

    def test_late_valid_flag_counts(self):
        folder = self.folder(valid_from=14)
        vcmi_file(folder, step_at=62e-9)
        self.assertEqual(post.wakeup(folder, runs=ONE_RUN)[0]["cycles"], 14)

    def test_code_error_both_signs(self):
        for code, error in ((self.mid + 2, 2), (self.mid - 3, 3)):
            folder = self.folder(code=code)
            vcmi_file(folder, step_at=62e-9)
            self.assertEqual(post.wakeup(folder, runs=ONE_RUN)[0]["error_lsb"], error)

    def test_unsettled_level_has_no_figure(self):
        folder = self.folder()
        vcmi_file(folder, step_at=62e-9, wobble=0.005)
        figures, notes = post.wakeup(folder, runs=ONE_RUN)
        self.assertNotIn("bias_cycles", figures)
        self.assertEqual(figures["cycles"], 8)
        self.assertEqual(len(notes), 2)

    def test_missing_level_fails(self):
        folder = self.folder()
        with self.assertRaises(FileNotFoundError):
            post.wakeup(folder, runs=ONE_RUN)

    def test_garbled_level_fails(self):
        folder = self.folder()
        (folder / "vcmi.txt").write_text("0 0.6\n1e-9 high\n")
        with self.assertRaises(ValueError):
            post.wakeup(folder, runs=ONE_RUN)

    def test_never_enabled_fails(self):
        folder = folder_with(lambda k: self.mid, 40, enable_from=100)
        vcmi_file(folder, step_at=62e-9)
        with self.assertRaises(ValueError):
            post.wakeup(folder, runs=ONE_RUN)

    def dropped(self, first_valid, second_valid, code_after_drop=None):
        """EN registered high at edges 3 to 21 and again from 25; codes valid from the given edges."""
        def code(sample):
            return code_after_drop if code_after_drop is not None and sample >= 11 else self.mid
        valid = lambda cycle: first_valid <= cycle <= 22 or cycle >= second_valid
        folder = folder_with(code, 40, extra_cycles=3, enabled=lambda cycle: 2 <= cycle <= 20 or cycle >= 24,
                             valid_of=valid)
        vcmi_file(folder, step_at=262e-9)
        return folder

    def test_every_wake_counts_in_both_orders(self):
        for first_valid, second_valid, cycles in ((11, 34, 9), (12, 32, 9), (10, 33, 8)):
            figures, _ = post.wakeup(self.dropped(first_valid, second_valid), runs=ONE_RUN)
            self.assertEqual(figures["cycles"], cycles)
            self.assertEqual(figures["cycles_supply1"], first_valid - 3)
            self.assertEqual(figures["cycles_supply2"], second_valid - 25)

    def test_short_wake_is_noted_not_judged(self):
        # the level steps at 26.2 cycles: settled from the second read after edge 25
        figures, notes = post.wakeup(self.dropped(11, 34), runs=ONE_RUN)
        self.assertEqual(figures["bias_cycles"], 2)
        self.assertNotIn("bias_cycles_supply1", figures)
        self.assertEqual(len(notes), 1)
        self.assertIn("not judged", notes[0])

    def test_stale_code_after_drop_counts(self):
        # samples 11 on leave from edge 22: the one at edge 22, still flagged, is 4 LSB off
        figures, _ = post.wakeup(self.dropped(11, 34, code_after_drop=self.mid + 4), runs=ONE_RUN)
        self.assertEqual(figures["error_lsb"], 4)

    def test_held_run_worst_in_both_orders(self):
        for supply_from, held_from in ((11, 13), (13, 11)):
            folder = Path(tempfile.mkdtemp())
            for name, valid_from, step_at in (("supply", supply_from, 62e-9), ("held", held_from, 92e-9)):
                run = self.folder(valid_from=valid_from)
                vcmi_file(run, step_at=step_at)
                run.rename(folder / name)
            figures, notes = post.wakeup(folder)
            self.assertEqual(figures["cycles"], 13)
            self.assertEqual(figures["cycles_supply1"], supply_from)
            self.assertEqual(figures["cycles_held1"], held_from)
            self.assertEqual(figures["bias_cycles"], 7)
            self.assertEqual(notes, [])

    def test_missing_held_run_fails(self):
        folder = Path(tempfile.mkdtemp())
        run = self.folder()
        vcmi_file(run, step_at=62e-9)
        run.rename(folder / "supply")
        with self.assertRaises(ValueError):
            post.wakeup(folder)

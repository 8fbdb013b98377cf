# ==============================================================================
# test_residue.py    chord gain, ringback and hold drift
# ==============================================================================

import unittest

import numpy as np

from ammonite import residue


def held(gain, offset=0.0, vref=0.4):
    inputs = [-0.35, -0.15, -0.05, 0.05, 0.15, 0.35]
    return {x: gain * x - residue.decision(x) * vref + offset for x in inputs}


class GainTest(unittest.TestCase):
    def test_ideal_gain_is_two(self):
        for gain in residue.chord_gains(held(2.0)).values():
            self.assertAlmostEqual(gain, 2.0)

    def test_gain_error_and_offset(self):
        gains = residue.chord_gains(held(1.9, offset=0.01))
        for gain in gains.values():
            self.assertAlmostEqual(gain, 1.9)

    def test_swapped_sign_is_caught(self):
        flipped = {x: -value for x, value in held(2.0).items()}
        self.assertLess(residue.furthest(residue.chord_gains(flipped).values(), 2.0), 0)

    def test_compression_at_full_residue(self):
        residues = held(2.0)
        residues[0.35] -= 0.021
        residues[-0.35] += 0.021
        gains = residue.chord_gains(residues)
        self.assertAlmostEqual(gains[0.35], 1.94)
        self.assertAlmostEqual(residue.furthest(gains.values(), 2.0), 1.94)

    def test_furthest_in_both_orders(self):
        self.assertEqual(residue.furthest([1.97, 2.05], 2.0), 2.05)
        self.assertEqual(residue.furthest([2.05, 1.97], 2.0), 2.05)
        self.assertEqual(residue.furthest([1.93, 2.02], 2.0), 1.93)
        self.assertEqual(residue.furthest([2.02, 1.93], 2.0), 1.93)

    def test_missing_partner(self):
        residues = held(2.0)
        del residues[-0.15]
        with self.assertRaises(ValueError):
            residue.chord_gains(residues)

    def test_input_at_threshold_refused(self):
        with self.assertRaises(ValueError):
            residue.decision(0.1)


class WaveformTest(unittest.TestCase):
    times = np.linspace(0, 3e-9, 3001)

    def ringing(self, peak, settle):
        # rises to a peak at 1 ns, falls back to a frozen value at 1.5 ns
        values = np.where(self.times < 1e-9, peak * self.times / 1e-9, peak)
        fall = (self.times >= 1e-9) & (self.times < 1.5e-9)
        values[fall] = peak - (peak - settle) * (self.times[fall] - 1e-9) / 0.5e-9
        values[self.times >= 1.5e-9] = settle
        return values

    def test_ringback_known(self):
        self.assertAlmostEqual(residue.ringback(self.times, self.ringing(0.21, 0.2), 0, 3e-9), 0.01, places=6)

    def test_ringback_falling_output(self):
        self.assertAlmostEqual(residue.ringback(self.times, -self.ringing(0.21, 0.2), 0, 3e-9), 0.01, places=6)

    def test_no_ringback_when_frozen(self):
        self.assertAlmostEqual(residue.ringback(self.times, self.ringing(0.2, 0.2), 0, 3e-9), 0.0, places=9)

    def test_kick_before_the_rise_is_not_the_peak(self):
        values = self.ringing(0.21, 0.2)
        values[(self.times > 0.05e-9) & (self.times < 0.15e-9)] = -0.003
        self.assertAlmostEqual(residue.ringback(self.times, values, 0, 3e-9), 0.01, places=6)

    def test_drift_known(self):
        values = 0.2 + 0.004 * self.times / 3e-9
        self.assertAlmostEqual(residue.drift(self.times, values, 1e-9, 2.5e-9), 0.002, places=6)
        self.assertAlmostEqual(residue.drift(self.times, -values, 1e-9, 2.5e-9), 0.002, places=6)

    def test_flat_waveform_refused(self):
        with self.assertRaises(ValueError):
            residue.ringback(self.times, np.zeros_like(self.times), 0, 3e-9)

    def test_empty_window_refused(self):
        with self.assertRaises(ValueError):
            residue.drift(self.times, self.times, 4e-9, 5e-9)


class FitTest(unittest.TestCase):
    def test_known_input_and_dac_gain(self):
        residues = {x: 1.96 * x - 0.99 * residue.decision(x) * 0.4 + 0.003 for x in (-0.35, -0.15, -0.05, 0.05, 0.15, 0.35)}
        a, b, offset = residue.fit(residues)
        self.assertAlmostEqual(a, 1.96)
        self.assertAlmostEqual(b, 0.99)
        self.assertAlmostEqual(offset, 0.003)

    def test_swapped_dac_sign_is_caught(self):
        residues = {x: 2 * x + residue.decision(x) * 0.4 for x in (-0.35, -0.15, -0.05, 0.05, 0.15, 0.35)}
        self.assertAlmostEqual(residue.fit(residues)[1], -1.0)

    def test_one_segment_refused(self):
        with self.assertRaises(ValueError):
            residue.fit({-0.05: -0.1, 0.05: 0.1, 0.02: 0.04})

    def test_too_few_inputs_refused(self):
        with self.assertRaises(ValueError):
            residue.fit({-0.05: -0.1, 0.35: 0.3})


class LoopTest(unittest.TestCase):
    times = np.linspace(0, 3e-9, 3001)

    def test_freeze_time_known(self):
        values = np.minimum(self.times, 1.2e-9) * 0.1 / 1.2e-9
        self.assertAlmostEqual(residue.freeze_time(self.times, values, 0.2e-9, 3e-9), 1.2e-9 - 0.012e-9 - 0.2e-9, delta=2e-12)
        self.assertAlmostEqual(residue.freeze_time(self.times, -values, 0.2e-9, 3e-9), 1.2e-9 - 0.012e-9 - 0.2e-9, delta=2e-12)

    def test_frozen_from_the_start(self):
        self.assertEqual(residue.freeze_time(self.times, np.full_like(self.times, 0.3), 0, 3e-9), 0.0)

    def test_loop_gain_known(self):
        # beta 0.4 and A 50: +-0.05 V in puts -+0.04 V on the top plates, 0.1 V out leaves 2 mV of error
        self.assertAlmostEqual(residue.loop_gain((0.05, -0.05), (-0.04, 0.04), (-0.002, 0.002), (0.1, -0.1)), 20.0)

    def test_overshoot_gives_negative_loop_gain(self):
        self.assertLess(residue.loop_gain((0.05, -0.05), (-0.04, 0.04), (0.001, -0.001), (0.1, -0.1)), 0)

    def test_wrong_sign_of_beta_refused(self):
        with self.assertRaises(ValueError):
            residue.loop_gain((0.05, -0.05), (0.04, -0.04), (-0.002, 0.002), (0.1, -0.1))

    def test_equal_inputs_refused(self):
        with self.assertRaises(ValueError):
            residue.loop_gain((0.05, 0.05), (-0.04, 0.04), (-0.002, 0.002), (0.1, -0.1))


if __name__ == "__main__":
    unittest.main()

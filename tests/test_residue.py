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


if __name__ == "__main__":
    unittest.main()

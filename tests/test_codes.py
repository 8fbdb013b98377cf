# ==============================================================================
# test_codes.py    ideal codes, code alignment and ramp errors
# ==============================================================================

import unittest

import numpy as np

from ammonite import codes


def outputs(values, period=10e-9):
    return [(index * period, code, True) for index, code in enumerate(values)]


class IdealCodeTest(unittest.TestCase):
    def test_known_points(self):
        self.assertEqual(list(codes.ideal_code([-0.4, -0.39, 0.0, 0.0124, 0.0126, 0.3999, 0.4, 0.5, -0.5])),
                         [0, 0, 32, 32, 33, 63, 63, 63, 0])

    def test_lsb_is_12_5_mv(self):
        # a factor of two in the step would move this code to 8 or 32
        self.assertEqual(int(codes.ideal_code(-0.4 + 16 * 0.0125 + 1e-4)), 16)

    def test_not_finite(self):
        with self.assertRaises(ValueError):
            codes.ideal_code([0.0, float("nan")])


class AlignmentTest(unittest.TestCase):
    def test_latency_of_three_cycles(self):
        found = outputs([0, 1, 2, 3, 4, 5, 6, 7])
        # a sample 5 ns into cycle 2 leaves after the edge of cycle 5
        self.assertEqual(codes.codes_for_samples([25e-9], found), [(5, True)])

    def test_sample_on_an_edge_belongs_to_that_cycle(self):
        found = outputs([0, 1, 2, 3, 4, 5])
        self.assertEqual(codes.codes_for_samples([10e-9], found), [(4, True)])

    def test_run_too_short(self):
        with self.assertRaises(ValueError):
            codes.codes_for_samples([45e-9], outputs([0, 1, 2, 3, 4, 5]))

    def test_before_first_edge(self):
        with self.assertRaises(ValueError):
            codes.codes_for_samples([-1e-9], outputs([0, 1, 2, 3, 4, 5]))


class RampTest(unittest.TestCase):
    vin = np.linspace(-0.4, 0.4, 128)

    def test_ideal_ramp(self):
        figures = codes.ramp_figures(self.vin, codes.ideal_code(self.vin))
        self.assertEqual(figures["max_error_lsb"], 0)
        self.assertEqual(figures["reversals"], 0)
        self.assertLess(figures["rms_error_lsb"], 0.35)

    def test_error_and_reversal(self):
        measured = codes.ideal_code(self.vin).copy()
        measured[60] += 2
        figures = codes.ramp_figures(self.vin, measured)
        self.assertEqual(figures["max_error_lsb"], 2)
        self.assertEqual(figures["reversals"], 1)

    def test_negative_error_counts(self):
        measured = codes.ideal_code(self.vin).copy()
        measured[90] -= 3
        self.assertEqual(codes.ramp_figures(self.vin, measured)["max_error_lsb"], 3)

    def test_offset_moves_rms(self):
        shifted = codes.ideal_code(self.vin + 0.5 * codes.LSB)
        self.assertGreater(codes.ramp_figures(self.vin, shifted)["rms_error_lsb"],
                           codes.ramp_figures(self.vin, codes.ideal_code(self.vin))["rms_error_lsb"])

    def test_falling_ramp_refused(self):
        with self.assertRaises(ValueError):
            codes.ramp_figures(self.vin[::-1], codes.ideal_code(self.vin[::-1]))

    def test_lengths_differ(self):
        with self.assertRaises(ValueError):
            codes.ramp_figures(self.vin, codes.ideal_code(self.vin)[:-1])


class SpanTest(unittest.TestCase):
    def test_span(self):
        self.assertEqual(codes.code_span([40, 41, 39, 40]), 2)
        self.assertEqual(codes.code_span([39, 41]), codes.code_span([41, 39]))

    def test_empty(self):
        with self.assertRaises(ValueError):
            codes.code_span([])


class InterpolateTest(unittest.TestCase):
    def test_inside(self):
        self.assertAlmostEqual(float(codes.interpolate([0, 1], [0.2, 0.6], [0.25])[0]), 0.3)

    def test_outside(self):
        with self.assertRaises(ValueError):
            codes.interpolate([0, 1], [0, 1], [1.5])


if __name__ == "__main__":
    unittest.main()

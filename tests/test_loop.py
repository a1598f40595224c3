# ----------------------------------------------------------------------------
# test_loop.py    Tests of the double-injection loop gain and margins
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.loop import Margins, double_injection, least, margins
from measure.tone import MeasureError

FREQUENCY = np.logspace(1, 10, 361)


def poles(dc_gain, pole_hz, count):
    return dc_gain / (1 + 1j * FREQUENCY / pole_hz) ** count


def integrator(unity_hz, pole_hz):
    return unity_hz / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / pole_hz)


class DoubleInjection(unittest.TestCase):

    def test_amplifier_with_input_and_output_resistance(self):
        # gain -100 behind 250 ohm into 1 kohm: true loop gain 100 * 1k / 1.25k = 80
        gain, r_in, r_out = 100.0, 1e3, 250.0
        ones = np.ones(4)
        v_drive = r_in / (r_in * (1 + gain) + r_out)
        v_return = v_drive - 1
        node = 1 / (1 / r_in + (1 + gain) / r_out)
        i_probe = (1 + gain) * node / r_out
        loop = double_injection(v_return * ones, v_drive * ones, i_probe * ones)
        np.testing.assert_allclose(loop, 80.0, rtol=1e-12)

    def test_unilateral_loop_is_the_voltage_ratio(self):
        loop = double_injection(np.full(3, -50.0), np.ones(3), np.full(3, 1 - 1e-12))
        np.testing.assert_allclose(loop.real, 50.0, rtol=1e-9)

    def test_garbled_injections_fail(self):
        with self.assertRaises(MeasureError):
            double_injection(np.ones(3), np.ones(4), np.zeros(3))
        with self.assertRaises(MeasureError):
            double_injection(np.array([1.0, np.nan, 1.0]), np.ones(3), np.zeros(3))
        with self.assertRaises(MeasureError):
            double_injection(np.ones(3), np.zeros(3), np.zeros(3))


class KnownMargins(unittest.TestCase):

    def test_integrator_with_a_pole_at_unity(self):
        # |T| = 1 where x^2 (1 + x^2) = 1, x = f / 1 MHz
        result = margins(FREQUENCY, integrator(1e6, 1e6))
        x = np.sqrt((np.sqrt(5) - 1) / 2)
        self.assertAlmostEqual(result.unity_hz / 1e6, x, places=3)
        self.assertAlmostEqual(result.pm_deg, 90 - np.degrees(np.arctan(x)), places=1)

    def test_two_poles_give_a_bounded_gain_margin(self):
        loop = integrator(1e6, 1e6)
        result = margins(FREQUENCY, loop)
        self.assertTrue(result.gm_bounded)
        self.assertAlmostEqual(result.gm_db, -20 * np.log10(abs(loop[-1])), places=9)

    def test_three_poles(self):
        # phase -180 at sqrt(3) times the pole, where |T| = 2 / 8
        result = margins(FREQUENCY, poles(2.0, 1e5, 3))
        self.assertAlmostEqual(result.gm_db, 20 * np.log10(4), places=1)
        self.assertAlmostEqual(result.gm_hz / 1e5, np.sqrt(3), places=2)
        x = np.sqrt(2 ** (2 / 3) - 1)
        self.assertAlmostEqual(result.pm_deg, 180 - 3 * np.degrees(np.arctan(x)), places=1)

    def test_twice_the_gain_loses_six_decibels(self):
        low = margins(FREQUENCY, poles(2.0, 1e5, 3))
        high = margins(FREQUENCY, poles(4.0, 1e5, 3))
        self.assertAlmostEqual(low.gm_db - high.gm_db, 20 * np.log10(2), places=2)
        self.assertLess(high.pm_deg, low.pm_deg)

    def test_unstable_loop_has_negative_margins(self):
        result = margins(FREQUENCY, poles(20.0, 1e5, 3))
        self.assertLess(result.pm_deg, 0)
        self.assertLess(result.gm_db, 0)


class Least(unittest.TestCase):

    def test_both_orders(self):
        wide = Margins(80.0, 1e6, 30.0, 1e8)
        narrow = Margins(50.0, 1e7, 40.0, 1e9)
        self.assertEqual(least({"a": wide, "b": narrow}), ("b", "a"))
        self.assertEqual(least({"b": narrow, "a": wide}), ("b", "a"))
        self.assertEqual(least({"a": narrow, "b": wide}), ("a", "b"))

    def test_no_loop_fails(self):
        with self.assertRaises(MeasureError):
            least({})


class NoMarginToRead(unittest.TestCase):

    def test_loop_below_0_db_fails(self):
        with self.assertRaises(MeasureError):
            margins(FREQUENCY, poles(0.5, 1e5, 2))

    def test_positive_feedback_below_0_db_fails(self):
        with self.assertRaises(MeasureError):
            margins(FREQUENCY, poles(-0.3, 1e5, 1))

    def test_loop_above_0_db_at_the_top_fails(self):
        with self.assertRaises(MeasureError):
            margins(FREQUENCY, integrator(1e12, 1e13))

    def test_garbled_inputs_fail(self):
        loop = integrator(1e6, 1e6)
        with self.assertRaises(MeasureError):
            margins(FREQUENCY[::-1], loop)
        with self.assertRaises(MeasureError):
            margins(FREQUENCY[:-1], loop)
        broken = loop.copy()
        broken[100] = np.nan
        with self.assertRaises(MeasureError):
            margins(FREQUENCY, broken)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_modulator.py    Tests of the model parameter extraction
# ----------------------------------------------------------------------------

import cmath
import math
import unittest

import numpy as np

from measure.modulator import (conversion, counter_im3, lead, offsets, saturation, spread,
                               tanh_fit, tanh_fundamental)
from measure.tone import MeasureError

F_LO = 2.4e9
F_BB = 60e6
SETTLE = 5e-9


def output(wanted, cim3, stop=SETTLE + 2 / F_BB + 1e-9, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    voltage = (wanted * np.cos(2 * np.pi * (F_LO + F_BB) * time + 0.2)
               + cim3 * np.cos(2 * np.pi * (F_LO - 3 * F_BB) * time - 0.7)
               + 0.01 * np.cos(2 * np.pi * (F_LO - F_BB) * time) + 0.5)
    return time, voltage


class Quadrature(unittest.TestCase):

    def test_known_lead(self):
        result = lead(2.0, 1.0 * cmath.exp(1j * math.radians(90.7)))
        self.assertAlmostEqual(result.phase_deg, 0.7, places=9)
        self.assertAlmostEqual(result.amplitude_db, -6.0206, places=3)

    def test_lag_gives_negative_error(self):
        result = lead(1.0 * cmath.exp(0.4j), 1.0 * cmath.exp(1j * (0.4 + math.radians(89.5))))
        self.assertAlmostEqual(result.phase_deg, -0.5, places=9)

    def test_swapped_paths_swap_sign(self):
        i_path, q_path = 1.0, 1.1j
        self.assertAlmostEqual(lead(i_path, q_path).amplitude_db,
                               -lead(q_path * -1j, i_path * 1j).amplitude_db, places=9)
        self.assertAlmostEqual(lead(q_path, -i_path).phase_deg, 0.0, places=9)

    def test_silent_path_fails(self):
        with self.assertRaises(MeasureError):
            lead(0.0, 1.0j)
        with self.assertRaises(MeasureError):
            lead(complex(math.nan, 0), 1.0j)


class Conversion(unittest.TestCase):

    def test_step_over_current(self):
        self.assertAlmostEqual(conversion(0.31 + 0.2j, 0.01 + 0.2j, 1e-3), 300.0 + 0j)

    def test_no_step_fails(self):
        with self.assertRaises(MeasureError):
            conversion(1.0, 0.5, 0.0)
        with self.assertRaises(MeasureError):
            conversion(1.0, 0.5, math.nan)


class Offsets(unittest.TestCase):

    def test_recovers_both_offsets(self):
        conv_i, conv_q = 300.0 * cmath.exp(0.3j), 310.0 * cmath.exp(1j * (0.3 + math.pi / 2))
        carrier = conv_i * 2e-6 + conv_q * -5e-6
        self.assertEqual(tuple(round(value, 12) for value in offsets(carrier, conv_i, conv_q)),
                         (2e-6, -5e-6))

    def test_paths_in_either_order(self):
        conv_i, conv_q = 300.0 + 0j, 300.0j
        carrier = conv_i * 1e-6 + conv_q * 4e-6
        first = offsets(carrier, conv_i, conv_q)
        second = offsets(carrier, conv_q, conv_i)
        self.assertAlmostEqual(first[0], second[1], places=15)
        self.assertAlmostEqual(first[1], second[0], places=15)

    def test_parallel_paths_fail(self):
        with self.assertRaises(MeasureError):
            offsets(1e-3, 300.0 + 0j, 600.0 + 0j)


class Compression(unittest.TestCase):

    def test_tanh_fit_known_curve(self):
        gm, limit = 3.2e-3, 1.4e-3

        def curve(volts):
            return limit * math.tanh(gm * volts / limit)

        found_gm, found_limit = tanh_fit((0.2, curve(0.2)), (0.8, curve(0.8)))
        self.assertAlmostEqual(found_gm / gm, 1.0, places=6)
        self.assertAlmostEqual(found_limit / limit, 1.0, places=6)

    def test_linear_curve_is_left_linear(self):
        gm, limit = tanh_fit((0.2, 0.6e-3), (0.8, 2.4e-3))
        self.assertAlmostEqual(gm, 3e-3, places=12)
        self.assertEqual(limit, 1.0)

    def test_falling_or_garbled_points_fail(self):
        with self.assertRaises(MeasureError):
            tanh_fit((0.2, 0.6e-3), (0.8, 0.5e-3))
        with self.assertRaises(MeasureError):
            tanh_fit((0.8, 2.0e-3), (0.2, 0.6e-3))
        with self.assertRaises(MeasureError):
            tanh_fit((0.2, math.nan), (0.8, 2.0e-3))

    def test_fundamental_small_and_large(self):
        self.assertAlmostEqual(tanh_fundamental(1e-3, 1.0), 1e-3, places=9)
        self.assertAlmostEqual(tanh_fundamental(100.0, 1.0), 4 / math.pi, places=2)

    def test_saturation_round_trip(self):
        linear = 0.5
        measured = tanh_fundamental(linear, 0.7)
        self.assertAlmostEqual(saturation(linear, measured), 0.7, places=6)

    def test_uncompressed_output_gets_ceiling(self):
        self.assertEqual(saturation(0.5, 0.5), 10.0)
        self.assertEqual(saturation(0.5, 0.6), 10.0)

    def test_garbled_amplitudes_fail(self):
        with self.assertRaises(MeasureError):
            saturation(0.5, -0.1)
        with self.assertRaises(MeasureError):
            saturation(math.nan, 0.4)


class Spread(unittest.TestCase):

    def test_largest_less_smallest_in_any_order(self):
        self.assertAlmostEqual(spread([-4.0, -6.5, -5.0]), 2.5)
        self.assertAlmostEqual(spread([-5.0, -4.0, -6.5]), 2.5)
        self.assertAlmostEqual(spread([-6.5, -5.0, -4.0]), 2.5)

    def test_too_few_or_garbled_fail(self):
        with self.assertRaises(MeasureError):
            spread([-4.0])
        with self.assertRaises(MeasureError):
            spread([-4.0, math.nan])


class CounterIntermodulation(unittest.TestCase):

    def test_known_level(self):
        time, voltage = output(0.2, 0.002)
        self.assertAlmostEqual(counter_im3(time, voltage, F_LO, F_BB, SETTLE), -40.0, delta=0.05)

    def test_factor_of_two_is_six_db(self):
        time, voltage = output(0.2, 0.004)
        self.assertAlmostEqual(counter_im3(time, voltage, F_LO, F_BB, SETTLE), -33.98, delta=0.05)

    def test_lower_tone_is_not_cim3(self):
        time, voltage = output(0.002, 0.2)
        self.assertAlmostEqual(counter_im3(time, voltage, F_LO, F_BB, SETTLE), 40.0, delta=0.05)

    def test_short_record_or_bad_frequencies_fail(self):
        time, voltage = output(0.2, 0.002, stop=SETTLE + 1 / F_BB)
        with self.assertRaises(MeasureError):
            counter_im3(time, voltage, F_LO, F_BB, SETTLE)
        with self.assertRaises(MeasureError):
            counter_im3(time, voltage, 0.1e9, F_BB, SETTLE)
        with self.assertRaises(MeasureError):
            counter_im3(time, voltage, F_LO, 61e6, SETTLE)


if __name__ == "__main__":
    unittest.main()

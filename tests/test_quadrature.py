# ----------------------------------------------------------------------------
# test_quadrature.py    Tests of the quadrature estimator
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.quadrature import quadrature, wrap_degrees
from measure.tone import MeasureError

FREQUENCY = 1.5e9


def pair(amplitude_i=0.15, amplitude_q=0.15, lead_deg=90.0, stop=10.3 / FREQUENCY, clip=None, seed=2):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    angle = 2 * np.pi * FREQUENCY * time + 0.4
    i_signal = amplitude_i * np.cos(angle)
    q_signal = amplitude_q * np.cos(angle + np.radians(lead_deg))
    if clip is not None:
        i_signal = np.clip(i_signal, -clip * amplitude_i, clip * amplitude_i)
        q_signal = np.clip(q_signal, -clip * amplitude_q, clip * amplitude_q)
    return time, i_signal, q_signal


class KnownAnswers(unittest.TestCase):

    def test_exact_quadrature(self):
        result = quadrature(*pair(), FREQUENCY)
        self.assertAlmostEqual(result.phase_deg, 90.0, delta=0.01)
        self.assertAlmostEqual(result.phase_error_deg, 0.0, delta=0.01)
        self.assertAlmostEqual(result.amplitude_i, 0.15, delta=1e-4)
        self.assertAlmostEqual(result.imbalance_db, 0.0, delta=0.001)

    def test_small_errors_keep_their_sign(self):
        result = quadrature(*pair(amplitude_q=0.15 * 10 ** (0.2 / 20), lead_deg=91.3), FREQUENCY)
        self.assertAlmostEqual(result.phase_error_deg, 1.3, delta=0.01)
        self.assertAlmostEqual(result.imbalance_db, 0.2, delta=0.002)
        result = quadrature(*pair(amplitude_q=0.15 * 10 ** (-0.2 / 20), lead_deg=88.7), FREQUENCY)
        self.assertAlmostEqual(result.phase_error_deg, -1.3, delta=0.01)
        self.assertAlmostEqual(result.imbalance_db, -0.2, delta=0.002)

    def test_factor_of_two(self):
        result = quadrature(*pair(amplitude_q=0.3), FREQUENCY)
        self.assertAlmostEqual(result.imbalance_db, 6.0206, delta=0.002)
        result = quadrature(*pair(amplitude_i=0.3), FREQUENCY)
        self.assertAlmostEqual(result.imbalance_db, -6.0206, delta=0.002)

    def test_q_lagging_is_a_large_error(self):
        result = quadrature(*pair(lead_deg=-90.0), FREQUENCY)
        self.assertAlmostEqual(abs(result.phase_error_deg), 180.0, delta=0.01)

    def test_swapped_inputs(self):
        time, i_signal, q_signal = pair(lead_deg=90.5)
        result = quadrature(time, q_signal, i_signal, FREQUENCY)
        self.assertAlmostEqual(result.phase_deg, -90.5, delta=0.01)

    def test_limited_waveform_keeps_phase(self):
        result = quadrature(*pair(lead_deg=90.7, clip=0.3), FREQUENCY)
        self.assertAlmostEqual(result.phase_error_deg, 0.7, delta=0.02)
        self.assertAlmostEqual(result.imbalance_db, 0.0, delta=0.002)

    def test_window_is_the_last_periods(self):
        time, i_signal, q_signal = pair()
        q_signal = np.where(time < 4 / FREQUENCY, 0.0, q_signal)
        result = quadrature(time, i_signal, q_signal, FREQUENCY, periods=5)
        self.assertAlmostEqual(result.phase_error_deg, 0.0, delta=0.01)
        self.assertAlmostEqual(result.imbalance_db, 0.0, delta=0.002)

    def test_wrap(self):
        self.assertEqual(wrap_degrees(-180.0), 180.0)
        self.assertEqual(wrap_degrees(270.0), -90.0)
        self.assertEqual(wrap_degrees(-91.0), -91.0)


class BadInputs(unittest.TestCase):

    def test_too_many_periods_fail(self):
        with self.assertRaises(MeasureError):
            quadrature(*pair(), FREQUENCY, periods=11)

    def test_silent_channel_fails(self):
        time, i_signal, q_signal = pair()
        with self.assertRaises(MeasureError):
            quadrature(time, i_signal, np.zeros_like(q_signal), FREQUENCY)

    def test_garbled_fail(self):
        time, i_signal, q_signal = pair()
        i_signal[5] = np.inf
        with self.assertRaises(MeasureError):
            quadrature(time, i_signal, q_signal, FREQUENCY)
        with self.assertRaises(MeasureError):
            quadrature(time[:3], i_signal[:3], q_signal[:3], FREQUENCY)
        with self.assertRaises(MeasureError):
            quadrature(time, i_signal, q_signal, -FREQUENCY)


if __name__ == "__main__":
    unittest.main()

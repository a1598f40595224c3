# ----------------------------------------------------------------------------
# test_spectrum.py    Tests of the sideband extraction
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.spectrum import dbm, sidebands
from measure.tone import MeasureError

F_LO = 2.4e9
F_BB = 60e6
SETTLE = 5e-9


def record(wanted, image, carrier, stop=SETTLE + 2 / F_BB + 1e-9, seed=1, extra=0.0):
    """A simulated-like output: uneven time steps near 1 ps, three tones and harmonics."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    voltage = (wanted * np.cos(2 * np.pi * (F_LO + F_BB) * time + 0.3)
               + image * np.cos(2 * np.pi * (F_LO - F_BB) * time - 1.1)
               + carrier * np.cos(2 * np.pi * F_LO * time + 2.0)
               + 0.05 * np.cos(2 * np.pi * 3 * (F_LO + F_BB) * time)
               + 0.7 + extra)
    return time, voltage


class KnownAnswers(unittest.TestCase):

    def test_dbm_of_known_amplitude(self):
        self.assertAlmostEqual(dbm(0.2, 50), 10 * np.log10(0.4), places=9)
        self.assertAlmostEqual(dbm(np.sqrt(0.1), 50), 0.0, places=9)

    def test_levels(self):
        time, voltage = record(0.2, 0.002, 0.004)
        result = sidebands(time, voltage, F_LO, F_BB, SETTLE)
        self.assertAlmostEqual(result.wanted_dbm, dbm(0.2, 50), delta=0.02)
        self.assertAlmostEqual(result.image_dbm, dbm(0.002, 50), delta=0.05)
        self.assertAlmostEqual(result.carrier_dbm, dbm(0.004, 50), delta=0.05)
        self.assertAlmostEqual(result.ssb_dbc, 40.0, delta=0.05)
        self.assertAlmostEqual(result.lo_ft_dbc, -34.0, delta=0.05)

    def test_factor_of_two_is_six_db(self):
        time, voltage = record(0.2, 0.002, 0.004)
        single = sidebands(time, voltage, F_LO, F_BB, SETTLE)
        double = sidebands(time, 2 * voltage, F_LO, F_BB, SETTLE)
        self.assertAlmostEqual(double.wanted_dbm - single.wanted_dbm, 6.0206, delta=0.01)
        self.assertAlmostEqual(double.ssb_dbc, single.ssb_dbc, delta=0.01)

    def test_load_scales_power(self):
        time, voltage = record(0.2, 0.002, 0.004)
        fifty = sidebands(time, voltage, F_LO, F_BB, SETTLE)
        hundred = sidebands(time, voltage, F_LO, F_BB, SETTLE, load_ohm=100)
        self.assertAlmostEqual(fifty.wanted_dbm - hundred.wanted_dbm, 3.0103, delta=0.01)

    def test_swapped_sidebands_change_sign(self):
        time, voltage = record(0.002, 0.2, 0.004)
        result = sidebands(time, voltage, F_LO, F_BB, SETTLE)
        self.assertAlmostEqual(result.ssb_dbc, -40.0, delta=0.05)
        lower = sidebands(time, voltage, F_LO, F_BB, SETTLE, upper=False)
        self.assertAlmostEqual(lower.ssb_dbc, 40.0, delta=0.05)
        self.assertAlmostEqual(lower.wanted_dbm, dbm(0.2, 50), delta=0.02)

    def test_window_after_a_step(self):
        time, voltage = record(0.2, 0.002, 0.004)
        voltage = voltage + np.where(time < SETTLE, 1.0, 0.0)
        result = sidebands(time, voltage, F_LO, F_BB, SETTLE + 1e-12)
        self.assertAlmostEqual(result.ssb_dbc, 40.0, delta=0.1)


class BadInputs(unittest.TestCase):

    def setUp(self):
        self.time, self.voltage = record(0.2, 0.002, 0.004)

    def test_window_past_the_record_fails(self):
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage, F_LO, F_BB, SETTLE + 5e-9)

    def test_incoherent_tone_fails(self):
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage, F_LO, 61e6, SETTLE)

    def test_nan_fails(self):
        self.voltage[100] = np.nan
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage, F_LO, F_BB, SETTLE)

    def test_time_out_of_order_fails(self):
        self.time[[100, 101]] = self.time[[101, 100]]
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage, F_LO, F_BB, SETTLE)

    def test_empty_and_mismatched_fail(self):
        with self.assertRaises(MeasureError):
            sidebands([], [], F_LO, F_BB, 0.0)
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage[:-1], F_LO, F_BB, SETTLE)

    def test_baseband_above_lo_fails(self):
        with self.assertRaises(MeasureError):
            sidebands(self.time, self.voltage, 60e6, 2.4e9, SETTLE)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_startup.py    Tests of the PTAT start-up figure
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.startup import ptat_ratio
from measure.tone import MeasureError


class KnownAnswers(unittest.TestCase):

    def test_designed_value_is_one(self):
        time = np.array([0.0, 1e-6, 2e-6])
        designed = 8.617333262e-5 * 300.15 * np.log(8)
        self.assertAlmostEqual(ptat_ratio(time, np.full(3, designed), 1.5e-6, 27.0, 8), 1.0, places=9)

    def test_core_that_never_started(self):
        time = np.array([0.0, 1e-6, 2e-6])
        self.assertEqual(ptat_ratio(time, np.zeros(3), 1e-6, 27.0, 8), 0.0)

    def test_temperature_and_ratio_enter(self):
        time = np.array([0.0, 1.0])
        value = np.full(2, 0.05)
        cold = ptat_ratio(time, value, 0.5, -40.0, 8)
        hot = ptat_ratio(time, value, 0.5, 105.0, 8)
        self.assertAlmostEqual(cold / hot, 378.15 / 233.15, places=9)
        self.assertAlmostEqual(ptat_ratio(time, value, 0.5, 27.0, 2) / ptat_ratio(time, value, 0.5, 27.0, 8),
                               3.0, places=9)

    def test_sample_time(self):
        time = np.array([0.0, 1.0, 2.0])
        values = np.array([0.0, 0.0536, 0.0])
        self.assertGreater(ptat_ratio(time, values, 1.0, 27.0, 8), ptat_ratio(time, values, 1.9, 27.0, 8))


class BadInputs(unittest.TestCase):

    def test_garbled_fail(self):
        time = np.array([0.0, 1.0])
        with self.assertRaises(MeasureError):
            ptat_ratio(time, np.zeros(2), 2.0, 27.0, 8)
        with self.assertRaises(MeasureError):
            ptat_ratio(time, np.zeros(3), 0.5, 27.0, 8)
        with self.assertRaises(MeasureError):
            ptat_ratio(time, np.zeros(2), 0.5, 27.0, 1)


if __name__ == "__main__":
    unittest.main()

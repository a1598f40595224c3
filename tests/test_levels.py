# ----------------------------------------------------------------------------
# test_levels.py    Tests of window averages and swings
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.levels import average, lowest_average, smallest_swing
from measure.tone import MeasureError

FREQUENCY = 1e9


def wave(offset, amplitude, stop=6e-9):
    time = np.linspace(0.0, stop, 6001)
    return time, offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time)


class KnownAnswers(unittest.TestCase):

    def test_average_of_whole_periods_is_the_offset(self):
        time, signal = wave(1.83, 0.2)
        self.assertAlmostEqual(average(time, signal, 1e-9, 5e-9), 1.83, places=6)

    def test_average_of_a_ramp(self):
        time = np.concatenate((np.linspace(0.0, 2.0, 21), [4.0]))
        self.assertAlmostEqual(average(time, 2 * time, 1.0, 3.0), 4.0, places=12)

    def test_lowest_in_both_orders(self):
        time, high = wave(1.9, 0.2)
        _, low = wave(1.8, 0.3)
        self.assertEqual(lowest_average(time, {"a": high, "b": low}, 1e-9, 5e-9)[0], "b")
        self.assertEqual(lowest_average(time, {"b": low, "a": high}, 1e-9, 5e-9)[0], "b")
        name, value = lowest_average(time, {"a": low, "b": high}, 1e-9, 5e-9)
        self.assertEqual(name, "a")
        self.assertAlmostEqual(value, 1.8, places=6)

    def test_smallest_swing_in_both_orders(self):
        time, large = wave(0.0, 0.32)
        _, small = wave(0.0, 0.30)
        name, value = smallest_swing(time, {"i": large, "q": small}, 1e-9, 5e-9)
        self.assertEqual(name, "q")
        self.assertAlmostEqual(value, 0.15, places=4)
        self.assertEqual(smallest_swing(time, {"q": small, "i": large}, 1e-9, 5e-9)[0], "q")
        self.assertEqual(smallest_swing(time, {"i": small, "q": large}, 1e-9, 5e-9)[0], "i")

    def test_swing_is_a_quarter_of_peak_to_peak(self):
        time, signal = wave(2.45, 0.6)
        self.assertAlmostEqual(smallest_swing(time, {"i": signal}, 1e-9, 5e-9)[1], 0.3, places=4)


class BadInputs(unittest.TestCase):

    def test_garbled_fail(self):
        time, signal = wave(1.0, 0.1)
        with self.assertRaises(MeasureError):
            average(time, signal, 5e-9, 7e-9)
        with self.assertRaises(MeasureError):
            lowest_average(time, {}, 1e-9, 5e-9)
        with self.assertRaises(MeasureError):
            smallest_swing(time, {}, 1e-9, 5e-9)
        signal[10] = np.nan
        with self.assertRaises(MeasureError):
            average(time, signal, 1e-9, 5e-9)


if __name__ == "__main__":
    unittest.main()

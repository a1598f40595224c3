# ----------------------------------------------------------------------------
# test_compression.py    Tests of the 1 dB compression finder
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.compression import compression
from measure.tone import MeasureError


def steps(gain_db, drops):
    inputs = np.array([-20.0, -14.0, -8.0, -4.0, -2.0, 0.0])
    return inputs, inputs + gain_db - np.asarray(drops)


class KnownAnswers(unittest.TestCase):

    def test_interpolated_point(self):
        inputs, outputs = steps(6.0, [0.0, 0.0, 0.1, 0.5, 1.5, 3.0])
        level, index = compression(inputs, outputs)
        self.assertEqual(index, 4)
        # 1 dB drop halfway between -4 and -2 dB in: -3 dB in, 6 - 1 = 5 dB of gain
        self.assertAlmostEqual(level, 2.0, places=9)

    def test_gain_offset_moves_the_point(self):
        inputs, outputs = steps(6.0, [0.0, 0.0, 0.1, 0.5, 1.5, 3.0])
        low, _ = compression(inputs, outputs)
        high, _ = compression(inputs, outputs + 6.0206)
        self.assertAlmostEqual(high - low, 6.0206, places=6)

    def test_first_crossing_is_taken(self):
        inputs, outputs = steps(0.0, [0.0, 1.2, 0.2, 0.4, 1.5, 3.0])
        self.assertEqual(compression(inputs, outputs)[1], 1)
        inputs, outputs = steps(0.0, [0.0, 0.2, 0.4, 1.2, 0.5, 3.0])
        self.assertEqual(compression(inputs, outputs)[1], 3)

    def test_expansion_is_not_compression(self):
        inputs, outputs = steps(0.0, [0.0, -0.5, -1.5, -2.0, -2.0, -2.0])
        level, index = compression(inputs, outputs)
        self.assertIsNone(index)
        self.assertEqual(level, outputs[-1])

    def test_no_compression_gives_the_last_output(self):
        inputs, outputs = steps(3.0, [0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
        level, index = compression(inputs, outputs)
        self.assertIsNone(index)
        self.assertAlmostEqual(level, 2.5)


class BadInputs(unittest.TestCase):

    def test_garbled_fail(self):
        with self.assertRaises(MeasureError):
            compression([0.0], [1.0])
        with self.assertRaises(MeasureError):
            compression([0.0, 1.0], [1.0])
        with self.assertRaises(MeasureError):
            compression([0.0, 1.0, 2.0], [1.0, np.nan, 2.0])
        with self.assertRaises(MeasureError):
            compression([0.0, 2.0, 1.0], [1.0, 3.0, 2.0])


if __name__ == "__main__":
    unittest.main()

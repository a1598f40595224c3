# ----------------------------------------------------------------------------
# test_record.py    Tests of the mismatch record statistics
# ----------------------------------------------------------------------------

import unittest
from pathlib import Path

from measure.record import sampled_values, summary
from measure.tone import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


class KnownAnswers(unittest.TestCase):

    def test_samples_come_in_sample_order(self):
        values = sampled_values(CASES / "values_three_samples.csv", "sideband_suppression")
        self.assertEqual(values, [48.0, 52.0, 44.0])

    def test_rows_without_samples_are_left_out(self):
        with self.assertRaises(MeasureError):
            sampled_values(CASES / "values_three_samples.csv", "function_typical")

    def test_mean_sigma_and_worst(self):
        mean, sigma, worst = summary([48.0, 52.0, 44.0], "min")
        self.assertAlmostEqual(mean, 48.0)
        self.assertAlmostEqual(sigma, 4.0)
        self.assertEqual(worst, 44.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(summary([-45.0, -37.0, -41.0], "max")[2], -37.0)
        self.assertEqual(summary([-37.0, -45.0, -41.0], "max")[2], -37.0)
        self.assertEqual(summary([44.0, 52.0], "min")[2], 44.0)
        self.assertEqual(summary([52.0, 44.0], "min")[2], 44.0)


class BadInput(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            sampled_values(CASES / "no_such_values.csv", "sideband_suppression")

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            sampled_values(CASES / "listing_three_hbts.txt", "sideband_suppression")

    def test_one_sample_is_no_record(self):
        with self.assertRaises(MeasureError):
            summary([40.0], "min")

    def test_unknown_end_fails(self):
        with self.assertRaises(MeasureError):
            summary([40.0, 41.0], "mean")


if __name__ == "__main__":
    unittest.main()

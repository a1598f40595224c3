# ----------------------------------------------------------------------------
# test_lo_seeds.py    Phase spread over literal mismatch seeds
# ----------------------------------------------------------------------------

import math
import tempfile
import unittest

from tools import lo_seeds


class Spread(unittest.TestCase):

    def test_known_values(self):
        figures = lo_seeds.spread([0.5, -1.5, 1.0])
        self.assertAlmostEqual(figures["mean"], 0.0)
        self.assertAlmostEqual(figures["sigma"], math.sqrt(3.5 / 2))
        self.assertAlmostEqual(figures["rms"], math.sqrt(3.5 / 3))
        self.assertAlmostEqual(figures["largest"], 1.5)

    def test_largest_is_magnitude_in_both_orders(self):
        for errors in ([0.2, -0.9], [-0.9, 0.2]):
            self.assertAlmostEqual(lo_seeds.spread(errors)["largest"], 0.9)

    def test_offset_shows_in_mean_not_sigma(self):
        figures = lo_seeds.spread([1.0, 1.0, 1.0])
        self.assertAlmostEqual(figures["mean"], 1.0)
        self.assertAlmostEqual(figures["sigma"], 0.0)
        self.assertAlmostEqual(figures["rms"], 1.0)

    def test_no_errors_fails(self):
        with self.assertRaises(ValueError):
            lo_seeds.spread([])

    def test_missing_sample_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                lo_seeds.sample_folder(folder)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_plots.py    Parsers of the datasheet plots
# ----------------------------------------------------------------------------

import unittest
from pathlib import Path

from tools.plots import PlotError, compression_steps, lo_phase_points, parse_where

CASES = Path(__file__).parent / "cases"


class PlotsTest(unittest.TestCase):

    def test_where_cells(self):
        self.assertEqual(parse_where("slow band=1 flo=2400000000.0 plo=-6 sample 4"),
                         ("slow", 4, {"band": 1.0, "flo": 2.4e9, "plo": -6.0}))
        self.assertEqual(parse_where("typical"), ("typical", None, {}))
        with self.assertRaises(PlotError):
            parse_where("typical flo")
        with self.assertRaises(PlotError):
            parse_where("")

    def test_lo_points_sorted_and_nominal(self):
        rows = [
            {"row": "lo_phase_high", "where": "typical band=1 flo=5000000000.0 plo=-6", "value": "0.05"},
            {"row": "lo_phase_high", "where": "typical band=1 flo=1500000000.0 plo=-6", "value": "0.13"},
            {"row": "lo_phase_matching_high", "where": "typical band=1 flo=2400000000.0 plo=-6 sample 1", "value": "0.4"},
            {"row": "lo_phase_high", "where": "typical band=1 flo=2400000000.0 plo=-6 sample 2", "value": "0.9"},
        ]
        points = lo_phase_points(rows)
        self.assertEqual(points, {("typical", -6.0): [(1.5e9, 1, 0.13), (5e9, 1, 0.05)]})
        with self.assertRaises(PlotError):
            lo_phase_points(rows[2:3])

    def test_compression_steps(self):
        steps = compression_steps((CASES / "p1db_post_three_steps.log").read_text())
        self.assertEqual(steps, [(0.1, -15.746), (0.4, -4.058), (1.0, 0.766)])
        with self.assertRaises(PlotError):
            compression_steps("op1db_dbm = -1.099\n")


if __name__ == "__main__":
    unittest.main()

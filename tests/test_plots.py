# ----------------------------------------------------------------------------
# test_plots.py    Parsers of the datasheet plots
# ----------------------------------------------------------------------------

import unittest
import tempfile
from pathlib import Path

from tools.plots import (SPECTRUM_COLUMNS, SWEEP_COLUMNS, TRIM_COLUMNS, PlotError, compression_steps,
                         lo_phase_points, parse_where, read_table, spectrum_series, sweep_series)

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


    def test_sweep_series(self):
        series = sweep_series(read_table(CASES / "sweep_two_runs.csv", SWEEP_COLUMNS))
        self.assertEqual(sorted(series), [("typical", -6.0, 1), ("typical", 0.0, 0)])
        self.assertEqual(series["typical", -6.0, 1],
                         [(1.5, -3.917, 60.1, -58.0), (2.4, -4.117, 57.339, -57.204)])
        rows = read_table(CASES / "sweep_two_runs.csv", SWEEP_COLUMNS)
        with self.assertRaises(PlotError):
            sweep_series(rows + rows[:1])

    def test_spectrum_series(self):
        series = spectrum_series(read_table(CASES / "spectrum_two_pairs.csv", SPECTRUM_COLUMNS))
        self.assertEqual(series[("composite", 0.2)], [(2.43, -61.0), (2.45, -7.25)])
        self.assertEqual(series[("per_tone", 0.4)], [(2.47, -1.5)])

    def test_trim_rows(self):
        rows = read_table(CASES / "trim_two_samples.csv", TRIM_COLUMNS)
        self.assertEqual([(row["seed"], row["code_i"], row["code_q"]) for row in rows], [(24, 4, -5), (12, -5, -2)])
        self.assertEqual(rows[1]["ft_hot_after_dbc"], -56.6)

    def test_garbled_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.csv"
            path.write_text("pair,peak_v,frequency_ghz,level_dbm\ncomposite,0.2,2.45,loud\n")
            with self.assertRaises(PlotError):
                read_table(path, SPECTRUM_COLUMNS)
            path.write_text("pair,peak_v,frequency_ghz\ncomposite,0.2,2.45\n")
            with self.assertRaises(PlotError):
                read_table(path, SPECTRUM_COLUMNS)
            path.write_text("pair,peak_v,frequency_ghz,level_dbm\n")
            with self.assertRaises(PlotError):
                read_table(path, SPECTRUM_COLUMNS)
            with self.assertRaises(PlotError):
                read_table(Path(folder) / "missing.csv", SPECTRUM_COLUMNS)

if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_records.py    Trim search, record tables and two-tone figures
# ----------------------------------------------------------------------------

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure.tone import MeasureError
from measure.trim import read_sinks
from records import gather, model, trim, trim_table

# 10 nA at code 0 and 1.5 uA a code on ip, 1.4 uA a code on qn
TABLE = Path(__file__).parent / "cases" / "trim_dac_table.txt"


def sample_folder(root, seed, text):
    folder = Path(root) / f"typical_sample_{seed}"
    folder.mkdir()
    (folder / "header.spice").write_text(f"* typical sample {seed}\n.option seed={seed} rshunt=1e9\n")
    (folder / "command.log").write_text(text + "command cpu time 3.50 s\n")
    return folder


def rank_log(estimate):
    return (f"gm_dc_i_ua = 1.0\ngm_dc_q_ua = -2.0\ngm_ms = 3.1\nft_dc_dbc = {estimate}\n")


# ---- trim search -------------------------------------------------------------

class TrimSearch(unittest.TestCase):

    def setUp(self):
        self.sinks = read_sinks(TABLE)

    def test_signed_codes(self):
        currents = trim.signed_currents(self.sinks, 8, -5)
        self.assertAlmostEqual(currents["trim_ip"] * 1e6, 12.01, places=6)
        self.assertAlmostEqual(currents["trim_in"] * 1e6, 0.01, places=6)
        self.assertAlmostEqual(currents["trim_qp"] * 1e6, 0.01, places=6)
        self.assertAlmostEqual(currents["trim_qn"] * 1e6, 7.01, places=6)
        self.assertAlmostEqual(trim.net_current(self.sinks, "q", -5) * 1e6, -7.0, places=6)
        with self.assertRaises(MeasureError):
            trim.signed_currents(self.sinks, 32, 0)

    def test_null_of_two_paths(self):
        slope_i, slope_q = 1000 + 200j, -150 + 900j
        wanted_i, wanted_q = 12e-6, -7e-6
        zero = -(slope_i * wanted_i + slope_q * wanted_q)
        current_i, current_q = trim.solve_currents(zero, zero + slope_i * 24e-6, zero + slope_q * 24e-6,
                                                   24e-6, 24e-6)
        self.assertAlmostEqual(current_i * 1e6, 12.0, places=6)
        self.assertAlmostEqual(current_q * 1e6, -7.0, places=6)
        self.assertEqual(trim.nearest_code(self.sinks, "i", current_i), 8)
        self.assertEqual(trim.nearest_code(self.sinks, "q", current_q), -5)

    def test_code_is_clamped(self):
        self.assertEqual(trim.nearest_code(self.sinks, "i", 100e-6), 31)
        self.assertEqual(trim.nearest_code(self.sinks, "i", -100e-6), -31)
        with self.assertRaises(MeasureError):
            trim.nearest_code(self.sinks, "i", math.nan)

    def test_probes_that_do_not_move(self):
        with self.assertRaises(MeasureError):
            trim.solve_currents(1e-3, 1e-3, 2e-3, 24e-6, 24e-6)

    def test_feedthrough_estimate(self):
        self.assertAlmostEqual(trim.feedthrough_estimate(3e-6, -4e-6, 3.125e-3, 0.4), -47.959, places=3)
        with self.assertRaises(MeasureError):
            trim.feedthrough_estimate(0.0, 0.0, 3.125e-3, 0.4)

    def test_selected_seeds(self):
        self.assertEqual(trim.selected_seeds("24 29 12\n"), {12, 24, 29})
        for text in (None, "", "24,29", "24 x"):
            with self.assertRaises(trim.BenchError):
                trim.selected_seeds(text)

    def test_trim_code_line(self):
        deck = ".param flo=2.4g\n.param trim_i=0 trim_q=0\n"
        self.assertIn(".param trim_i=-3 trim_q=17", trim.with_codes(deck, -3, 17))
        with self.assertRaises(trim.decks.DeckError):
            trim.with_codes(".param flo=2.4g\n", 1, 1)


# ---- record tables -----------------------------------------------------------

class TrimTable(unittest.TestCase):

    def test_figures(self):
        found = trim_table.figures("# note = 3\ncode_i = -5\nft_after_dbc = -61.250\n", ("code_i", "ft_after_dbc"))
        self.assertEqual(found, {"code_i": -5.0, "ft_after_dbc": -61.25})
        with self.assertRaises(trim_table.TableError):
            trim_table.figures("code_i = 2\n", ("code_i", "code_q"))
        with self.assertRaises(trim_table.TableError):
            trim_table.figures("code_i = 2\ncode_i = 3\n", ("code_i",))
        with self.assertRaises(trim_table.TableError):
            trim_table.figures("code_i = nan3\n", ("code_i",))

    def test_worst_in_both_orders(self):
        for estimates in ((-50.0, -43.5, -45.25), (-43.5, -45.25, -50.0)):
            with tempfile.TemporaryDirectory() as root:
                for seed, estimate in zip((3, 7, 11), estimates):
                    sample_folder(root, seed, rank_log(estimate))
                order = [seed for _, seed in sorted(zip(estimates, (3, 7, 11)), reverse=True)]
                self.assertEqual(trim_table.worst(root, 2), order[:2])
                with self.assertRaises(trim_table.TableError):
                    trim_table.worst(root, 4)

    def test_sample_without_cpu_line(self):
        with tempfile.TemporaryDirectory() as root:
            folder = sample_folder(root, 2, rank_log(-44.0))
            (folder / "command.log").write_text(rank_log(-44.0))
            with self.assertRaises(trim_table.TableError):
                trim_table.ranked(root)
        with self.assertRaises(trim_table.TableError):
            trim_table.ranked("/nonexistent/records/rank")


class Gather(unittest.TestCase):

    def test_log_figures(self):
        values, cpu = gather.log_figures("# band 0\nflat_low_db = 0.083\noip3_dbm = 14.5\n"
                                         "command cpu time 251.30 s\n")
        self.assertEqual(values, {"flat_low_db": 0.083, "oip3_dbm": 14.5})
        self.assertEqual(cpu, 251.3)
        with self.assertRaises(gather.GatherError):
            gather.log_figures("flat_low_db = 0.083\n")
        with self.assertRaises(gather.GatherError):
            gather.log_figures("flat_low_db = abc\ncommand cpu time 1.00 s\n")

    def test_tables_share_a_header(self):
        with tempfile.TemporaryDirectory() as root:
            for name, header in (("typical_plo=-6", "band,flo_ghz"), ("typical_plo=0", "band,flo_ghz")):
                (Path(root) / name).mkdir()
                (Path(root) / name / "sweep.csv").write_text(f"{header}\n0,0.3\n")
            header, rows = gather.tables(root, "sweep.csv")
            self.assertEqual(header, ["band", "flo_ghz"])
            self.assertEqual(len(rows), 2)
            (Path(root) / "typical_plo=0" / "sweep.csv").write_text("band,wanted_dbm\n0,-4\n")
            with self.assertRaises(gather.GatherError):
                gather.tables(root, "sweep.csv")


# ---- two-tone figures ----------------------------------------------------------

class TwoTone(unittest.TestCase):

    def waveform(self, products):
        flo, low, high = 2.4e9, 50e6, 70e6
        time = np.arange(0, 100e-9 + 0.5e-12, 1e-12)
        parts = ((flo + low, 0.25), (flo + high, 0.2), (flo + 2 * low - high, products[0]),
                 (flo + 2 * high - low, products[1]), (flo, 0.05))
        voltage = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in parts)
        return time, voltage

    def test_intercept_in_both_orders(self):
        for products in ((0.002, 0.001), (0.001, 0.002)):
            time, voltage = self.waveform(products)
            figures = model.two_tone_figures(time, voltage, 2.4e9, (70e6, 50e6), 0.0, 100e-9)
            self.assertAlmostEqual(figures["tone_dbm"], -3.9794, delta=0.002)
            self.assertAlmostEqual(figures["im3_dbc"], -40.0, delta=0.002)
            self.assertAlmostEqual(figures["oip3_dbm"], 16.0206, delta=0.002)

    def test_intercept_needs_a_lower_product(self):
        self.assertAlmostEqual(model.intercept(-10.0, -50.0), 10.0)
        with self.assertRaises(MeasureError):
            model.intercept(-10.0, -5.0)

    def test_window_of_whole_periods(self):
        time, voltage = self.waveform((0.002, 0.001))
        with self.assertRaises(MeasureError):
            model.two_tone_figures(time, voltage, 2.4e9, (50e6, 70e6), 0.0, 95e-9)


if __name__ == "__main__":
    unittest.main()

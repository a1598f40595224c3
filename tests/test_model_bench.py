# ----------------------------------------------------------------------------
# test_model_bench.py    Tests of the model and model_agree benches
# ----------------------------------------------------------------------------

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))

import agree
import run as model_bench
from measure.modulator import PathQuadrature

REFERENCE = (1, 2.4e9)
CHAIN = ".param flo={flo} fbb=60meg plo=-6 bbpeak=0.4 band={band}\n"


def point(conversion_i, conversion_q, phase_deg=0.15):
    """A band point whose Gm stages are linear at 5 mS and whose carrier has no offset."""
    windows = [{"carrier": 0j, "v_i": 0.0, "v_q": 0.0, "gm_i": 0.0, "gm_q": 0.0},
               {"carrier": conversion_i * 1e-3, "v_i": 0.2, "v_q": 0.0, "gm_i": 1e-3, "gm_q": 0.0},
               {"carrier": conversion_q * 1e-3, "v_i": 0.0, "v_q": 0.2, "gm_i": 0.0, "gm_q": 1e-3},
               {"carrier": conversion_i * 4e-3, "v_i": 0.8, "v_q": 0.0, "gm_i": 4e-3, "gm_q": 0.0}]
    return PathQuadrature(phase_deg, 0.001), windows


class Agreement(unittest.TestCase):

    def test_known_differences(self):
        figures = agree.agreement({"ssb_dbc": 57.346, "wanted_dbm": -4.111},
                                  {"ssb_dbc": 57.184, "wanted_dbm": -4.057})
        self.assertAlmostEqual(figures["ssb_agree_db"], 0.162, places=9)
        self.assertAlmostEqual(figures["wanted_agree_db"], 0.054, places=9)
        self.assertAlmostEqual(figures["ssb_diff_db"], 0.162, places=9)
        self.assertAlmostEqual(figures["wanted_diff_db"], -0.054, places=9)

    def test_both_orders(self):
        model, chain = {"ssb_dbc": 76.486, "wanted_dbm": -3.96}, {"ssb_dbc": 77.757, "wanted_dbm": -3.913}
        forward, backward = agree.agreement(model, chain), agree.agreement(chain, model)
        self.assertAlmostEqual(forward["ssb_agree_db"], 1.271, places=9)
        self.assertAlmostEqual(backward["ssb_agree_db"], 1.271, places=9)
        self.assertAlmostEqual(forward["ssb_diff_db"], -backward["ssb_diff_db"], places=12)
        self.assertLess(forward["ssb_diff_db"], 0)

    def test_missing_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            agree.agreement({"ssb_dbc": 57.3}, {"ssb_dbc": 57.2, "wanted_dbm": -4.0})
        with self.assertRaises(model_bench.BenchError):
            agree.agreement({"ssb_dbc": 57.3, "wanted_dbm": -4.1}, {"wanted_dbm": -4.0})


class ReferenceParameters(unittest.TestCase):

    def test_known_point(self):
        values, notes = agree.reference_parameters(point(100 + 0j, 100j), REFERENCE)
        zt = 20 * math.log10(100 * model_bench.thevenin(2.4e9))
        self.assertAlmostEqual(values["gm_i"], 5e-3, places=12)
        self.assertAlmostEqual(values["gm_q"], 5e-3, places=12)
        self.assertEqual(values["v_sat"], 10.0)
        self.assertAlmostEqual(values["i_off_i"], 0.0, places=12)
        for label in ("h1", "h2", "h3", "h4"):
            self.assertAlmostEqual(values[f"zt_{label}"], zt, places=9)
            self.assertAlmostEqual(values[f"lo_phase_{label}"], 0.15, places=12)
        self.assertNotIn("zt_l1", values)
        self.assertTrue(any("2.40 GHz" in note for note in notes))

    def test_conversion_twice_as_large(self):
        once, _ = agree.reference_parameters(point(100 + 0j, 100j), REFERENCE)
        twice, _ = agree.reference_parameters(point(200 + 0j, 200j), REFERENCE)
        self.assertAlmostEqual(twice["zt_h3"] - once["zt_h3"], 20 * math.log10(2), places=9)

    def test_phase_keeps_its_sign(self):
        values, _ = agree.reference_parameters(point(100 + 0j, 100j, phase_deg=-0.4), REFERENCE)
        self.assertAlmostEqual(values["lo_phase_h1"], -0.4, places=12)

    def test_point_without_gm_currents_fails(self):
        lo, windows = point(100 + 0j, 100j)
        for window in windows:
            del window["gm_i"], window["gm_q"]
        with self.assertRaises(KeyError):
            agree.reference_parameters((lo, windows), REFERENCE)


class ReferencePoint(unittest.TestCase):

    def test_chain_at_a_high_band_point(self):
        self.assertEqual(model_bench.reference_point(CHAIN.format(flo="2.4g", band=1)), REFERENCE)

    def test_chain_off_the_band_points_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.reference_point(CHAIN.format(flo="2.2g", band=1))
        with self.assertRaises(model_bench.BenchError):
            model_bench.reference_point(CHAIN.format(flo="2.4g", band=0))


if __name__ == "__main__":
    unittest.main()

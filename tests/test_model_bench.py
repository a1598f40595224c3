# ----------------------------------------------------------------------------
# test_model_bench.py    Tests of the model and model_agree benches
# ----------------------------------------------------------------------------

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))

import numpy as np

import agree
import decks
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

    def test_amplitude_at_every_label(self):
        values, _ = agree.reference_parameters(point(100 + 0j, 100j), REFERENCE)
        for label in ("h1", "h2", "h3", "h4"):
            self.assertAlmostEqual(values[f"lo_amp_{label}"], 0.001, places=12)
        self.assertNotIn("lo_amp_l1", values)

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


# A made-up mixer with the port order of circuit/mixer.sp and two devices a
# quad position, written for these tests.
MIXER = """.subckt mixer_cell vr gnd vcm bbp bbn lop lon out_p out_n coll_p coll_n
xqgp1 coll_p bbp emit gnd npn13G2 Nx=1
xqgn1 coll_n bbn emit gnd npn13G2 Nx=1
xqsa1 out_n lop coll_p gnd npn13G2 Nx=1
xqsa2 out_n lop coll_p gnd npn13G2 Nx=1
xqsb1 out_p lon coll_p gnd npn13G2 Nx=1
xqsb2 out_p lon coll_p gnd npn13G2 Nx=1
xqsc1 out_p lop coll_n gnd npn13G2 Nx=1
xqsc2 out_p lop coll_n gnd npn13G2 Nx=1
xqsd1 out_n lon coll_n gnd npn13G2 Nx=1
xqsd2 out_n lon coll_n gnd npn13G2 Nx=1
.ends
.subckt mixer vr gnd vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn out_p out_n
xcell_i vr gnd vcm bbip bbin lo_ip lo_in out_p out_n cip cin mixer_cell
xcell_q vr gnd vcm bbqp bbqn lo_qp lo_qn out_p out_n cqp cqn mixer_cell
.ends
"""
TOP = """.subckt haute_quad vr gnd
xmixer vr gnd vcm a b c d e f g h out_p out_n mixer
.ends
"""


class QuadDevices(unittest.TestCase):

    def test_eight_positions_of_two(self):
        quads = decks.quad_devices(MIXER, TOP, "xdut")
        self.assertEqual(len(quads), 8)
        self.assertEqual(quads["i", "p", "n"], ["@q.xdut.xmixer.xcell_i.xqsa1.qnpn13g2[ic]",
                                                "@q.xdut.xmixer.xcell_i.xqsa2.qnpn13g2[ic]"])
        self.assertEqual(quads["q", "n", "p"][0], "@q.xdut.xmixer.xcell_q.xqsc1.qnpn13g2[ic]")

    def test_gm_devices_are_not_quads(self):
        gm = decks.gm_devices(MIXER, TOP, "xdut")
        self.assertEqual(gm["i", "p"], ["@q.xdut.xmixer.xcell_i.xqgp1.qnpn13g2[ic]"])
        for paths in decks.quad_devices(MIXER, TOP, "xdut").values():
            self.assertFalse(any(".xqg" in path for path in paths))

    def test_point_saves_add_gm_currents_when_given(self):
        quads, gm = decks.quad_devices(MIXER, TOP, "xdut"), decks.gm_devices(MIXER, TOP, "xdut")
        plain, with_gm = model_bench.point_saves(quads), model_bench.point_saves(quads, gm)
        self.assertEqual(plain[0], "v(rfload)")
        self.assertEqual(len(plain), 5 + 16)
        self.assertEqual(with_gm[:len(plain)], plain)
        self.assertEqual(with_gm[len(plain):], [path for paths in gm.values() for path in paths])

    def test_missing_quad_device_fails(self):
        with self.assertRaises(decks.DeckError):
            decks.quad_devices(MIXER.replace("xqsd2 out_n lon coll_n", "xqsd2 out_n vcm coll_n"), TOP, "xdut")


class SwitchingFunction(unittest.TestCase):

    def plot(self, steer_i, steer_q):
        """Collector currents of 1 mA a side, split by the given steering (-1 to 1)."""
        vectors = {}
        quads = decks.quad_devices(MIXER, TOP, "xdut")
        for (cell, side, out), paths in quads.items():
            steer = {"i": steer_i, "q": steer_q}[cell] * (1 if side == "p" else -1)
            share = (1 + steer) / 2 if out == "p" else (1 - steer) / 2
            for path in paths:
                vectors[f"i({path})"] = 0.5e-3 * share
        return vectors, quads

    def test_sides_add(self):
        vectors, quads = self.plot(np.array([0.5, -0.5]), np.array([0.25, 0.0]))
        self.assertTrue(np.allclose(model_bench.switching_function(vectors, quads, "i"), [1.0, -1.0]))
        self.assertTrue(np.allclose(model_bench.switching_function(vectors, quads, "q"), [0.5, 0.0]))


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_vce.py    Tests of the collector-emitter scan
# ----------------------------------------------------------------------------

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure.raw import Plot
from measure.tone import MeasureError
from measure.vce import devices, main, nets, scan, write_script

CASES = Path(__file__).parent / "cases"
LISTING = (CASES / "listing_three_hbts.txt").read_text()


def plot_of(columns):
    return Plot("Transient Analysis", "real", {name: np.asarray(value, float) for name, value in columns.items()})


class Parse(unittest.TestCase):

    def test_finds_every_npn13g2_and_nothing_else(self):
        found = devices(LISTING)
        self.assertEqual([hbt.name for hbt in found],
                         ["q.xdut.xq1.qnpn13g2", "q.xdut.xq2.qnpn13g2", "q.xdut.xbias.xq3.qnpn13g2"])
        self.assertEqual((found[0].collector, found[0].base, found[0].emitter),
                         ("xdut.c1", "xdut.b", "xdut.tail"))

    def test_nets_leave_out_ground(self):
        self.assertEqual(nets(devices(LISTING)), ["xdut.b", "xdut.c1", "xdut.c2", "xdut.tail"])

    def test_listing_without_hbt_fails(self):
        with self.assertRaises(MeasureError):
            devices("  12 : r1 a b 1k\n  13 : vvcc vcc 0 3.3\n")

    def test_cut_hbt_line_fails(self):
        with self.assertRaises(MeasureError):
            devices("  1471 : q.x1.qnpn13g2 c b\n")


class Scan(unittest.TestCase):

    def setUp(self):
        self.hbts = devices(LISTING)
        time = np.array([0.0, 1.0, 2.0, 3.0])
        self.columns = {
            "time": time,
            "xdut.c1": [1.0, 2.0, 1.5, 1.0],
            "xdut.c2": [1.0, 1.2, 1.2, 2.2],
            "xdut.tail": [0.5, 0.5, 0.5, 0.5],
            "xdut.b": [0.9, 0.9, 0.9, 0.9],
        }

    def test_worst_device_and_time(self):
        result = scan(self.hbts, plot_of(self.columns))
        self.assertEqual(result.device, "q.xdut.xq2.qnpn13g2")
        self.assertAlmostEqual(result.volts, 1.7)
        self.assertEqual(result.time, 3.0)

    def test_worst_in_both_orders(self):
        forward = scan(self.hbts, plot_of(self.columns))
        backward = scan(list(reversed(self.hbts)), plot_of(self.columns))
        self.assertEqual((forward.device, forward.volts), (backward.device, backward.volts))

        self.columns["xdut.c1"] = [1.0, 2.6, 1.5, 1.0]
        forward = scan(self.hbts, plot_of(self.columns))
        backward = scan(list(reversed(self.hbts)), plot_of(self.columns))
        self.assertEqual(forward.device, "q.xdut.xq1.qnpn13g2")
        self.assertEqual((forward.device, forward.volts), (backward.device, backward.volts))

    def test_collector_minus_emitter_not_reversed(self):
        self.columns["xdut.tail"] = [3.0, 3.0, 3.0, 3.0]
        result = scan(self.hbts, plot_of(self.columns))
        self.assertAlmostEqual(result.volts, 0.9)
        self.assertEqual(result.device, "q.xdut.xbias.xq3.qnpn13g2")

    def test_window(self):
        result = scan(self.hbts, plot_of(self.columns), start=0.5, stop=2.5)
        self.assertAlmostEqual(result.volts, 1.5)
        self.assertEqual(result.device, "q.xdut.xq1.qnpn13g2")

    def test_missing_net_fails(self):
        del self.columns["xdut.c2"]
        with self.assertRaises(MeasureError):
            scan(self.hbts, plot_of(self.columns))

    def test_empty_window_fails(self):
        with self.assertRaises(MeasureError):
            scan(self.hbts, plot_of(self.columns), start=5.0)


class Script(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_script_saves_every_net_then_runs(self):
        path = self.folder / "scan.sp"
        write_script(devices(LISTING), path, ["tran", "1p", "10n"], ["vvcc#branch"])
        lines = path.read_text().splitlines()
        self.assertEqual(lines[:2], ["*ng_script", ".control"])
        saved = " ".join(line for line in lines if line.startswith("save "))
        for net in ("xdut.b", "xdut.c1", "xdut.c2", "xdut.tail"):
            self.assertIn(f"v({net})", saved)
        self.assertNotIn("v(0)", saved)
        self.assertIn("vvcc#branch", saved)
        self.assertEqual(lines[-2:], ["tran 1p 10n", ".endc"])

    def test_command_line(self):
        listing = self.folder / "listing.txt"
        listing.write_text(LISTING)
        script = self.folder / "scan.sp"
        self.assertEqual(main(["--save", "vvcc#branch", str(listing), str(script), "op"]), 0)
        self.assertIn("op", script.read_text().splitlines())

    def test_command_line_missing_listing_fails(self):
        self.assertEqual(main([str(self.folder / "absent.txt"), str(self.folder / "scan.sp"), "op"]), 1)


if __name__ == "__main__":
    unittest.main()

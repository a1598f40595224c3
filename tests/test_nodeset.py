# ----------------------------------------------------------------------------
# test_nodeset.py    Tests of the operating point carried into a deck copy
# ----------------------------------------------------------------------------

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

import numpy as np

from measure.nodeset import main, nodesets, with_nodesets
from measure.raw import Plot, read_raw
from measure.tone import MeasureError
from tests.test_raw import binary_raw

DECK = """* run at tt
vvcc vcc 0 3.3
r1 vcc mid 1k
r2 mid 0 1k
.control
op
.endc
.end
"""


def op_raw(names, values):
    return binary_raw(names, [np.array([value]) for value in values]).replace(
        b"Transient Analysis", b"Operating Point")


class Nodesets(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, content):
        path = self.folder / name
        path.write_bytes(content) if isinstance(content, bytes) else path.write_text(content)
        return path

    def test_node_voltages_only(self):
        names = ["v(vcc)", "v(mid)", "x1.neg", "vvcc#branch", "n.x1.nr1#i1"]
        plot = read_raw(self.write("op.raw", op_raw(names, [3.3, 1.65, -0.25, -1.65e-3, 9.0])))
        self.assertEqual(nodesets(plot), [("vcc", 3.3), ("mid", 1.65), ("x1.neg", -0.25)])

    def test_lines_before_the_control_block(self):
        copy = with_nodesets(DECK, [("mid", 1.65), ("x1.neg", -0.25)])
        self.assertIn(".nodeset v(mid)=1.65\n.nodeset v(x1.neg)=-0.25\n.control\n", copy)
        self.assertTrue(copy.startswith(DECK[:DECK.index(".control")]))
        self.assertTrue(copy.endswith(DECK[DECK.index(".control"):]))

    def test_command_writes_the_copy(self):
        deck = self.write("run.sp", DECK)
        raw = self.write("op.raw", op_raw(["v(vcc)", "v(mid)"], [3.3, 1.65]))
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(deck), str(raw), str(self.folder / "copy.sp")]), 0)
        self.assertIn(".nodeset v(mid)=1.65\n", (self.folder / "copy.sp").read_text())

    def test_transient_plot_fails(self):
        plot = read_raw(self.write("tran.raw", binary_raw(["time", "v(mid)"], [np.zeros(2), np.ones(2)])))
        with self.assertRaises(MeasureError):
            nodesets(plot)

    def test_not_a_number_fails(self):
        plot = Plot("Operating Point", "real", {"vcc": np.array([3.3]), "mid": np.array([float("nan")])})
        with self.assertRaises(MeasureError):
            nodesets(plot)
        deck = self.write("run.sp", DECK)
        raw = self.write("op.raw", op_raw(["v(vcc)", "v(mid)"], [3.3, float("nan")]))
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(deck), str(raw), str(self.folder / "copy.sp")]), 1)

    def test_plot_without_nodes_fails(self):
        plot = read_raw(self.write("op.raw", op_raw(["vvcc#branch"], [-1e-3])))
        with self.assertRaises(MeasureError):
            nodesets(plot)

    def test_deck_without_or_with_two_control_blocks_fails(self):
        with self.assertRaises(MeasureError):
            with_nodesets(DECK.replace(".control\nop\n.endc\n", ""), [("mid", 1.0)])
        with self.assertRaises(MeasureError):
            with_nodesets(DECK + ".control\nop\n.endc\n", [("mid", 1.0)])

    def test_missing_or_garbled_input_fails(self):
        deck = self.write("run.sp", DECK)
        garbled = self.write("garbled.raw", b"Title: test\nPlotname: Operating Point\nBinary:\n\x00\x01")
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(deck), str(self.folder / "absent.raw"), str(self.folder / "a.sp")]), 1)
            self.assertEqual(main([str(deck), str(garbled), str(self.folder / "b.sp")]), 1)
        self.assertFalse((self.folder / "a.sp").exists())
        self.assertFalse((self.folder / "b.sp").exists())


if __name__ == "__main__":
    unittest.main()

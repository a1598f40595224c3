# ----------------------------------------------------------------------------
# test_reduce_extraction.py    Tests of the extracted netlist reduction
# ----------------------------------------------------------------------------

import unittest
from pathlib import Path

from tools.reduce_extraction import ReduceError, reduce, value

CASES = Path(__file__).resolve().parent / "cases"


def parsed(text):
    devices, capacitors = [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith((".", "*")):
            continue
        if fields[0].startswith("C"):
            capacitors[tuple(sorted(fields[1:3]))] = capacitors.get(tuple(sorted(fields[1:3])), 0.0) + float(fields[3])
        else:
            devices.append(fields)
    return devices, capacitors


class KnownAnswers(unittest.TestCase):

    def setUp(self):
        self.text = reduce((CASES / "extracted_small.spice").read_text(), 1e-16)
        self.devices, self.capacitors = parsed(self.text)

    def by_model(self, model):
        return [d for d in self.devices if model in d]

    def test_fingers_become_one_device_with_their_junctions(self):
        mos = self.by_model("sg13_hv_nmos")
        self.assertEqual(len(mos), 1)
        params = dict(f.split("=") for f in mos[0] if "=" in f)
        self.assertAlmostEqual(value(params["w"]), 20e-6)
        self.assertEqual(params["ng"], "2")
        # a: drain of X0 (1.9p) and source of X1 (1.9p); mid: 3.4p + 1.9p
        areas = {mos[0][1]: value(params["ad"]), mos[0][3]: value(params["as"])}
        self.assertAlmostEqual(areas["a"], 3.8e-12)
        self.assertAlmostEqual(areas["mid"], 5.3e-12)

    def test_shorted_dummies_are_dropped(self):
        self.assertEqual(len(self.by_model("npn13g2")), 1)
        self.assertFalse([d for d in self.by_model("rppd") if d[1] == d[2]])

    def test_series_and_parallel_strips_merge(self):
        strips = {tuple(sorted(d[1:3])): dict(f.split("=") for f in d if "=" in f) for d in self.by_model("rppd")}
        self.assertAlmostEqual(value(strips[("a", "b")]["l"]), 30e-6)
        self.assertAlmostEqual(value(strips[("b", "vdd")]["w"]), 4e-6)
        self.assertEqual(len(strips), 2)

    def test_capacitance_moves_but_is_not_lost(self):
        # couplings of 2.09 fF in parallel, 2 fF through the floating net in
        # series, and the 1 fF of the merged strips' middle node split
        self.assertAlmostEqual(self.capacitors[("a", "b")], 2.09e-15 + 2e-15)
        self.assertAlmostEqual(self.capacitors[("a", "gnd")], 3e-15 + 0.5e-15)
        self.assertAlmostEqual(self.capacitors[("b", "gnd")], 0.5e-15)
        nets = {field for line in self.text.splitlines()[2:] for field in line.split()[1:3]}
        self.assertNotIn("f1", nets)
        self.assertNotIn("n1", nets)

    def test_small_couplings_go_to_ground_in_both_orders(self):
        devices, capacitors = parsed(reduce((CASES / "extracted_small.spice").read_text(), 5e-15))
        self.assertNotIn(("a", "b"), capacitors)
        self.assertAlmostEqual(capacitors[("a", "gnd")], 3e-15 + 0.5e-15 + 4.09e-15)
        self.assertAlmostEqual(capacitors[("b", "gnd")], 0.5e-15 + 4.09e-15)
        _, just_under = parsed(reduce((CASES / "extracted_small.spice").read_text(), 4.0e-15))
        self.assertIn(("a", "b"), just_under)


class BadInput(unittest.TestCase):

    def test_unknown_device_fails(self):
        with self.assertRaises(ReduceError):
            reduce(".subckt c a gnd\nX0 a gnd mystery w=1u\n.ends c\n", 1e-16)

    def test_unread_line_fails(self):
        with self.assertRaises(ReduceError):
            reduce(".subckt c a gnd\nL0 a gnd 1n\n.ends c\n", 1e-16)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ReduceError):
            reduce("X0 a b cap_cmim l=1u w=1u\n", 1e-16)

    def test_garbled_number_fails(self):
        with self.assertRaises(ReduceError):
            reduce(".subckt c a gnd\nC0 a gnd 2xf\n.ends c\n", 1e-16)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_coupling_table.py    Tests of the filter output coupling table
# ----------------------------------------------------------------------------

import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tools.coupling_table import (OUTPUTS, CouplingError, main, phase_of, read, spread, table,
                                  turned)

CASE = Path(__file__).parent / "cases" / "coupling_small.spice"
RING = ["ip", "qp", "in", "qn"]


def femto(lines):
    return {label: [round(v * 1e15, 6) for v in values] for label, values in lines}


class KnownAnswers(unittest.TestCase):

    def setUp(self):
        self.pairs, self.floating = read(CASE)
        self.lines = table(self.pairs, self.floating)

    def test_every_line_in_the_first_outputs_frame(self):
        self.assertEqual(femto(self.lines), {
            "gnd":           [60.0, 60.0, 57.0, 58.0],
            "ppf_qp":        [6.0, 6.0, 7.0, 6.0],
            "ppf_in":        [8.0, 8.0, 8.0, 8.0],
            "ppf_qn":        [6.0, 6.0, 6.0, 7.0],
            "xppf_s2_qn":    [3.8, 3.8, 3.8, 4.0],
            "xlim_i_base_p": [1.9, 1.9, 1.9, 1.9],
            "xppf_low_band": [1.2, 0.5, 0.5, 0.5],
        })

    def test_ground_first_then_the_outputs_then_by_size(self):
        self.assertEqual([label for label, _ in self.lines],
                         ["gnd", "ppf_qp", "ppf_in", "ppf_qn", "xppf_s2_qn", "xlim_i_base_p",
                          "xppf_low_band"])

    def test_floating_metal_is_one_line(self):
        lines = femto(table(self.pairs, self.floating, threshold=0.25e-15))
        self.assertEqual(lines["(floating metal)"], [0.3, 0.2, 0.0, 0.0])
        self.assertEqual(lines["vr"], [0.4, 0.0, 0.0, 0.0])
        self.assertNotIn("net_f1", lines)
        self.assertEqual(list(lines)[-1], "(floating metal)")

    def test_continued_line_and_units(self):
        self.assertAlmostEqual(self.pairs[("ppf_in", "ppf_qn")], 7e-15)
        self.assertAlmostEqual(self.pairs[("gnd", "ppf_qn")], 58e-15)

    def test_spread(self):
        self.assertAlmostEqual(spread([60e-15, 60e-15, 57e-15, 58e-15]), 300 / 58.75)
        self.assertAlmostEqual(spread([12.0, 10.0, 10.0, 10.0]), 200 / 10.5)
        self.assertAlmostEqual(spread([10.0, 10.0, 10.0, 12.0]), 200 / 10.5)
        self.assertEqual(spread([0.0] * 4), 0.0)


class Phases(unittest.TestCase):

    def test_both_spellings(self):
        self.assertEqual(phase_of("xppf_s2_qn"), "qn")
        self.assertEqual(phase_of("xlim_q_base_p"), "qp")
        self.assertEqual(phase_of("i_n"), "in")
        self.assertIsNone(phase_of("xppf_low_band"))
        self.assertIsNone(phase_of("xlim_i_bias"))

    def test_turning_back_round_the_ring(self):
        self.assertEqual(turned("xppf_s2_ip", RING, 1), "xppf_s2_qn")
        self.assertEqual(turned("xppf_s2_qp", RING, 2), "xppf_s2_qn")
        self.assertEqual(turned("xlim_q_base_n", RING, 3), "xlim_i_base_p")
        self.assertEqual(turned("gnd", RING, 2), "gnd")

    def test_order_by_size_either_way(self):
        for first, second in ((("ppf_ip", "big"), ("ppf_ip", "small")),
                              (("ppf_ip", "small"), ("ppf_ip", "big"))):
            pairs = {first: 3e-15 if "big" in first else 2e-15,
                     second: 3e-15 if "big" in second else 2e-15}
            for output in OUTPUTS[1:]:
                pairs[(output, "other")] = 1e-16
            self.assertEqual([label for label, _ in table(pairs, set())], ["big", "small"])


class BadInput(unittest.TestCase):

    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "bad.spice"
        path.write_text(text)
        return path

    def test_missing_file(self):
        with self.assertRaises(CouplingError):
            read(Path(tempfile.mkdtemp()) / "none.spice")

    def test_garbled_lines(self):
        good = CASE.read_text()
        for bad in ("L1 ppf_ip gnd 1n\n", "Cw99 ppf_ip gnd fifteen\n", "Cw99 ppf_ip\n", "+ 1e-15\n"):
            text = bad + good if bad.startswith("+") else good.replace(".ends", bad + ".ends")
            with self.subTest(bad=bad), self.assertRaises(CouplingError):
                read(self.write(text))

    def test_no_capacitors(self):
        with self.assertRaises(CouplingError):
            read(self.write(".subckt core a b\n.ends core\n"))

    def test_missing_output(self):
        pairs, floating = read(CASE)
        with self.assertRaises(CouplingError):
            table(pairs, floating, ("ppf_ip", "ppf_qp", "ppf_in", "ppf_qx"))
        pairs = {key: value for key, value in pairs.items() if "ppf_qn" not in key}
        with self.assertRaises(CouplingError):
            table(pairs, floating)

    def test_outputs_must_carry_four_phases(self):
        pairs, floating = read(CASE)
        with self.assertRaises(CouplingError):
            table(pairs, floating, ("ppf_ip", "ppf_qp", "ppf_in", "ppf_in"))
        with self.assertRaises(CouplingError):
            table(pairs, floating, ("ppf_ip", "ppf_qp", "ppf_in"))

    def test_main_fails_on_a_missing_file(self):
        with redirect_stderr(io.StringIO()) as error:
            self.assertEqual(main([str(CASE.with_name("none.spice"))]), 1)
        self.assertIn("no such netlist", error.getvalue())


class Printed(unittest.TestCase):

    def test_plain_table(self):
        with redirect_stdout(io.StringIO()) as output:
            self.assertEqual(main([str(CASE)]), 0)
        lines = output.getvalue().splitlines()
        self.assertEqual(lines[0].split()[-4:], ["ppf_in", "ppf_qn", "spread", "%"])
        self.assertEqual(lines[1].split(), ["gnd", "60.000", "60.000", "57.000", "58.000", "5.11"])

    def test_list_table(self):
        with redirect_stdout(io.StringIO()) as output:
            self.assertEqual(main([str(CASE), "--rst", "Table 9. Coupling"]), 0)
        text = output.getvalue()
        self.assertTrue(text.startswith(".. list-table:: Table 9. Coupling\n"))
        self.assertIn("   * - ppf_qp\n     - 6.000\n     - 6.000\n     - 7.000\n     - 6.000\n     - 16.00\n", text)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_results_table.py    Datasheet table from a sign-off table
# ----------------------------------------------------------------------------

import unittest

from tools.results_table import TableError, read_table, render, render_markdown, source_of

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
ROWS = {
    "wanted level": ("function_typical", "chain.wanted_dbm", False),
    "flatness": ("flatness_low", "model.flat_low_db", False),
}


class ResultsTableTest(unittest.TestCase):

    def test_rows_and_sources(self):
        table = read_table(HEADER
                           + "| wanted level | at least -10 | -4.1 | dBm | typical | -4.1 | -4.1 | met on the schematic |\n"
                           + "| flatness | at most 3 | 1.2 | dB | fast | 0.8 | 1.2 | met on the schematic |\n")
        text = render(table, ROWS, "a run")
        self.assertIn("``function_typical``", text)
        self.assertIn("     - schematic, lo_core extracted", text)
        self.assertIn("     - model", text)
        self.assertEqual(text.count("     - met\n"), 2)

    def test_markdown_rows(self):
        table = read_table(HEADER
                           + "| flatness | at most 3 | 1.2 | dB | fast | 0.8 | 1.2 | met on the schematic |\n")
        self.assertEqual(render_markdown(table, ROWS).splitlines()[2],
                         "| flatness | at most 3 | 1.2 | dB | fast | model | met |")

    def test_unmeasured_row(self):
        table = read_table(HEADER + "| flatness | at most 3 |  | dB |  |  |  | not measured |\n")
        self.assertIn("     - not measured", render(table, ROWS, "a run"))

    def test_command_bench_has_no_corner(self):
        rows = {"register": ("logic_bench", "logic.failures", False)}
        table = read_table(HEADER + "| register | at most 0 | 0 |  | typical | 0 | 0 | met |\n")
        self.assertIn("| register | at most 0 | 0 |  | no corner | RTL in Icarus | met |",
                      render_markdown(table, rows))

    def test_sources_by_bench(self):
        self.assertEqual(source_of("logic.failures"), "RTL in Icarus")
        self.assertEqual(source_of("lo.phase_err_deg"), "schematic, lo_core extracted")

    def test_garbled_input_fails(self):
        with self.assertRaises(TableError):
            read_table("no table here\n")
        with self.assertRaises(TableError):
            read_table(HEADER.replace("Worst", "Best") + "| a | b | c | d | e | f | g | h |\n")
        with self.assertRaises(TableError):
            read_table(HEADER + "| wanted level | at least -10 | -4.1 |\n")

    def test_unknown_row_fails(self):
        table = read_table(HEADER + "| other | at most 1 | 0.5 | V | slow | 0.1 | 0.5 | met |\n")
        with self.assertRaises(TableError):
            render(table, ROWS, "a run")


if __name__ == "__main__":
    unittest.main()

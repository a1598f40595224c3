# ----------------------------------------------------------------------------
# test_cpu_table.py    Tests of the CPU time table
# ----------------------------------------------------------------------------

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tools.cpu_table import TableError, collect, main, run_seconds

CASE = Path(__file__).parent / "cases" / "cpu_run.log"


class CpuTable(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for run in ("chain/typical", "chain/slow", "lo/fast_band_1"):
            (self.folder / run).mkdir(parents=True)
            shutil.copy(CASE, self.folder / run / "run.log")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_one_log(self):
        self.assertAlmostEqual(run_seconds(CASE), 118.25)

    def test_every_run_and_the_total(self):
        runs = collect([self.folder])
        self.assertEqual(len(runs), 3)
        self.assertAlmostEqual(sum(seconds for _, seconds in runs), 354.75)
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(main([str(self.folder)]), 0)
        self.assertIn("354.8 s", output.getvalue())
        self.assertIn("5.9 CPU-minutes", output.getvalue())

    def test_missing_time_fails(self):
        log = self.folder / "chain/slow/run.log"
        log.write_text(CASE.read_text().replace("ngspice cpu time 118.25 s\n", ""))
        with self.assertRaises(TableError):
            collect([self.folder])
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(self.folder)]), 1)

    def test_garbled_time_fails(self):
        log = self.folder / "lo/fast_band_1/run.log"
        for garbled in ("ngspice cpu time 11x.2 s", "ngspice cpu time nan s", "ngspice cpu time 12.0"):
            log.write_text(CASE.read_text().replace("ngspice cpu time 118.25 s", garbled))
            with self.assertRaises(TableError):
                collect([self.folder])

    def test_folder_without_runs_fails(self):
        empty = self.folder / "empty"
        empty.mkdir()
        with self.assertRaises(TableError):
            collect([empty])
        with self.assertRaises(TableError):
            collect([self.folder / "absent"])


if __name__ == "__main__":
    unittest.main()

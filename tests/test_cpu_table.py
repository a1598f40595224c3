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
DECK_COMMAND = "cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n"
NESTED_COMMAND = ("cd /var/tmp/copy/main && /opt/signoff/bin/signoff run signoff/haute_quad.toml"
                  " --only =spec --out {folder}/run -j 4 --seed 0 --items=lo_phase_high\n")
NESTED_LOG = "SIGNOFF FAIL haute_quad (not signed off): 0 passed; failed: spec\n"


def write_run(folder, log_text, command):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log_text)
    (folder / "run.log.cmd").write_text(command.format(folder=folder))


class CpuTable(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for run in ("chain/typical", "chain/slow", "lo/fast_band_1"):
            write_run(self.folder / run, CASE.read_text(), DECK_COMMAND)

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

    def test_nested_signoff_counts_its_decks_only(self):
        fault = self.folder / "faults/ppf_stage2_rotation"
        write_run(fault, NESTED_LOG, NESTED_COMMAND)
        write_run(fault / "run/spec/lo/typical_band_1", CASE.read_text(), DECK_COMMAND)
        nested = []
        runs = collect([self.folder], nested)
        self.assertEqual(len(runs), 4)
        self.assertEqual(nested, [str(fault)])
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(main([str(self.folder)]), 0)
        self.assertIn("473.0 s", output.getvalue())
        self.assertIn("nested sign-off", output.getvalue())

    def test_deck_of_a_nested_signoff_without_time_fails(self):
        fault = self.folder / "faults/q_output_wires"
        write_run(fault, NESTED_LOG, NESTED_COMMAND)
        write_run(fault / "run/spec/lo/slow_band_1", NESTED_LOG, DECK_COMMAND)
        with self.assertRaises(TableError):
            collect([self.folder])

    def test_log_without_or_with_an_unknown_command_fails(self):
        command = self.folder / "chain/slow/run.log.cmd"
        command.write_text("cd /tmp && xyce run.sp\n")
        with self.assertRaises(TableError):
            collect([self.folder])
        command.unlink()
        with self.assertRaises(TableError):
            collect([self.folder])
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(self.folder)]), 1)

    def test_folder_of_nested_runs_only_fails(self):
        only = self.folder / "only_nested"
        write_run(only / "faults/clean-spec", NESTED_LOG, NESTED_COMMAND)
        with self.assertRaises(TableError):
            collect([only])

    def test_folder_without_runs_fails(self):
        empty = self.folder / "empty"
        empty.mkdir()
        with self.assertRaises(TableError):
            collect([empty])
        with self.assertRaises(TableError):
            collect([self.folder / "absent"])


class CommandBench(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write_run(self.folder / "chain/typical", CASE.read_text(), DECK_COMMAND)
        self.command = self.folder / "flow/typical"
        self.command.mkdir(parents=True)
        (self.command / "command.log").write_text(
            "violations = 0\nslack_slow_ns = 0.3745\ncommand cpu time 89.10 s\n")
        (self.command / "command.log.cmd").write_text("cd /work && bash -e -c flow/trim_reg/run\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_command_time_counted(self):
        runs = dict(collect([self.folder]))
        self.assertAlmostEqual(runs[str(self.command)], 89.1)
        self.assertAlmostEqual(sum(runs.values()), 118.25 + 89.1)

    def test_decks_of_a_command_not_counted_twice(self):
        (self.command / "point").mkdir()
        (self.command / "point" / "run.log").write_text("ngspice cpu time 40.00 s\n")
        runs = dict(collect([self.folder]))
        self.assertEqual(len(runs), 2)
        self.assertAlmostEqual(sum(runs.values()), 118.25 + 89.1)

    def test_model_benches_side_by_side(self):
        for bench, script, seconds in (("model", "run", "101.18"), ("model_agree", "agree", "103.27")):
            folder = self.folder / "spec" / bench / "typical"
            (folder / "point_high_2400").mkdir(parents=True)
            (folder / "point_high_2400" / "run.log").write_text("ngspice cpu time 13.20 s\n")
            (folder / "command.log").write_text(f"flat_high_db = 1.096\ncommand cpu time {seconds} s\n")
            (folder / "command.log.cmd").write_text(f"cd /work && bash -e -c 'python3 bench/model/{script}.py'\n")
        runs = dict(collect([self.folder]))
        self.assertEqual(len(runs), 4)
        self.assertAlmostEqual(runs[str(self.folder / "spec/model_agree/typical")], 103.27)
        self.assertAlmostEqual(sum(runs.values()), 118.25 + 89.1 + 101.18 + 103.27)

    def test_command_without_time_fails(self):
        (self.command / "command.log").write_text("violations = 0\n")
        with self.assertRaises(TableError):
            collect([self.folder])

    def test_command_garbled_time_fails(self):
        (self.command / "command.log").write_text("command cpu time 8x.1 s\n")
        with self.assertRaises(TableError):
            collect([self.folder])

    def test_command_without_command_file_fails(self):
        (self.command / "command.log.cmd").unlink()
        with self.assertRaises(TableError):
            collect([self.folder])


if __name__ == "__main__":
    unittest.main()

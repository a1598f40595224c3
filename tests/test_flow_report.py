# ----------------------------------------------------------------------------
# test_flow_report.py    Tests of the trim register flow's report reader
# ----------------------------------------------------------------------------

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tools.flow_report import (ReportError, klayout_items, main, router_markers,
                               routing_checks, worst_slack)

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()


class Folder(unittest.TestCase):
    """A flow folder built from the cases, with a timing log for each corner."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copy(CASES / "flow_drc_two.rpt", self.folder / "final_drc.rpt")
        shutil.copy(CASES / "flow_klayout_three.lyrdb", self.folder / "klayout_drc.lyrdb")
        shutil.copy(CASES / "flow_check.log", self.folder / "check.log")
        self.write("timing_slow.log", TIMING)
        self.write("timing_fast.log", TIMING.replace("corner slow", "corner fast")
                   .replace("setup_slack_ns = 8.1551", "setup_slack_ns = -0.2500")
                   .replace("hold_slack_ns = 0.3745", "hold_slack_ns = 0.0975"))

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = main([str(self.folder)])
        return status, out.getvalue()


class KnownAnswers(Folder):

    def test_router_markers(self):
        self.assertEqual(router_markers(CASES / "flow_drc_two.rpt"), 2)

    def test_clean_router_report(self):
        self.assertEqual(router_markers(self.write("clean.rpt", "")), 0)

    def test_klayout_items(self):
        self.assertEqual(klayout_items(CASES / "flow_klayout_three.lyrdb"), 3)

    def test_routing_checks(self):
        self.assertEqual(routing_checks(CASES / "flow_check.log"),
                         {"antenna_nets": 1, "unrouted_nets": 2})

    def test_hold_worse_than_setup(self):
        self.assertEqual(worst_slack(self.folder / "timing_slow.log", "slow"), 0.3745)

    def test_setup_worse_than_hold(self):
        self.assertEqual(worst_slack(self.folder / "timing_fast.log", "fast"), -0.25)

    def test_figures(self):
        status, out = self.run_main()
        self.assertEqual(status, 0)
        self.assertIn("violations = 8\n", out)
        self.assertIn("slack_slow_ns = 0.3745\n", out)
        self.assertIn("slack_fast_ns = -0.2500\n", out)


class BrokenReports(Folder):

    def test_missing_reports(self):
        for name in ("final_drc.rpt", "klayout_drc.lyrdb", "check.log", "timing_fast.log"):
            with self.subTest(name=name):
                (self.folder / name).rename(self.folder / "kept")
                status, out = self.run_main()
                (self.folder / "kept").rename(self.folder / name)
                self.assertEqual(status, 1)
                self.assertEqual(out, "")

    def test_garbled_router_report(self):
        with self.assertRaises(ReportError):
            router_markers(self.write("bad.rpt", "Short at 40.32 51.03\n"))

    def test_garbled_klayout_report(self):
        text = (CASES / "flow_klayout_three.lyrdb").read_text()
        with self.assertRaises(ReportError):
            klayout_items(self.write("bad.lyrdb", text[: len(text) // 2]))
        with self.assertRaises(ReportError):
            klayout_items(self.write("other.lyrdb", "<report/>"))

    def test_checks_cut_short(self):
        text = (CASES / "flow_check.log").read_text().replace("check complete\n", "")
        with self.assertRaises(ReportError):
            routing_checks(self.write("short.log", text))

    def test_garbled_count(self):
        text = (CASES / "flow_check.log").read_text()
        for garbled in ("antenna_nets = one", "antenna_nets = 1.5", "antenna_nets = -1"):
            with self.subTest(garbled=garbled), self.assertRaises(ReportError):
                routing_checks(self.write("bad.log", text.replace("antenna_nets = 1", garbled)))

    def test_untimed_corner(self):
        for text in (TIMING.replace("hold_slack_ns = 0.3745", "hold_slack_ns = 1e+30"),
                     TIMING.replace("hold_slack_ns = 0.3745", "hold_slack_ns = nan"),
                     TIMING.replace("hold_slack_ns = 0.3745\n", ""),
                     TIMING + "Warning: There are 3 unconstrained endpoints.\n"):
            with self.subTest(text=text[-60:]), self.assertRaises(ReportError):
                worst_slack(self.write("bad.log", text), "slow")

    def test_wrong_corner(self):
        with self.assertRaises(ReportError):
            worst_slack(self.folder / "timing_slow.log", "fast")


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_logic_bench.py    Tests of the trim register bench reader
# ----------------------------------------------------------------------------

import unittest
from pathlib import Path

from tools.logic_bench import BenchError, read_counts

CASE = (Path(__file__).parent / "cases" / "logic_bench_counts.log").read_text()


class KnownAnswers(unittest.TestCase):

    def test_both_counts(self):
        self.assertEqual(read_counts(CASE), {"failures": 7, "unknown_outputs": 2})

    def test_counts_in_either_order(self):
        swapped = CASE.replace("failures = 7\nunknown_outputs = 2",
                               "unknown_outputs = 2\nfailures = 7")
        self.assertEqual(read_counts(swapped), {"failures": 7, "unknown_outputs": 2})


class BrokenRuns(unittest.TestCase):

    def test_missing_count(self):
        with self.assertRaises(BenchError):
            read_counts(CASE.replace("unknown_outputs = 2\n", ""))

    def test_garbled_count(self):
        for garbled in ("failures = seven", "failures = -7", "failures = 7.5", "failures ="):
            with self.subTest(garbled=garbled), self.assertRaises(BenchError):
                read_counts(CASE.replace("failures = 7", garbled))

    def test_repeated_count(self):
        with self.assertRaises(BenchError):
            read_counts(CASE + "failures = 0\n")

    def test_run_stopped_early(self):
        with self.assertRaises(BenchError):
            read_counts(CASE.replace("bench complete\n", ""))

    def test_empty_log(self):
        with self.assertRaises(BenchError):
            read_counts("")


if __name__ == "__main__":
    unittest.main()

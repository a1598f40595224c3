# ----------------------------------------------------------------------------
# test_deck.py    Tests of the deck parameter reader
# ----------------------------------------------------------------------------

import shutil
import tempfile
import unittest
from pathlib import Path

from measure.deck import number, numbers
from measure.tone import MeasureError

DECK = """chain test deck
.param flo=2.4e9 fbb=60meg settle=10n
.param vlo={sqrt(8*100*1e-3*10**(plo/10))} plo=-6
+ spare=3k
vvcc vcc 0 {vdd}
.param vdd=3.3
.param flo=3g
.end
"""


class Numbers(unittest.TestCase):

    def test_suffixes(self):
        self.assertEqual(number("10n"), 10e-9)
        self.assertEqual(number("60meg"), 60e6)
        self.assertEqual(number("60MEG"), 60e6)
        self.assertEqual(number("2.4e9"), 2.4e9)
        self.assertEqual(number("-6"), -6.0)
        self.assertEqual(number("3k"), 3e3)
        self.assertEqual(number("1m"), 1e-3)
        self.assertEqual(number("100pF"), 100e-12)

    def test_garbled_fails(self):
        for text in ("", "ten", "{flo}", "1..2"):
            with self.assertRaises(MeasureError):
                number(text)


class Deck(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.path = self.folder / "run.sp"
        self.path.write_text(DECK)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_last_definition_wins(self):
        self.assertEqual(numbers(self.path, "flo", "fbb", "settle", "vdd"), [3e9, 60e6, 10e-9, 3.3])

    def test_continuation_line(self):
        self.assertEqual(numbers(self.path, "spare"), [3e3])

    def test_missing_name_and_expression_fail(self):
        with self.assertRaises(MeasureError):
            numbers(self.path, "band")
        with self.assertRaises(MeasureError):
            numbers(self.path, "vlo")

    def test_missing_deck_fails(self):
        with self.assertRaises(MeasureError):
            numbers(self.folder / "absent.sp", "flo")


if __name__ == "__main__":
    unittest.main()

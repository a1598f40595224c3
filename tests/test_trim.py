# ----------------------------------------------------------------------------
# test_trim.py    Tests of the trim DAC and power-on reset figures
# ----------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure.tone import MeasureError
from measure.trim import dac_figures, least, read_sinks, reset_width, supply_at_edge

# From 10 nA at code 0, steps of 1.5 uA on ip, 1.5 uA on in but 1.2 uA from
# 15 to 16, 1.5 uA on qp but 1.9 uA from 7 to 8, and 1.4 uA on qn.
TABLE = Path(__file__).parent / "cases" / "trim_dac_table.txt"


def ramp(stop=10e-6, points=10001):
    return np.linspace(0.0, stop, points)


def released(time, at, supply):
    """A reset output low until at, then at the supply."""
    return np.where(time >= at, supply, 0.0)


class DacKnownAnswers(unittest.TestCase):

    def test_table(self):
        sinks = read_sinks(TABLE)
        self.assertEqual(list(sinks), ["ip", "in", "qp", "qn"])
        self.assertAlmostEqual(sinks["ip"][31] * 1e6, 46.51, places=6)
        figures = dac_figures(sinks)
        self.assertAlmostEqual(figures.range_a * 1e6, 43.4, places=6)
        self.assertEqual(figures.range_array, "qn")
        self.assertAlmostEqual(figures.step_min_a * 1e6, 1.2, places=6)
        self.assertEqual(figures.step_min_at, "in 15 to 16")
        self.assertAlmostEqual(figures.step_max_a * 1e6, 1.9, places=6)
        self.assertEqual(figures.step_max_at, "qp 7 to 8")

    def test_worst_in_both_orders(self):
        small = np.arange(32) * 1.0e-6
        large = np.arange(32) * 2.0e-6
        for sinks in ({"a": small, "b": large}, {"b": large, "a": small}):
            figures = dac_figures(sinks)
            self.assertAlmostEqual(figures.range_a, 31e-6, places=12)
            self.assertEqual(figures.range_array, "a")
            self.assertAlmostEqual(figures.step_min_a, 1e-6, places=12)
            self.assertAlmostEqual(figures.step_max_a, 2e-6, places=12)
            self.assertTrue(figures.step_max_at.startswith("b "))

    def test_falling_array_gives_negative_step(self):
        falling = np.arange(32)[::-1] * 1.0e-6
        figures = dac_figures({"ip": np.arange(32) * 1.5e-6, "in": falling})
        self.assertAlmostEqual(figures.step_min_a, -1e-6, places=12)
        self.assertAlmostEqual(figures.range_a, -31e-6, places=12)


class DacBadInputs(unittest.TestCase):

    def variant(self, edit):
        lines = TABLE.read_text().splitlines()
        folder = tempfile.mkdtemp()
        path = Path(folder) / "table.txt"
        path.write_text("\n".join(edit(lines)) + "\n")
        return path

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_sinks(Path(tempfile.mkdtemp()) / "trim_dac.txt")

    def test_garbled_tables(self):
        edits = (
            lambda lines: lines[:-1],                                   # a code short
            lambda lines: ["code a b c d"] + lines[1:],                 # wrong header
            lambda lines: lines[:5] + ["4 1e-6 1e-6 1e-6"] + lines[6:],  # a field short
            lambda lines: lines[:3] + lines[4:5] + lines[3:4] + lines[5:],  # codes swapped
            lambda lines: lines[:7] + ["6 1e-6 nan 1e-6 1e-6"] + lines[8:],
            lambda lines: lines[:7] + ["6 1e-6 x 1e-6 1e-6"] + lines[8:],
            lambda lines: [],
        )
        for edit in edits:
            with self.assertRaises(MeasureError):
                read_sinks(self.variant(edit))

    def test_short_array(self):
        with self.assertRaises(MeasureError):
            dac_figures({"ip": np.zeros(31)})
        with self.assertRaises(MeasureError):
            dac_figures({})


class ResetKnownAnswers(unittest.TestCase):

    def test_ramp_width(self):
        time = ramp()
        supply = np.clip(time / 1e-6, 0.0, 1.0) * 1.2
        width = reset_width(time, supply, released(time, 3.0e-6, supply), 0.7)
        # 0.7 V is reached at 0.5833 us
        self.assertAlmostEqual(width, 3.0e-6 - 0.7 / 1.2 * 1e-6, delta=2e-9)

    def test_dip_uses_the_last_rise(self):
        time = ramp(20e-6, 20001)
        supply = np.interp(time, [0, 1e-6, 5e-6, 6e-6, 8e-6, 9e-6, 20e-6],
                           [0, 1.2, 1.2, 0.5, 0.5, 1.2, 1.2])
        reset_n = np.where((time >= 3e-6) & (time < 5.5e-6), supply, 0.0)
        reset_n = np.where(time >= 11e-6, supply, reset_n)
        rise = 8e-6 + 0.2 / 0.7 * 1e-6
        self.assertAlmostEqual(reset_width(time, supply, reset_n, 0.7), 11e-6 - rise, delta=2e-9)

    def test_released_early_is_zero(self):
        time = ramp()
        supply = np.clip(time / 4e-6, 0.0, 1.0) * 1.2
        self.assertEqual(reset_width(time, supply, released(time, 1e-6, supply), 0.7), 0.0)

    def test_trip_points(self):
        time = ramp()
        supply = np.clip(time / 10e-6, 0.0, 1.0) * 1.2
        reset_n = released(time, 7.5e-6, supply)
        self.assertAlmostEqual(supply_at_edge(time, supply, reset_n, rising=True), 0.9, places=3)
        falling = np.where(time < 2e-6, supply, 0.0)
        self.assertAlmostEqual(supply_at_edge(time, supply, falling, rising=False), 0.24, places=3)

    def test_glitch_below_level_is_skipped(self):
        time = ramp()
        supply = np.clip(time / 10e-6, 0.0, 1.0) * 1.2
        glitch = (time >= 0.2e-6) & (time < 0.5e-6)
        reset_n = np.where(glitch, supply, 0.0) + released(time, 7.5e-6, supply)
        self.assertAlmostEqual(supply_at_edge(time, supply, reset_n, rising=True), 0.024, places=3)
        self.assertAlmostEqual(supply_at_edge(time, supply, reset_n, rising=True, above=0.7), 0.9,
                               places=3)

    def test_least_in_both_orders(self):
        self.assertEqual(least({"a": 2e-6, "b": 1e-6}), ("b", 1e-6))
        self.assertEqual(least({"b": 1e-6, "a": 2e-6}), ("b", 1e-6))
        self.assertEqual(least({"a": 1e-6, "b": 2e-6}), ("a", 1e-6))


class ResetBadInputs(unittest.TestCase):

    def test_never_released(self):
        time = ramp()
        supply = np.clip(time / 1e-6, 0.0, 1.0) * 1.2
        with self.assertRaises(MeasureError):
            reset_width(time, supply, np.zeros_like(time), 0.7)

    def test_supply_never_up(self):
        time = ramp()
        supply = np.full_like(time, 0.5)
        with self.assertRaises(MeasureError):
            reset_width(time, supply, np.zeros_like(time), 0.7)

    def test_garbled_waveforms(self):
        time = ramp()
        supply = np.clip(time / 1e-6, 0.0, 1.0) * 1.2
        with self.assertRaises(MeasureError):
            reset_width(time, supply[:-1], supply, 0.7)
        broken = supply.copy()
        broken[10] = np.nan
        with self.assertRaises(MeasureError):
            reset_width(time, broken, supply, 0.7)
        with self.assertRaises(MeasureError):
            supply_at_edge(time, supply, np.zeros_like(time), rising=True)
        with self.assertRaises(MeasureError):
            least({})


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_raw.py    Tests of the ngspice raw file reader
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure.raw import RawError, read_plots, read_raw

CASES = Path(__file__).parent / "cases"


def binary_raw(names, columns, points=None, flags="real"):
    points = len(columns[0]) if points is None else points
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack(columns).astype("<f8").tobytes()
    return ("\n".join(header) + "\n").encode() + data


class SyntheticRaw(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, content):
        path = self.folder / "plot.raw"
        path.write_bytes(content)
        return path

    def test_known_columns(self):
        time = np.array([0.0, 1.0, 2.0])
        path = self.write(binary_raw(["time", "v(a)", "x1.b"], [time, 2 * time, -time]))
        plot = read_raw(path)
        np.testing.assert_array_equal(plot["time"], time)
        np.testing.assert_array_equal(plot["a"], 2 * time)
        np.testing.assert_array_equal(plot["v(a)"], 2 * time)
        np.testing.assert_array_equal(plot.node("x1.b"), -time)
        np.testing.assert_array_equal(plot.node("0"), np.zeros(3))

    def test_branch_current_by_either_name(self):
        time = np.array([0.0, 1.0, 2.0])
        plot = read_raw(self.write(binary_raw(["time", "i(vvcc)"], [time, -time])))
        np.testing.assert_array_equal(plot["vvcc#branch"], -time)
        np.testing.assert_array_equal(plot["i(vvcc)"], -time)

    def test_two_plots_keep_their_order(self):
        first = binary_raw(["time", "a"], [np.array([0.0, 1.0]), np.array([1.0, 1.0])])
        second = binary_raw(["time", "a"], [np.array([0.0, 1.0]), np.array([3.0, 3.0])])
        plots = read_plots(self.write(first + second))
        self.assertEqual([plot["a"][0] for plot in plots], [1.0, 3.0])
        self.assertEqual(read_raw(self.folder / "plot.raw")["a"][0], 3.0)

    def test_missing_file_fails(self):
        with self.assertRaises(RawError):
            read_raw(self.folder / "absent.raw")

    def test_cut_short_fails(self):
        content = binary_raw(["time", "a"], [np.arange(10.0), np.arange(10.0)])
        with self.assertRaises(RawError):
            read_raw(self.write(content[:-8]))

    def test_garbled_header_fails(self):
        content = binary_raw(["time", "a"], [np.arange(4.0), np.arange(4.0)])
        with self.assertRaises(RawError):
            read_raw(self.write(content.replace(b"No. Points: 4", b"No. Points: four")))

    def test_nan_fails(self):
        with self.assertRaises(RawError):
            read_raw(self.write(binary_raw(["time", "a"], [np.arange(3.0), np.array([0, np.nan, 1])])))

    def test_unknown_vector_is_an_error(self):
        plot = read_raw(self.write(binary_raw(["time", "a"], [np.arange(3.0), np.arange(3.0)])))
        with self.assertRaises(KeyError):
            plot["b"]


class NgspiceRaw(unittest.TestCase):
    """Files that ngspice itself writes, binary and ASCII."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        shutil.copy(CASES / "raw_tone.sp", cls.folder)
        result = subprocess.run(["ngspice", "-b", "raw_tone.sp"], cwd=cls.folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed: {result.stdout[-500:]} {result.stderr[-500:]}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def check(self, name):
        plot = read_raw(self.folder / name)
        time = plot["time"]
        self.assertEqual(len(time), 201)
        expected = 0.5 * np.sin(2 * np.pi * 10e6 * time)
        self.assertLess(np.max(np.abs(plot["in"] - expected)), 1e-3)
        self.assertIn("out", plot)
        return plot

    def test_binary(self):
        self.check("tone_binary.raw")

    def test_ascii_equals_binary(self):
        ascii_plot = self.check("tone_ascii.raw")
        binary_plot = self.check("tone_binary.raw")
        np.testing.assert_allclose(ascii_plot["out"], binary_plot["out"], rtol=1e-6, atol=1e-9)


if __name__ == "__main__":
    unittest.main()

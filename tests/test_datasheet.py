import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    path = Path(folder) / "values.csv"
    path.write_text(text)
    return path


class Summary(unittest.TestCase):
    def test_least_typical_greatest(self):
        values = [("ss_hot gain=60", 99.5, "MHz", "schematic"), ("tt gain=60", 130.0, "MHz", "schematic"),
                  ("tt gain=78", 144.0, "MHz", "schematic"), ("ff_cold gain=78", 160.0, "MHz", "schematic")]
        self.assertEqual(datasheet.summary(values), (99.5, [130.0, 144.0], 160.0))

    def test_both_orders(self):
        first = [("tt", 2.0, "dB", "schematic"), ("ss_hot", 5.0, "dB", "schematic")]
        self.assertEqual(datasheet.summary(first), (2.0, [2.0], 5.0))
        self.assertEqual(datasheet.summary(first[::-1]), (2.0, [2.0], 5.0))

    def test_status(self):
        self.assertEqual(datasheet.status({"min": 70}, 71, 200), "met")
        self.assertEqual(datasheet.status({"min": 70}, 35, 200), "missed")
        self.assertEqual(datasheet.status({"max": 1, "stretch": True}, 0.1, 2.6), "missed (stretch)")
        self.assertEqual(datasheet.status({"min": 1, "max": 10}, 2, 11), "missed")

    def test_typical_range_in_table(self):
        specs = [{"name": "bandwidth", "about": "bandwidth", "min": 70, "unit": "MHz", "figure": "ac.bw_mhz",
                  "origin": "botar"}]
        values = {"bandwidth": [("tt gain=60", 130.0, "MHz", "schematic"), ("tt gain=78", 144.0, "MHz", "schematic"),
                                ("ss_hot gain=60", 99.5, "MHz", "schematic")]}
        text = datasheet.table(specs, values, "T1")
        self.assertIn("     - 99.5\n     - 130 to 144\n     - 144\n", text)
        self.assertIn("run T1", text)


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(write(folder, HEADER + "bandwidth,tt,fast,MHz,schematic\n"))

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(write(folder, "row,where,value\nbandwidth,tt,130\n"))

    def test_reads_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = datasheet.read_values(write(folder, HEADER + "bandwidth,tt gain=60,131.0,MHz,schematic\n"))
        self.assertEqual(rows, {"bandwidth": [("tt gain=60", 131.0, "MHz", "schematic")]})

    def test_short_trace_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake.dat"
            path.write_text("0 0\n1e-9 1e-3\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_trace(path)

    def test_command_fails_without_run(self):
        result = subprocess.run([sys.executable, str(Path(datasheet.__file__)), "--run", "T1",
                                 "--receiver", "/nonexistent", "--output", "/nonexistent"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not found", result.stderr)


class Fold(unittest.TestCase):
    def test_fold_two_bits(self):
        time = np.arange(0, 100e-9, 1e-9)
        value = np.sin(2 * np.pi * time / 20e-9)
        segments = datasheet.fold(time, value, 10e-9)
        self.assertEqual(len(segments), 5)
        for segment_time, segment_value in segments:
            self.assertLess(segment_time.max(), 20e-9)
            np.testing.assert_allclose(segment_value, np.sin(2 * np.pi * (segment_time + 10e-9) / 20e-9), atol=1e-9)


if __name__ == "__main__":
    unittest.main()

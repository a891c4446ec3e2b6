import contextlib
import io
import json
import struct
import tempfile
import unittest
from pathlib import Path

from model import plots, sweeps
from model.parameters import load

SAMPLE = Path(__file__).resolve().parents[1] / "cases/model/params.json"


class Sweeps(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.output = self.folder / "model_sweeps.rst"

    def run_sweeps(self, *arguments):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            code = sweeps.main(["--output", str(self.output)] + list(arguments))
        return code, errors.getvalue()

    def test_record_names_command_file_and_run(self):
        code, errors = self.run_sweeps("--params", str(SAMPLE), "--run", "T1")
        self.assertEqual(code, 0, errors)
        first = self.output.read_text().splitlines()[0]
        self.assertIn("python3 -m model.sweeps", first)
        self.assertIn(str(SAMPLE), first)
        self.assertIn("run T1", first)

    def test_record_without_transistor_curve_says_so(self):
        absent = self.folder / "absent.csv"
        self.assertEqual(self.run_sweeps("--params", str(SAMPLE), "--run", "T1", "--psrr", str(absent))[0], 0)
        self.assertIn(f"No transistor supply rejection curve was given ({absent} does not exist)",
                      self.output.read_text())

    def test_record_with_transistor_curve(self):
        curve = self.folder / "psrr.csv"
        curve.write_text("freq_hz,psrr_db\n1e6,50\n1e7,45\n1e8,38\n")
        self.assertEqual(self.run_sweeps("--params", str(SAMPLE), "--run", "T1", "--psrr", str(curve))[0], 0)
        text = self.output.read_text()
        self.assertIn("lowest at 38.0 dB at 100.0 MHz", text)
        self.assertIn("transistors (dB)", text)

    def test_garbled_transistor_curve_fails(self):
        curve = self.folder / "psrr.csv"
        for body in ("freq,db\n1e6,50\n1e8,40\n", "freq_hz,psrr_db\n1e6,fifty\n1e8,40\n", "freq_hz,psrr_db\n"):
            curve.write_text(body)
            code, errors = self.run_sweeps("--params", str(SAMPLE), "--run", "T1", "--psrr", str(curve))
            self.assertEqual(code, 1, body)
            self.assertIn(str(curve), errors)

    def test_short_transistor_curve_fails(self):
        curve = self.folder / "psrr.csv"
        curve.write_text("freq_hz,psrr_db\n1e6,50\n3e7,40\n")
        self.assertEqual(self.run_sweeps("--params", str(SAMPLE), "--run", "T1", "--psrr", str(curve))[0], 1)

    def test_missing_parameters_fail(self):
        code, errors = self.run_sweeps("--params", str(self.folder / "absent.json"), "--run", "T1")
        self.assertEqual(code, 1)
        self.assertIn("absent.json", errors)
        self.assertFalse(self.output.exists())

    def test_empty_run_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            sweeps.main(["--params", str(SAMPLE), "--run", " ", "--output", str(self.output)])

    def test_misses_are_written(self):
        data = json.loads(SAMPLE.read_text())
        data["steps"]["78"]["fp1_hz"] = 20e6
        data["supply"]["ocm_re"] = [5.0] * 5
        path = self.folder / "slow.json"
        path.write_text(json.dumps(data))
        self.assertEqual(self.run_sweeps("--params", str(path), "--run", "T2")[0], 0)
        lines = self.output.read_text().splitlines()
        row = lines.index("   * - 78")
        self.assertEqual(lines[row + 4], "     - missed")
        self.assertIn("against at least 30 dB: missed.", self.output.read_text())

    def test_ambient_sweep_assumes_gm_follows_current(self):
        rows = sweeps.ambient_sweep(load(SAMPLE))
        self.assertEqual(rows[-1]["gm_sink_s"], load(SAMPLE).step(78).offset.gm_sink_s)
        self.assertGreater(rows[0]["slow_settling_s"], rows[-1]["slow_settling_s"])
        self.assertIn("gm proportional to I", sweeps.record(load(SAMPLE), "T1", "command"))


class Plots(unittest.TestCase):
    def test_small_pngs_with_caption(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = plots.draw(load(SAMPLE), "T1", folder)
            self.assertEqual(len(paths), 3)
            for path in paths:
                data = path.read_bytes()
                self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
                self.assertEqual(struct.unpack(">II", data[16:24]), (800, 500))
                self.assertLess(len(data), 100_000)
        self.assertIn("run T1", plots.caption(load(SAMPLE), "T1"))


if __name__ == "__main__":
    unittest.main()

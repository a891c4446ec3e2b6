import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import psrr_stat  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

FREQUENCY = np.logspace(6, 8, 81)


def write_run(spec, name, ripple):
    folder = Path(spec) / "psrr" / name
    folder.mkdir(parents=True)
    np.savetxt(folder / "psrr.dat", np.column_stack([FREQUENCY, ripple]))


def ripple_with_dip(db, at_hz):
    """Ripple per volt that is 60 dB down everywhere but db down at the point nearest at_hz."""
    ripple = np.full(FREQUENCY.size, 1e-3)
    ripple[np.argmin(abs(FREQUENCY - at_hz))] = 10 ** (-db / 20)
    return ripple


def spec_with(corner, worst_db, at_hz=1e8):
    spec = tempfile.mkdtemp()
    write_run(spec, f"{corner}_ambient_3e-05", ripple_with_dip(50, at_hz))
    for number, db in enumerate(worst_db, start=1):
        write_run(spec, f"{corner}_ambient_3e-05_sample_{number}", ripple_with_dip(db, at_hz))
    write_run(spec, f"{corner}_ambient_0", ripple_with_dip(20, at_hz))
    return spec


class WorstPoint(unittest.TestCase):
    def test_known_answer(self):
        db, hz = psrr_stat.worst_point(FREQUENCY, -20 * np.log10(ripple_with_dip(31.5, 3e7)))
        self.assertAlmostEqual(db, 31.5, places=6)
        self.assertAlmostEqual(hz / 3e7, 1, delta=0.03)

    def test_either_end(self):
        for index in (0, -1):
            rejection = np.full(FREQUENCY.size, 50.0)
            rejection[index] = 35.0
            db, hz = psrr_stat.worst_point(FREQUENCY, rejection)
            self.assertEqual((db, hz), (35.0, FREQUENCY[index]))

    def test_outside_band_fails(self):
        with self.assertRaises(DatasheetError):
            psrr_stat.worst_point(np.array([1e3, 1e4]), np.array([10.0, 20.0]))


class Statistics(unittest.TestCase):
    def test_known_answer(self):
        mean, sigma, low = psrr_stat.statistics([38.0, 40.0, 42.0])
        self.assertAlmostEqual(mean, 40.0)
        self.assertAlmostEqual(sigma, 2.0)
        self.assertAlmostEqual(low, 34.0)

    def test_order_does_not_matter(self):
        values = [31.0, 45.0, 39.0, 36.0]
        self.assertEqual(psrr_stat.statistics(values), psrr_stat.statistics(values[::-1]))

    def test_too_few_or_not_finite_fails(self):
        for values in ([40.0], [40.0, float("nan")]):
            with self.assertRaises(DatasheetError):
                psrr_stat.statistics(values)


class Command(unittest.TestCase):
    def run_main(self, *argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = psrr_stat.main(list(argv))
        return status, out.getvalue(), err.getvalue()

    def test_record_and_summary(self):
        spec = spec_with("ss_hot", [30.0, 40.0, 35.0])
        status, out, _ = self.run_main("--run", "P0", "--spec", spec, "--corner", "ss_hot", "--samples", "3")
        self.assertEqual(status, 0)
        self.assertIn("ss_hot sample 1: 30.00 dB at 100 MHz", out)
        self.assertIn("| ss_hot | 3 | 30.00 dB | 35.00 dB | 5.00 dB | 20.00 dB |", out)
        self.assertIn("run P0", out)

    def test_missing_sample_fails(self):
        spec = spec_with("tt", [30.0, 40.0])
        status, _, err = self.run_main("--run", "P0", "--spec", spec, "--corner", "tt", "--samples", "3")
        self.assertEqual(status, 1)
        self.assertIn("expected the nominal (0) and samples 1 to 3", err)

    def test_garbled_trace_fails(self):
        spec = spec_with("tt", [30.0, 40.0])
        (Path(spec) / "psrr/tt_ambient_3e-05_sample_2/psrr.dat").write_text("1e6 oops\n")
        status, _, err = self.run_main("--run", "P0", "--spec", spec, "--corner", "tt", "--samples", "2")
        self.assertEqual(status, 1)
        self.assertIn("psrr.dat", err)


if __name__ == "__main__":
    unittest.main()

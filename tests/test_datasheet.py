import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet  # noqa: E402
import link_post  # noqa: E402
from model import plots  # noqa: E402
from model.parameters import load  # noqa: E402
from prbs import PERIOD, START  # noqa: E402
from test_link_post import VDD, waveform  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SAMPLE = ROOT / "tests/cases/model/params.json"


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
        self.assertEqual(datasheet.status({"stretch": True}, -4.6, 1.8), "printed, no limit yet")

    def test_typical_range_in_table(self):
        specs = [{"name": "bandwidth", "about": "bandwidth", "min": 70, "unit": "MHz", "figure": "ac.bw_mhz",
                  "origin": "botar"}]
        values = {"bandwidth": [("tt gain=60", 130.0, "MHz", "schematic"), ("tt gain=78", 144.0, "MHz", "schematic"),
                                ("ss_hot gain=60", 99.5, "MHz", "schematic")]}
        text = datasheet.table(specs, values, "T1")
        self.assertIn("     - 99.5\n     - 130 to 144\n     - 144\n", text)
        self.assertIn("run T1", text)


class Corners(unittest.TestCase):
    SPECS = [{"name": "ambient_recovery", "about": "recovery", "max": 5, "unit": "us", "figure": "ambient_step.recovery_us",
              "origin": "botar"},
             {"name": "wake_light_settle", "about": "settling", "max": 2, "unit": "us", "figure": "wake_light.agc_settle_us",
              "origin": "botar"}]

    def test_cells_by_corner_and_condition(self):
        values = {"ambient_recovery": [("tt", 0.99, "us", "x"), ("ss_cold", 3.56, "us", "x")],
                  "wake_light_settle": [("tt amplitude=5e-06", 0.0, "us", "x"), ("tt amplitude=0.00045", 1.8, "us", "x"),
                                        ("ss_cold amplitude=0.00045", 1.92, "us", "x")]}
        text = datasheet.corner_table(self.SPECS, values, "T1", ["ambient_recovery", "wake_light_settle"],
                                      ["tt", "ss_cold", "ff_hot"])
        self.assertIn("     - settling, amplitude=0.00045 (us)\n     - settling, amplitude=5e-06 (us)\n", text)
        self.assertIn("   * - tt\n     - 0.99\n     - 1.8\n     - 0\n", text)
        self.assertIn("   * - ss_cold\n     - 3.56\n     - 1.92\n     - no value\n", text)
        self.assertIn("   * - ff_hot\n     - no value\n     - no value\n     - no value\n", text)

    def test_row_missing_from_run_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.corner_table(self.SPECS, {}, "T1", ["ambient_recovery"], ["tt"])

    def test_row_without_values_read_from_post_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner, text in (("tt", "clean_bits = 541\nrecovery_us = 0.9885\n"), ("ff_hot", "recovery_us = nan\n")):
                run = Path(folder) / "ambient_step" / corner
                run.mkdir(parents=True)
                (run / "post.log").write_text(text)
            text = datasheet.corner_table(self.SPECS, {}, "T1", ["ambient_recovery"], ["tt", "ff_hot"], folder)
            self.assertIn("   * - tt\n     - 0.989\n", text)
            self.assertIn("   * - ff_hot\n     - none in the run\n", text)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.corner_table(self.SPECS, {}, "T1", ["ambient_recovery"], ["ss_cold"], folder)
            (Path(folder) / "ambient_step/tt/post.log").write_text("recovery_us = soon\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.corner_table(self.SPECS, {}, "T1", ["ambient_recovery"], ["tt"], folder)

    def test_three_sigma_row_shows_the_bounded_side(self):
        specs = [{"name": "psrr_3sigma", "about": "rejection", "min": 30, "unit": "dB", "figure": "psrr.psrr_db",
                  "statistic": "3sigma", "origin": "botar"}]
        values = {"psrr_3sigma": [("ss_cold ambient=0, 3sigma of 8 samples", 36.3, "dB", "x"),
                                  ("ss_cold ambient=0, 3sigma of 8 samples", 44.5, "dB", "x")]}
        text = datasheet.table(specs, values, "T1")
        self.assertIn("     - at least 30\n     - 36.3\n     - \n     - \n     - dB\n", text)
        self.assertIn("     - met\n", text)
        values["psrr_3sigma"][0] = ("ss_cold ambient=0, 3sigma of 8 samples", 26.2, "dB", "x")
        self.assertIn("     - missed\n", datasheet.table(specs, values, "T1"))

    def test_row_without_values_on_pending_is_open(self):
        text = datasheet.table(self.SPECS[:1], {}, "T1", {"ambient_recovery"})
        self.assertIn("open, on the pending list", text)
        self.assertIn("not in run T1", datasheet.table(self.SPECS[:1], {}, "T1"))

    def test_pending_row_is_open(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pending"
            path.write_text("# open items\nbotar:spec:ambient_recovery  missed at ff_hot, see the note\n"
                            "stretch-sensitivity  the stretch goal is missed\n")
            pending = datasheet.read_pending(path)
        self.assertEqual(pending, {"ambient_recovery"})
        self.assertEqual(datasheet.status(self.SPECS[0], 0.9, 3.6, pending), "open, on the pending list")
        self.assertEqual(datasheet.status(self.SPECS[1], 0.9, 1.9, pending), "met")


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
        segments = datasheet.fold(time, value, 10e-9, 100e-9)
        self.assertEqual(len(segments), 5)
        for segment_time, segment_value in segments:
            self.assertLess(segment_time.max(), 20e-9)
            np.testing.assert_allclose(segment_value, np.sin(2 * np.pi * (segment_time + 10e-9) / 20e-9), atol=1e-9)

    def test_fold_stops_at_the_end_of_the_span(self):
        time = np.arange(0, 100e-9, 1e-9)
        segments = datasheet.fold(time, time, 10e-9, 50e-9)
        self.assertEqual(len(segments), 2)
        self.assertEqual(segments[-1][1].max(), 49e-9)


class CountedSpan(unittest.TestCase):
    def span(self, table):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "link.dat"
            np.savetxt(path, table)
            return datasheet.counted_span(path, VDD), link_post.measure(path, VDD)["bits_checked"]

    def test_clean_record(self):
        (first, count, start, stop), _ = self.span(waveform())
        self.assertEqual((first, count), (200, 127))
        self.assertAlmostEqual(start, START + 2e-6, delta=1e-12)
        self.assertAlmostEqual(stop, START + 327 * PERIOD, delta=1e-12)

    def test_late_gain_change_moves_and_shortens_the_span(self):
        (first, count, start, stop), checked = self.span(waveform(changes=[(START + 2.4e-6, 1)]))
        self.assertEqual(first, 272)
        self.assertEqual(count, checked)
        self.assertLess(count, 127)
        self.assertAlmostEqual(stop - start, count * PERIOD, delta=1e-12)

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.counted_span("/nonexistent/link.dat", VDD)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "link.dat"
            path.write_text("\n".join("0 1 0 1" for _ in range(20)))
            with self.assertRaises(ValueError):
                datasheet.counted_span(path, VDD)

    def test_tt_supply_from_the_limits(self):
        limits = ROOT / "signoff/botar.limits.toml"
        self.assertEqual(datasheet.corner_supply(limits, "tt"), 1.8)
        self.assertEqual(datasheet.corner_supply(limits, "ss_hot"), 1.71)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.corner_supply(limits, "tt_hot")


def write_ripple(path, frequency, ripple):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([frequency, ripple]))


class Ripple(unittest.TestCase):
    def test_known_curve(self):
        frequency = np.geomspace(1e6, 1e8, 12)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "psrr.dat"
            write_ripple(path, frequency, np.where(np.arange(12) < 6, 0.01, 0.001))
            read_frequency, rejection = datasheet.read_ripple(path)
        np.testing.assert_allclose(read_frequency, frequency)
        np.testing.assert_allclose(rejection[:6], 40.0)
        np.testing.assert_allclose(rejection[6:], 60.0)

    def test_missing_short_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "psrr.dat"
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ripple(path)
            write_ripple(path, [1e6, 1e7, 1e8], [0.01, 0.01, 0.01])
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ripple(path)
            path.write_text("1e6 0.01\n" * 5 + "1e7 lost\n" * 10)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ripple(path)
            write_ripple(path, np.geomspace(1e6, 1e8, 12), np.linspace(-0.01, 0.01, 12))
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ripple(path)

    def test_worst_curve_in_both_orders(self):
        frequency = np.array([1e6, 1e7, 1e8])
        low, high = (frequency, np.array([60.0, 45.0, 50.0])), (frequency, np.array([55.0, 52.0, 48.0]))
        self.assertEqual(datasheet.worst_curve({1: low, 2: high}), (1, 45.0))
        self.assertEqual(datasheet.worst_curve({2: high, 1: low}), (1, 45.0))

    def test_worst_curve_keeps_to_the_band(self):
        frequency = np.array([1e5, 1e6, 1e8, 1e9])
        curves = {1: (frequency, np.array([20.0, 50.0, 50.0, 20.0])),
                  2: (frequency, np.array([60.0, 45.0, 60.0, 60.0]))}
        self.assertEqual(datasheet.worst_curve(curves), (2, 45.0))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst_curve({})


class PsrrRuns(unittest.TestCase):
    def test_picks_corner_ambient_and_samples_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            psrr = Path(folder) / "psrr"
            names = ["tt_ambient_0", "tt_ambient_3e-05", "ss_hot_ambient_3e-05_sample_1"]
            names += [f"tt_ambient_{ambient}_sample_{number}" for ambient in ("0", "3e-05") for number in range(1, 11)]
            for name in names:
                (psrr / name).mkdir(parents=True)
            nominal, samples = datasheet.psrr_runs(folder, "tt", 30e-6, 10)
        self.assertEqual(nominal.name, "tt_ambient_3e-05")
        self.assertEqual([run.name for run in samples], [f"tt_ambient_3e-05_sample_{n}" for n in range(1, 11)])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            psrr = Path(folder) / "psrr"
            for name in ["tt_ambient_3e-05", "tt_ambient_3e-05_sample_1", "tt_ambient_3e-05_sample_3"]:
                (psrr / name).mkdir(parents=True)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.psrr_runs(folder, "tt", 30e-6, 3)
            (psrr / "tt_ambient_3e-05_sample_2").mkdir()
            (psrr / "tt_ambient_3e-05").rmdir()
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.psrr_runs(folder, "tt", 30e-6, 3)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.psrr_runs(Path(folder) / "elsewhere", "tt", 30e-6, 3)


class Captions(unittest.TestCase):
    def test_model_caption_names_run_not_path(self):
        parameters = load(SAMPLE)
        text = plots.caption(parameters, "T1")
        self.assertEqual(text, f"run T1: model at {parameters.corner}, {parameters.temp_c:g} C, {parameters.vdd_v:g} V")
        self.assertNotIn("/", text)


class Figures(unittest.TestCase):
    def test_supply_figure_from_curves(self):
        frequency = np.geomspace(1e6, 1e8, 20)
        runs = {30e-6: ((frequency, np.full(20, 50.0)), [(frequency, np.full(20, 45.0 + n)) for n in range(3)])}
        with tempfile.TemporaryDirectory() as folder:
            path = datasheet.draw_supply(load(SAMPLE), runs, "T1", Path(folder) / "supply.png")
            self.assertEqual(path.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main()

import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ambient_step_post  # noqa: E402
from prbs import AMBIENT_BITS, PERIOD, START  # noqa: E402
from test_link_post import waveform as link_waveform  # noqa: E402

VDD = 1.8
STEP_BIT = 250
DELAY = 6e-9


def waveform(flips=(), changes=(), end=11.9e-6):
    """Sliced data of the pattern with the given bits inverted, in wrdata's layout."""
    return link_waveform(delay=DELAY, changes=changes, end=end, count=AMBIENT_BITS, step=0.2e-9, flips=flips)


def ambient(step=ambient_step_post.STEP, end=11.9e-6):
    time = np.arange(0, end, 1e-9)
    return np.column_stack([time, np.clip((time - step) / ambient_step_post.RISE, 0, 1)])


class AmbientStepPost(unittest.TestCase):
    def measure(self, table, light=None):
        with tempfile.TemporaryDirectory() as folder:
            path, light_path = Path(folder) / "ambient_step.dat", Path(folder) / "ambient.dat"
            np.savetxt(path, table)
            np.savetxt(light_path, ambient() if light is None else light)
            return ambient_step_post.measure(path, light_path, VDD)

    def test_clean_pattern(self):
        figures = self.measure(waveform())
        self.assertEqual(figures["bits_lost"], 0)
        self.assertEqual(figures["recovery_us"], 0)
        self.assertEqual(figures["errors_before"], 0)
        self.assertEqual(figures["bits_before"], 50)
        self.assertEqual(figures["clean_bits"], figures["bits_after"])
        self.assertEqual(figures["bits_after"], 639)
        self.assertEqual(figures["lowest_gain_db"], 78)
        self.assertAlmostEqual(figures["phase_ns"], 11, delta=1.5)

    def test_burst_after_step(self):
        figures = self.measure(waveform(flips=range(STEP_BIT + 5, STEP_BIT + 65)))
        self.assertEqual(figures["bits_lost"], 60)
        self.assertEqual(figures["errors_before"], 0)
        expected = (START + (STEP_BIT + 64) * PERIOD + figures["phase_ns"] * 1e-9 - ambient_step_post.STEP) * 1e6
        self.assertAlmostEqual(figures["recovery_us"], expected, places=6)
        self.assertAlmostEqual(figures["recovery_us"], 0.65, delta=0.02)
        self.assertEqual(figures["clean_bits"], figures["bits_after"] - 65)

    def test_last_error_sets_recovery_in_either_order(self):
        late = self.measure(waveform(flips=[*range(STEP_BIT, STEP_BIT + 40), STEP_BIT + 150]))
        self.assertEqual(late["bits_lost"], 41)
        self.assertAlmostEqual(late["recovery_us"], 1.51, delta=0.02)
        early = self.measure(waveform(flips=[STEP_BIT + 2, *range(STEP_BIT + 110, STEP_BIT + 150)]))
        self.assertEqual(early["bits_lost"], 41)
        self.assertAlmostEqual(early["recovery_us"], 1.5, delta=0.02)

    def test_errors_before_step_are_kept_apart(self):
        figures = self.measure(waveform(flips=[STEP_BIT - 10, STEP_BIT - 3, STEP_BIT + 20]))
        self.assertEqual(figures["errors_before"], 2)
        self.assertEqual(figures["bits_lost"], 1)
        self.assertAlmostEqual(figures["recovery_us"], 0.21, delta=0.02)

    def test_bits_before_the_link_window_are_not_counted(self):
        figures = self.measure(waveform(flips=[150, 190]))
        self.assertEqual(figures["errors_before"], 0)
        self.assertEqual(figures["bits_lost"], 0)

    def test_errors_to_the_end_give_no_recovery(self):
        figures = self.measure(waveform(flips=range(STEP_BIT + 500, STEP_BIT + 530)))
        self.assertLess(figures["clean_bits"], ambient_step_post.RECOVERED)
        self.assertTrue(math.isnan(figures["recovery_us"]))
        record = self.measure(waveform(flips=[STEP_BIT + 4], end=6.5e-6))
        self.assertTrue(math.isnan(record["recovery_us"]))

    def test_run_shows_a_recovery_at_the_limit(self):
        deck = (Path(__file__).resolve().parents[1] / "benches" / "ambient_step.sp").read_text()
        end = float(re.search(r"(?m)^tran \S+ ([\d.]+)u$", deck)[1]) * 1e-6
        last = STEP_BIT + 498
        figures = self.measure(waveform(flips=[last], end=end), light=ambient(end=end))
        self.assertAlmostEqual(figures["recovery_us"], 4.99, delta=0.02)
        self.assertGreaterEqual(figures["clean_bits"], ambient_step_post.RECOVERED)

    def test_gain_steps_after_the_step(self):
        step = ambient_step_post.STEP
        figures = self.measure(waveform(changes=[(step + 0.1e-6, 2), (step + 0.5e-6, 3)]))
        self.assertEqual(figures["bits_before"], 50)
        self.assertEqual(figures["lowest_gain_db"], 72)

    def test_gain_change_before_step_moves_first_bit(self):
        figures = self.measure(waveform(changes=[(START + 2.3e-6, 2)]))
        self.assertEqual(figures["bits_before"], 0)

    def test_misplaced_step_fails(self):
        with self.assertRaises(ValueError):
            self.measure(waveform(), light=ambient(step=6e-6))
        with self.assertRaises(ValueError):
            self.measure(waveform(), light=ambient(step=4e-6))

    def test_missing_file_fails(self):
        self.assertEqual(ambient_step_post.main(["/nonexistent/ambient_step.dat"]), 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ambient_step.dat"
            np.savetxt(path, waveform())
            self.assertEqual(ambient_step_post.main([str(path)]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path, light_path = Path(folder) / "ambient_step.dat", Path(folder) / "ambient.dat"
            np.savetxt(light_path, ambient())
            path.write_text("0 1 0 1\nnot numbers here\n")
            self.assertEqual(ambient_step_post.main([str(path)]), 1)
            np.savetxt(path, waveform())
            light_path.write_text("0 0 1\n" * 20)
            self.assertEqual(ambient_step_post.main([str(path)]), 1)


if __name__ == "__main__":
    unittest.main()

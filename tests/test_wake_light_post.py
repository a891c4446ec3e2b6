import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wake_light_post  # noqa: E402
from prbs import PERIOD, WAKE_LIGHT_BITS, WAKE_LIGHT_START  # noqa: E402
from test_link_post import waveform as link_waveform  # noqa: E402

VDD = 1.8
LIGHT = WAKE_LIGHT_START
RELEASE = wake_light_post.RELEASE


def waveform(start=LIGHT, flip=None, changes=(), end=5.4e-6, delay=6e-9):
    """Sliced data of the pattern from start with gain codes, in wrdata's layout."""
    return link_waveform(delay=delay, flip=flip, changes=changes, end=end, start=start, count=WAKE_LIGHT_BITS)


class WakeLightPost(unittest.TestCase):
    def measure(self, table):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake_light.dat"
            np.savetxt(path, table)
            return wake_light_post.measure(path, VDD)

    def test_clean_pattern(self):
        figures = self.measure(waveform())
        self.assertEqual((figures["bit_errors"], figures["bits_checked"]), (0, 127))
        self.assertEqual((figures["agc_settle_us"], figures["agc_settle_release_us"]), (0, 0))

    def test_settling_from_light_and_release(self):
        for changes in ([(LIGHT + 0.4e-6, 2), (LIGHT + 1.2e-6, 1)], [(LIGHT + 1.2e-6, 1), (LIGHT + 0.4e-6, 2)]):
            figures = self.measure(waveform(changes=changes))
            self.assertAlmostEqual(figures["agc_settle_us"], 1.2, delta=0.01)
            self.assertAlmostEqual(figures["agc_settle_release_us"], 1.7, delta=0.01)
            self.assertEqual(figures["bits_checked"], 127)

    def test_step_before_the_light_counts_from_release_only(self):
        figures = self.measure(waveform(changes=[(LIGHT - 0.2e-6, 2)]))
        self.assertEqual(figures["agc_settle_us"], 0)
        self.assertAlmostEqual(figures["agc_settle_release_us"], 0.3, delta=0.01)

    def test_late_step_moves_the_counted_bits(self):
        first = 2.4e-6 / PERIOD + 8 * 4
        figures = self.measure(waveform(changes=[(LIGHT + 2.4e-6, 2)], flip=int(first) - 2))
        self.assertEqual(figures["bit_errors"], 0)
        self.assertLess(figures["bits_checked"], 127)
        figures = self.measure(waveform(changes=[(LIGHT + 2.4e-6, 2)], flip=int(first) + 5, end=7e-6))
        self.assertEqual((figures["bit_errors"], figures["bits_checked"]), (1, 127))

    def test_flipped_bit(self):
        self.assertEqual(self.measure(waveform(flip=260))["bit_errors"], 1)

    def test_shifted_pattern_fails(self):
        self.assertGreater(self.measure(waveform(start=LIGHT + 30 * PERIOD))["bit_errors"], 40)

    def test_missing_or_garbled_record_fails(self):
        self.assertEqual(wake_light_post.main(["/nonexistent/wake_light.dat"]), 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake_light.dat"
            path.write_text("0 1 0 1\nnot numbers here\n")
            self.assertEqual(wake_light_post.main([str(path)]), 1)
            np.savetxt(path, waveform(end=1.4e-6))
            self.assertEqual(wake_light_post.main([str(path)]), 1)


if __name__ == "__main__":
    unittest.main()

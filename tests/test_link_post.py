import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import link_post  # noqa: E402
from prbs import BITS, PERIOD, START, prbs7  # noqa: E402

VDD = 1.8


def waveform(delay=6e-9, flip=None, shift=0, changes=(), end=6.4e-6, start=START, count=BITS, step=0.1e-9, flips=()):
    """A clean sliced-data record of the pattern, with optional faults, in wrdata's layout."""
    time = np.arange(0, end, step)
    bits = np.array(prbs7(count + 8))
    index = np.floor((time - start - delay) / PERIOD).astype(int) - shift
    level = np.where((index >= 0) & (index < count), bits[np.clip(index, 0, count - 1)], 0).astype(float)
    for inverted in ((flip,) if flip is not None else ()) + tuple(flips):
        level[index == inverted] = 1 - bits[inverted]
    code = np.full(time.shape, 3)
    for when, value in sorted(changes):
        code[time >= when] = value
    gain1, gain0 = VDD * (code >> 1), VDD * (code & 1)
    return np.column_stack([time, VDD * level, time, gain1, time, gain0])


class LinkPost(unittest.TestCase):
    def measure(self, table):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "link.dat"
            np.savetxt(path, table)
            return link_post.measure(path, VDD)

    def test_clean_pattern(self):
        figures = self.measure(waveform())
        self.assertEqual(figures["bit_errors"], 0)
        self.assertEqual(figures["bits_checked"], 127)
        self.assertEqual(figures["agc_settle_us"], 0)
        self.assertAlmostEqual(figures["phase_ns"], 11, delta=1.5)

    def test_one_flipped_bit(self):
        first = int((link_post.FLOOR) / PERIOD)
        figures = self.measure(waveform(flip=first + 40))
        self.assertEqual(figures["bit_errors"], 1)

    def test_bit_before_window_is_not_counted(self):
        first = int((link_post.FLOOR) / PERIOD)
        self.assertEqual(self.measure(waveform(flip=first - 3))["bit_errors"], 0)

    def test_shifted_pattern_fails(self):
        figures = self.measure(waveform(shift=3))
        self.assertGreater(figures["bit_errors"], 40)

    def test_last_gain_change_sets_window(self):
        changes = [(START + 0.3e-6, 2), (START + 2.4e-6, 1)]
        figures = self.measure(waveform(changes=changes))
        self.assertAlmostEqual(figures["agc_settle_us"], 2.4, delta=0.01)
        self.assertLess(figures["bits_checked"], 127)
        earlier = self.measure(waveform(changes=[(START + 0.4e-6, 2), (START + 0.2e-6, 1)]))
        self.assertAlmostEqual(earlier["agc_settle_us"], 0.4, delta=0.01)
        self.assertEqual(earlier["bits_checked"], 127)

    def test_counted_bits(self):
        table = waveform()
        first, change = link_post.counted_bits(table[:, 0], table[:, 3], table[:, 5], VDD)
        self.assertEqual((first, change), (200, None))
        table = waveform(changes=[(START + 0.3e-6, 2), (START + 2.4e-6, 1)])
        first, change = link_post.counted_bits(table[:, 0], table[:, 3], table[:, 5], VDD)
        self.assertEqual(first, 272)
        self.assertAlmostEqual(change, START + 2.4e-6, delta=0.2e-9)

    def test_changes_before_the_light_are_ignored(self):
        figures = self.measure(waveform(changes=[(START - 0.5e-6, 2), (START - 0.2e-6, 3)]))
        self.assertEqual(figures["agc_settle_us"], 0)

    def test_missing_file_fails(self):
        self.assertEqual(link_post.main(["/nonexistent/link.dat"]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "link.dat"
            path.write_text("0 1 0 1\nnot numbers here\n")
            self.assertEqual(link_post.main([str(path)]), 1)
            path.write_text("\n".join("0 1 0 1" for _ in range(20)))
            self.assertEqual(link_post.main([str(path)]), 1)


if __name__ == "__main__":
    unittest.main()

import math
import unittest

from model import offset
from model.known import OFFSET, make_step


class OffsetLoop(unittest.TestCase):
    def setUp(self):
        # Zt0 = 10 kohm, k = 8, gm_ota = 2 uS slow and 40 uS fast, gm_sink = 100 uS, C_int = 9.8 pF
        self.step = make_step()

    def test_time_constant(self):
        self.assertAlmostEqual(offset.time_constant(self.step, "slow") / (9.8e-12 / (1e4 * 8 * 2e-6 * 1e-4)), 1,
                               delta=1e-6)
        self.assertAlmostEqual(offset.time_constant(self.step, "fast") / (9.8e-12 / (1e4 * 8 * 4e-5 * 1e-4)), 1,
                               delta=1e-6)

    def test_loop_gain_is_one_at_the_corner(self):
        corner = offset.corner_frequency(self.step, "slow")
        self.assertAlmostEqual(corner * 2 * math.pi * offset.time_constant(self.step, "slow"), 1, delta=1e-12)
        gain = complex(offset.loop_gain(self.step, corner, "slow"))
        self.assertAlmostEqual(abs(gain), 1, delta=1e-6)
        self.assertAlmostEqual(math.degrees(math.atan2(gain.imag, gain.real)), -90, delta=1e-6)

    def test_settling_time(self):
        tau = offset.time_constant(self.step, "slow")
        self.assertAlmostEqual(offset.settling_time(self.step, 0.2, 1e-3, "slow") / (tau * math.log(200)), 1,
                               delta=1e-12)
        self.assertEqual(offset.settling_time(self.step, 1e-4, 1e-3), 0.0)
        with self.assertRaises(ValueError):
            offset.settling_time(self.step, 0.2, 0.0)

    def test_sink_transconductance_given(self):
        self.assertAlmostEqual(offset.time_constant(self.step, "slow", 2e-4) * 2,
                               offset.time_constant(self.step, "slow"), delta=1e-15)

    def test_unknown_mode(self):
        with self.assertRaises(ValueError):
            offset.time_constant(self.step, "medium")

    def test_offset_range(self):
        # sink 5 to 120 uA, pedestal 4 uA, 30 uA of ambient, Zt0 = 10 kohm
        low, high = offset.offset_range(self.step, 30e-6)
        self.assertAlmostEqual(low, -(30e-6 + 4e-6 - 5e-6) * 1e4, delta=1e-9)
        self.assertAlmostEqual(high, (120e-6 - 30e-6 - 4e-6) * 1e4, delta=1e-9)
        self.assertAlmostEqual(offset.offset_range(self.step, 0.0)[0], 0.01, delta=1e-9)

    def test_scaled_sink_transconductance(self):
        self.assertAlmostEqual(offset.scaled_sink_transconductance(self.step, 13e-6, 30e-6),
                               OFFSET.gm_sink_s * 17 / 34, delta=1e-15)


if __name__ == "__main__":
    unittest.main()

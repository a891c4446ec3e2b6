import math
import unittest

from model import sensitivity
from model.known import make_step
from model.parameters import NoiseGroup

TERMS = sensitivity.Terms(hysteresis_v=3e-3, trip_v=-1e-3, transimpedance_ohm=1e4, residual=0.1, closure=0.05,
                          noise_a=30e-9, shot_a=40e-9)


class Sensitivity(unittest.TestCase):
    def test_q_factor(self):
        self.assertAlmostEqual(sensitivity.q_factor(1e-9), 5.998, delta=1e-3)
        self.assertAlmostEqual(sensitivity.q_factor(0.5 * math.erfc(3 / math.sqrt(2))), 3, delta=1e-9)
        for rate in (0.0, 0.5, -1e-9):
            with self.assertRaises(ValueError):
                sensitivity.q_factor(rate)

    def test_every_term(self):
        # (3 + 2) mV / 10 kohm = 0.5 uA, 2 Q 50 nA = 0.5998 uA, over 1 - 0.2 - 0.05
        self.assertAlmostEqual(sensitivity.threshold_a(TERMS), 0.5e-6, delta=1e-12)
        self.assertAlmostEqual(sensitivity.noise_a(TERMS), 2 * 5.998 * 50e-9, delta=2e-10)
        self.assertAlmostEqual(sensitivity.sensitivity(TERMS) / ((0.5e-6 + 0.59982e-6) / 0.75), 1, delta=1e-4)

    def test_onset_drops_the_noise_alone(self):
        self.assertAlmostEqual(sensitivity.onset(TERMS), 0.5e-6 / 0.75, delta=1e-12)

    def test_trip_and_residual_count_by_size(self):
        flipped = sensitivity.Terms(hysteresis_v=3e-3, trip_v=1e-3, transimpedance_ohm=1e4, residual=-0.1,
                                    closure=0.05, noise_a=30e-9, shot_a=40e-9)
        self.assertAlmostEqual(sensitivity.sensitivity(flipped), sensitivity.sensitivity(TERMS), delta=1e-15)

    def test_a_shut_eye_receives_nothing(self):
        shut = sensitivity.Terms(hysteresis_v=3e-3, trip_v=0, transimpedance_ohm=1e4, residual=0.45, closure=0.1,
                                 noise_a=0, shot_a=0)
        self.assertEqual(sensitivity.sensitivity(shut), math.inf)
        self.assertEqual(sensitivity.onset(shut), math.inf)

    def test_negative_terms_fail(self):
        for change in ({"hysteresis_v": -1e-3}, {"noise_a": -1e-9}, {"transimpedance_ohm": 0.0}):
            with self.subTest(change), self.assertRaises(sensitivity.SensitivityError):
                sensitivity.sensitivity(sensitivity.Terms(**{**TERMS.__dict__, **change}))

    def test_noise_limit_adds_shot_and_circuit_noise_in_power(self):
        # flat Zt: circuit 4e-24 A^2/Hz and shot 2 q 30 uA over 100 MHz - 1 kHz
        step = make_step(noise={"rf": NoiseGroup("current", 4e-24, 0.0)})
        bandwidth = 100e6 - 1e3
        circuit = math.sqrt(4e-24 * bandwidth)
        shot = math.sqrt(2 * 1.602176634e-19 * 30e-6 * bandwidth)
        known = 2 * sensitivity.q_factor(1e-9) * math.sqrt(circuit ** 2 + shot ** 2)
        self.assertAlmostEqual(sensitivity.noise_limit(step, 30e-6) / known, 1, delta=0.005)
        self.assertAlmostEqual(sensitivity.noise_limit(step, 0.0) / (2 * 5.998 * circuit), 1, delta=0.005)

    def test_worst_step_in_both_orders(self):
        self.assertEqual(sensitivity.worst({60: 0.9e-6, 66: 0.5e-6, 72: 0.4e-6, 78: 0.3e-6}), (60, 0.9e-6))
        self.assertEqual(sensitivity.worst({60: 0.3e-6, 66: 0.4e-6, 72: 0.5e-6, 78: 0.9e-6}), (78, 0.9e-6))
        with self.assertRaises(ValueError):
            sensitivity.worst({})


if __name__ == "__main__":
    unittest.main()

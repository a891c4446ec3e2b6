import math
import unittest

from model import sensitivity
from model.known import make_step
from model.parameters import NoiseGroup


class Sensitivity(unittest.TestCase):
    def test_q_factor(self):
        self.assertAlmostEqual(sensitivity.q_factor(1e-9), 5.998, delta=1e-3)
        self.assertAlmostEqual(sensitivity.q_factor(0.5 * math.erfc(3 / math.sqrt(2))), 3, delta=1e-9)
        for rate in (0.0, 0.5, -1e-9):
            with self.assertRaises(ValueError):
                sensitivity.q_factor(rate)

    def test_sensitivity_adds_shot_and_circuit_noise_in_power(self):
        # flat Zt: circuit 4e-24 A^2/Hz and shot 2 q 30 uA over 100 MHz - 1 kHz
        step = make_step(noise={"rf": NoiseGroup("current", 4e-24, 0.0)})
        bandwidth = 100e6 - 1e3
        circuit = math.sqrt(4e-24 * bandwidth)
        shot = math.sqrt(2 * 1.602176634e-19 * 30e-6 * bandwidth)
        known = 2 * sensitivity.q_factor(1e-9) * math.sqrt(circuit ** 2 + shot ** 2)
        self.assertAlmostEqual(sensitivity.sensitivity(step, 30e-6) / known, 1, delta=0.005)
        self.assertAlmostEqual(sensitivity.sensitivity(step, 0.0) / (2 * 5.998 * circuit), 1, delta=0.005)

    def test_worst_step_in_both_orders(self):
        self.assertEqual(sensitivity.worst({60: 0.9e-6, 66: 0.5e-6, 72: 0.4e-6, 78: 0.3e-6}), (60, 0.9e-6))
        self.assertEqual(sensitivity.worst({60: 0.3e-6, 66: 0.4e-6, 72: 0.5e-6, 78: 0.9e-6}), (78, 0.9e-6))
        with self.assertRaises(ValueError):
            sensitivity.worst({})


if __name__ == "__main__":
    unittest.main()

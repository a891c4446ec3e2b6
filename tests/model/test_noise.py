import math

import numpy as np
import unittest

from model import noise
from model.known import flicker_noise, make_step, white_noise
from model.parameters import NoiseGroup


class Noise(unittest.TestCase):
    def test_white_noise_rms(self):
        model, known, tolerance = white_noise()
        self.assertAlmostEqual(model / known, 1, delta=tolerance)

    def test_flicker_noise_rms(self):
        model, known, tolerance = flicker_noise()
        self.assertAlmostEqual(model / known, 1, delta=tolerance)

    def test_output_group_referred_through_the_forward_path(self):
        # 1e-14 V^2/Hz at the unloaded output over (a0 Rs)^2 = (10 * 1e4)^2, flat to 100 MHz
        step = make_step(rf_ohm=1e4, a0=10.0, fp1_hz=1e12, noise={"ri": NoiseGroup("output", 1e-14, 0.0)})
        known = math.sqrt(1e-14 / 1e10 * (100e6 - 1e3))
        self.assertAlmostEqual(noise.input_rms(step) / known, 1, delta=0.005)

    def test_tabulated_group_is_interpolated_on_log_axes(self):
        group = NoiseGroup("current", 0.0, 0.0, np.array([1e3, 1e5]), np.array([1e-22, 1e-24]))
        self.assertAlmostEqual(float(group.density(1e4)) / 1e-23, 1, delta=1e-9)
        self.assertAlmostEqual(float(group.density(1e8)) / 1e-24, 1, delta=1e-9)
        self.assertAlmostEqual(float(group.density(10.0)) / 1e-22, 1, delta=1e-9)

    def test_voltage_group_referred_through_rf_and_cin(self):
        # 1e-18 V^2/Hz against 1/Rf = 1e-4 S and 2π 10 MHz 1.5 pF = 9.425e-5 S
        step = make_step(rf_ohm=1e4, cin_p_f=2e-12, cin_n_f=1e-12)
        group = NoiseGroup("voltage", 1e-18, 0.0)
        known = 1e-18 * (1e-8 + (2 * math.pi * 10e6 * 1.5e-12) ** 2)
        self.assertAlmostEqual(float(noise.group_density(step, group, 10e6)) / known, 1, delta=1e-12)

    def test_current_group_is_not_referred(self):
        step = make_step(rf_ohm=1e4, cin_p_f=2e-12, cin_n_f=1e-12)
        group = NoiseGroup("current", 3e-24, 1e5)
        self.assertAlmostEqual(float(noise.group_density(step, group, 1e4)) / 3.3e-23, 1, delta=1e-12)

    def test_output_density(self):
        step = make_step(rf_ohm=2e4, noise={"rf": NoiseGroup("current", 1e-24, 0.0)})
        self.assertAlmostEqual(float(noise.output_density(step, 1e6)) / (4e8 * 1e-24), 1, delta=1e-6)

    def test_shares(self):
        step = make_step(noise={"rf": NoiseGroup("current", 3e-24, 0.0), "sink": NoiseGroup("current", 1e-24, 0.0)})
        shares = noise.shares(step)
        self.assertAlmostEqual(shares["rf"], 0.75, delta=1e-9)
        self.assertAlmostEqual(shares["sink"], 0.25, delta=1e-9)

    def test_shot_noise(self):
        self.assertAlmostEqual(noise.shot_density(30e-6) / (2 * 1.602176634e-19 * 30e-6), 1, delta=1e-12)
        known = math.sqrt(2 * 1.602176634e-19 * 30e-6 * (100e6 - 1e3))
        self.assertAlmostEqual(noise.shot_rms(make_step(), 30e-6) / known, 1, delta=0.005)
        with self.assertRaises(ValueError):
            noise.shot_density(-1e-6)

    def test_rms_divides_by_the_10_mhz_level(self):
        # a one-pole Zt at 20 MHz: the output integral of a white density is S Zt0^2 fp atan(f/fp),
        # and the reference is Zt0 / sqrt(1 + 0.25)
        a0, pole, white = 1e6, 20e6, 1e-24
        step = make_step(a0=a0, fp1_hz=pole / (1 + a0), noise={"rf": NoiseGroup("current", white, 0.0)})
        power = white * pole * (math.atan(100e6 / pole) - math.atan(1e3 / pole))
        known = math.sqrt(power * 1.25)
        self.assertAlmostEqual(noise.input_rms(step) / known, 1, delta=0.005)


if __name__ == "__main__":
    unittest.main()

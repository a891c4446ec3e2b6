import math
import unittest

import numpy as np

from model import decision

PERIOD = 10e-9
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0]


def flat(low_hz=1e5, high_hz=1e10, gain=8e3):
    frequency = np.geomspace(low_hz, high_hz, 300)
    return frequency, np.full(frequency.size, gain, dtype=complex)


def light(time, start, bits, dark, midpoint, amplitude):
    """A square eye: dark before start, then bit levels of +-amplitude/2 about dark + midpoint."""
    index = np.clip(np.floor((time - start) / PERIOD).astype(int), 0, len(bits) - 1)
    level = dark + midpoint + (np.asarray(bits)[index] - 0.5) * amplitude
    return np.where(time < start, dark, level)


class Threshold(unittest.TestCase):
    def test_hysteresis_and_twice_the_trip(self):
        self.assertAlmostEqual(decision.threshold(3e-3, -1e-3), 5e-3)
        self.assertAlmostEqual(decision.threshold(3e-3, 1e-3), 5e-3)

    def test_worst_in_both_orders(self):
        samples = [(3e-3, 0.5e-3), (2.5e-3, -2e-3), (3.2e-3, 1e-3)]
        self.assertEqual(decision.worst_threshold(samples), (2.5e-3, -2e-3))
        self.assertEqual(decision.worst_threshold(samples[::-1]), (2.5e-3, -2e-3))

    def test_nothing_or_nan_fails(self):
        with self.assertRaises(decision.DecisionError):
            decision.worst_threshold([])
        with self.assertRaises(decision.DecisionError):
            decision.threshold(float("nan"), 0.0)


class Residual(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 400e-9, 0.1e-9)
        self.start = 100e-9

    def test_known_midpoint_and_amplitude(self):
        value = light(self.time, self.start, BITS, 0.1, 2e-3, 10e-3)
        fraction, amplitude = decision.residual(self.time, value, BITS, self.start, PERIOD, 12, 10)
        self.assertAlmostEqual(fraction, 0.2, delta=1e-6)
        self.assertAlmostEqual(amplitude, 10e-3, delta=1e-9)

    def test_sign_follows_the_midpoint(self):
        value = light(self.time, self.start, BITS, 0.1, -2e-3, 10e-3)
        self.assertAlmostEqual(decision.residual(self.time, value, BITS, self.start, PERIOD, 12, 10)[0], -0.2,
                               delta=1e-6)

    def test_a_run_too_short_or_without_dark_fails(self):
        value = light(self.time, self.start, BITS, 0.1, 2e-3, 10e-3)
        with self.assertRaises(decision.DecisionError):
            decision.residual(self.time[:1000], value[:1000], BITS, self.start, PERIOD, 12, 10)
        late = self.time >= self.start
        with self.assertRaises(decision.DecisionError):
            decision.residual(self.time[late], value[late], BITS, self.start, PERIOD, 12, 10)


class Closure(unittest.TestCase):
    def test_flat_band_closes_by_the_sequence_imbalance(self):
        # 64 ones and 63 zeros with the mean removed leave ones at 63/127 above zero
        bits = [(index * 37 % 127) < 64 for index in range(127)]
        frequency, response = flat()
        self.assertAlmostEqual(decision.closure(frequency, response, bits, PERIOD, 1e-9), 1 / 127, delta=2e-3)

    def test_single_pole_against_a_time_domain_run(self):
        # one pole at 50 MHz, exact for light that is linear between samples, sampled up to 10 ns late
        bits = np.array([(index * 37 % 127) < 64 for index in range(127)], dtype=float)
        pole = 50e6
        tau = 1 / (2 * math.pi * pole)
        frequency = np.geomspace(1e5, 1e10, 2000)
        response = 1 / (1 + 1j * frequency / pole)

        samples = decision.SAMPLES_PER_BIT
        step = PERIOD / samples
        time = np.arange(bits.size * samples) * step
        index = (time // PERIOD).astype(int)
        ramp = np.clip((time - index * PERIOD) / 1e-9, 0, 1)
        drive = bits[index - 1] + (bits[index] - bits[index - 1]) * ramp
        slope = (np.roll(drive, -1) - drive) / step
        decay = math.exp(-step / tau)
        state, output = 0.0, np.empty_like(drive)
        for _ in range(20):
            for position in range(drive.size):
                output[position] = state
                state = (decay * state + (1 - decay) * drive[position]
                         + slope[position] * (step - tau * (1 - decay)))
        output = (output - output.mean()) / abs(1 / (1 + 1j * 10e6 / pole))
        late = np.concatenate([output, output[:samples]])
        levels = np.array([late[bit * samples:(bit + 2) * samples] for bit in range(bits.size)])
        ones = bits.astype(bool)
        half = np.minimum(levels[ones].min(axis=0), -levels[~ones].max(axis=0)).max()
        known = 1 - 2 * half
        self.assertGreater(known, 0.05)
        self.assertAlmostEqual(decision.closure(frequency, response, bits, PERIOD, 1e-9, PERIOD), known, delta=0.003)
        self.assertGreater(decision.closure(frequency, response, bits, PERIOD, 1e-9), known + 0.003)

    def test_one_level_or_a_short_response_fails(self):
        frequency, response = flat()
        with self.assertRaises(decision.DecisionError):
            decision.closure(frequency, response, [1] * 127, PERIOD, 1e-9)
        with self.assertRaises(decision.DecisionError):
            decision.closure(frequency[:5], response[:5], [0, 1] * 60, PERIOD, 1e-9)


class Noise(unittest.TestCase):
    def test_flat_density_on_a_flat_band(self):
        frequency, response = flat(1e3, 1e9, 8e3)
        density = np.full(frequency.size, 8e3 * 10e-12)
        self.assertAlmostEqual(decision.integrated_noise(frequency, density, response) / (10e-12 * math.sqrt(1e9 - 1e3)),
                               1, delta=1e-3)

    def test_shot_noise_on_a_flat_band(self):
        frequency, response = flat(1e3, 1e9)
        known = math.sqrt(2 * 1.602176634e-19 * 30e-6 * (1e9 - 1e3))
        self.assertAlmostEqual(decision.shot_noise(30e-6, frequency, response) / known, 1, delta=1e-3)
        with self.assertRaises(decision.DecisionError):
            decision.shot_noise(-1e-6, frequency, response)

    def test_garbled_density_fails(self):
        frequency, response = flat()
        with self.assertRaises(decision.DecisionError):
            decision.integrated_noise(frequency, np.full(frequency.size - 1, 1e-9), response)
        with self.assertRaises(decision.DecisionError):
            decision.integrated_noise(frequency, np.full(frequency.size, np.nan), response)


if __name__ == "__main__":
    unittest.main()

import math
import unittest

import numpy as np

from model.fit import FitError, fit_density, fit_open_loop, fit_rc


def two_pole(frequency, a0=60.0, fp1=20e6, fp2=900e6):
    return a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


class OpenLoop(unittest.TestCase):
    def test_known_two_pole(self):
        frequency = np.geomspace(1e4, 5e9, 121)
        a0, fp1, fp2 = fit_open_loop(frequency, two_pole(frequency))
        self.assertAlmostEqual(a0 / 60, 1, delta=0.01)
        self.assertAlmostEqual(fp1 / 20e6, 1, delta=0.01)
        self.assertAlmostEqual(fp2 / 900e6, 1, delta=0.01)

    def test_rippled_band_limited_data(self):
        frequency = np.geomspace(1e5, 2e9, 80)
        ripple = 1 + 0.003 * np.sin(np.arange(frequency.size))
        a0, fp1, fp2 = fit_open_loop(frequency[::-1], (two_pole(frequency, 8.0, 150e6, 2e9) * ripple)[::-1])
        self.assertAlmostEqual(a0 / 8, 1, delta=0.01)
        self.assertAlmostEqual(fp1 / 150e6, 1, delta=0.01)
        self.assertAlmostEqual(fp2 / 2e9, 1, delta=0.03)

    def test_second_pole_beyond_the_data(self):
        frequency = np.geomspace(1e3, 1e8, 60)
        a0, fp1, fp2 = fit_open_loop(frequency, two_pole(frequency, 500.0, 1e5, 1e10))
        self.assertAlmostEqual(a0 / 500, 1, delta=0.01)
        self.assertAlmostEqual(fp1 / 1e5, 1, delta=0.01)
        self.assertGreater(fp2, 3e9)

    def test_three_poles_are_not_two(self):
        frequency = np.geomspace(1e4, 1e10, 80)
        with self.assertRaises(FitError):
            fit_open_loop(frequency, two_pole(frequency, 60.0, 1e6, 1e7) / (1 + 1j * frequency / 2e7) ** 2)

    def test_inverted_gain(self):
        frequency = np.geomspace(1e4, 1e9, 20)
        with self.assertRaises(FitError):
            fit_open_loop(frequency, -two_pole(frequency))


class Density(unittest.TestCase):
    def test_known_density(self):
        frequency = np.geomspace(1e3, 1e8, 101)
        white, corner = fit_density(frequency, 1e-18 * (1 + 2e5 / frequency))
        self.assertAlmostEqual(white / 1e-18, 1, delta=0.01)
        self.assertAlmostEqual(corner / 2e5, 1, delta=0.01)

    def test_white_only(self):
        frequency = np.geomspace(1e3, 1e8, 51)
        white, corner = fit_density(frequency, np.full(frequency.size, 4.2e-24))
        self.assertAlmostEqual(white / 4.2e-24, 1, delta=0.01)
        self.assertLess(corner, 1.0)

    def test_negative_density(self):
        with self.assertRaises(FitError):
            fit_density([1e3, 1e4, 1e5], [1e-18, -1e-18, 1e-18])


class SeriesRc(unittest.TestCase):
    def test_known_r_and_c(self):
        frequency = np.geomspace(1e5, 1e9, 41)
        impedance = 7900 + 1 / (2j * math.pi * frequency * 1.45e-12)
        resistance, capacitance = fit_rc(frequency, impedance)
        self.assertAlmostEqual(resistance / 7900, 1, delta=0.01)
        self.assertAlmostEqual(capacitance / 1.45e-12, 1, delta=0.01)

    def test_parallel_rc_is_not_series(self):
        frequency = np.geomspace(1e5, 1e9, 41)
        with self.assertRaises(FitError):
            fit_rc(frequency, 1 / (1 / 7900 + 2j * math.pi * frequency * 1.45e-12))


class GarbledInput(unittest.TestCase):
    def test_every_fit_rejects_garbled_input(self):
        frequency = np.geomspace(1e3, 1e8, 10)
        good = {fit_open_loop: two_pole(frequency), fit_density: 1e-18 * (1 + 1e4 / frequency),
                fit_rc: 100 + 1 / (2j * math.pi * frequency * 1e-12)}
        for fit, values in good.items():
            with self.subTest(fit.__name__):
                fit(frequency, values)
                with_nan = np.array(values)
                with_nan[3] = np.nan
                cases = {"nan": (frequency, with_nan), "empty": ([], []), "unequal": (frequency, values[:-1]),
                         "text": (["a"] * 10, values), "negative frequency": (-frequency, values),
                         "repeated frequency": (np.full(10, 1e6), values), "two-dimensional": ([frequency], [values])}
                for name, (x, y) in cases.items():
                    with self.assertRaises(FitError, msg=name):
                        fit(x, y)


if __name__ == "__main__":
    unittest.main()

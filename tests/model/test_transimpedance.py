import cmath
import math
import unittest

import numpy as np

from model import transimpedance
from model.known import make_step, single_pole


class Transimpedance(unittest.TestCase):
    def test_single_pole_bandwidth(self):
        model, known, tolerance = single_pole()
        self.assertAlmostEqual(model / known, 1, delta=tolerance)

    def test_dc_transimpedance(self):
        step = make_step(rf_ohm=8000.0, a0=4.0, fp1_hz=1e6, cin_p_f=1e-12, cin_n_f=1e-12)
        self.assertAlmostEqual(transimpedance.dc_transimpedance(step), 6400.0)
        self.assertAlmostEqual(abs(transimpedance.transimpedance(step, 1.0)) / 6400.0, 1, delta=1e-6)

    def test_output_resistance_and_signal_path(self):
        # (a0 Rs - ro) / (1 + a0 b0) = (10 * 9000 - 2000) / (1 + 10 * 1.1) = 7333.3
        step = make_step(rf_ohm=8000.0, a0=10.0, fp1_hz=1e12, signal_ohm=9000.0, rout_ohm=2000.0, beta0=1.1)
        self.assertAlmostEqual(transimpedance.dc_transimpedance(step), 88000.0 / 12.0)
        self.assertAlmostEqual(abs(transimpedance.transimpedance(step, 1.0)) / (88000.0 / 12.0), 1, delta=1e-6)

    def test_lag_of_the_network_and_the_output(self):
        # with a0 = 10 and the input pole at 10 MHz, a feedback pole or an output resistance adds lag
        # and so peaking; the ideal network is one pole at (1 + a0) / (2π Rf Cin) = 110 MHz, whose only
        # "peaking" is its fall at the 10 MHz reference, 10 log10(1 + (10 / 110)^2)
        ideal = make_step(rf_ohm=1e4, cin_p_f=1.5915e-12, cin_n_f=1.5915e-12, a0=10.0, fp1_hz=1e12)
        lagging = make_step(rf_ohm=1e4, cin_p_f=1.5915e-12, cin_n_f=1.5915e-12, a0=10.0, fp1_hz=1e12,
                            beta_pole_hz=100e6)
        loaded = make_step(rf_ohm=1e4, cin_p_f=1.5915e-12, cin_n_f=1.5915e-12, a0=10.0, fp1_hz=1e12,
                           rout_ohm=3000.0)
        self.assertAlmostEqual(transimpedance.peaking(ideal), 10 * math.log10(1 + (10 / 110) ** 2), delta=1e-3)
        self.assertGreater(transimpedance.peaking(lagging), 0.5)
        self.assertLess(transimpedance.bandwidth(loaded), transimpedance.bandwidth(ideal))

    def test_open_loop_gain_at_its_poles(self):
        step = make_step(a0=50.0, fp1_hz=1e6, fp2_hz=1e9)
        gain = transimpedance.open_loop_gain(step, 1e6)
        self.assertAlmostEqual(abs(gain) / (50 / math.sqrt(2)), 1, delta=2e-3)
        self.assertAlmostEqual(math.degrees(cmath.phase(gain)), -45.06, delta=0.01)
        self.assertAlmostEqual(math.degrees(cmath.phase(transimpedance.open_loop_gain(step, 1e9))), -134.94, delta=0.01)

    def test_two_pole_closed_form(self):
        # wn = sqrt(101 * 2π 10 MHz / (1 kohm 1 pF)), Q = wn / (2π 10 MHz + 1e9)
        step = make_step(rf_ohm=1e3, cin_p_f=1.2e-12, cin_n_f=0.8e-12, a0=100.0, fp1_hz=10e6)
        natural_hz, q = transimpedance.two_pole(step)
        natural = math.sqrt(101 * 2 * math.pi * 10e6 * 1e9)
        self.assertAlmostEqual(natural_hz / (natural / (2 * math.pi)), 1, delta=1e-9)
        self.assertAlmostEqual(q / (natural / (2 * math.pi * 10e6 + 1e9)), 1, delta=1e-9)
        zt = complex(transimpedance.transimpedance(step, natural_hz))
        self.assertAlmostEqual(abs(zt) / (q * 1e3 * 100 / 101), 1, delta=1e-9)
        self.assertAlmostEqual(math.degrees(cmath.phase(zt)), -90, delta=1e-6)

    def test_closed_form_needs_infinite_second_pole(self):
        with self.assertRaises(transimpedance.ModelError):
            transimpedance.two_pole(make_step(fp2_hz=1e9))

    def test_peaking_of_a_known_q(self):
        # peak of a two-pole low pass with Q > 0.707 is Q / sqrt(1 - 1/(4 Q^2)) above its low-frequency level
        # with w1 = 1 / (Rf Cin), Q = sqrt(1 + a0) / 2 = 2 and wn = 4 w1 = 2π 10 GHz, far above the reference
        capacitance = 1 / (2 * math.pi * 2.5e9 * 1e3)
        step = make_step(rf_ohm=1e3, cin_p_f=capacitance, cin_n_f=capacitance, a0=15.0, fp1_hz=2.5e9)
        natural_hz, q = transimpedance.two_pole(step)
        self.assertAlmostEqual(q, 2, delta=1e-9)
        self.assertAlmostEqual(natural_hz / 10e9, 1, delta=1e-9)
        known = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
        self.assertAlmostEqual(transimpedance.peaking(step), known, delta=0.01)

    def test_single_pole_peaking_is_its_fall_at_the_reference(self):
        # nothing rises, but the low-frequency level stands 10 log10(1 + (10 MHz / 100 MHz)^2) above the reference
        step = make_step(a0=1e6, fp1_hz=100e6 / (1 + 1e6))
        self.assertAlmostEqual(transimpedance.peaking(step), 10 * math.log10(1.01), delta=1e-4)

    def test_gain_error(self):
        rf = 10 ** (78 / 20) * 1.1
        self.assertAlmostEqual(transimpedance.gain_error(make_step(rf_ohm=rf)), 20 * math.log10(1.1), delta=1e-6)
        self.assertAlmostEqual(transimpedance.gain_error(make_step(rf_ohm=rf / 1.21)), 20 * math.log10(1.1),
                               delta=1e-6)

    def test_bandwidth_is_the_last_falling_crossing(self):
        # a loop with Q about 3 rises about 10 dB; the crossing is on the far side of the peak
        step = make_step(rf_ohm=1e3, cin_p_f=1e-12, cin_n_f=1e-12, a0=1000.0, fp1_hz=1.6e6)
        natural_hz, q = transimpedance.two_pole(step)
        self.assertGreater(q, 2.5)
        bandwidth = transimpedance.bandwidth(step)
        self.assertGreater(bandwidth, natural_hz)
        reference = 20 * math.log10(transimpedance.midband(step)) - 3
        level = 20 * np.log10(np.abs(transimpedance.transimpedance(step, [bandwidth, 1.01 * bandwidth])))
        self.assertAlmostEqual(level[0], reference, delta=1e-6)
        self.assertLess(level[1], reference)

    def test_measured_bandwidth_of_a_single_pole(self):
        frequency = np.geomspace(1e3, 2e9, 500)
        response = 7900 / (1 + 1j * frequency / 100e6)
        known = 100e6 * math.sqrt(10 ** 0.3 * 1.01 - 1)
        self.assertAlmostEqual(transimpedance.measured_bandwidth(frequency, response) / known, 1, delta=1e-3)

    def test_measured_bandwidth_agrees_with_the_model(self):
        step = make_step(rf_ohm=1e3, cin_p_f=1e-12, cin_n_f=1e-12, a0=1000.0, fp1_hz=1.6e6, fp2_hz=3e9)
        frequency = np.geomspace(1e3, 2e9, 1201)
        measured = transimpedance.measured_bandwidth(frequency, transimpedance.transimpedance(step, frequency))
        self.assertAlmostEqual(measured / transimpedance.bandwidth(step), 1, delta=1e-3)

    def test_measured_bandwidth_needs_its_reference_and_a_fall(self):
        frequency = np.geomspace(1e3, 2e9, 100)
        with self.assertRaises(transimpedance.ModelError):
            transimpedance.measured_bandwidth(frequency[frequency > 20e6], np.ones(np.sum(frequency > 20e6)))
        with self.assertRaises(transimpedance.ModelError):
            transimpedance.measured_bandwidth(frequency, np.ones(100))
        with self.assertRaises(transimpedance.ModelError):
            transimpedance.measured_bandwidth(frequency, np.ones(99))

    def test_flat_loop_has_no_bandwidth(self):
        with self.assertRaises(transimpedance.ModelError):
            transimpedance.bandwidth(make_step(fp1_hz=1e20))


if __name__ == "__main__":
    unittest.main()

import math
import unittest

import numpy as np

from model import supply
from model.known import flat_supply, make_step, supply_phasors
from model.parameters import Supply
from model.transimpedance import ModelError


def stepped_supply(ocm):
    frequency = np.array([1e6, 1e7, 1e8])
    return Supply(freq_hz=frequency, icm=np.zeros(3, dtype=complex), ocm=np.array(ocm, dtype=complex), cm_to_dm=0.01)


class SupplyRipple(unittest.TestCase):
    def test_two_phasors(self):
        model, known, tolerance = supply_phasors()
        self.assertAlmostEqual(model / known, 1, delta=tolerance)

    def test_input_term_alone(self):
        # j 2π 10 MHz (1 fF - 4 fF) 10 kohm 0.5 = -j 9.42e-4
        step = make_step(cin_p_f=1e-15, cin_n_f=4e-15)
        input_term, output_term = supply.ripple_terms(step, flat_supply(0.5, 0.0, 0.0), 10e6)
        self.assertAlmostEqual(complex(input_term) / (-1j * 2 * math.pi * 10e6 * 3e-15 * 1e4 * 0.5), 1, delta=1e-6)
        self.assertEqual(complex(output_term), 0)

    def test_output_term_alone(self):
        step = make_step(cin_p_f=1e-15, cin_n_f=1e-15)
        self.assertAlmostEqual(float(supply.rejection(step, flat_supply(1.0, 0.3 - 0.4j, 0.02), 5e6)),
                               -20 * math.log10(0.02 * 0.5), delta=1e-9)

    def test_complex_interpolation_on_log_frequency(self):
        curve = Supply(freq_hz=np.array([1e6, 100e6]), icm=np.array([1 + 1j, 3 - 1j]), ocm=np.zeros(2, dtype=complex),
                       cm_to_dm=0.0)
        self.assertAlmostEqual(complex(supply.input_common_mode(curve, 10e6)), 2 + 0j, delta=1e-12)

    def test_outside_the_curve_fails(self):
        curve = stepped_supply([1, 1, 1])
        with self.assertRaises(ModelError):
            supply.rejection(make_step(), curve, 0.5e6)
        with self.assertRaises(ModelError):
            supply.worst_rejection(make_step(), curve, 1e6, 200e6)

    def test_worst_at_the_first_frequency(self):
        value, frequency = supply.worst_rejection(make_step(), stepped_supply([1.0, 0.1, 0.2]))
        self.assertEqual(frequency, 1e6)
        self.assertAlmostEqual(value, 40, delta=1e-9)

    def test_worst_at_the_last_frequency(self):
        value, frequency = supply.worst_rejection(make_step(), stepped_supply([0.2, 0.1, 1.0]))
        self.assertEqual(frequency, 100e6)
        self.assertAlmostEqual(value, 40, delta=1e-9)

    def test_worst_inside_the_range(self):
        value, frequency = supply.worst_rejection(make_step(), stepped_supply([0.2, 1.0, 0.1]))
        self.assertEqual(frequency, 10e6)
        self.assertAlmostEqual(value, 40, delta=1e-9)


if __name__ == "__main__":
    unittest.main()

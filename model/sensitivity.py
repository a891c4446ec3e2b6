"""Sensitivity: the peak-to-peak photocurrent that reaches a bit error rate.

    Q = sqrt(2) erfcinv(2 BER)                 (5.998 at 1e-9)
    i_pp = 2 Q sqrt(i_circuit^2 + i_shot^2)

with the shot noise of the ambient current weighted by |Zt(f) / Zt(10 MHz)|^2 from 1 kHz
to 100 MHz, as the circuit noise is.
"""

import math

from scipy.special import erfcinv

from .noise import input_rms, shot_rms

BIT_ERROR_RATE = 1e-9


def q_factor(bit_error_rate=BIT_ERROR_RATE):
    """sqrt(2) erfcinv(2 BER), the signal-to-noise ratio of half the eye."""
    if not 0 < bit_error_rate < 0.5:
        raise ValueError(f"bit error rate must lie between 0 and 0.5, got {bit_error_rate:g}")
    return math.sqrt(2) * float(erfcinv(2 * bit_error_rate))


def total_rms(step, ambient_a):
    """sqrt(i_circuit^2 + i_shot^2), in A."""
    return math.hypot(input_rms(step), shot_rms(step, ambient_a))


def sensitivity(step, ambient_a, bit_error_rate=BIT_ERROR_RATE):
    """2 Q i_rms, in A peak-to-peak."""
    return 2 * q_factor(bit_error_rate) * total_rms(step, ambient_a)


def by_step(parameters, ambient_a, bit_error_rate=BIT_ERROR_RATE):
    """Sensitivity of every gain step, in A peak-to-peak, keyed by dBohm."""
    return {gain_db: sensitivity(step, ambient_a, bit_error_rate) for gain_db, step in parameters.steps.items()}


def worst(sensitivities):
    """The step with the largest sensitivity figure, as (dBohm, A peak-to-peak)."""
    if not sensitivities:
        raise ValueError("no sensitivity to pick the worst from")
    gain_db = max(sensitivities, key=sensitivities.get)
    return gain_db, sensitivities[gain_db]

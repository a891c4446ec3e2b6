"""Sensitivity: the peak-to-peak photocurrent at which a bit reaches a bit error rate.

    Q = sqrt(2) erfcinv(2 BER)                 (5.998 at 1e-9)
    i_pp = [ (H + 2 |V_trip|) / Zt + 2 Q sqrt(i_n^2 + i_s^2) ] / (1 - 2 |r| - c)

A bit must clear half the hysteresis H and the trip centre V_trip on outp - outn, and Q times
the noise, with the eye's half shrunk by the residual r of the light's average that the offset
loop has not yet removed and by the closure c of the closed loop's response. Zt is the
transimpedance at 10 MHz, i_n the circuit's noise where the slicer decides and i_s the shot
noise of the ambient, both referred to the input. With the noise at zero the same equation gives
the noiseless error onset.

noise_limit keeps the figure of the noise alone, 2 Q sqrt(i_circuit^2 + i_shot^2) from 1 kHz to
100 MHz, for the sweeps over the gain steps.
"""

import math
from dataclasses import dataclass, replace

from scipy.special import erfcinv

from .noise import input_rms, shot_rms

BIT_ERROR_RATE = 1e-9


class SensitivityError(ValueError):
    pass


@dataclass(frozen=True)
class Terms:
    """Every term of the decision, in V on outp - outn, ohm and A rms."""

    hysteresis_v: float
    trip_v: float
    transimpedance_ohm: float
    residual: float
    closure: float
    noise_a: float
    shot_a: float

    def without_noise(self):
        return replace(self, noise_a=0.0, shot_a=0.0)


def q_factor(bit_error_rate=BIT_ERROR_RATE):
    """sqrt(2) erfcinv(2 BER), the signal-to-noise ratio of half the eye."""
    if not 0 < bit_error_rate < 0.5:
        raise ValueError(f"bit error rate must lie between 0 and 0.5, got {bit_error_rate:g}")
    return math.sqrt(2) * float(erfcinv(2 * bit_error_rate))


def threshold_a(terms):
    """(H + 2 |V_trip|) / Zt, in A pp."""
    if terms.hysteresis_v < 0 or terms.transimpedance_ohm <= 0:
        raise SensitivityError(f"hysteresis {terms.hysteresis_v:g} V and transimpedance "
                               f"{terms.transimpedance_ohm:g} ohm must be >= 0 and > 0")
    return (terms.hysteresis_v + 2 * abs(terms.trip_v)) / terms.transimpedance_ohm


def noise_a(terms, bit_error_rate=BIT_ERROR_RATE):
    """2 Q sqrt(i_n^2 + i_s^2), in A pp."""
    if terms.noise_a < 0 or terms.shot_a < 0:
        raise SensitivityError(f"noise {terms.noise_a:g} and shot noise {terms.shot_a:g} A must be >= 0")
    return 2 * q_factor(bit_error_rate) * math.hypot(terms.noise_a, terms.shot_a)


def eye_share(terms):
    """1 - 2 |r| - c, the share of the half eye that the signal keeps."""
    return 1 - 2 * abs(terms.residual) - terms.closure


def sensitivity(terms, bit_error_rate=BIT_ERROR_RATE):
    """i_pp, in A; infinite where the residual and the closure shut the eye, so that no amplitude is received."""
    share = eye_share(terms)
    needed = threshold_a(terms) + noise_a(terms, bit_error_rate)
    return needed / share if share > 0 else math.inf


def onset(terms):
    """The noiseless error onset, in A pp."""
    return sensitivity(terms.without_noise())


def noise_limit(step, ambient_a, bit_error_rate=BIT_ERROR_RATE):
    """2 Q sqrt(i_circuit^2 + i_shot^2) from 1 kHz to 100 MHz, the noise alone, in A pp."""
    return 2 * q_factor(bit_error_rate) * math.hypot(input_rms(step), shot_rms(step, ambient_a))


def by_step(parameters, ambient_a, bit_error_rate=BIT_ERROR_RATE):
    """The noise limit of every gain step, in A peak-to-peak, keyed by dBohm."""
    return {gain_db: noise_limit(step, ambient_a, bit_error_rate) for gain_db, step in parameters.steps.items()}


def worst(figures):
    """The step with the largest figure, as (dBohm, A peak-to-peak)."""
    if not figures:
        raise ValueError("no figure to pick the worst from")
    gain_db = max(figures, key=figures.get)
    return gain_db, figures[gain_db]

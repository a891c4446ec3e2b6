"""Supply ripple on the differential output at 78 dBohm.

    H_dm(f) = Zt(f) j2πf (Cin_p - Cin_n) H_icm(f) + cm_to_dm H_ocm(f)
    rejection = -20 log10 |H_dm|

The input common mode drives unequal currents into the two input capacitances, which the
loop turns into output, and a fraction of the output common mode turns differential through
mismatch. The two terms add as phasors, so their signs matter.
"""

import math

import numpy as np

from .transimpedance import ModelError, transimpedance

LOW_HZ = 1e6
HIGH_HZ = 100e6
POINTS_PER_DECADE = 200


def _interpolate(supply, values, frequency):
    frequency = np.asarray(frequency, dtype=float)
    low, high = supply.freq_hz[0], supply.freq_hz[-1]
    if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
        raise ModelError(f"the supply curves cover {low:g} to {high:g} Hz, "
                         f"asked for {frequency.min():g} to {frequency.max():g} Hz")
    position = np.log(np.clip(frequency, low, high))
    grid = np.log(supply.freq_hz)
    return np.interp(position, grid, values.real) + 1j * np.interp(position, grid, values.imag)


def input_common_mode(supply, frequency):
    """H_icm(f), input common-mode ripple per volt of supply ripple, linear on log frequency."""
    return _interpolate(supply, supply.icm, frequency)


def output_common_mode(supply, frequency):
    """H_ocm(f), output common-mode ripple per volt of supply ripple, linear on log frequency."""
    return _interpolate(supply, supply.ocm, frequency)


def ripple_terms(step, supply, frequency):
    """The input term Zt j2πf (Cin_p - Cin_n) H_icm and the output term cm_to_dm H_ocm, in V/V."""
    frequency = np.asarray(frequency, dtype=float)
    mismatch = step.cin_p_f - step.cin_n_f
    current = 2j * np.pi * frequency * mismatch * input_common_mode(supply, frequency)
    input_term = transimpedance(step, frequency) * current
    output_term = supply.cm_to_dm * output_common_mode(supply, frequency)
    return input_term, output_term


def differential_ripple(step, supply, frequency):
    """H_dm(f), differential output ripple per volt of supply ripple."""
    input_term, output_term = ripple_terms(step, supply, frequency)
    return input_term + output_term


def rejection(step, supply, frequency):
    """-20 log10 |H_dm(f)|, in dB."""
    with np.errstate(divide="ignore"):
        return -20 * np.log10(np.abs(differential_ripple(step, supply, frequency)))


def worst_rejection(step, supply, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """The lowest rejection from low_hz to high_hz and its frequency, as (dB, Hz)."""
    decades = math.log10(high_hz / low_hz)
    frequency = np.geomspace(low_hz, high_hz, max(int(decades * POINTS_PER_DECADE), 1) + 1)
    inside = supply.freq_hz[(supply.freq_hz > low_hz) & (supply.freq_hz < high_hz)]
    frequency = np.union1d(frequency, inside)
    values = rejection(step, supply, frequency)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])

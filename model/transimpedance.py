"""Closed-loop transimpedance of the half circuit.

    P(s)  = 1 / (1 + s Rf Cin)                         input pole
    A(s)  = a0 / ((1 + s/w1) (1 + s/w2))               open loop, outputs unloaded
    B(s)  = b0 P(s) / (1 + s/wb)                       feedback factor
    Ro(s) = ro / (1 + s/wo)                            output resistance
    D(s)  = 1 + A(s) B(s) + s Ro(s) Cin P(s)
    Zt(s) = (A(s) Rs - Ro(s)) P(s) / D(s)

with Cin the mean of the two input capacitances and Rs the photocurrent's transresistance
into the pair with the outputs held. The photocurrent leaves through Rf into the outputs, so
Ro takes its drop off the signal, and the charge of Cin through Ro adds to the loop's lag.
With b0 = 1, wb and wo infinite, Rs = Rf and ro = 0 this is the textbook
Zt = Rf A / (1 + A + s Rf Cin). Bandwidth, peaking and gain error are measured as the
transistor ac bench measures them, against |Zt| at 10 MHz.
"""

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

MIDBAND_HZ = 10e6
GRID_LOW_HZ = 1e3
GRID_HIGH_HZ = 1e12
POINTS_PER_DECADE = 200


class ModelError(ValueError):
    pass


def open_loop_gain(step, frequency):
    """A(j2πf) = a0 / ((1 + jf/fp1) (1 + jf/fp2)); fp2 may be infinite."""
    frequency = np.asarray(frequency, dtype=float)
    return step.a0 / ((1 + 1j * (frequency / step.fp1_hz)) * (1 + 1j * (frequency / step.fp2_hz)))


def input_pole(step, frequency):
    """P(j2πf) = 1 / (1 + j2πf Rf Cin)."""
    frequency = np.asarray(frequency, dtype=float)
    return 1 / (1 + 2j * np.pi * frequency * step.rf_ohm * step.cin_f)


def feedback(step, frequency):
    """B(j2πf) = b0 P / (1 + jf/fb)."""
    frequency = np.asarray(frequency, dtype=float)
    return step.beta0 * input_pole(step, frequency) / (1 + 1j * (frequency / step.beta_pole_hz))


def output_resistance(step, frequency):
    """Ro(j2πf) = ro / (1 + jf/fo), in ohm."""
    frequency = np.asarray(frequency, dtype=float)
    return step.rout_ohm / (1 + 1j * (frequency / step.rout_pole_hz))


def loop_denominator(step, frequency):
    """D(j2πf) = 1 + A B + j2πf Ro Cin P."""
    frequency = np.asarray(frequency, dtype=float)
    return (1 + open_loop_gain(step, frequency) * feedback(step, frequency)
            + 2j * np.pi * frequency * output_resistance(step, frequency) * step.cin_f
            * input_pole(step, frequency))


def forward(step, frequency):
    """(A Rs - Ro) P, the photocurrent's way to the outputs with the loop open, in ohm."""
    return ((open_loop_gain(step, frequency) * step.signal - output_resistance(step, frequency))
            * input_pole(step, frequency))


def transimpedance(step, frequency):
    """Zt(j2πf) = (A Rs - Ro) P / D, in ohm."""
    return forward(step, frequency) / loop_denominator(step, frequency)


def dc_transimpedance(step):
    """Zt(0) = (a0 Rs - ro) / (1 + a0 b0), in ohm."""
    return (step.a0 * step.signal - step.rout_ohm) / (1 + step.a0 * step.beta0)


def midband(step, reference_hz=MIDBAND_HZ):
    """|Zt| at 10 MHz, the reference of bandwidth, peaking, gain error and noise, in ohm."""
    return float(abs(transimpedance(step, reference_hz)))


def _log_grid():
    decades = math.log10(GRID_HIGH_HZ / GRID_LOW_HZ)
    return np.linspace(math.log10(GRID_LOW_HZ), math.log10(GRID_HIGH_HZ), int(decades * POINTS_PER_DECADE) + 1)


def _level_db(step, log_frequency):
    return 20 * np.log10(np.abs(transimpedance(step, 10.0 ** np.asarray(log_frequency))))


def bandwidth(step, reference_hz=MIDBAND_HZ):
    """Last falling crossing of 20 log10 |Zt| through 20 log10 |Zt(10 MHz)| - 3 dB, in Hz."""
    reference_db = 20 * math.log10(midband(step, reference_hz)) - 3

    def excess(log_frequency):
        return float(_level_db(step, log_frequency)) - reference_db

    grid = _log_grid()
    values = _level_db(step, grid) - reference_db
    falling = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if not falling.size:
        raise ModelError(f"{step.gain_db} dBohm: |Zt| does not fall 3 dB below its 10 MHz value "
                         f"between {GRID_LOW_HZ:g} and {GRID_HIGH_HZ:g} Hz")
    index = falling[-1]
    if values[index + 1] == 0:
        return float(10.0 ** grid[index + 1])
    return float(10.0 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-12))


def peaking(step, reference_hz=MIDBAND_HZ):
    """20 log10 (max |Zt| / |Zt(10 MHz)|), in dB; zero when nothing rises above the reference."""
    grid = _log_grid()
    levels = _level_db(step, grid)
    index = int(np.argmax(levels))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    refined = minimize_scalar(lambda log_frequency: -float(_level_db(step, log_frequency)),
                              bounds=(low, high), method="bounded", options={"xatol": 1e-9})
    highest = max(levels[index], -refined.fun)
    return float(max(highest - 20 * math.log10(midband(step, reference_hz)), 0.0))


def gain_error(step, reference_hz=MIDBAND_HZ):
    """|20 log10 |Zt(10 MHz)| - step|, in dB."""
    return abs(20 * math.log10(midband(step, reference_hz)) - step.gain_db)


def measured_bandwidth(frequency, response, reference_hz=MIDBAND_HZ):
    """The same bandwidth from a simulated response, interpolated on log frequency, in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.ndim != 1 or frequency.shape != level.shape or frequency.size < 2:
        raise ModelError("measured bandwidth needs two curves of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(level))) or np.any(np.diff(frequency) <= 0):
        raise ModelError("measured bandwidth needs finite, nonzero values at rising frequencies")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ModelError(f"the response covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the reference at {reference_hz:g} Hz")
    position = np.log(frequency)
    cut = np.interp(math.log(reference_hz), position, level) - 3
    falling = np.nonzero((level[:-1] > cut) & (level[1:] <= cut))[0]
    if not falling.size:
        raise ModelError(f"the response does not fall 3 dB below its {reference_hz:g} Hz value")
    index = falling[-1]
    fraction = (level[index] - cut) / (level[index] - level[index + 1])
    return float(np.exp(position[index] + fraction * (position[index + 1] - position[index])))


def two_pole(step):
    """Natural frequency in Hz and Q of the ideal network's loop when fp2 is infinite.

    The denominator (1 + s/w1)(1 + s Rf Cin) + a0 gives
        wn = sqrt((1 + a0) w1 / (Rf Cin)),   Q = wn / (w1 + 1 / (Rf Cin)),
    and |Zt(j wn)| = Q Zt(0) with a phase of -90 degrees.
    """
    if math.isfinite(step.fp2_hz):
        raise ModelError(f"{step.gain_db} dBohm: the closed form holds only for an infinite fp2, "
                         f"got {step.fp2_hz:g} Hz")
    pole = 2 * math.pi * step.fp1_hz
    input_pole = 1 / (step.rf_ohm * step.cin_f)
    natural = math.sqrt((1 + step.a0) * pole * input_pole)
    return natural / (2 * math.pi), natural / (pole + input_pole)

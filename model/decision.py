"""The terms of the slicer's decision, read from transistor runs at 78 dBohm.

    threshold  H + 2 |V_trip|                 hysteresis and trip centre on outp - outn
    residual   r = (m - v_dark) / A           eye midpoint m against the loop-nulled dark level,
                                              over the eye amplitude A, at the first counted bit
    closure    c = 1 - 2 min(min y1, -max y0) / (A |H(10 MHz)|)
                                              PRBS7 through the closed loop's response H in
                                              periodic steady state, at the best phase within
                                              the link's sampling latency
    noise      i_n = sqrt(integral S df) / |H(10 MHz)|
    shot       i_s = sqrt(2 q I integral |H(f) / H(10 MHz)|^2 df)

The noise is taken where the slicer decides, so its bandwidth is the slicer's.
"""

import math

import numpy as np
from scipy.constants import elementary_charge
from scipy.integrate import trapezoid

MIDBAND_HZ = 10e6
SAMPLES_PER_BIT = 40


class DecisionError(ValueError):
    pass


def threshold(hysteresis_v, trip_v):
    """H + 2 |V_trip|, the signal on outp - outn that a bit needs to cross the decision, in V pp."""
    if not (math.isfinite(hysteresis_v) and math.isfinite(trip_v)) or hysteresis_v < 0:
        raise DecisionError(f"hysteresis {hysteresis_v!r} and trip centre {trip_v!r} must be finite, hysteresis >= 0")
    return hysteresis_v + 2 * abs(trip_v)


def worst_threshold(samples):
    """The (hysteresis, trip centre) pair with the largest threshold."""
    if not samples:
        raise DecisionError("no trip samples to pick the worst from")
    return max(samples, key=lambda pair: threshold(*pair))


def _sampled(time, value, bits, start_s, period_s, first, count, phase_s):
    index = np.arange(first, first + count)
    when = start_s + index * period_s + phase_s
    if when[0] < time[0] or when[-1] > time[-1]:
        raise DecisionError(f"the run covers {time[0]:g} to {time[-1]:g} s, not bits {first} to "
                            f"{first + count - 1} ({when[0]:g} to {when[-1]:g} s)")
    levels = np.interp(when, time, value)
    ones = np.asarray(bits, dtype=bool)[index]
    if ones.all() or not ones.any():
        raise DecisionError(f"bits {first} to {first + count - 1} are all alike")
    return levels[ones], levels[~ones]


def residual(time, value, bits, start_s, period_s, centre_bit, half_width_bits=10, phase_step_s=0.25e-9):
    """(r, A): the eye midpoint against the dark level before start_s, as a fraction of the eye amplitude,
    over the bits centred on centre_bit at the phase that opens the eye widest there."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10 or np.any(np.diff(time) <= 0):
        raise DecisionError("a residual needs one transient of rising times")
    dark = (time >= start_s - 100e-9) & (time < start_s)
    if not dark.any():
        raise DecisionError(f"the run has no dark samples in the 100 ns before the light at {start_s:g} s")
    first, count = centre_bit - half_width_bits, 2 * half_width_bits
    if first < 0:
        raise DecisionError(f"bit {centre_bit} has fewer than {half_width_bits} bits before it")

    def opening(phase):
        ones, zeros = _sampled(time, value, bits, start_s, period_s, first, count, phase)
        return ones.min() - zeros.max()

    phases = np.arange(0, period_s, phase_step_s)
    best = phases[int(np.argmax([opening(phase) for phase in phases]))]
    ones, zeros = _sampled(time, value, bits, start_s, period_s, first, count, best)
    amplitude = ones.mean() - zeros.mean()
    if amplitude <= 0:
        raise DecisionError(f"the eye around bit {centre_bit} is upside down or shut ({amplitude:g} V)")
    midpoint = 0.5 * (ones.mean() + zeros.mean()) - value[dark].mean()
    return float(midpoint / amplitude), float(amplitude)


def _check_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 10:
        raise DecisionError("a response needs one frequency and one value per point, ten points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(np.diff(frequency) <= 0):
        raise DecisionError("a response needs finite values at rising frequencies")
    if not frequency[0] <= MIDBAND_HZ <= frequency[-1]:
        raise DecisionError(f"the response covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {MIDBAND_HZ:g} Hz")
    return frequency, response


def _at(frequency, response, where):
    """The complex response at the given frequencies, magnitude and phase interpolated on log frequency."""
    position = np.log(frequency)
    where = np.log(np.asarray(where, dtype=float))
    magnitude = np.interp(where, position, np.log(np.abs(response)))
    phase = np.interp(where, position, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def midband(frequency, response):
    """|H(10 MHz)|."""
    frequency, response = _check_response(frequency, response)
    return float(abs(_at(frequency, response, MIDBAND_HZ)))


def closure(frequency, response, bits, period_s, edge_s, latency_s=0.0):
    """c: the share of the eye that the response closes, PRBS in periodic steady state, at the best
    phase from the bit's start to latency_s past its end, against |H(10 MHz)| times the amplitude.

    The sequence repeats, so the response is needed at its harmonics only; below the lowest given
    frequency the response is taken as zero (the offset loop removes dc), and above the highest the
    harmonics are dropped, which the caller keeps past the response's own roll-off."""
    frequency, response = _check_response(frequency, response)
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    if count < 2 or not (bits.any() and (1 - bits).any()):
        raise DecisionError("a closure needs a sequence with both levels")
    if not 0 <= edge_s < period_s:
        raise DecisionError(f"edges of {edge_s:g} s do not fit a bit of {period_s:g} s")

    # the light as 0/1 with linear edges, sampled over one repetition
    points = count * SAMPLES_PER_BIT
    step = period_s / SAMPLES_PER_BIT
    time = np.arange(points) * step
    index = np.floor(time / period_s).astype(int)
    previous = bits[index - 1]
    ramp = np.clip((time - index * period_s) / edge_s, 0, 1) if edge_s > 0 else np.ones(points)
    light = previous + (bits[index] - previous) * ramp

    spectrum = np.fft.rfft(light)
    harmonics = np.fft.rfftfreq(points, step)
    inside = (harmonics >= frequency[0]) & (harmonics <= frequency[-1])
    shaped = np.zeros_like(spectrum)
    shaped[inside] = spectrum[inside] * _at(frequency, response, harmonics[inside])
    output = np.fft.irfft(shaped, points) / midband(frequency, response)

    # half eye on the worse side of zero at each phase
    phases = np.arange(int(round((period_s + latency_s) / step)))
    levels = output[(np.arange(count)[:, None] * SAMPLES_PER_BIT + phases[None, :]) % points]
    ones = bits.astype(bool)
    half = np.minimum(levels[ones].min(axis=0), -levels[~ones].max(axis=0))
    return float(1 - 2 * half.max())


def integrated_noise(frequency, density, response):
    """sqrt(integral S df) / |H(10 MHz)|: output noise density S (V/sqrt(Hz)) referred to the input, in A rms."""
    frequency, response = _check_response(frequency, response)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise DecisionError("a noise density needs one finite, non-negative value per frequency")
    power = trapezoid(density ** 2 * frequency, np.log(frequency))
    return float(math.sqrt(power) / midband(frequency, response))


def shot_noise(current_a, frequency, response):
    """sqrt(2 q I integral |H(f) / H(10 MHz)|^2 df), in A rms."""
    if not math.isfinite(current_a) or current_a < 0:
        raise DecisionError(f"photocurrent must be finite and not negative, got {current_a!r} A")
    frequency, response = _check_response(frequency, response)
    weight = np.abs(response / midband(frequency, response)) ** 2
    bandwidth = trapezoid(weight * frequency, np.log(frequency))
    return float(math.sqrt(2 * elementary_charge * current_a * bandwidth))

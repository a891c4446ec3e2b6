"""Fits of simulated curves to the model's parameters.

    open loop:   A(f) = a0 / ((1 + jf/fp1) (1 + jf/fp2))
    density:     S(f) = white (1 + corner / f)
    series RC:   Z(f) = R + 1 / (j2πf C)

Each fit raises FitError when its input is empty, unequal in length, not finite or not
described by the model within its tolerance, an rms of the log residual (of the relative
error for the series RC).
"""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def _curve(name, frequency, values, minimum_points, kind=float):
    try:
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: input is not numeric: {error}") from error
    if frequency.ndim != 1 or values.ndim != 1:
        raise FitError(f"{name}: expected one-dimensional curves")
    if frequency.size != values.size:
        raise FitError(f"{name}: {frequency.size} frequencies against {values.size} values")
    if frequency.size < minimum_points:
        raise FitError(f"{name}: needs at least {minimum_points} points, got {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: NaN or infinite values in the input")
    if np.any(frequency <= 0) or np.unique(frequency).size != frequency.size:
        raise FitError(f"{name}: frequencies must be positive and distinct")
    order = np.argsort(frequency)
    return frequency[order], values[order]


def _check(name, residual, tolerance, measure="log residual"):
    rms = math.sqrt(np.mean(np.square(residual)))
    if rms > tolerance:
        raise FitError(f"{name}: the model leaves an rms {measure} of {rms:.3g}, above {tolerance:g}")


def _crossing(frequency, values, level):
    """First frequency, on log frequency, where values fall through level; None if they never do."""
    below = np.nonzero(values <= level)[0]
    if not below.size:
        return None
    index = below[0]
    if index == 0:
        return float(frequency[0])
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    log_frequency = np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])
    return float(np.exp(log_frequency))


def _open_loop_start(frequency, gain):
    phase = np.unwrap(np.angle(gain))
    a0 = float(np.abs(gain[0]))
    fp1 = _crossing(frequency, phase, -math.pi / 4)
    if fp1 is None:
        fp1 = _crossing(frequency, np.abs(gain), a0 / math.sqrt(2)) or 10 * frequency[-1]
    excess = -(phase + np.arctan(frequency / fp1))
    usable = (excess > 0.1) & (excess < 1.4)
    fp2 = float(np.median(frequency[usable] / np.tan(excess[usable]))) if usable.any() else 100 * frequency[-1]
    return a0, fp1, max(fp2, fp1)


def fit_open_loop(frequency, gain, tolerance=0.2):
    """(a0, fp1, fp2) of A(f) = a0 / ((1 + jf/fp1)(1 + jf/fp2)), fp1 <= fp2, from a complex response.

    The residual is log(A_model / A_data), whose real part is the log-magnitude error and whose
    imaginary part is the phase error in radians.
    """
    frequency, gain = _curve("fit_open_loop", frequency, gain, 4, complex)
    if np.any(gain == 0):
        raise FitError("fit_open_loop: the gain is zero at some frequency")
    if abs(np.angle(gain[0])) > math.pi / 2:
        raise FitError("fit_open_loop: the gain at the lowest frequency is inverted; expected a0 > 0")

    def residual(log_parameters):
        a0, fp1, fp2 = np.exp(log_parameters)
        model = a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))
        error = np.log(model / gain)
        return np.concatenate([error.real, error.imag])

    a0, fp1, fp2 = _open_loop_start(frequency, gain)
    starts = [(a0, fp1, fp2), (a0, fp1, 10 * fp2), (a0, fp1 / 3, fp2), (a0, 3 * fp1, 3 * fp2)]
    best = min((least_squares(residual, np.log(start), method="lm", xtol=1e-12, ftol=1e-12) for start in starts),
               key=lambda result: result.cost)
    _check("fit_open_loop", best.fun, tolerance)
    a0, fp1, fp2 = np.exp(best.x)
    return float(a0), float(min(fp1, fp2)), float(max(fp1, fp2))


def fit_density(frequency, density, tolerance=0.2):
    """(white, corner) of S(f) = white (1 + corner / f), fitted in log space, corner >= 0."""
    frequency, density = _curve("fit_density", frequency, density, 3)
    if np.any(density <= 0):
        raise FitError("fit_density: densities must be positive")

    # start: S = white + b / f, weighted to relative error
    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, product), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    white = white if white > 0 else float(np.min(density))
    reference = math.sqrt(frequency[0] * frequency[-1])
    corner_start = max(product / white, 0.0) / reference + 1e-6

    def residual(parameters):
        log_white, corner = parameters
        return log_white + np.log1p(corner * reference / frequency) - np.log(density)

    result = least_squares(residual, [math.log(white), corner_start], bounds=([-np.inf, 0], [np.inf, np.inf]),
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    _check("fit_density", result.fun, tolerance)
    return float(math.exp(result.x[0])), float(result.x[1] * reference)


def fit_rc(frequency, impedance, tolerance=0.05):
    """(R, C) of Z(f) = R + 1 / (j2πf C), a resistor in series with a capacitor, from a complex impedance.

    Z is linear in R and 1/C, so the fit is a linear least squares weighted by 1/|Z|.
    """
    frequency, impedance = _curve("fit_rc", frequency, impedance, 2, complex)
    if np.any(impedance == 0):
        raise FitError("fit_rc: the impedance is zero at some frequency")
    weight = 1 / np.abs(impedance)
    omega = 2 * np.pi * frequency
    rows = np.vstack([np.column_stack([weight, np.zeros_like(weight)]),
                      np.column_stack([np.zeros_like(weight), -weight / omega])])
    target = np.concatenate([impedance.real * weight, impedance.imag * weight])
    (resistance, elastance), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if resistance <= 0 or elastance <= 0:
        raise FitError(f"fit_rc: not a series RC (R = {resistance:g} ohm, 1/C = {elastance:g} 1/F)")
    model = resistance + elastance / (1j * omega)
    _check("fit_rc", np.abs(model - impedance) / np.abs(impedance), tolerance, "relative error")
    return float(resistance), float(1 / elastance)

"""Offset loop: the slicer's first stage, the offset amplifier, the integrator and the sink.

    L(s) = Zt0 k gm_ota gm_sink / (s C_int)
    tau  = C_int / (Zt0 k gm_ota gm_sink),   t_settle = tau ln(v0 / tol)

with k the slicer's first-stage gain and Zt0 the transimpedance at low frequency. The loop
is first order, so 1 / (2π tau) is both its unity-gain frequency and the receiver's low corner.
The sink on the photodiode side carries the ambient, the pedestal and the correction, which
bounds the offset the loop removes, referred to outp - outn:

    from -(I_ambient + I_pedestal - I_sink_low) Zt0 to (I_sink_high - I_ambient - I_pedestal) Zt0
"""

import math

import numpy as np

from .transimpedance import dc_transimpedance

MODES = ("slow", "fast")


def ota_transconductance(step, mode):
    """The offset amplifier's transconductance in slow or fast mode, in S."""
    if mode not in MODES:
        raise ValueError(f"offset loop mode must be one of {', '.join(MODES)}, got {mode!r}")
    return step.offset.gm_ota_fast_s if mode == "fast" else step.offset.gm_ota_slow_s


def _sink(step, sink_transconductance):
    return step.offset.gm_sink_s if sink_transconductance is None else sink_transconductance


def loop_gain(step, frequency, mode="slow", sink_transconductance=None):
    """L(j2πf) = Zt0 k gm_ota gm_sink / (j2πf C_int)."""
    frequency = np.asarray(frequency, dtype=float)
    product = (dc_transimpedance(step) * step.offset.slicer_gain * ota_transconductance(step, mode)
               * _sink(step, sink_transconductance))
    return product / (2j * np.pi * frequency * step.offset.c_int_f)


def time_constant(step, mode="slow", sink_transconductance=None):
    """tau = C_int / (Zt0 k gm_ota gm_sink), in s."""
    return step.offset.c_int_f / (dc_transimpedance(step) * step.offset.slicer_gain
                                  * ota_transconductance(step, mode) * _sink(step, sink_transconductance))


def corner_frequency(step, mode="slow", sink_transconductance=None):
    """1 / (2π tau), the loop's unity-gain frequency, in Hz."""
    return 1 / (2 * math.pi * time_constant(step, mode, sink_transconductance))


def settling_time(step, initial_v, tolerance_v, mode="slow", sink_transconductance=None):
    """tau ln(v0 / tol), the time for an offset v0 on outp - outn to fall to tol; zero if v0 <= tol."""
    if initial_v < 0 or tolerance_v <= 0:
        raise ValueError(f"settling needs v0 >= 0 and tol > 0, got {initial_v:g} and {tolerance_v:g} V")
    if initial_v <= tolerance_v:
        return 0.0
    return time_constant(step, mode, sink_transconductance) * math.log(initial_v / tolerance_v)


def offset_range(step, ambient_a):
    """The lowest and highest offset on outp - outn that the loop removes, in V."""
    offset = step.offset
    carried = ambient_a + offset.pedestal_a
    zt0 = dc_transimpedance(step)
    return -(carried - offset.sink_low_a) * zt0, (offset.sink_high_a - carried) * zt0


def scaled_sink_transconductance(step, ambient_a, reference_ambient_a):
    """gm_sink (I_ambient + I_pedestal) / (I_reference + I_pedestal), for a sink whose gm follows its current."""
    pedestal = step.offset.pedestal_a
    return step.offset.gm_sink_s * (ambient_a + pedestal) / (reference_ambient_a + pedestal)

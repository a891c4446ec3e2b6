"""Input-referred noise of the receiver.

Each group is referred to the input node as a current through the loop's own pieces:

    current:  i^2
    voltage:  e^2   |A|^2 / |(A Rs - Ro) P|^2      (at the amplifier's input)
    output:   v^2       1 / |(A Rs - Ro) P|^2      (at its unloaded output)

which for the ideal network is e^2 |1/Rf + j2πf Cin|^2 for a voltage group. Then

    i_n^2(f) = sum of the groups
    v_out^2(f) = |Zt(f)|^2 i_n^2(f)
    i_rms = sqrt(integral of v_out^2 from 1 kHz to 100 MHz) / |Zt(10 MHz)|

The photodiode's shot noise 2 q I is kept apart, as the transistor noise bench leaves it out.
"""

import math

import numpy as np
from scipy.constants import elementary_charge
from scipy.integrate import simpson

from .transimpedance import forward, midband, open_loop_gain, transimpedance

LOW_HZ = 1e3
HIGH_HZ = 100e6
POINTS_PER_DECADE = 200


def group_density(step, group, frequency):
    """One group referred to the input as a current, in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = group.density(frequency)
    if group.kind == "voltage":
        density = density * np.abs(open_loop_gain(step, frequency) / forward(step, frequency)) ** 2
    elif group.kind == "output":
        density = density / np.abs(forward(step, frequency)) ** 2
    return density


def input_density(step, frequency):
    """i_n^2(f), every group of the step, in A^2/Hz."""
    return sum(group_density(step, group, frequency) for group in step.noise.values())


def output_density(step, frequency):
    """|Zt(f)|^2 i_n^2(f) on outp - outn, in V^2/Hz."""
    return np.abs(transimpedance(step, frequency)) ** 2 * input_density(step, frequency)


def weighted_rms(step, current_density, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """sqrt(integral of |Zt(f)|^2 i^2(f) df) / |Zt(10 MHz)| for i^2(f) = current_density(f), in A."""
    decades = math.log10(high_hz / low_hz)
    frequency = np.geomspace(low_hz, high_hz, max(int(decades * POINTS_PER_DECADE), 2) + 1)
    integrand = np.abs(transimpedance(step, frequency)) ** 2 * current_density(frequency) * frequency
    power = simpson(integrand, x=np.log(frequency))
    return math.sqrt(power) / midband(step)


def input_rms(step, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """The circuit's input-referred rms current, shot noise left out, in A."""
    return weighted_rms(step, lambda frequency: input_density(step, frequency), low_hz, high_hz)


def shares(step, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Each group's fraction of the circuit's output noise power."""
    powers = {name: weighted_rms(step, lambda frequency, group=group: group_density(step, group, frequency),
                                 low_hz, high_hz) ** 2
              for name, group in step.noise.items()}
    total = sum(powers.values())
    return {name: power / total for name, power in powers.items()}


def shot_density(current):
    """2 q I, in A^2/Hz."""
    if current < 0:
        raise ValueError(f"photocurrent must not be negative, got {current:g} A")
    return 2 * elementary_charge * current


def shot_rms(step, current, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Shot noise of a photocurrent through the same weighting as the circuit noise, in A."""
    density = shot_density(current)
    return weighted_rms(step, lambda frequency: np.full(np.shape(frequency), density), low_hz, high_hz)

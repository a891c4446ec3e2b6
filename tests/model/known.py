"""Known answers of the model, shared by the tests and by the planted-bug runs on a patched copy.

Run as a script with the copy first on PYTHONPATH, it checks the named answers and exits 0 when
the model gives them and 3 when it does not.
"""

import math
import sys

import numpy as np

import model
from model import noise, sensitivity, supply, transimpedance
from model.parameters import NoiseGroup, Offset, Step, Supply

MISSED = 3
MIDBAND_HZ = 10e6

OFFSET = Offset(slicer_gain=8.0, gm_ota_slow_s=2e-6, gm_ota_fast_s=4e-5, c_int_f=9.8e-12, gm_sink_s=1e-4,
                pedestal_a=4e-6, sink_low_a=5e-6, sink_high_a=1.2e-4)


def make_step(**changes):
    """A step whose loop is flat far beyond 100 MHz unless changes say otherwise: Zt = Rf a0 / (1 + a0)."""
    values = dict(gain_db=78, rf_ohm=1e4, cin_p_f=1e-21, cin_n_f=1e-21, a0=1e9, fp1_hz=1e15, fp2_hz=math.inf,
                  noise={}, offset=OFFSET)
    values.update(changes)
    return Step(**values)


def flat_supply(icm, ocm, cm_to_dm):
    frequency = np.array([1e5, 1e9])
    return Supply(freq_hz=frequency, icm=np.full(2, icm, dtype=complex), ocm=np.full(2, ocm, dtype=complex),
                  cm_to_dm=cm_to_dm)


def single_pole():
    """A huge a0 with fp1 = 100 MHz / (1 + a0) and a tiny Cin close the loop as one pole at 100 MHz.

    |Zt|^2 falls as 1 / (1 + (f/fp)^2), so the 3 dB point under the 10 MHz level is
    f = fp sqrt(10^0.3 (1 + (10 MHz / fp)^2) - 1).
    """
    pole, a0 = 100e6, 1e6
    step = make_step(a0=a0, fp1_hz=pole / (1 + a0))
    known = pole * math.sqrt(10 ** 0.3 * (1 + (MIDBAND_HZ / pole) ** 2) - 1)
    return transimpedance.bandwidth(step), known, 0.01


def white_noise():
    """Flat current and voltage groups on a flat Zt: i_rms = sqrt((S_i + S_v / Rf^2) (100 MHz - 1 kHz))."""
    current, voltage, rf = 4e-24, 1e-16, 1e4
    step = make_step(rf_ohm=rf, noise={"rf": NoiseGroup("current", current, 0.0),
                                       "pair": NoiseGroup("voltage", voltage, 0.0)})
    known = math.sqrt((current + voltage / rf ** 2) * (100e6 - 1e3))
    return noise.input_rms(step), known, 0.005


def flicker_noise():
    """S (1 + fc / f) on a flat Zt integrates to S (100 MHz - 1 kHz + fc ln(100 MHz / 1 kHz))."""
    white, corner = 1e-24, 1e5
    step = make_step(noise={"sink": NoiseGroup("current", white, corner)})
    known = math.sqrt(white * (100e6 - 1e3 + corner * math.log(1e5)))
    return noise.input_rms(step), known, 0.005


def supply_phasors():
    """At 10 MHz on a flat Zt = 10 kohm with Cin_p - Cin_n = 1 fF and H_icm = 1, the input term is
    j 2π 10 MHz 1 fF 10 kohm = j 6.283e-4; with cm_to_dm = 0.01 and H_ocm = -j 0.0314, the output
    term is -j 3.14e-4, so |H_dm| = 3.14e-4 and the rejection is 70.06 dB."""
    step = make_step(cin_p_f=2e-15, cin_n_f=1e-15)
    input_term = 2 * math.pi * MIDBAND_HZ * 1e-15 * 1e4
    ocm = -0.5 * input_term / 0.01
    known = -20 * math.log10(input_term - 0.5 * input_term)
    model = float(supply.rejection(step, flat_supply(1.0, 1j * ocm, 0.01), MIDBAND_HZ))
    return model, known, 0.001


def decision_terms():
    """H = 3 mV, V_trip = -1 mV, Zt = 10 kohm, i_n = 30 nA, i_s = 40 nA, r = 0.1, c = 0.05:
    (0.5 uA + 2 Q 50 nA) / 0.75 = 1.4664 uA at 1e-9."""
    terms = sensitivity.Terms(hysteresis_v=3e-3, trip_v=-1e-3, transimpedance_ohm=1e4, residual=0.1,
                              closure=0.05, noise_a=30e-9, shot_a=40e-9)
    known = (0.5e-6 + 2 * 5.99781 * 50e-9) / 0.75
    return sensitivity.sensitivity(terms), known, 0.001


CHECKS = {"bandwidth": single_pole, "white_noise": white_noise, "flicker_noise": flicker_noise,
          "supply": supply_phasors, "sensitivity": decision_terms}


def missed(name):
    model, known, tolerance = CHECKS[name]()
    error = abs(model - known) / abs(known)
    return (f"{name}: model {model:.6g} against {known:.6g}, off by {100 * error:.3g}%"
            if error > tolerance else None)


def main(names):
    print(f"model from {model.__file__}")
    failures = [message for message in map(missed, names) if message]
    for message in failures:
        print(message)
    return MISSED if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

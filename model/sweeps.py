"""Sweeps of the receiver model at one corner, written as the record doc/model_sweeps.rst."""

import argparse
import csv
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from . import noise, offset, sensitivity, supply, transimpedance
from .parameters import ParameterError, load

BANDWIDTH_MIN_HZ = 70e6
AGREEMENT_MAX = 0.10
SENSITIVITY_MAX_APP = 1e-6
REJECTION_MIN_DB = 30.0
AMBIENTS_A = (0.0, 5e-6, 10e-6, 15e-6, 20e-6, 25e-6, 30e-6)
SENSITIVITY_AMBIENTS_A = (0.0, 30e-6)
SETTLING_TOLERANCE_V = 1e-3
SUPPLY_TABLE_HZ = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6)
SWEEP_GAIN_DB = 78


def read_psrr(path):
    """Frequencies in Hz and supply rejection in dB from a CSV with columns freq_hz and psrr_db."""
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"freq_hz", "psrr_db"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(sorted(missing))}")
        rows = []
        for row in reader:
            try:
                rows.append((float(row["freq_hz"]), float(row["psrr_db"])))
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: line {reader.line_num}: {error}") from error
    table = np.array(sorted(rows))
    if table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise ValueError(f"{path}: expected at least two rows of finite values at positive frequencies")
    return table[:, 0], table[:, 1]


def interpolate_psrr(curve, frequency):
    """The transistor curve at the given frequencies, linear on log frequency, inside its range only."""
    curve_frequency, curve_db = curve
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < curve_frequency[0] * (1 - 1e-9) or frequency.max() > curve_frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the transistor curve covers {curve_frequency[0]:g} to {curve_frequency[-1]:g} Hz, "
                         f"asked for {frequency.min():g} to {frequency.max():g} Hz")
    return np.interp(np.log(frequency), np.log(curve_frequency), curve_db)


def step_figures(parameters):
    """Bandwidth, peaking and gain error of every step."""
    return {gain_db: {"bandwidth_hz": transimpedance.bandwidth(step), "peaking_db": transimpedance.peaking(step),
                      "gain_error_db": transimpedance.gain_error(step)}
            for gain_db, step in parameters.steps.items()}


def sensitivity_sweep(parameters, ambients=SENSITIVITY_AMBIENTS_A, bit_error_rate=sensitivity.BIT_ERROR_RATE):
    """Circuit noise and the noise term of the sensitivity of every step at each ambient current."""
    return {gain_db: {"circuit_rms_a": noise.input_rms(step),
                      "noise_limit_app": {ambient: sensitivity.noise_limit(step, ambient, bit_error_rate)
                                          for ambient in ambients}}
            for gain_db, step in parameters.steps.items()}


def ambient_sweep(parameters, ambients=AMBIENTS_A, gain_db=SWEEP_GAIN_DB, tolerance_v=SETTLING_TOLERANCE_V):
    """Noise, offset range and settling against ambient current at one step.

    The sink's transconductance is scaled with its current from the parameter file's ambient,
    and the loop settles from the offset the sink's whole current would leave, (I + I_pedestal) Zt0.
    """
    step = parameters.step(gain_db)
    zt0 = transimpedance.dc_transimpedance(step)
    circuit = noise.input_rms(step)
    rows = []
    for ambient in ambients:
        shot = noise.shot_rms(step, ambient)
        gm_sink = offset.scaled_sink_transconductance(step, ambient, parameters.ambient_a)
        initial = (ambient + step.offset.pedestal_a) * zt0
        low, high = offset.offset_range(step, ambient)
        rows.append({"ambient_a": ambient, "circuit_rms_a": circuit, "shot_rms_a": shot,
                     "total_rms_a": math.hypot(circuit, shot), "offset_low_v": low, "offset_high_v": high,
                     "gm_sink_s": gm_sink, "initial_v": initial,
                     "slow_settling_s": offset.settling_time(step, initial, tolerance_v, "slow", gm_sink),
                     "fast_settling_s": offset.settling_time(step, initial, tolerance_v, "fast", gm_sink)})
    return rows


def supply_sweep(parameters, frequencies=SUPPLY_TABLE_HZ, psrr_curve=None, gain_db=SWEEP_GAIN_DB):
    """Model rejection, its two terms and the transistor curve, if given, at the table's frequencies."""
    step = parameters.step(gain_db)
    frequencies = np.asarray(frequencies, dtype=float)
    input_term, output_term = supply.ripple_terms(step, parameters.supply, frequencies)
    with np.errstate(divide="ignore"):
        rows = {"freq_hz": frequencies, "model_db": supply.rejection(step, parameters.supply, frequencies),
                "input_term_db": -20 * np.log10(np.abs(input_term)),
                "output_term_db": -20 * np.log10(np.abs(output_term))}
    if psrr_curve is not None:
        rows["transistor_db"] = interpolate_psrr(psrr_curve, frequencies)
    return rows


def _exponent(value):
    mantissa, exponent = f"{value:.0e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def _status(met, stretch=False):
    if met:
        return "met"
    return "missed, stretch" if stretch else "missed"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _section(title):
    return [title, "-" * len(title), ""]


def _transimpedance_lines(parameters):
    figures = step_figures(parameters)
    rows = [[f"{gain_db}", f"{values['bandwidth_hz'] / 1e6:.1f}", f"{values['peaking_db']:.2f}",
             f"{values['gain_error_db']:.2f}", _status(values["bandwidth_hz"] >= BANDWIDTH_MIN_HZ)]
            for gain_db, values in figures.items()]
    lines = _section("Transimpedance")
    lines += ["Bandwidth is the last falling crossing of the 10 MHz level less 3 dB and must be at least "
              f"{BANDWIDTH_MIN_HZ / 1e6:.0f} MHz. Peaking and gain error are taken against the same level.", ""]
    lines += _table(["step (dBohm)", "bandwidth (MHz)", "peaking (dB)", "gain error (dB)", "bandwidth"], rows)
    model_hz = figures[SWEEP_GAIN_DB]["bandwidth_hz"]
    if parameters.transistor_bandwidth_hz is None:
        lines += ["The parameter file gives no transistor bandwidth, so the model is not compared with the "
                  "transistors.", ""]
    else:
        error = abs(model_hz - parameters.transistor_bandwidth_hz) / parameters.transistor_bandwidth_hz
        lines += [f"At {SWEEP_GAIN_DB} dBohm the model gives {model_hz / 1e6:.1f} MHz against "
                  f"{parameters.transistor_bandwidth_hz / 1e6:.1f} MHz from the transistors, an error of "
                  f"{100 * error:.1f}% against at most {100 * AGREEMENT_MAX:.0f}%: "
                  f"{_status(error <= AGREEMENT_MAX)}.", ""]
    return lines


def _sensitivity_lines(parameters):
    terms = parameters.decision
    if terms is None:
        raise ValueError(f"{parameters.path}: no decision terms, so no sensitivity; rerun the model bench")
    q = sensitivity.q_factor()
    figure = sensitivity.sensitivity(terms)
    lines = _section(f"Sensitivity at {SWEEP_GAIN_DB} dBohm")
    lines += [f"Sensitivity is [(H + 2 |V_trip|) / Zt + 2 Q sqrt(i_n^2 + i_s^2)] / (1 - 2 |r| - c) at a bit error "
              f"rate of {_exponent(sensitivity.BIT_ERROR_RATE)} (Q = {q:.3f}), with the terms that the model bench "
              f"measured on the transistors at {parameters.ambient_a * 1e6:.0f} uA ambient. Under "
              f"{SENSITIVITY_MAX_APP * 1e6:.0f} uA peak-to-peak is a stretch goal.", ""]
    rows = [["hysteresis H", f"{terms.hysteresis_v * 1e3:.2f} mV"],
            ["trip centre V_trip, worst of the samples", f"{terms.trip_v * 1e3:+.2f} mV"],
            ["transimpedance Zt at 10 MHz", f"{terms.transimpedance_ohm * 1e-3:.2f} kohm"],
            ["threshold (H + 2 abs(V_trip)) / Zt", f"{sensitivity.threshold_a(terms) * 1e6:.3f} uA pp"],
            ["circuit noise where the slicer decides i_n", f"{terms.noise_a * 1e9:.1f} nA rms"],
            ["shot noise of the ambient i_s", f"{terms.shot_a * 1e9:.1f} nA rms"],
            ["noise term 2 Q sqrt(i_n^2 + i_s^2)", f"{sensitivity.noise_a(terms) * 1e6:.3f} uA pp"],
            ["residual of the light's average r", f"{terms.residual * 100:.1f} %"],
            ["closure of the closed loop c", f"{terms.closure * 100:.1f} %"],
            ["sensitivity", f"{figure * 1e6:.3f} uA pp"],
            ["noiseless error onset with these terms", f"{sensitivity.onset(terms) * 1e6:.3f} uA pp"]]
    lines += _table(["term", "value"], rows)
    lines += [f"Against the stretch goal: {_status(figure < SENSITIVITY_MAX_APP, stretch=True)}.", ""]

    sweep = sensitivity_sweep(parameters)
    lines += ["The noise term alone, 2 Q sqrt(i_circuit^2 + i_shot^2), with both integrated from 1 kHz to "
              "100 MHz through each step's transimpedance, is below. It is not a sensitivity, because it leaves "
              "out the decision's threshold, the residual and the closure, and its band stops at 100 MHz.", ""]
    rows = []
    for gain_db, values in sweep.items():
        figures = values["noise_limit_app"]
        row = [f"{gain_db}", f"{values['circuit_rms_a'] * 1e9:.1f}"]
        row += [f"{figures[ambient] * 1e6:.3f}" for ambient in SENSITIVITY_AMBIENTS_A]
        rows.append(row)
    header = ["step (dBohm)", "circuit noise (nA rms)"]
    header += [f"noise term at {ambient * 1e6:.0f} uA (uA pp)" for ambient in SENSITIVITY_AMBIENTS_A]
    lines += _table(header, rows)
    return lines


def _ambient_lines(parameters):
    rows = ambient_sweep(parameters)
    step = parameters.step(SWEEP_GAIN_DB)
    lines = _section(f"Ambient light at {SWEEP_GAIN_DB} dBohm")
    lines += [f"The sink's transconductance is assumed to follow its current, gm proportional to I, scaled from "
              f"{step.offset.gm_sink_s * 1e6:.1f} uS at {parameters.ambient_a * 1e6:.0f} uA of ambient plus the "
              f"{step.offset.pedestal_a * 1e6:.0f} uA pedestal. The loop settles from the offset that the sink's "
              f"whole current would leave on outp - outn, (I + I_pedestal) Zt0, to "
              f"{SETTLING_TOLERANCE_V * 1e3:.0f} mV. A range that does not hold zero leaves an offset in the "
              "dark that the loop cannot remove.", ""]
    table = []
    for row in rows:
        inside = row["offset_low_v"] <= 0 <= row["offset_high_v"]
        table.append([f"{row['ambient_a'] * 1e6:.0f}", f"{row['circuit_rms_a'] * 1e9:.1f}",
                      f"{row['shot_rms_a'] * 1e9:.1f}", f"{row['total_rms_a'] * 1e9:.1f}",
                      f"{row['offset_low_v'] * 1e3:.0f} to {row['offset_high_v'] * 1e3:.0f}",
                      f"{row['gm_sink_s'] * 1e6:.1f}", f"{row['slow_settling_s'] * 1e6:.2f}",
                      f"{row['fast_settling_s'] * 1e6:.3f}", "yes" if inside else "no"])
    lines += _table(["ambient (uA)", "circuit noise (nA)", "shot noise (nA)", "total (nA)", "offset range (mV)",
                     "sink gm (uS)", "slow settling (us)", "fast settling (us)", "range holds zero"], table)
    shares = noise.shares(step)
    lines += [f"Shares of the circuit noise at {SWEEP_GAIN_DB} dBohm: "
              + ", ".join(f"{name} {100 * share:.0f}%" for name, share in
                          sorted(shares.items(), key=lambda item: -item[1])) + ".", ""]
    return lines


def _supply_lines(parameters, psrr_path):
    step = parameters.step(SWEEP_GAIN_DB)
    curve = read_psrr(psrr_path) if psrr_path is not None and Path(psrr_path).exists() else None
    rows = supply_sweep(parameters, psrr_curve=curve)
    worst_db, worst_hz = supply.worst_rejection(step, parameters.supply)
    lines = _section("Supply ripple")
    lines += [f"The differential output ripple per volt on vdd at {SWEEP_GAIN_DB} dBohm is the sum, as phasors, "
              "of the input common mode through the input capacitance mismatch and the transimpedance, and "
              f"{parameters.supply.cm_to_dm:g} of the output common mode. The model's lowest rejection from "
              f"1 to 100 MHz is {worst_db:.1f} dB at {worst_hz / 1e6:.1f} MHz against at least "
              f"{REJECTION_MIN_DB:.0f} dB: {_status(worst_db >= REJECTION_MIN_DB)}. The two terms are also given "
              "alone, each as the rejection it would give by itself.", ""]
    header = ["frequency (MHz)", "model (dB)", "input term (dB)", "output term (dB)"]
    if curve is None:
        given = "no path was given" if psrr_path is None else f"{psrr_path} does not exist"
        lines += [f"No transistor supply rejection curve was given ({given}), so the model stands alone.", ""]
    else:
        header += ["transistors (dB)", "model - transistors (dB)"]
        inside = (curve[0] >= supply.LOW_HZ * (1 - 1e-9)) & (curve[0] <= supply.HIGH_HZ * (1 + 1e-9))
        if not inside.any():
            raise ValueError(f"{psrr_path}: no point between 1 and 100 MHz")
        index = int(np.argmin(np.where(inside, curve[1], np.inf)))
        lines += [f"The transistor curve from {psrr_path} is lowest at {curve[1][index]:.1f} dB at "
                  f"{curve[0][index] / 1e6:.1f} MHz.", ""]
    table = []
    for index, frequency in enumerate(rows["freq_hz"]):
        row = [f"{frequency / 1e6:g}", f"{rows['model_db'][index]:.1f}", f"{rows['input_term_db'][index]:.1f}",
               f"{rows['output_term_db'][index]:.1f}"]
        if curve is not None:
            row += [f"{rows['transistor_db'][index]:.1f}",
                    f"{rows['model_db'][index] - rows['transistor_db'][index]:+.1f}"]
        table.append(row)
    lines += _table(header, table)
    return lines


def record(parameters, run, command, psrr_path=None):
    """The text of doc/model_sweeps.rst."""
    lines = [f"Generated by ``{command}`` from {parameters.path}, run {run}.", "",
             "Model sweeps", "============", "",
             f"The behavioural model at corner {parameters.corner}, {parameters.temp_c:g} C and "
             f"{parameters.vdd_v:g} V. Noise figures leave out the photodiode's shot noise unless they say "
             "otherwise.", ""]
    lines += _transimpedance_lines(parameters)
    lines += _sensitivity_lines(parameters)
    lines += _ambient_lines(parameters)
    lines += _supply_lines(parameters, psrr_path)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=Path("build/model/params.json"))
    parser.add_argument("--run", required=True, help="name of the run the record belongs to")
    parser.add_argument("--psrr", type=Path, help="transistor supply rejection, CSV with freq_hz and psrr_db")
    parser.add_argument("--output", type=Path, default=Path("doc/model_sweeps.rst"))
    options = parser.parse_args(argv)
    if not options.run.strip():
        parser.error("--run is empty; name the run, for example make model-sweeps RUN=M1")
    command = shlex.join(["python3", "-m", "model.sweeps"] + list(argv))
    try:
        text = record(load(options.params), options.run.strip(), command, options.psrr)
    except (ParameterError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

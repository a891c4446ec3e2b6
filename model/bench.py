"""Block runs of the receiver at one corner, the model's parameters fitted to them, and the
model's figures at 78 dBohm against the transistors' own closed loop on the same netlist.

Run by the sign-off command as the model bench; it works in $SIGNOFF_DIR and includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks. Outside sign-off, point those three at a
folder made by `signoff sim ... model` and run `python3 -m model.bench`.

The rows hold the 78 dBohm step only, so that is the step fitted by default; BOTAR_MODEL_STEPS
names others for the sweeps (make model-run fits all four). The decision's trip centre is taken
over eight mismatch samples, drawn with the kit's mismatch switch and the
seeds 1 to 8, so the sensitivity holds the worst of them.
"""

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import decision, fit, noise, offset, sensitivity, supply, transimpedance
from model.parameters import load

STEPS = (60, 66, 72, 78)
AMBIENT = 30e-6
BER = 1e-9
REFERENCE_HZ = 10e6
ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model/decks"
TRIP_DECK = ROOT / "benches/trip.sp"
SEEDS = tuple(range(1, 9))
BURST_START = 0.2e-6
BURST_GUESS = 0.18
BURST_RERUN = 0.2
# ngspice lower-cases a .model line, quoted paths too, so the compiled logic is linked into each run folder
# under a lower-case name and the whole receiver names it from there
COSIM_ARGUMENT = "$ROOT/build/logic/gain_ctrl.vvp"
COSIM = "gain_ctrl.vvp"

sys.path.insert(0, str(ROOT / "benches"))
import link_post  # noqa: E402
import prbs  # noqa: E402


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    run_dir, header, netlist = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return run_dir, header, netlist


def steps_to_fit(text=None):
    """The gain steps that BOTAR_MODEL_STEPS names, 78 dBohm by default and always."""
    text = os.environ.get("BOTAR_MODEL_STEPS", "78") if text is None else text
    try:
        steps = sorted({int(word) for word in text.replace(",", " ").split()})
    except ValueError:
        raise BenchError(f"BOTAR_MODEL_STEPS: {text!r} is not a list of gain steps")
    if 78 not in steps or not set(steps) <= set(STEPS):
        raise BenchError(f"BOTAR_MODEL_STEPS: {text!r} must hold 78 and only steps of {STEPS}")
    return tuple(steps)


def flatten(path, leaves):
    """A netlist with its includes written out, but for the files named in leaves (the netlist brings those)."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = path.parent / words[1].strip("\"'")
            if included.name not in leaves:
                lines.append(flatten(included, leaves))
            continue
        lines.append(line)
    return "\n".join(lines)


def prepare(run_dir, root):
    """The receiver without its cells' files (the netlist brings the cells), core alone and whole, the
    fixtures and the burst's light, which starts at BURST_START."""
    leaves = {line.split()[1] for line in (root / "spice/botar_core.sp").read_text().splitlines()
              if line.lower().startswith(".include")}
    (run_dir / "core.sp").write_text(flatten(root / "spice/botar_core.sp", leaves) + "\n")
    whole = flatten(root / "spice/botar.sp", leaves)
    if whole.count(COSIM_ARGUMENT) != 1 or whole.count("$ROOT") != 1:
        raise BenchError(f"spice/botar.sp: expected the logic once as {COSIM_ARGUMENT} and no other $ROOT")
    whole = whole.replace(COSIM_ARGUMENT, f"./{COSIM}")
    (run_dir / "botar.sp").write_text(whole + "\n")
    shutil.copy(root / "benches/fixtures.sp", run_dir / "fixtures.sp")
    (run_dir / "burst_pattern.sp").write_text(
        prbs.deck_text(prbs.prbs7(prbs.BITS), BURST_START, "burst_pattern"))


def mismatch_header(header, seed, run_dir):
    """The corner's header with the kit's mismatch switched on and its own seed, as a file in run_dir."""
    text = header.read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^(\.option seed=)\d+\b", rf"\g<1>{seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header}: expected one '.param MC_MM_SWITCH=0' and one '.option seed=', "
                         f"found {switched} and {seeded}")
    path = run_dir / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def simulate(run_dir, header, netlist, deck, tag, **params):
    """Runs one deck in its own folder with its .param line set, and returns that folder.

    deck is a name in model/decks or the path of a bench deck on the receiver core."""
    path = deck if isinstance(deck, Path) else DECKS / f"{deck}.sp"
    stem = path.stem
    text = path.read_text()
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include cells.spice", f".include {netlist}")
    text = text.replace(".include core.sp", f".include {run_dir / 'core.sp'}")
    for top, written in (("botar_core.sp", "core.sp"), ("botar.sp", "botar.sp")):
        text = text.replace(f".include ../spice/{top}",
                            f".include {header}\n.include {netlist}\n.include {run_dir / written}")
    for copied in ("fixtures.sp", "burst_pattern.sp"):
        text = text.replace(f".include {copied}", f".include {run_dir / copied}")
    text = text.replace(".include link_pattern.sp", f".include {ROOT / 'benches/link_pattern.sp'}")
    logic = f".include {run_dir / 'botar.sp'}" in text
    for key, value in params.items():
        text, count = re.subn(rf"^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{stem}: no .param {key} to set")

    folder = run_dir / tag
    folder.mkdir(exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    if logic:
        compiled = ROOT / "build/logic" / COSIM
        if not compiled.is_file():
            raise BenchError(f"missing {compiled}, the compiled logic of the whole receiver")
        (folder / COSIM).unlink(missing_ok=True)
        (folder / COSIM).symlink_to(compiled)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    failed = [line for line in output.splitlines()
              if re.search(r"\berror\b|fatal|aborted|singular|unable to open|mismatched xspice", line, re.I)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{folder}/run.log: ngspice failed: {failed[:3] or result.returncode}")
    return folder


def read_columns(path, vectors):
    """wrdata output: frequency, real, imaginary for each vector in turn."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * vectors:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {3 * vectors}")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def read_raw(path):
    """ngspice ascii rawfile of one plot: {name: values}."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = np.array([float(l.split()[-1]) for l in lines[values:] if l.strip()])
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable rawfile ({error})")
    if numbers.size != count * points:
        raise BenchError(f"{path}: {numbers.size} values, expected {count * points}")
    table = numbers.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def tia_devices(netlist):
    """Instance name to (model, nets) for the transimpedance leaf as the netlist gives it."""
    devices, inside = {}, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "tia"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            model_at = next(k for k, word in enumerate(words) if word.startswith("sky130"))
            devices[words[0].lower()] = (words[model_at], words[1:model_at],
                                         " ".join(words[model_at + 1:]))
    if not devices:
        raise BenchError(f"{netlist}: no tia subcircuit")
    return devices


SINK_DEVICES = {"xmsa", "xrsa", "xmf", "xmfb", "xmsb", "xrsb"}


def noise_group(block, instance, tia):
    """Which model noise group a device belongs to, or None for the bench's own parts."""
    if block in ("xcode", "xref", "xpd", "xload"):
        return None
    if block == "xaoc":
        return "pedestal"
    if block != "xtia":
        return "ri"
    model, nets, values = tia[instance]
    gain_pins = {"gb0", "gb1", "gb2", "gb3"}

    # input stage: the pair and whatever sits on its drains, referred to the input through a
    if model.endswith("nfet_01v8_lvt") and nets[1] in ("inp", "inn"):
        return "pair"
    if "res_high_po_2p85" in model and "l=1.43" in values:
        return "rf"
    if "pfet_01v8_lvt" in model and nets[1] in gain_pins and {"inp", "inn"} & set(nets):
        return "rf"
    if model.endswith("nfet_01v8_lvt") and nets[1] in ("d1p", "d1n"):
        return "ri"
    if {"d1p", "d1n", "t1"} & set(nets):
        return "pair"
    return "ri"


def group_noise(spectra, tia, groups):
    """Sums each device's output noise power into its group; the sum must match the total."""
    power = {group: 0.0 for group in (*groups, "bench")}
    pattern = re.compile(r"^onoise[._]([a-z])\.(.*)$")
    for name, density in spectra.items():
        match = pattern.match(name)
        if not match:
            continue
        kind, path = match.groups()
        parts = path.split(".")
        if kind == "m":
            if not parts[-1].startswith("msky130"):
                continue
        elif parts[-1].endswith(("_1overf", "_thermal")):
            continue
        if len(parts) < 2:
            continue
        if parts[0] == "xcore":
            block, instance = parts[1], parts[2] if len(parts) > 2 else ""
        else:
            block, instance = parts[0], parts[1]
        group = noise_group(block, instance, tia) or "bench"
        power[group] = power[group] + density ** 2
    total = spectra["onoise_spectrum"] ** 2
    covered = sum(power.values())
    if not np.allclose(covered, total, rtol=0.02, atol=0):
        worst = np.max(np.abs(covered / total - 1))
        raise BenchError(f"device noise sums to the total only within {worst:.1%}")
    return power


def open_loop_step(run_dir, header, netlist, tia, gain):
    folder = simulate(run_dir, header, netlist, "open_loop", f"open_loop_{gain}",
                      gain=gain, ambient=AMBIENT)

    # feedback ports driven, outputs free
    freq, (out, diff, inp, inn, fbp, fbn, ifbp, ifbn) = read_columns(
        folder / "open_loop_ac.txt", 8)
    amplifier = out / diff
    feedback = -diff / (fbp - fbn)
    at_1mhz = np.argmin(np.abs(freq - 1e6))
    rf_p = ((fbn - inp) / -ifbn)[at_1mhz].real
    rf_n = ((fbp - inn) / -ifbp)[at_1mhz].real
    band = (freq >= 1e5) & (freq <= 1e8)
    _, pole_p, _ = fit.fit_open_loop(freq[band], (inp / fbn)[band])
    _, pole_n, _ = fit.fit_open_loop(freq[band], (inn / fbp)[band])
    beta0, _, beta_pole = fit.fit_open_loop(freq[band], feedback[band])
    a0, fp1, fp2 = fit.fit_open_loop(freq[freq >= 1e5], amplifier[freq >= 1e5])

    # photocurrent in, feedback ports held
    _, (_, signal, _, _) = read_columns(folder / "open_loop_current.txt", 4)
    signal_ohm = signal[np.argmin(np.abs(freq - 1e5))].real

    # current drawn from the outputs, feedback ports held
    _, (drop,) = read_columns(folder / "open_loop_output.txt", 1)
    output, output_pole, _ = fit.fit_open_loop(freq[freq >= 1e5], -drop[freq >= 1e5] / 0.5)

    # noise: each group at the output, referred back through the measured curves
    spectra = read_raw(folder / "open_loop_noise.raw")
    nfreq = spectra["frequency"]

    def measured(curve):
        return np.interp(np.log(nfreq), np.log(freq), np.abs(curve))

    power = group_noise(spectra, tia, ("pair", "rf", "ri", "pedestal"))
    to_current = (measured(amplifier) * measured(signal)) ** 2
    referred = {
        "pair": ("voltage", nfreq, power["pair"] / measured(amplifier) ** 2),
        "ri": ("output", nfreq, power["ri"]),
        "rf": ("current", nfreq, power["rf"] / to_current),
        "pedestal": ("current", nfreq, power["pedestal"] / to_current),
    }
    sink = read_raw(folder / "sink_noise.raw")
    sink_power = np.zeros_like(sink["frequency"])
    for name, density in sink.items():
        match = re.match(r"^onoise[._][a-z]\.xcore\.xaoc\.(x\w+)\.(msky130\w*|r\w+)$", name)
        if match and match.group(1) in SINK_DEVICES and not name.endswith(("_1overf", "_thermal")):
            sink_power = sink_power + density ** 2
    referred["sink"] = ("current", sink["frequency"], sink_power)

    densities = {group: {"kind": kind, "freq_hz": grid.tolist(), "density": curve.tolist()}
                 for group, (kind, grid, curve) in referred.items()}

    rf_ohm = 0.5 * (rf_p + rf_n)
    return {"rf_ohm": rf_ohm,
            "cin_p_f": 1 / (2 * np.pi * pole_p * rf_p),
            "cin_n_f": 1 / (2 * np.pi * pole_n * rf_n),
            "beta0": beta0, "beta_pole_hz": beta_pole,
            "signal_ohm": signal_ohm,
            "a0": a0, "fp1_hz": fp1, "fp2_hz": fp2,
            "rout_ohm": output / 2, "rout_pole_hz": output_pole,
            "noise": densities}


def offset_step(run_dir, header, netlist, gain):
    result = {}
    for mode, fast in (("slow", 0), ("fast", 1)):
        folder = simulate(run_dir, header, netlist, "offset_loop", f"offset_{gain}_{mode}",
                          gain=gain, ambient=AMBIENT, fast=fast)
        values = printed(folder / "run.log")
        omega = 2 * np.pi * 1e5
        out, s1, vint, isink = (values[name] for name in
                                ("v(outp,outn)", "v(xcore.s1p,xcore.s1n)",
                                 "v(xcore.xaoc.vint)", "i(vsink)"))
        c_int = values["c_int_f"].real
        result[f"gm_ota_{mode}_s"] = abs(vint / s1) * omega * c_int
        if mode == "slow":
            result["slicer_gain"] = abs(s1 / out)
            result["c_int_f"] = c_int
            result["gm_sink_s"] = abs(isink / vint)
            result["pedestal_a"] = values["pedestal_a"].real
            trace = np.loadtxt(folder / "sink_range.txt", ndmin=2)
            if trace.shape[1] != 4 or trace.shape[0] < 3:
                raise BenchError(f"{folder}/sink_range.txt: unexpected shape {trace.shape}")

    # sink current at the ends of the integrator's range
    result["sink_low_a"] = sink_at(trace[:, 1], trace[:, 3], 0.3)
    result["sink_high_a"] = sink_at(trace[:, 1], trace[:, 3], 1.5)
    return result


def sink_at(vint, sink, level):
    """Sink current at an integrator voltage, on a straight line beyond the traced ends; never below zero."""
    order = np.argsort(vint)
    vint, sink = np.asarray(vint, dtype=float)[order], np.asarray(sink, dtype=float)[order]
    if vint.size < 2 or np.any(np.diff(vint) <= 0):
        raise BenchError("the sink trace needs two or more distinct integrator voltages")
    if level < vint[0]:
        value = sink[0] + (level - vint[0]) * (sink[1] - sink[0]) / (vint[1] - vint[0])
    elif level > vint[-1]:
        value = sink[-1] + (level - vint[-1]) * (sink[-1] - sink[-2]) / (vint[-1] - vint[-2])
    else:
        value = np.interp(level, vint, sink)
    return max(float(value), 0.0)


def printed(log):
    """'name = re[,im]' lines of an ngspice log."""
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\S+) = ([-+0-9.e]+)(?:,\s*([-+0-9.e]+))?\s*$", line.strip())
        if match:
            values[match.group(1)] = complex(float(match.group(2)), float(match.group(3) or 0))
    return values


def supply_curves(run_dir, header, netlist):
    folder = simulate(run_dir, header, netlist, "ripple", "ripple", gain=78, ambient=AMBIENT)
    freq, (inp, inn, outp, outn) = read_columns(folder / "ripple_supply.txt", 4)
    icm, ocm = 0.5 * (inp + inn), 0.5 * (outp + outn)
    _, (cmp_, cmn) = read_columns(folder / "ripple_common.txt", 2)
    conversion = (cmp_ - cmn) / (0.5 * (cmp_ + cmn))
    curves = {"freq_hz": freq.tolist(), "icm_re": icm.real.tolist(), "icm_im": icm.imag.tolist(),
              "ocm_re": ocm.real.tolist(), "ocm_im": ocm.imag.tolist(),
              "cm_to_dm": float(np.median(conversion.real))}
    transistor = -20 * np.log10(np.abs(outp - outn))
    return curves, freq, transistor


def closed_loop(run_dir, header, netlist):
    """The transistors' closed loop at 78 dBohm with the offset loop closed: (frequency, Zt)."""
    folder = simulate(run_dir, header, netlist, "closed_loop", "closed_loop",
                      gain=78, ambient=AMBIENT)
    freq, (out,) = read_columns(folder / "closed_loop_ac.txt", 1)
    return freq, out


def trip(run_dir, header, netlist, seed=None):
    """(hysteresis, trip centre) on outp - outn in V, nominal or for one mismatch seed."""
    used, tag = (header, "trip") if seed is None else (mismatch_header(header, seed, run_dir), f"trip_seed_{seed}")
    folder = simulate(run_dir, used, netlist, TRIP_DECK, tag, ambient=AMBIENT)
    values = printed(folder / "run.log")
    missing = [name for name in ("hyst_mv", "trip_centre_mv") if name not in values]
    if missing:
        raise BenchError(f"{folder}/run.log: {', '.join(missing)} not printed")
    return values["hyst_mv"].real * 1e-3, values["trip_centre_mv"].real * 1e-3


def trips(run_dir, header, netlist, seeds=SEEDS):
    """The trip of each seed; the seeds must differ, or mismatch did not act."""
    samples = [trip(run_dir, header, netlist, seed) for seed in seeds]
    if len(samples) > 1 and len(set(samples)) == 1:
        raise BenchError(f"all {len(samples)} mismatch samples of the trip gave {samples[0]}, so mismatch did not act")
    return samples


def burst_residual(run_dir, header, netlist, amplitude):
    """r at the link's first counted bit for PRBS7 light of this amplitude, with the eye's amplitude."""
    folder = simulate(run_dir, header, netlist, "burst", f"burst_{amplitude * 1e9:.0f}n",
                      ambient=AMBIENT, amplitude=amplitude)
    path = folder / "burst.txt"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2:
        raise BenchError(f"{path}: {table.shape[1]} columns, expected 2")
    centre = round(link_post.FLOOR / prbs.PERIOD)
    return decision.residual(table[:, 0], table[:, 1], prbs.prbs7(prbs.BITS), BURST_START, prbs.PERIOD, centre)


def slicer_noise(run_dir, header, netlist):
    """(i_n, i_s): the circuit's noise where the slicer decides and the ambient's shot noise, in A rms."""
    folder = simulate(run_dir, header, netlist, "slicer_noise", "slicer_noise", ambient=AMBIENT)
    freq, (_, second) = read_columns(folder / "slicer_ac.txt", 2)
    path = folder / "slicer_noise.txt"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (freq.size, 2) or not np.allclose(table[:, 0], freq, rtol=1e-6):
        raise BenchError(f"{path}: expected the ac run's {freq.size} frequencies, got shape {table.shape}")
    return (decision.integrated_noise(freq, table[:, 1], second),
            decision.shot_noise(AMBIENT, freq, second))


def decision_terms(run_dir, header, netlist, freq, response, hysteresis_v, trip_v, noisy=True):
    """The sensitivity's terms, with the residual taken near the figure that they give.

    The residual grows with the amplitude, as the offset amplifier's input swings further, so the
    burst runs at the figure that a residual of BURST_GUESS would give, and once more at the new
    figure where that differs by more than BURST_RERUN. Where the residual and the closure shut
    the eye at that amplitude, no larger one is received either, and the terms say so."""
    noise_a, shot_a = slicer_noise(run_dir, header, netlist) if noisy else (0.0, 0.0)
    terms = sensitivity.Terms(
        hysteresis_v=hysteresis_v, trip_v=trip_v, transimpedance_ohm=decision.midband(freq, response),
        residual=BURST_GUESS, noise_a=noise_a, shot_a=shot_a,
        closure=decision.closure(freq, response, prbs.prbs7(127), prbs.PERIOD, prbs.EDGE,
                                 link_post.LATENCY))
    amplitude = sensitivity.sensitivity(terms)
    if not math.isfinite(amplitude):
        return terms, None
    residual, _ = burst_residual(run_dir, header, netlist, amplitude)
    terms = dataclasses.replace(terms, residual=residual)
    figure = sensitivity.sensitivity(terms)
    if not math.isfinite(figure) or abs(figure / amplitude - 1) <= BURST_RERUN:
        return terms, amplitude
    residual, _ = burst_residual(run_dir, header, netlist, figure)
    return dataclasses.replace(terms, residual=residual), figure


def main():
    root = Path.cwd()
    run_dir, header, netlist = environment()
    prepare(run_dir, root)
    tia = tia_devices(netlist)

    parameters = {"corner": os.environ["SIGNOFF_CORNER"],
                  "temp_c": float(os.environ["SIGNOFF_TEMP"]),
                  "vdd_v": float(os.environ["SIGNOFF_VDD"]),
                  "ambient_a": AMBIENT, "steps": {}}
    for gain in steps_to_fit():
        step = open_loop_step(run_dir, header, netlist, tia, gain)
        step["offset"] = offset_step(run_dir, header, netlist, gain)
        parameters["steps"][str(gain)] = step
    parameters["supply"], ripple_freq, ripple_db = supply_curves(run_dir, header, netlist)
    freq, response = closed_loop(run_dir, header, netlist)
    bw_transistor = transimpedance.measured_bandwidth(freq, response, REFERENCE_HZ)
    parameters["transistor"] = {"bw_mhz": bw_transistor / 1e6,
                                "psrr_freq_hz": ripple_freq.tolist(),
                                "psrr_db": ripple_db.tolist()}

    samples = trips(run_dir, header, netlist)
    terms, amplitude = decision_terms(run_dir, header, netlist, freq, response,
                                      *decision.worst_threshold(samples))
    parameters["decision"] = dict(dataclasses.asdict(terms), residual_amplitude_a=amplitude,
                                  sample_trips=[list(pair) for pair in samples])

    path = run_dir / "params.json"
    path.write_text(json.dumps(parameters, indent=1))
    with open(run_dir / "psrr.csv", "w") as table:
        table.write("freq_hz,psrr_db\n")
        table.writelines(f"{f:.6g},{db:.4f}\n" for f, db in zip(ripple_freq, ripple_db))
    model = load(path)
    report(model, bw_transistor)


def print_terms(terms):
    """Each term of the decision beside its total."""
    print(f"hyst_mv = {terms.hysteresis_v * 1e3:.4g}")
    print(f"trip_mv = {terms.trip_v * 1e3:.4g}")
    print(f"zt_kohm = {terms.transimpedance_ohm * 1e-3:.4g}")
    print(f"threshold_uapp = {sensitivity.threshold_a(terms) * 1e6:.4g}")
    print(f"residual_pct = {terms.residual * 100:.3g}")
    print(f"closure_pct = {terms.closure * 100:.3g}")


def report(model, bw_transistor):
    step = model.step(78)
    bw = transimpedance.bandwidth(step, REFERENCE_HZ)
    terms = model.decision
    worst_db, worst_hz = supply.worst_rejection(step, model.supply)
    slow = offset.time_constant(step, "slow")
    fast = offset.time_constant(step, "fast")

    print(f"transistor_bw_mhz = {bw_transistor / 1e6:.4g}")
    print(f"bw_mhz = {bw / 1e6:.4g}")
    print(f"bw_error_pct = {abs(bw / bw_transistor - 1) * 100:.3g}")
    figure = sensitivity.sensitivity(terms, BER)
    if not math.isfinite(figure):
        print("model bench: the residual and the closure shut the eye, so no amplitude is received", file=sys.stderr)
    print(f"sensitivity_uapp = {figure * 1e6:.4g}")
    print_terms(terms)
    print(f"decision_noise_na = {terms.noise_a * 1e9:.4g}")
    print(f"shot_noise_na = {terms.shot_a * 1e9:.4g}")
    print(f"noise_term_uapp = {sensitivity.noise_a(terms, BER) * 1e6:.4g}")
    print(f"noise_na = {noise.input_rms(step) * 1e9:.4g}")
    print(f"psrr_db = {worst_db:.4g}")
    print(f"tau_slow_us = {slow * 1e6:.4g}")
    print(f"tau_fast_us = {fast * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

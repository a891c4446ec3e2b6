"""Electrical characteristics table and figures of the datasheet, from a sign-off run and the model.

    python3 scripts/datasheet.py --run S3 [--receiver build/signoff/botar] [--leaf build/signoff/tia]

writes doc/datasheet_table.rst, the corner tables in doc/datasheet_corners.rst and the figures in doc/plots/.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import link_post  # noqa: E402
from model import plots, supply, transimpedance  # noqa: E402
from model.bench import BenchError, read_columns  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402
from model.sweeps import REJECTION_MIN_DB, SWEEP_GAIN_DB  # noqa: E402
from prbs import PERIOD, START  # noqa: E402

# rows given corner by corner in the datasheet, one table a group
CORNER_TABLES = {
    "Ambient step during data": ["ambient_bits_lost", "ambient_recovery"],
    "Woken into live light": ["wake_light_settle", "wake_light_settle_release", "wake_light_errors"],
}

SOURCES = {"model": "model", "threshold": "model against extracted tia", "logic": "RTL", "flow": "routed"}
BIT_S = PERIOD


class DatasheetError(ValueError):
    pass


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run make check first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise DatasheetError(f"{path}: missing columns {', '.join(sorted(missing))}")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {reader.line_num}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {reader.line_num}: value is {value}")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def corner_supply(path, name):
    """Supply voltage of one corner of a limits file."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return float(corner["vdd"])
    raise DatasheetError(f"{path}: no corner {name}")


def read_limits(*paths):
    """[[spec]] tables of the limits and configuration files, in order, with their origin."""
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        specs += [dict(spec, origin=Path(path).stem.split(".")[0]) for spec in data.get("spec", [])]
    return specs


def spec_named(specs, name):
    for spec in specs:
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"no row {name} in the limits")


def summary(values):
    """(least, typical, greatest) of one row's values; typical is the tt figure, or its range at tt."""
    numbers = [value for _, value, _, _ in values]
    typical = sorted(value for where, value, _, _ in values if where.split()[0] == "tt")
    return min(numbers), typical, max(numbers)


def read_pending(path):
    """Names of the receiver's rows on the pending list."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() and not line.lstrip().startswith("#") else ""
        if key.startswith("botar:spec:"):
            names.add(key.removeprefix("botar:spec:"))
    return names


def status(spec, least, greatest, pending=frozenset()):
    if spec.get("name") in pending:
        return "open, on the pending list"
    if "min" not in spec and "max" not in spec:
        return "printed, no limit yet"
    met = ("min" not in spec or least >= spec["min"]) and ("max" not in spec or greatest <= spec["max"])
    if met:
        return "met"
    return "missed (stretch)" if spec.get("stretch") else "missed"


def number(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 1e4 else f"{value:,.0f}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    return " and ".join(parts) or "none yet"


def source(spec):
    bench = spec["figure"].split(".")[0]
    if spec["origin"] == "tia":
        return "extracted leaf"
    return SOURCES.get(bench, "extracted tia")


def table(specs, values, run, pending=frozenset()):
    rows = []
    for spec in specs:
        if spec["name"] not in values:
            missing = "open, on the pending list" if spec["name"] in pending else f"not in run {run}"
            rows.append([spec["about"], limit_text(spec), "", "", "", spec["unit"], "", missing])
            continue
        least, typical, greatest = summary(values[spec["name"]])
        if spec.get("statistic") == "3sigma":
            # each group gives mean - 3 sigma and mean + 3 sigma; only the side that the limit bounds is shown
            rows.append([spec["about"], limit_text(spec), number(least) if "min" in spec else "", "",
                         number(greatest) if "max" in spec else "", spec["unit"], source(spec),
                         status(spec, least if "min" in spec else -math.inf, greatest if "max" in spec else math.inf,
                                pending)])
            continue
        if not typical:
            typ = ""
        elif typical[-1] - typical[0] <= 0.01 * max(abs(typical[-1]), 1e-30):
            typ = number(typical[0])
        else:
            typ = f"{number(typical[0])} to {number(typical[-1])}"
        rows.append([spec["about"], limit_text(spec), number(least), typ, number(greatest), spec["unit"],
                     source(spec), status(spec, least, greatest, pending)])
    header = ["parameter", "limit", "min", "typ (tt)", "max", "unit", "source", "status"]
    lines = [f".. generated by scripts/datasheet.py from run {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def post_figure(folder, name):
    """A figure that a post script printed in its run folder's post.log; nan where it found none."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    for line in path.read_text().splitlines():
        key, _, text = line.partition("=")
        if key.strip() == name:
            try:
                return float(text)
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is not a number")
    raise DatasheetError(f"{path}: no {name}")


def corner_table(specs, values, run, names, corners, spec_dir=None):
    """List table of the named rows at each corner, a column for each row and condition of the run.

    A row that the run left without values (a run of it gave none) is read from each corner's post.log.
    """
    columns = []
    for name in names:
        spec = spec_named(specs, name)
        if name in values:
            conditions = sorted({" ".join(where.split()[1:]) for where, _, _, _ in values[name]})
        elif spec_dir is not None:
            conditions = [""]
        else:
            raise DatasheetError(f"row {name} is not in run {run}")
        columns += [(spec, condition) for condition in conditions]
    header = ["corner"] + [f"{spec['about']}{', ' + condition if condition else ''} ({spec['unit']})"
                           for spec, condition in columns]
    rows = []
    for corner in corners:
        row = [corner]
        for spec, condition in columns:
            if spec["name"] in values:
                where = " ".join(part for part in (corner, condition) if part)
                found = [value for place, value, _, _ in values[spec["name"]] if place == where]
                row.append(number(found[0]) if found else "no value")
                continue
            bench, figure = spec["figure"].split(".")
            value = post_figure(run_folder(spec_dir, bench, corner), figure)
            row.append("none in the run" if math.isnan(value) else number(value))
        rows.append(row)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def corner_tables(specs, values, run, corners, spec_dir):
    parts = [f".. generated by scripts/datasheet.py from run {run}; do not edit", ""]
    for title, names in CORNER_TABLES.items():
        parts += [title, "~" * len(title), "", corner_table(specs, values, run, names, corners, spec_dir)]
    return "\n".join(parts)


def run_folder(spec_dir, bench, name):
    folder = Path(spec_dir) / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} not found")
    return folder


def read_trace(path, columns=2):
    """The first two columns of wrdata output, time or frequency and value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if data.shape[1] != columns or data.shape[0] < 10:
        raise DatasheetError(f"{path}: expected {columns} columns and 10 rows or more, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def counted_span(path, vdd):
    """First counted bit, number of bits counted, and the start and end of their slots in s, as link_post counts."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    checked = link_post.measure(path, vdd)["bits_checked"]
    time, _, gain1, gain0 = link_post.read(path)
    first, _ = link_post.counted_bits(time, gain1, gain0, vdd)
    if checked < 2:
        raise DatasheetError(f"{path}: {checked} bits counted, too few to fold")
    return first, checked, START + first * PERIOD, START + (first + checked) * PERIOD


def fold(time, value, start_s, stop_s, period_s=2 * BIT_S):
    """Traces of value against time modulo period, one per period from start_s until stop_s."""
    keep = (time >= start_s) & (time < stop_s)
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise DatasheetError(f"no samples from {start_s:g} to {stop_s:g} s to fold")
    index = np.floor((time - start_s) / period_s).astype(int)
    return [((time[index == k] - start_s) % period_s, value[index == k]) for k in np.unique(index)]


def read_ripple(path):
    """Frequency and supply rejection in dB from the psrr bench's differential ripple per volt of supply ripple."""
    frequency, ripple = read_trace(path)
    if not np.all(np.isfinite(frequency) & np.isfinite(ripple)) or np.any(ripple <= 0) or \
            np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError(f"{path}: frequencies must rise from above 0 and the ripple must be positive")
    return frequency, -20 * np.log10(ripple)


def psrr_runs(spec_dir, corner, ambient_a, samples):
    """The nominal psrr run folder and those of mismatch samples 1 to samples, at one corner and ambient."""
    folder = Path(spec_dir) / "psrr"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} not found")
    pattern = re.compile(rf"{re.escape(corner)}_ambient_([-+.0-9eE]+)(?:_sample_(\d+))?")
    found = {}
    for run in folder.iterdir():
        match = pattern.fullmatch(run.name)
        if match and run.is_dir() and math.isclose(float(match[1]), ambient_a, rel_tol=1e-6, abs_tol=1e-12):
            found[int(match[2] or 0)] = run
    wanted = set(range(samples + 1))
    if set(found) != wanted:
        raise DatasheetError(f"{folder}: runs at {corner} and {ambient_a:g} A are {sorted(found)}, "
                             f"expected the nominal (0) and samples 1 to {samples}")
    return found[0], [found[number] for number in range(1, samples + 1)]


def worst_curve(curves, low_hz=supply.LOW_HZ, high_hz=supply.HIGH_HZ):
    """Label and rejection in dB of the curve that falls lowest from low_hz to high_hz, both ends included."""
    if not curves:
        raise DatasheetError("no curves to compare")
    lowest = {}
    for label, (frequency, db) in curves.items():
        inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9))
        if not inside.any():
            raise DatasheetError(f"curve {label} has no point from {low_hz:g} to {high_hz:g} Hz")
        lowest[label] = float(np.min(db[inside]))
    label = min(lowest, key=lowest.get)
    return label, lowest[label]


def figure(title, xlabel, ylabel):
    canvas, axes = plt.subplots(figsize=(7, 4), dpi=80)
    canvas.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.19)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return canvas, axes


def save(canvas, path, caption):
    canvas.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    canvas.savefig(path, dpi=80)
    plt.close(canvas)
    return path


def draw_transimpedance(parameters, closed_loop, run, path):
    frequency = np.geomspace(1e5, 2e9, 300)
    canvas, axes = figure(f"Transimpedance at {len(parameters.steps)} steps, 30 uA ambient", "frequency (Hz)",
                          "|Zt| (dBohm)")
    for gain_db, step in parameters.steps.items():
        level = 20 * np.log10(np.abs(transimpedance.transimpedance(step, frequency)))
        axes.semilogx(frequency, level, label=f"model, {gain_db} dBohm, {transimpedance.bandwidth(step) / 1e6:.0f} MHz")
    if closed_loop is not None:
        axes.semilogx(closed_loop[0], 20 * np.log10(np.abs(closed_loop[1])), "k--", lw=0.8,
                      label="transistors, 78 dBohm")
    axes.set_xlim(1e5, 2e9)
    axes.set_ylim(40, 85)
    axes.legend(fontsize=7, loc="lower left")
    return save(canvas, path, f"run {run}: model at {parameters.corner} fitted to the extracted tia")


def draw_wake(time, value, run, path):
    canvas, axes = figure("Wake-up from power-down at 78 dBohm, 30 uA ambient", "time (us)", "outp - outn (mV)")
    early = time <= 6e-6
    axes.plot(time[early] * 1e6, value[early] * 1e3, lw=0.8)
    axes.axvline(1.0, color="0.5", ls=":", label="pd released")
    axes.legend(fontsize=7)
    return save(canvas, path, f"run {run}: wake bench at tt, extracted tia")


def draw_eye(time, value, span, run, path):
    first, count, start_s, stop_s = span
    canvas, axes = figure(f"Eye at the TIA output over the {count} counted bits, 5 uA pp, 30 uA ambient",
                          "time (ns)", "outp - outn (mV)")
    for segment_time, segment_value in fold(time, value, start_s, stop_s):
        axes.plot(segment_time * 1e9, segment_value * 1e3, color="C0", lw=0.4, alpha=0.5)
    return save(canvas, path, f"run {run}: link bench at tt, PRBS7 at 100 Mb/s, extracted tia, bits {first} to "
                              f"{first + count - 1} ({start_s * 1e6:.2f} to {stop_s * 1e6:.2f} us) as counted by "
                              "benches/link_post.py")


def draw_supply(parameters, runs, run, path, gain_db=SWEEP_GAIN_DB):
    """Model, nominal transistors and mismatch samples; runs holds {ambient: (nominal, [samples])}."""
    step = parameters.step(gain_db)
    frequency = np.geomspace(supply.LOW_HZ, supply.HIGH_HZ, 300)
    count = max(len(samples) for _, samples in runs.values())
    canvas, axes = figure(f"Supply rejection at {gain_db} dBohm and tt, transistors with {count} mismatch samples",
                          "frequency (Hz)", "supply rejection (dB)")
    axes.semilogx(frequency, supply.rejection(step, parameters.supply, frequency), color="k",
                  label=f"model, {parameters.ambient_a * 1e6:g} uA")
    for color, (ambient_a, (nominal, samples)) in zip(("C0", "C3"), sorted(runs.items())):
        axes.semilogx(*nominal, color=color, lw=1.4, label=f"nominal, {ambient_a * 1e6:g} uA")
        for curve in samples:
            axes.semilogx(*curve, color=color, lw=0.5, alpha=0.6)
        label, worst_db = worst_curve({number: curve for number, curve in enumerate(samples, 1)})
        axes.plot([], [], color=color, lw=0.5, alpha=0.6,
                  label=f"samples, {ambient_a * 1e6:g} uA, worst {worst_db:.1f} dB (sample {label})")
    axes.axhline(REJECTION_MIN_DB, color="0.5", ls=":", label="limit")
    axes.set_xlim(supply.LOW_HZ, supply.HIGH_HZ)
    axes.set_ylim(0, 110)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    return save(canvas, path, f"run {run}: psrr bench at tt with the extracted tia, and the model at "
                              f"{parameters.corner}, {parameters.temp_c:g} C, {parameters.vdd_v:g} V fitted to it")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    parser.add_argument("--receiver", type=Path, default=ROOT / "build/signoff/botar")
    parser.add_argument("--leaf", type=Path, default=ROOT / "build/signoff/tia")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    parser.add_argument("--model", type=Path, help="a make model-run folder whose fit at tt has every step")
    parser.add_argument("--model-run", help="name of that model run, for the transimpedance figure")
    options = parser.parse_args(argv)
    run = options.run.strip()
    if not run:
        parser.error("--run is empty; name the run, for example make datasheet RUN=S3")
    if (options.model is None) != (not options.model_run):
        parser.error("--model and --model-run go together")

    try:
        values = read_values(options.receiver / "spec/values.csv")
        values.update(read_values(options.leaf / "spec/values.csv"))
        limits = ROOT / "signoff/botar.limits.toml"
        specs = read_limits(limits, ROOT / "signoff/botar.toml", ROOT / "signoff/tia.limits.toml")
        text = table(specs, values, run, read_pending(ROOT / "signoff/pending"))
        with open(limits, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
        corner_text = corner_tables(specs, values, run, corners, options.receiver / "spec")
        psrr = spec_named(specs, "psrr")

        spec_dir = options.receiver / "spec"
        model_dir = run_folder(spec_dir, "model", "tt")
        parameters = load(model_dir / "params.json")
        frequency, (response,) = read_columns(model_dir / "closed_loop/closed_loop_ac.txt", 1)
        closed_loop = (frequency, response)
        wake = read_trace(run_folder(spec_dir, "wake", "tt_ambient_3e-05") / "wake.dat")
        link = run_folder(spec_dir, "link", "tt_amplitude_5e-06")
        eye = read_trace(link / "eye.dat")
        span = counted_span(link / "link.dat", corner_supply(limits, "tt"))
        ripple = {}
        for ambient_a in psrr["at"]["ambient"]:
            nominal, samples = psrr_runs(spec_dir, "tt", ambient_a, psrr["samples"])
            curves = [read_ripple(folder / "psrr.dat") for folder in samples]
            ripple[ambient_a] = (read_ripple(nominal / "psrr.dat"), curves)

        folder = options.output / "plots"
        folder.mkdir(parents=True, exist_ok=True)
        stepped, stepped_run = parameters, run
        if options.model is not None:
            stepped = load(run_folder(options.model / "spec", "model", "tt") / "params.json")
            stepped_run = f"{options.model_run.strip()} (model) and {run} (transistors)"
        paths = [draw_transimpedance(stepped, closed_loop, stepped_run, folder / "transimpedance.png"),
                 plots.draw_noise(parameters, run, folder / "noise.png"),
                 draw_supply(parameters, ripple, run, folder / "supply.png"),
                 draw_wake(*wake, run, folder / "wake.png"),
                 draw_eye(*eye, span, run, folder / "eye.png")]
    except (DatasheetError, BenchError, ParameterError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (options.output / "datasheet_table.rst").write_text(text)
    (options.output / "datasheet_corners.rst").write_text(corner_text)
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bit errors of the link bench: the sliced data against the PRBS7 that was sent.

The data is sampled once a bit at the phase that a downstream clock recovery would pick,
the middle of the widest run of phases with the fewest errors, within the latency allowed.
Counting starts at the later of the last gain change plus the freeze and START + FLOOR.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from prbs import BITS, PERIOD, START, prbs7  # noqa: E402

CLOCK = 40e-9
FREEZE = 8 * CLOCK
FLOOR = 2e-6
COUNT = 127
LATENCY = 20e-9
PHASE_STEP = 0.25e-9


def read(path):
    """time, data, gain1, gain0 from wrdata's columns (time and value for each vector)."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected six numeric columns of a transient")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def gain_codes(time, gain1, gain0, vdd):
    return 2 * (gain1 > vdd / 2) + (gain0 > vdd / 2)


def last_change(time, codes, start=START):
    """Time of the last change of the gain code after start, or None."""
    changed = np.nonzero(np.diff(codes) != 0)[0] + 1
    changed = changed[time[changed] > start]
    return float(time[changed[-1]]) if changed.size else None


def errors_at(time, data, vdd, bits, first, count, phase, start=START):
    """Errors and compared bits for bit indices first.. at one sampling phase after each bit's start."""
    index = np.arange(first, min(first + count, len(bits)))
    when = start + index * PERIOD + phase
    index = index[when <= time[-1]]
    when = when[: index.size]
    sampled = np.interp(when, time, data) > vdd / 2
    return int(np.sum(sampled != np.asarray(bits)[index].astype(bool))), int(index.size)


def best_phase(time, data, vdd, bits, first, count, start=START):
    phases = np.arange(0, LATENCY + PERIOD, PHASE_STEP)
    errors = np.array([errors_at(time, data, vdd, bits, first, count, phase, start)[0] for phase in phases])
    fewest = errors.min()
    runs, run_start = [], None
    for index, good in enumerate(np.append(errors == fewest, False)):
        if good and run_start is None:
            run_start = index
        elif not good and run_start is not None:
            runs.append((index - run_start, run_start))
            run_start = None
    length, first_index = max(runs)
    return phases[first_index + length // 2], length * PHASE_STEP if fewest == 0 else 0.0


def counted_bits(time, gain1, gain0, vdd, start=START):
    """Index of the first counted bit, and the time of the last gain change after the light starts or None."""
    change = last_change(time, gain_codes(time, gain1, gain0, vdd), start)
    begin = max(start + FLOOR, (change or start) + FREEZE)
    return math.ceil((begin - start) / PERIOD - 1e-9), change


def measure(path, vdd, start=START, count=BITS):
    """Figures of one record whose pattern of count bits starts at start."""
    time, data, gain1, gain0 = read(path)
    bits = prbs7(count)
    first, change = counted_bits(time, gain1, gain0, vdd, start)
    phase, eye = best_phase(time, data, vdd, bits, first, COUNT, start)
    errors, checked = errors_at(time, data, vdd, bits, first, COUNT, phase, start)
    return {"bit_errors": errors, "bits_checked": checked, "agc_settle_us": ((change - start) * 1e6 if change else 0.0),
            "eye_ns": eye * 1e9, "phase_ns": phase * 1e9}


def main(argv=None, measure_record=measure, record="link.dat"):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / record
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.8
    try:
        figures = measure_record(path, vdd)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

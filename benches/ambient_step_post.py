"""Bits lost to an ambient step during data, and the time from the step to the last bit error.

The data is sampled as in the link bench, at one phase for the whole record, and the bits before the
step are counted from the link bench's first counted bit. A recovery is shown only when at least
RECOVERED error-free bits follow the last error; otherwise recovery_us is printed as nan, which fails
its row.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from link_post import best_phase, counted_bits, errors_at, gain_codes, read  # noqa: E402
from prbs import AMBIENT_BITS, PERIOD, START, prbs7  # noqa: E402

STEP = 5.5e-6
RISE = 50e-9
RECOVERED = 127


def check_step(path):
    """Fail unless the ambient's control is dark up to STEP and full from STEP + RISE."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected two numeric columns of a transient")
    time, level = table[:, 0], table[:, 1]
    dark, full = level[time <= STEP], level[time >= STEP + RISE]
    if not dark.size or not full.size or np.max(np.abs(dark)) > 0.01 or np.min(full) < 0.99:
        raise ValueError(f"{path}: the ambient does not step at {STEP * 1e6:g} us")


def last_error(time, data, vdd, bits, first, count, phase):
    """Index of the last wrong bit among first.. by bisection on the errors from each bit on, or None."""
    if not errors_at(time, data, vdd, bits, first, count, phase)[0]:
        return None
    low, high = first, first + count
    while high - low > 1:
        middle = (low + high) // 2
        if errors_at(time, data, vdd, bits, middle, first + count - middle, phase)[0]:
            low = middle
        else:
            high = middle
    return low


def measure(path, ambient_path, vdd):
    time, data, gain1, gain0 = read(path)
    check_step(ambient_path)
    if time[-1] < STEP + RISE:
        raise ValueError(f"{path}: the record ends before the ambient step")
    bits = prbs7(AMBIENT_BITS)

    # counted bits as in the link bench, with gain changes taken before the step alone
    before = time < STEP
    first, _ = counted_bits(time[before], gain1[before], gain0[before], vdd)
    step_bit = math.ceil((STEP - START) / PERIOD - 1e-9)
    phase, _ = best_phase(time, data, vdd, bits, first, AMBIENT_BITS - first)
    errors_before, checked_before = errors_at(time, data, vdd, bits, first, max(step_bit - first, 0), phase)

    # from the step on
    start = max(first, step_bit)
    lost, checked = errors_at(time, data, vdd, bits, start, AMBIENT_BITS - start, phase)
    last = last_error(time, data, vdd, bits, start, checked, phase)
    clean = checked if last is None else start + checked - 1 - last
    recovery = 0.0 if last is None else (START + last * PERIOD + phase - STEP) * 1e6
    lowest = int(gain_codes(time[~before], gain1[~before], gain0[~before], vdd).min())
    return {"errors_before": errors_before, "bits_before": checked_before, "bits_lost": lost,
            "bits_after": checked, "clean_bits": clean, "recovery_us": recovery if clean >= RECOVERED else math.nan,
            "lowest_gain_db": 60 + 6 * lowest, "phase_ns": phase * 1e9}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "ambient_step.dat"
    ambient_path = Path(argv[1]) if len(argv) > 1 else path.with_name("ambient.dat")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.8
    try:
        figures = measure(path, ambient_path, vdd)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if math.isnan(figures["recovery_us"]):
        print(f"no recovery: {figures['clean_bits']} error-free bits follow the last error, "
              f"fewer than {RECOVERED}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

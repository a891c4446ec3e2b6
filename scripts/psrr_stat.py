"""Supply rejection over many mismatch samples, from a psrr run made with signoff sim.

    python3 scripts/psrr_stat.py --run P1 --spec build/psrr-stat/spec --corner ss_hot --corner tt --samples 40

prints the worst rejection of each sample over 1 to 100 MHz with its frequency, then the mean, the sample
sigma and the mean minus 3 sigma at each corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import DatasheetError, psrr_runs, read_ripple  # noqa: E402
from model.supply import HIGH_HZ, LOW_HZ  # noqa: E402

AMBIENT_A = 30e-6


def worst_point(frequency, rejection_db, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Lowest rejection in dB from low_hz to high_hz, both ends included, and its frequency."""
    inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9))
    if not inside.any():
        raise DatasheetError(f"no point from {low_hz:g} to {high_hz:g} Hz")
    index = np.flatnonzero(inside)[np.argmin(rejection_db[inside])]
    return float(rejection_db[index]), float(frequency[index])


def statistics(values):
    """Mean, sample sigma and mean minus 3 sigma of at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise DatasheetError("statistics need at least two finite values")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma


def corner_record(spec_dir, corner, samples, ambient_a=AMBIENT_A):
    """Worst rejection and its frequency of each sample at one corner, sample 1 first."""
    _, runs = psrr_runs(spec_dir, corner, ambient_a, samples)
    return [worst_point(*read_ripple(run / "psrr.dat")) for run in runs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the run, printed with its figures")
    parser.add_argument("--spec", type=Path, required=True, help="spec folder of the signoff sim run")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        records = {corner: corner_record(options.spec, corner, options.samples) for corner in options.corner}
        summaries = {corner: statistics([db for db, _ in record]) for corner, record in records.items()}
    except (OSError, ValueError, DatasheetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"supply rejection over mismatch, run {options.run}, 30 uA ambient, 78 dBohm")
    for corner, record in records.items():
        for number, (db, hz) in enumerate(record, start=1):
            print(f"{corner} sample {number}: {db:.2f} dB at {hz / 1e6:.3g} MHz")
    print("| corner | samples | worst | mean | sigma | mean - 3 sigma |")
    print("|---|---|---|---|---|---|")
    for corner, (mean, sigma, low) in summaries.items():
        worst = min(db for db, _ in records[corner])
        print(f"| {corner} | {options.samples} | {worst:.2f} dB | {mean:.2f} dB | {sigma:.2f} dB | {low:.2f} dB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

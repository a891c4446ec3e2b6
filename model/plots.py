"""Figures of the receiver model: transimpedance, input noise density and supply rejection."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import noise, supply, transimpedance  # noqa: E402
from .parameters import ParameterError, load  # noqa: E402
from .sweeps import REJECTION_MIN_DB, SWEEP_GAIN_DB, read_psrr  # noqa: E402

SIZE_IN = (8, 5)
DPI = 100


def caption(parameters, run):
    return f"run {run}: model at {parameters.corner}, {parameters.temp_c:g} C, {parameters.vdd_v:g} V"


def _figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.17)
    return figure, axes


def _save(figure, parameters, run, path):
    figure.text(0.01, 0.01, caption(parameters, run), fontsize=8, color="0.3")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw_transimpedance(parameters, run, path):
    frequency = np.geomspace(1e5, 2e9, 400)
    figure, axes = _figure()
    for gain_db, step in parameters.steps.items():
        level = 20 * np.log10(np.abs(transimpedance.transimpedance(step, frequency)))
        axes.semilogx(frequency, level, label=f"{gain_db} dBohm, {transimpedance.bandwidth(step) / 1e6:.0f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (dBohm)")
    axes.set_title("Transimpedance")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _save(figure, parameters, run, path)


def draw_noise(parameters, run, path, gain_db=SWEEP_GAIN_DB):
    step = parameters.step(gain_db)
    frequency = np.geomspace(noise.LOW_HZ, noise.HIGH_HZ, 300)
    figure, axes = _figure()
    axes.loglog(frequency, np.sqrt(noise.input_density(step, frequency)) * 1e12, color="k", label="circuit")
    for name, group in step.noise.items():
        axes.loglog(frequency, np.sqrt(noise.group_density(step, group, frequency)) * 1e12, lw=0.8, label=name)
    shot = np.sqrt(noise.shot_density(parameters.ambient_a)) * 1e12
    axes.axhline(shot, color="0.5", ls="--", label=f"shot noise of {parameters.ambient_a * 1e6:.0f} uA")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.set_title(f"Input-referred current noise at {gain_db} dBohm, "
                   f"{noise.input_rms(step) * 1e9:.1f} nA rms from 1 kHz to 100 MHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _save(figure, parameters, run, path)


def draw_supply(parameters, run, path, psrr_curve=None, gain_db=SWEEP_GAIN_DB):
    step = parameters.step(gain_db)
    frequency = np.geomspace(supply.LOW_HZ, supply.HIGH_HZ, 300)
    input_term, output_term = supply.ripple_terms(step, parameters.supply, frequency)
    figure, axes = _figure()
    axes.semilogx(frequency, supply.rejection(step, parameters.supply, frequency), color="k", label="model")
    axes.semilogx(frequency, -20 * np.log10(np.abs(input_term)), lw=0.8, label="input term alone")
    axes.semilogx(frequency, -20 * np.log10(np.abs(output_term)), lw=0.8, label="output term alone")
    if psrr_curve is not None:
        inside = (psrr_curve[0] >= supply.LOW_HZ) & (psrr_curve[0] <= supply.HIGH_HZ)
        axes.semilogx(psrr_curve[0][inside], psrr_curve[1][inside], color="C3", ls="--", label="transistors")
    axes.axhline(REJECTION_MIN_DB, color="0.5", ls=":", label="limit")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"Supply rejection at {gain_db} dBohm")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _save(figure, parameters, run, path)


def draw(parameters, run, folder, psrr_path=None):
    """The three figures as PNGs in folder, returned as paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    curve = read_psrr(psrr_path) if psrr_path is not None and Path(psrr_path).exists() else None
    return [draw_transimpedance(parameters, run, folder / "model_transimpedance.png"),
            draw_noise(parameters, run, folder / "model_noise.png"),
            draw_supply(parameters, run, folder / "model_supply.png", curve)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=Path("build/model/params.json"))
    parser.add_argument("--run", required=True, help="name of the run, printed under each figure")
    parser.add_argument("--psrr", type=Path, help="transistor supply rejection, CSV with freq_hz and psrr_db")
    parser.add_argument("--output", type=Path, default=Path("build/model/plots"))
    options = parser.parse_args(argv)
    if not options.run.strip():
        parser.error("--run is empty; name the run, for example make model-plots RUN=M1")
    try:
        paths = draw(load(options.params), options.run.strip(), options.output, options.psrr)
    except (ParameterError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

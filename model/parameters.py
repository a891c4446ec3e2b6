"""Receiver parameters at one corner, read from the JSON file that the model bench writes.

Every quantity is in SI units. The loader checks each value it reads and raises
ParameterError naming the file and the key, so no figure is computed from a hole.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sensitivity import Terms

STEPS_DB = (60, 66, 72, 78)
NOISE_GROUPS = ("pair", "ri", "rf", "sink", "pedestal")
NOISE_KINDS = ("voltage", "current", "output")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class NoiseGroup:
    """A density by kind: voltage at the amplifier's input (V^2/Hz), current into the input node
    (A^2/Hz), or output, at the amplifier's unloaded output (V^2/Hz).

    Either white * (1 + corner_hz / f), or a table interpolated on log-log axes and held flat
    beyond its ends.
    """

    kind: str
    white: float
    corner_hz: float = 0.0
    freq_hz: np.ndarray = None
    values: np.ndarray = None

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.freq_hz is None:
            return self.white * (1 + self.corner_hz / frequency)
        return np.exp(np.interp(np.log(frequency), np.log(self.freq_hz), np.log(self.values)))


@dataclass(frozen=True)
class Offset:
    slicer_gain: float
    gm_ota_slow_s: float
    gm_ota_fast_s: float
    c_int_f: float
    gm_sink_s: float
    pedestal_a: float
    sink_low_a: float
    sink_high_a: float


@dataclass(frozen=True)
class Step:
    """One gain step: feedback network, input capacitances, open loop, output resistance, noise
    groups and offset loop. The defaults after offset give the ideal network."""

    gain_db: int
    rf_ohm: float
    cin_p_f: float
    cin_n_f: float
    a0: float
    fp1_hz: float
    fp2_hz: float
    noise: dict
    offset: Offset
    beta0: float = 1.0
    beta_pole_hz: float = math.inf
    signal_ohm: float = None
    rout_ohm: float = 0.0
    rout_pole_hz: float = math.inf

    @property
    def cin_f(self):
        """Cin = (Cin_p + Cin_n) / 2, the capacitance of the half circuit."""
        return (self.cin_p_f + self.cin_n_f) / 2

    @property
    def signal(self):
        """The photocurrent's transresistance into the pair with the outputs held; Rf when ideal."""
        return self.rf_ohm if self.signal_ohm is None else self.signal_ohm


@dataclass(frozen=True)
class Supply:
    """Common-mode ripple per volt of supply ripple at 78 dBohm, complex, against frequency."""

    freq_hz: np.ndarray
    icm: np.ndarray
    ocm: np.ndarray
    cm_to_dm: float


@dataclass(frozen=True)
class Parameters:
    path: Path
    corner: str
    temp_c: float
    vdd_v: float
    ambient_a: float
    steps: dict
    supply: Supply
    transistor_bandwidth_hz: float = None
    decision: Terms = None

    def step(self, gain_db):
        if gain_db not in self.steps:
            raise ParameterError(f"{self.path}: no step {gain_db} dBohm (steps {sorted(self.steps)})")
        return self.steps[gain_db]


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, reason):
        raise ParameterError(f"{self.path}: key {key}: {reason}")

    def table(self, data, key):
        value = self.entry(data, key)
        if not isinstance(value, dict):
            self.fail(key, "expected an object")
        return value

    def entry(self, data, key):
        name = key.rsplit(".", 1)[-1]
        if name not in data:
            self.fail(key, "missing")
        return data[name]

    def number(self, data, key, minimum=None, strict=True):
        value = self.entry(data, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"expected a number, got {value!r}")
        value = float(value)
        if not math.isfinite(value):
            self.fail(key, f"expected a finite number, got {value}")
        if minimum is not None and (value <= minimum if strict else value < minimum):
            relation = "above" if strict else "at least"
            self.fail(key, f"must be {relation} {minimum:g}, got {value:g}")
        return value

    def positive(self, data, key):
        return self.number(data, key, minimum=0.0)

    def not_negative(self, data, key):
        return self.number(data, key, minimum=0.0, strict=False)

    def curve(self, data, key):
        values = self.entry(data, key)
        if not isinstance(values, list) or len(values) < 2:
            self.fail(key, "expected a list of at least two numbers")
        for index, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                self.fail(f"{key}[{index}]", f"expected a finite number, got {value!r}")
        return np.array(values, dtype=float)


def _noise(reader, data, key):
    groups = {}
    for name in sorted(set(NOISE_GROUPS) | set(data)):
        group_key = f"{key}.{name}"
        group = reader.table(data, group_key)
        kind = reader.entry(group, f"{group_key}.kind")
        if kind not in NOISE_KINDS:
            reader.fail(f"{group_key}.kind", f"expected one of {', '.join(NOISE_KINDS)}, got {kind!r}")
        if "freq_hz" not in group:
            groups[name] = NoiseGroup(kind, reader.positive(group, f"{group_key}.white"),
                                      reader.not_negative(group, f"{group_key}.corner_hz"))
            continue
        frequency = reader.curve(group, f"{group_key}.freq_hz")
        values = reader.curve(group, f"{group_key}.density")
        if values.size != frequency.size:
            reader.fail(f"{group_key}.density", f"has {values.size} values, freq_hz has {frequency.size}")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            reader.fail(f"{group_key}.freq_hz", "must be positive and rising")
        if np.any(values <= 0):
            reader.fail(f"{group_key}.density", "must be positive")
        white = float(np.exp(np.interp(math.log(10e6), np.log(frequency), np.log(values))))
        groups[name] = NoiseGroup(kind, white, 0.0, frequency, values)
    return groups


def _offset(reader, data, key):
    values = {name: reader.positive(data, f"{key}.{name}")
              for name in ("slicer_gain", "gm_ota_slow_s", "gm_ota_fast_s", "c_int_f", "gm_sink_s",
                           "pedestal_a", "sink_high_a")}
    values["sink_low_a"] = reader.not_negative(data, f"{key}.sink_low_a")
    if values["sink_high_a"] <= values["sink_low_a"]:
        reader.fail(f"{key}.sink_high_a", f"must exceed sink_low_a ({values['sink_low_a']:g}), "
                                          f"got {values['sink_high_a']:g}")
    return Offset(**values)


def _step(reader, data, key, gain_db):
    values = {name: reader.positive(data, f"{key}.{name}")
              for name in ("rf_ohm", "cin_p_f", "cin_n_f", "a0", "fp1_hz", "fp2_hz", "beta0",
                           "beta_pole_hz", "signal_ohm", "rout_pole_hz")}
    values["rout_ohm"] = reader.not_negative(data, f"{key}.rout_ohm")
    noise = _noise(reader, reader.table(data, f"{key}.noise"), f"{key}.noise")
    offset = _offset(reader, reader.table(data, f"{key}.offset"), f"{key}.offset")
    return Step(gain_db=gain_db, noise=noise, offset=offset, **values)


def _supply(reader, data):
    curves = {name: reader.curve(data, f"supply.{name}")
              for name in ("freq_hz", "icm_re", "icm_im", "ocm_re", "ocm_im")}
    for name, values in curves.items():
        if values.size != curves["freq_hz"].size:
            reader.fail(f"supply.{name}", f"has {values.size} values, supply.freq_hz has {curves['freq_hz'].size}")
    frequency = curves["freq_hz"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        reader.fail("supply.freq_hz", "must be positive and rising")
    return Supply(freq_hz=frequency, icm=curves["icm_re"] + 1j * curves["icm_im"],
                  ocm=curves["ocm_re"] + 1j * curves["ocm_im"],
                  cm_to_dm=reader.number(data, "supply.cm_to_dm"))


def _decision(reader, data):
    values = {name: reader.not_negative(data, f"decision.{name}") for name in ("hysteresis_v", "noise_a", "shot_a")}
    values.update({name: reader.number(data, f"decision.{name}") for name in ("trip_v", "residual", "closure")})
    values["transimpedance_ohm"] = reader.positive(data, "decision.transimpedance_ohm")
    return Terms(**values)


def load(path):
    """Parameters from the model bench's JSON file at path."""
    path = Path(path)
    reader = _Reader(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file: {error.strerror or error}") from error
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected a JSON object at the top")

    corner = reader.entry(data, "corner")
    if not isinstance(corner, str) or not corner:
        reader.fail("corner", f"expected a corner name, got {corner!r}")

    steps_data = reader.table(data, "steps")
    steps = {}
    for name, step_data in steps_data.items():
        if name not in {str(gain) for gain in STEPS_DB}:
            reader.fail(f"steps.{name}", f"not a gain step; expected {', '.join(map(str, STEPS_DB))}")
        steps[int(name)] = _step(reader, reader.table(steps_data, f"steps.{name}"), f"steps.{name}", int(name))
    if 78 not in steps:
        reader.fail("steps.78", "missing")

    transistor_bandwidth_hz = None
    if data.get("transistor") is not None:
        transistor = reader.table(data, "transistor")
        transistor_bandwidth_hz = reader.positive(transistor, "transistor.bw_mhz") * 1e6

    decision = None
    if data.get("decision") is not None:
        decision = _decision(reader, reader.table(data, "decision"))

    return Parameters(path=path, corner=corner, temp_c=reader.number(data, "temp_c"),
                      vdd_v=reader.positive(data, "vdd_v"), ambient_a=reader.not_negative(data, "ambient_a"),
                      steps=dict(sorted(steps.items())), supply=_supply(reader, reader.table(data, "supply")),
                      transistor_bandwidth_hz=transistor_bandwidth_hz, decision=decision)

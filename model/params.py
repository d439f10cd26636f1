# Parameter file of the model

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UNITS = 8
INPUT_SPAN_V = 0.71
SWING_SPAN_V = 0.6


class ParamsError(Exception):
    """A parameter file that is missing, unreadable or breaks the schema, with the key at fault."""


@dataclass(frozen=True)
class InputGain:
    u_v: np.ndarray
    step_v: np.ndarray


@dataclass(frozen=True)
class Transfer:
    vin_v: np.ndarray
    vout_v: np.ndarray


@dataclass(frozen=True)
class Int1:
    dac_unit_gain: np.ndarray
    input_gain: InputGain
    dc_gain: float
    transfer: Transfer
    slew_v_per_s: float
    settle_error: float
    offset_v: float
    chopped_offset_v: float
    summing_cap_f: float
    noise_v2: float
    chopped_noise_v2: float
    c1_f: float


@dataclass(frozen=True)
class Int2:
    gain: float
    dc_gain: float
    transfer: Transfer
    settle_error: float
    noise_v2: float


@dataclass(frozen=True)
class Summer:
    gain: float


@dataclass(frozen=True)
class Quantizer:
    thresholds_v: np.ndarray


@dataclass(frozen=True)
class Supply:
    u_v: np.ndarray
    coefficient: np.ndarray


@dataclass(frozen=True)
class Params:
    corner: str
    sample: int
    temperature_c: float
    clock_hz: float
    reference_v: float
    int1: Int1
    int2: Int2
    summer: Summer
    quantizer: Quantizer
    supply: Supply


class _Section:
    """One JSON object of the file, read key by key under its dotted name."""

    def __init__(self, data, name, keys):
        self.name = name
        if not isinstance(data, dict):
            raise ParamsError(f"{name or 'the file'} must be a JSON object, not {type(data).__name__}")
        self.data = data
        missing = [key for key in keys if key not in data]
        if missing:
            raise ParamsError(f"missing key {self.key(missing[0])}")
        extra = sorted(set(data) - set(keys))
        if extra:
            raise ParamsError(f"unknown key {self.key(extra[0])}")

    def key(self, name):
        return f"{self.name}.{name}" if self.name else name

    def section(self, name, keys):
        return _Section(self.data[name], self.key(name), keys)

    def number(self, name, positive=False, nonnegative=False):
        value = self.data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamsError(f"{self.key(name)} must be a number, not {json.dumps(value)}")
        value = float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{self.key(name)} is {value}, not a finite number")
        if positive and not value > 0:
            raise ParamsError(f"{self.key(name)} must be positive, not {value:g}")
        if nonnegative and value < 0:
            raise ParamsError(f"{self.key(name)} must not be negative, not {value:g}")
        return value

    def integer(self, name):
        value = self.data[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ParamsError(f"{self.key(name)} must be a whole number of 0 or more, not {json.dumps(value)}")
        return value

    def text(self, name):
        value = self.data[name]
        if not isinstance(value, str) or not value:
            raise ParamsError(f"{self.key(name)} must be a non-empty string, not {json.dumps(value)}")
        return value

    def vector(self, name, length=None, least=None):
        values = self.data[name]
        if not isinstance(values, list):
            raise ParamsError(f"{self.key(name)} must be a list of numbers")
        if length is not None and len(values) != length:
            raise ParamsError(f"{self.key(name)} holds {len(values)} values, not {length}")
        if least is not None and len(values) < least:
            raise ParamsError(f"{self.key(name)} holds {len(values)} values, and {least} or more are needed")
        for index, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{self.key(name)}[{index}] is {json.dumps(value)}, not a finite number")
        return np.array(values, dtype=float)

    def curve(self, name, x_name, y_name, least):
        section = self.section(name, (x_name, y_name))
        x = section.vector(x_name, least=least)
        y = section.vector(y_name, length=len(x))
        if np.any(np.diff(x) <= 0):
            raise ParamsError(f"{section.key(x_name)} must be strictly ascending")
        return section, x, y


# Section readers

def _input_gain(int1):
    section, u, step = int1.curve("input_gain", "u_v", "step_v", least=5)
    if u[0] > -INPUT_SPAN_V or u[-1] < INPUT_SPAN_V:
        raise ParamsError(f"{section.key('u_v')} spans {u[0]:g} to {u[-1]:g} V, short of +-{INPUT_SPAN_V} V")
    if np.any(np.diff(step) <= 0):
        raise ParamsError(f"{section.key('step_v')} must rise with u")
    return InputGain(u, step)


def _transfer(block):
    section, vin, vout = block.curve("transfer", "vin_v", "vout_v", least=3)
    if vout[0] > -SWING_SPAN_V or vout[-1] < SWING_SPAN_V:
        raise ParamsError(f"{section.key('vout_v')} spans {vout[0]:g} to {vout[-1]:g} V, short of +-{SWING_SPAN_V} V")
    if np.any(np.diff(vout) < 0):
        raise ParamsError(f"{section.key('vout_v')} must not fall as vin rises")

    # Require a rising curve through zero, because the swing model takes its small-signal gain there
    inside = np.abs(vout) <= SWING_SPAN_V
    if np.any(np.diff(vout[inside]) <= 0):
        raise ParamsError(f"{section.key('vout_v')} must rise strictly within +-{SWING_SPAN_V} V")
    return Transfer(vin, vout)


def _supply(top):
    section, u, coefficient = top.curve("supply", "u_v", "coefficient", least=5)
    if u[0] > -INPUT_SPAN_V or u[-1] < INPUT_SPAN_V:
        raise ParamsError(f"{section.key('u_v')} spans {u[0]:g} to {u[-1]:g} V, short of +-{INPUT_SPAN_V} V")
    return Supply(u, coefficient)


def _parse(data):
    top = _Section(data, "", ("corner", "sample", "temperature_c", "clock_hz", "reference_v",
                              "int1", "int2", "summer", "quantizer", "supply"))
    int1 = top.section("int1", ("dac_unit_gain", "input_gain", "dc_gain", "transfer", "slew_v_per_s",
                                "settle_error", "offset_v", "chopped_offset_v", "summing_cap_f", "noise_v2",
                                "chopped_noise_v2", "c1_f"))
    int2 = top.section("int2", ("gain", "dc_gain", "transfer", "settle_error", "noise_v2"))
    summer = top.section("summer", ("gain",))
    quantizer = top.section("quantizer", ("thresholds_v",))

    temperature = top.number("temperature_c")
    if temperature <= -273.15:
        raise ParamsError(f"temperature_c is {temperature:g}, below absolute zero")

    units = int1.vector("dac_unit_gain", length=UNITS)
    if np.any(units <= 0):
        raise ParamsError("int1.dac_unit_gain must hold positive gains")
    thresholds = quantizer.vector("thresholds_v", length=UNITS)
    if np.any(np.diff(thresholds) <= 0):
        raise ParamsError("quantizer.thresholds_v must be strictly ascending")

    return Params(
        corner=top.text("corner"),
        sample=top.integer("sample"),
        temperature_c=temperature,
        clock_hz=top.number("clock_hz", positive=True),
        reference_v=top.number("reference_v", positive=True),
        int1=Int1(
            dac_unit_gain=units,
            input_gain=_input_gain(int1),
            dc_gain=int1.number("dc_gain", positive=True),
            transfer=_transfer(int1),
            slew_v_per_s=int1.number("slew_v_per_s", positive=True),
            settle_error=int1.number("settle_error"),
            offset_v=int1.number("offset_v"),
            chopped_offset_v=int1.number("chopped_offset_v"),
            summing_cap_f=int1.number("summing_cap_f", nonnegative=True),
            noise_v2=int1.number("noise_v2", nonnegative=True),
            chopped_noise_v2=int1.number("chopped_noise_v2", nonnegative=True),
            c1_f=int1.number("c1_f", positive=True),
        ),
        int2=Int2(
            gain=int2.number("gain", positive=True),
            dc_gain=int2.number("dc_gain", positive=True),
            transfer=_transfer(int2),
            settle_error=int2.number("settle_error"),
            noise_v2=int2.number("noise_v2", nonnegative=True),
        ),
        summer=Summer(gain=summer.number("gain", positive=True)),
        quantizer=Quantizer(thresholds_v=thresholds),
        supply=_supply(top),
    )


# Entry points

def parse(data):
    """Parameters from an already decoded JSON object."""
    return _parse(data)


def load(path):
    """Parameters from a JSON file of one corner and mismatch sample."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path} is not JSON ({error})") from None
    try:
        return _parse(data)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def ideal_data():
    """The ideal parameter set as a JSON object."""
    def linear():
        return {"vin_v": [-1e-9, 0.0, 1e-9], "vout_v": [-1.0, 0.0, 1.0]}

    return {
        "corner": "ideal",
        "sample": 0,
        "temperature_c": 27.0,
        "clock_hz": 2.56e6,
        "reference_v": 1.0,
        "int1": {
            "dac_unit_gain": [0.125] * UNITS,
            "input_gain": {"u_v": [-0.71, -0.355, 0.0, 0.355, 0.71], "step_v": [-0.71, -0.355, 0.0, 0.355, 0.71]},
            "dc_gain": 1e9,
            "transfer": linear(),
            "slew_v_per_s": 1e12,
            "settle_error": 0.0,
            "offset_v": 0.0,
            "chopped_offset_v": 0.0,
            "summing_cap_f": 0.0,
            "noise_v2": 0.0,
            "chopped_noise_v2": 0.0,
            "c1_f": 1e-12,
        },
        "int2": {"gain": 1.0, "dc_gain": 1e9, "transfer": linear(), "settle_error": 0.0, "noise_v2": 0.0},
        "summer": {"gain": 1.0},
        "quantizer": {"thresholds_v": [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]},
        "supply": {"u_v": [-0.71, -0.355, 0.0, 0.355, 0.71], "coefficient": [0.0] * 5},
    }


def ideal():
    """The ideal parameter set, in which every effect of the model does nothing."""
    return _parse(ideal_data())

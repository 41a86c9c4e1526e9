"""One corner's block curves, as the block runs write them to curves.json (SI units)."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SIDES = ("r", "f")
DEVICES = ("rp_p", "rp_n", "rs_p", "rs_n", "fp_p", "fp_n", "fs_p", "fs_n", "rx_t", "rx_c")
LINES = ("victim", "aggressor_1", "aggressor_3")
REFDAC_CODES = 256
SDL_CODES = 256
DESKEW_CODES = 64
FIRST_CYCLE_EDGES = 3
# the pulses must settle, and the pre-amp's DC curve must reach past the pad's swing
SETTLED_SPAN = 6e-9
DC_REACH = 0.150


@dataclass
class Pulses:
    step: float
    start: float
    rest: float
    victim: np.ndarray
    aggressor_1: np.ndarray
    aggressor_3: np.ndarray

    def line(self, name):
        return getattr(self, name)


@dataclass
class Preamp:
    ref_code: int
    dc_input: np.ndarray
    dc: dict
    step_dt: float
    step_size: float
    step: dict


@dataclass
class Anchor:
    sdl_code: float
    deskew_code: float
    ref_codes: dict
    first_bit: float
    clk: np.ndarray
    clkb: np.ndarray
    clk_phase: float
    clkb_phase: float
    duty_error: float
    first_cycle: dict
    gain_0101: float
    sampled: dict | None = None


@dataclass
class Curves:
    corner: str
    vdd: float
    vddq: float
    temp: float
    rscale: float
    cscale: float
    mismatch: dict
    refdac: np.ndarray
    vfix: float
    vavg: float
    trip_codes: dict
    trim_trip: float
    trim_step: float
    aperture: float
    threshold: dict
    sdl: np.ndarray
    deskew: dict
    ring_divide: int
    ring_codes: tuple
    ring_periods: tuple
    ring_span: float
    pulses: Pulses
    preamp: Preamp
    anchor: Anchor | None
    source: dict


def _take(data, path):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"curves: missing key {path}")
        value = value[key]
    return value


def _number(data, path):
    value = _take(data, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"curves: {path} is not a number: {value!r}")
    if not np.isfinite(value):
        raise ValueError(f"curves: {path} is not finite")
    return float(value)


def _array(data, path, length=None, least=2):
    value = _take(data, path)
    if not isinstance(value, list) or any(isinstance(x, (bool, list, dict, str)) or x is None for x in value):
        raise ValueError(f"curves: {path} is not a list of numbers")
    array = np.asarray(value, dtype=float)
    if length is not None and array.size != length:
        raise ValueError(f"curves: {path} has {array.size} values, {length} expected")
    if array.size < least:
        raise ValueError(f"curves: {path} has {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"curves: {path} holds NaN or infinity")
    return array


def _sides(data, path, reader, *args):
    return {side: reader(data, f"{path}.{side}", *args) for side in SIDES}


def _positive(value, path):
    if value <= 0:
        raise ValueError(f"curves: {path} must be positive, not {value}")
    return value


def _pulses(data):
    step = _positive(_number(data, "pulses.step"), "pulses.step")
    lines = {name: _array(data, f"pulses.{name}") for name in LINES}
    length = lines["victim"].size
    for name, array in lines.items():
        if array.size != length:
            raise ValueError(f"curves: pulses.{name} has {array.size} values, the victim {length}")
    if (length - 1) * step < SETTLED_SPAN:
        raise ValueError(f"curves: pulses span {(length - 1) * step * 1e9:.2f} ns, "
                         f"{SETTLED_SPAN * 1e9:.0f} ns needed")
    return Pulses(step, _number(data, "pulses.start"), _number(data, "pulses.rest"), **lines)


def _preamp(data):
    dc_input = _array(data, "preamp.dc.input")
    if np.any(np.diff(dc_input) <= 0):
        raise ValueError("curves: preamp.dc.input does not rise")
    if dc_input[0] > -DC_REACH or dc_input[-1] < DC_REACH:
        raise ValueError(f"curves: preamp.dc.input spans {dc_input[0]:.3f} to {dc_input[-1]:.3f} V, "
                         f"at least +-{DC_REACH} V needed")
    dc = _sides(data, "preamp.dc", _array, dc_input.size)
    step = _sides(data, "preamp.step", _array)
    if step["r"].size != step["f"].size:
        raise ValueError("curves: preamp.step.r and preamp.step.f differ in length")
    for side, response in step.items():
        if abs(response[-1] - response[0]) <= 0:
            raise ValueError(f"curves: preamp.step.{side} does not move")
    return Preamp(int(_number(data, "preamp.ref_code")), dc_input, dc,
                  _positive(_number(data, "preamp.step.step"), "preamp.step.step"),
                  _number(data, "preamp.step.size"), step)


def _anchor(data):
    clk = _array(data, "anchor.clk", least=4)
    clkb = _array(data, "anchor.clkb", least=4)
    first_cycle = {name: _array(data, f"anchor.first_cycle.{name}", FIRST_CYCLE_EDGES) for name in ("clk", "clkb")}
    ref_codes = _sides(data, "anchor.ref_codes", _number)
    sampled = None
    if "sampled" in data["anchor"]:
        sampled = {}
        for side in SIDES:
            instants = _array(data, f"anchor.sampled.{side}.instants", least=1)
            values = _array(data, f"anchor.sampled.{side}.values", instants.size, least=1)
            sampled[side] = (instants, values)
    return Anchor(_number(data, "anchor.sdl_code"), _number(data, "anchor.deskew_code"), ref_codes,
                  _number(data, "anchor.first_bit"), clk, clkb, _number(data, "anchor.clk_phase"),
                  _number(data, "anchor.clkb_phase"), _number(data, "anchor.duty_error"), first_cycle,
                  _number(data, "anchor.gain_0101"), sampled)


def from_dict(data, anchored=True) -> Curves:
    """Checked curves; a missing key, a wrong length or a NaN raises ValueError naming it."""
    if not isinstance(data, dict):
        raise ValueError("curves: the top level is not a mapping")
    corner = _take(data, "corner")
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"curves: corner is not a name: {corner!r}")
    ring_codes = _array(data, "ring.codes", 2)
    if list(ring_codes) != [0, 255]:
        raise ValueError(f"curves: ring.codes are {list(ring_codes)}, [0, 255] expected")
    periods = _array(data, "ring.periods", 2)
    divide = int(_number(data, "ring.divide"))
    _positive(divide, "ring.divide")
    deskew = {name: _array(data, f"deskew.{name}", DESKEW_CODES) for name in ("clk", "clkb")}
    anchor = _anchor(data) if anchored or "anchor" in data else None
    return Curves(
        corner=corner,
        vdd=_number(data, "vdd"), vddq=_number(data, "vddq"), temp=_number(data, "temp"),
        rscale=_number(data, "rscale"), cscale=_number(data, "cscale"),
        mismatch={name: _number(data, f"mismatch.{name}") for name in DEVICES},
        refdac=_array(data, "refdac", REFDAC_CODES),
        vfix=_number(data, "vfix"), vavg=_number(data, "vavg"),
        trip_codes=_sides(data, "trip_codes", _number),
        trim_trip=_number(data, "trim.trip"), trim_step=_positive(_number(data, "trim.step"), "trim.step"),
        aperture=_number(data, "sampler.aperture"),
        threshold=_sides(data, "sampler.threshold", _number),
        sdl=_array(data, "sdl", SDL_CODES),
        deskew=deskew,
        ring_divide=divide, ring_codes=(0, 255), ring_periods=(float(periods[0]), float(periods[1])),
        ring_span=_number(data, "ring.span"),
        pulses=_pulses(data), preamp=_preamp(data), anchor=anchor, source=data)


def load(path, anchored=True) -> Curves:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"curves: {path} is not JSON: {error}") from error
    return from_dict(data, anchored)


def at_code(curve, code):
    """A curve at a fractional code, linear between codes; codes beyond the ends raise."""
    curve = np.asarray(curve, dtype=float)
    code = np.asarray(code, dtype=float)
    if np.any(code < 0) or np.any(code > curve.size - 1):
        raise ValueError(f"code {code} is outside 0..{curve.size - 1}")
    return np.interp(code, np.arange(curve.size), curve)

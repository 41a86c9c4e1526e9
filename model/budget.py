"""The voltage and timing budgets of the lane at one corner, from the PDA eyes, the block curves
and the logic's codes.

The 1e-12 figures are estimates from Gaussian tails, assuming 2 ps rms random jitter and 3 mV
rms input-referred noise, the noise turned into jitter through the pad's slope where it crosses
the slice's trip level. Errors whose sign the codes fix (the centring of each slice, the
duty-cycle error, the first strobe cycle) are counted on the side they close; errors of either
sign (a dithered code's whole step, drift, the aperture spread) in full on both sides.
"""

import json
import math
from dataclasses import dataclass, field
from statistics import NormalDist

import numpy as np

from . import eye, pad, pda, timing
from .curves import SIDES, Curves, at_code

UI = 125e-12
RATE = 1e-12
Q = -NormalDist().inv_cdf(RATE)
JITTER = 2e-12
NOISE = 3e-3

# allowances of the architecture's budgets that no block curve measures
APERTURE_SPREAD = 5e-12
DRIFT = 6.5e-12

ESTIMATE = (f"estimate at {RATE:g} from Gaussian tails, assuming {JITTER * 1e12:g} ps rms random jitter "
            f"and {NOISE * 1e3:g} mV rms input-referred noise")


@dataclass
class Line:
    item: str
    budget: float | None
    model: float
    source: str


@dataclass
class Budget:
    voltage: list = field(default_factory=list)
    timing: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    bathtub: dict = field(default_factory=dict)


def required(codes, *names):
    missing = [name for name in names if name not in codes]
    if missing:
        raise ValueError(f"codes: missing {', '.join(missing)}")
    return [codes[name] for name in names]


def trip_level(curves: Curves, side, ref_code):
    """The pad voltage at which a slice decides, at its reference code (V)."""
    offset = curves.vfix - float(at_code(curves.refdac, curves.trip_codes[side]))
    return float(at_code(curves.refdac, ref_code)) + offset


def residual_offset(curves: Curves, side, offset_code):
    """Input-referred offset left at the offset step's code (V)."""
    return abs(float(at_code(curves.refdac, offset_code)) - float(at_code(curves.refdac, curves.trip_codes[side])))


def noise_jitter(curves: Curves, level, noise=NOISE, grid=0.25e-12):
    """Input noise as jitter: noise over the victim step's slope where the pad crosses `level`."""
    since = np.arange(0.0, 2e-9, grid)
    step = pad.step_at(curves, "victim", since)
    share = level - curves.pulses.rest
    if not 0 < share < step.max():
        raise ValueError(f"trip level {level * 1e3:.1f} mV lies outside the pad's swing")
    k = int(np.flatnonzero(step >= share)[0])
    slope = (step[k + 1] - step[k - 1]) / (2 * grid)
    return noise / slope


def sampling_instant(curves: Curves, side, sdl_code, deskew_code, centre):
    """The slice's instant after its bit's start at the source, moved by whole UIs to the eye."""
    instant = timing.clock_delay(curves, side, sdl_code, deskew_code) + curves.aperture
    return instant + UI * round((centre - instant) / UI)


def centring(curves: Curves, codes) -> dict:
    """Each slice's instant less the middle of its PDA eye at the sampler input (s, late positive)."""
    ref_r, ref_f, sdl, deskew = required(codes, "code_ref_r", "code_ref_f", "code_sdl", "code_deskew")
    errors = {}
    for side, ref in zip(SIDES, (ref_r, ref_f)):
        level = trip_level(curves, side, ref)
        opening = pda.sampler_eye(curves, side, float(at_code(curves.refdac, ref)))
        found = opening.edges(level)
        if found is None:
            raise ValueError(f"slice {side}'s PDA eye is shut at its trip level")
        centre = 0.5 * (found[0] + found[1])
        errors[side] = sampling_instant(curves, side, sdl, deskew, centre) - centre
    return errors


def largest_step(curve, code):
    """Largest step of a curve between the codes next to `code` (a dithered code's whole step)."""
    code = int(round(code))
    low, high = max(0, code - 1), min(len(curve) - 1, code + 1)
    return float(np.max(np.abs(np.diff(curve[low:high + 1]))))


def tail(distance, sigma):
    return 0.5 * math.erfc(distance / (sigma * math.sqrt(2)))


def evaluate(curves: Curves, codes) -> Budget:
    ref_r, ref_f, sdl, deskew, offset_r, offset_f = required(
        codes, "code_ref_r", "code_ref_f", "code_sdl", "code_deskew", "code_offset_r", "code_offset_f")
    refs = dict(zip(SIDES, (ref_r, ref_f)))
    result = Budget()

    # voltage
    pad_eye = pda.pad_eye(curves)
    sampler = {side: pda.sampler_eye(curves, side, float(at_code(curves.refdac, refs[side]))) for side in SIDES}
    gains = {side: pda.gain_at(curves, side, float(at_code(curves.refdac, refs[side]))) for side in SIDES}
    residual = max(residual_offset(curves, "r", offset_r), residual_offset(curves, "f", offset_f))
    noise_pp = 2 * Q * NOISE
    shares = eye.kickback(curves)
    sampler_height = min(sampler[side].height * shares[side] for side in SIDES)
    result.voltage = [
        Line("eye at the pad after ISI alone (PDA)", None, pad_eye.isi_height, "model"),
        Line("eye at the pad after ISI and crosstalk (PDA)", 100e-3, pad_eye.height, "model"),
        Line("pre-amp gain at 4 GHz", 1.5, min(gains.values()), "model"),
        Line("eye at the sampler inputs (PDA, less the kickback)", 150e-3, sampler_height, "model, anchor run"),
        Line("residual offset, input-referred", 6e-3, residual, "model, logic's offset codes"),
        Line("noise at 1e-12, peak to peak", 42e-3, noise_pp, "estimate, 3 mV rms"),
    ]
    referred = min(sampler[side].height * shares[side] / sampler[side].gain for side in SIDES)
    voltage_margin = referred - 2 * residual - noise_pp

    # timing, each slice at its own instant
    sigma = {}
    margins = {}
    error = centring(curves, codes)
    first = {side: curves.anchor.first_cycle[clock] for side, clock in timing.CLOCKS.items()}
    steps = (largest_step(curves.sdl, sdl) + largest_step(curves.deskew["clk"], deskew))
    either = steps + APERTURE_SPREAD / 2 + DRIFT
    bathtub = {"rate": RATE, "note": ESTIMATE, "corner": curves.corner, "slices": {}}
    for side in SIDES:
        level = trip_level(curves, side, refs[side])
        sigma[side] = math.hypot(JITTER, noise_jitter(curves, level))
        left, right = sampler[side].edges(level)
        centre = 0.5 * (left + right)
        instant = centre + error[side]
        early = max(0.0, -float(np.min(first[side])))
        late = max(0.0, float(np.max(first[side])))
        setup = instant - left - either - early - Q * sigma[side]
        hold = right - instant - either - late - Q * sigma[side]
        margins[side] = (setup, hold)
        inner = (left + either + early, right - either - late)
        phases = np.linspace(left - 20e-12, right + 20e-12, 241)
        rates = [tail(p - inner[0], sigma[side]) + tail(inner[1] - p, sigma[side]) for p in phases]
        bathtub["slices"][side] = {
            "phase_ps": ((phases - instant) * 1e12).tolist(), "rate": rates,
            "eye_ps": [(left - instant) * 1e12, (right - instant) * 1e12],
            "inner_ps": [(inner[0] - instant) * 1e12, (inner[1] - instant) * 1e12],
            "sigma_ps": sigma[side] * 1e12, "setup_ps": setup * 1e12, "hold_ps": hold * 1e12}

    worst_sigma = max(sigma.values())
    duty = abs(error["f"] - error["r"])
    first_cycle = max(float(np.max(np.abs(values))) for values in first.values())
    width = min(sampler[side].width(trip_level(curves, side, refs[side])) for side in SIDES)
    result.timing = [
        Line("random jitter at 1e-12, both sides", 31.6e-12, 2 * Q * worst_sigma, "estimate"),
        Line("sampler aperture spread", 5e-12, APERTURE_SPREAD, "allowance"),
        Line("delay step and deskew step, whole, each side", 7e-12, steps, "model"),
        Line("centring error of slice R, each side", 5e-12, abs(error["r"]), "model, logic's codes"),
        Line("duty-cycle error between the slices, each side", 3e-12, duty, "model"),
        Line("drift after a re-centre, each side", 6.5e-12, DRIFT, "allowance"),
        Line("first strobe cycle against the settled ones, each side", 3e-12, first_cycle, "model, anchor run"),
        Line("eye width at the sampler inputs (PDA)", 117e-12, width, "model"),
    ]
    setup = min(margin[0] for margin in margins.values())
    hold = min(margin[1] for margin in margins.values())
    result.figures = {
        "pad_eye_pda_mv": pad_eye.height * 1e3, "pad_eye_isi_mv": pad_eye.isi_height * 1e3,
        "sampler_eye_pda_mv": sampler_height * 1e3, "preamp_gain_4ghz": min(gains.values()),
        "residual_offset_mv": residual * 1e3, "voltage_margin_mv": voltage_margin * 1e3,
        "setup_margin_ps": setup * 1e12, "hold_margin_ps": hold * 1e12,
        "timing_margin_ui": 2 * min(setup, hold) / UI,
        "centring_error_r_ps": error["r"] * 1e12, "centring_error_f_ps": error["f"] * 1e12,
        "random_jitter_rms_ps": worst_sigma * 1e12, "sampler_eye_width_pda_ps": width * 1e12,
        "kickback_r": shares["r"], "kickback_f": shares["f"],
    }
    result.bathtub = bathtub
    return result


def lines(result: Budget) -> list:
    """The budget as printed lines, with the note on the estimate."""
    def shown(value, scale):
        return "none" if value is None else f"{value * scale:.1f}"

    out = ["voltage (mV or gain): item, budget, model, source"]
    for line in result.voltage:
        scale = 1.0 if "gain" in line.item else 1e3
        out.append(f"  {line.item}: {shown(line.budget, scale)}, {shown(line.model, scale)}, {line.source}")
    out.append("timing (ps): item, budget, model, source")
    for line in result.timing:
        out.append(f"  {line.item}: {shown(line.budget, 1e12)}, {shown(line.model, 1e12)}, {line.source}")
    figures = result.figures
    out.append(f"setup margin {figures['setup_margin_ps']:.1f} ps, hold margin {figures['hold_margin_ps']:.1f} ps, "
               f"timing margin {figures['timing_margin_ui']:.3f} UI (twice the smaller side)")
    out.append(f"voltage margin {figures['voltage_margin_mv']:.1f} mV input-referred")
    out.append(f"1e-12 figures are an {ESTIMATE}")
    return out


def write_bathtub(path, result: Budget):
    with open(path, "w") as handle:
        json.dump(result.bathtub, handle, indent=1)
    return path


def codes_from_text(text):
    """Codes from lines of `name = value`, as the lane bench writes codes.txt."""
    codes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            codes[name.strip()] = int(value)
        except ValueError:
            raise ValueError(f"codes line {number} is not `name = integer`: {line!r}") from None
    return codes

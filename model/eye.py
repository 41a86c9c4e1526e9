"""The compared eye: the transistor lane's deterministic eye at the sampler inputs, rebuilt from
the measured pulses, the pre-amp's transfer and the slices' instants at the trained codes."""

import numpy as np

from bogrel import measure

from . import pad, preamp, timing
from .curves import SIDES, Curves, at_code

UI = 125e-12
GRID = 0.5e-12
# a burst's waves start this long before its first bit, so the pre-amp has settled there
LEAD = 1e-9
# anchor samples closer than this to the threshold in the model tell nothing of the kickback
MEANINGFUL = 10e-3


def slice_codes(codes) -> dict:
    """Reference, line and deskew codes from a codes record (code_ref_r, code_sdl, ...)."""
    try:
        return {"r": codes["code_ref_r"], "f": codes["code_ref_f"], "sdl": codes["code_sdl"],
                "deskew": codes["code_deskew"]}
    except KeyError as missing:
        raise ValueError(f"codes: missing {missing.args[0]}") from None


def sampler_waves(curves: Curves, codes, bursts, stop, grid=GRID):
    """Time grid and each slice's outp-outn for bursts of (victim, aggressors, data_start)."""
    if not bursts:
        raise ValueError("no burst to sample")
    picked = slice_codes(codes)
    begin = min(start for _, _, start in bursts) - LEAD
    times = np.arange(begin, stop, grid)
    level = curves.pulses.rest + np.zeros_like(times)
    for victim, aggressors, data_start in bursts:
        level += pad.wave(curves, victim, aggressors, data_start, times) - curves.pulses.rest
    outputs = {side: preamp.output(curves, side, times, level - float(at_code(curves.refdac, picked[side])))
               for side in SIDES}
    return times, level, outputs


def slice_instants(curves: Curves, codes, side, data_start, window):
    """Sampling instants of a slice inside window, from strobe edges sent with the burst's data."""
    picked = slice_codes(codes)
    first = int(np.floor((window[0] - data_start) / UI)) - 16
    last = int(np.ceil((window[1] - data_start) / UI)) + 1
    boundaries = data_start + UI * np.arange(first, last + 1)
    boundaries = boundaries[np.arange(first, last + 1) % 2 == (0 if side == "r" else 1)]
    instants = timing.instants(curves, side, picked["sdl"], picked["deskew"], boundaries)
    return instants[(instants > window[0]) & (instants < window[1])]


def kickback(curves: Curves) -> dict:
    """Each slice's pre-amp output less its threshold at the sampling instant, as a share of
    the model's, from the anchor run's settled 0101 samples.

    The StrongARM pulls outp-outn towards its threshold as its clock rises, which the
    pre-amp's transfer, measured with that clock held low, can't show.
    """
    anchor = curves.anchor
    if anchor is None or anchor.sampled is None:
        raise ValueError("anchor: no sampled pre-amp outputs, so the StrongARM's kickback is unknown")
    codes = {"code_ref_r": anchor.ref_codes["r"], "code_ref_f": anchor.ref_codes["f"],
             "code_sdl": anchor.sdl_code, "code_deskew": anchor.deskew_code}
    last = max(float(np.max(anchor.sampled[side][0])) for side in SIDES)
    bits = int(np.ceil((last - anchor.first_bit) / UI)) + 2
    pattern = [k % 2 for k in range(bits)]
    times, _, outputs = sampler_waves(curves, codes, [(pattern, ([0] * bits, [0] * bits), anchor.first_bit)],
                                      last + 2 * UI)
    shares = {}
    for side in SIDES:
        instants, values = anchor.sampled[side]
        threshold = curves.threshold[side]
        model = np.interp(instants, times, outputs[side]) - threshold
        kept = np.abs(model) > MEANINGFUL
        if not np.any(kept):
            raise ValueError(f"anchor: slice {side}'s samples lie at its threshold in the model")
        shares[side] = float(np.median((values[kept] - threshold) / model[kept]))
    return shares


def notched(times, values, instants, threshold, share):
    """The wave with a point at each instant whose distance from the threshold is scaled by share."""
    if share == 1.0:
        return times, values
    at = np.interp(instants, times, values)
    places = np.searchsorted(times, instants)
    return (np.insert(times, places, instants),
            np.insert(values, places, threshold + share * (at - threshold)))


def compared(curves: Curves, codes, victim, aggressors, data_start, window, earlier=()):
    """Eye (height in V, width in UI) of each slice, the worse of the two, and the kickback
    share of each slice that the anchor run gave.

    The victim and aggressor bits are sent from data_start, idle low around them;
    `earlier` holds bursts sent before it, as (victim, aggressors, data_start). No noise
    or jitter is added. Each slice's pre-amp output is read at its own instants around
    its sampler's threshold by the eye function that the transistor lane uses.
    """
    bursts = list(earlier) + [(victim, aggressors, data_start)]
    times, _, outputs = sampler_waves(curves, codes, bursts, window[1] + 2 * UI)
    shares = kickback(curves)
    eyes = {}
    for side in SIDES:
        instants = slice_instants(curves, codes, side, data_start, window)
        threshold = curves.threshold[side]
        wave_times, wave = notched(times, outputs[side], instants, threshold, shares[side])
        eyes[side] = measure.eye(wave_times, wave, instants, UI, threshold, victim)
    eyes["worse"] = (min(eyes[side][0] for side in SIDES), min(eyes[side][1] for side in SIDES))
    eyes["kickback"] = shares
    return eyes


def error_pct(model, transistor):
    """The model's eye height and width against the transistors', in per cent of the latter."""
    return tuple(100.0 * (m - t) / t for m, t in zip(model, transistor))

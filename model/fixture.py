"""Synthetic curves of a tt-like corner, in the curves.json schema, for tests that must not wait
for ngspice. Their values follow the CI lane run at tt; their shapes are smooth stand-ins."""

import json

import numpy as np

from bogrel.lane import DEVICES, mismatch

UI = 125e-12
PERIOD = 2 * UI
DQS_SKEW = 20e-12
TOGGLING = 6
STATIC = 2
BURST_START = 4.0e-9
SWING = 0.22
PULSE_DELAY = 300e-12
GAIN = 2.5
FIXED_LOOP = 60e-12


def line_shape(codes):
    return 128.0 / (383.0 - np.asarray(codes, dtype=float))


def sdl_curve(shortest=200.1e-12, span=195.6e-12):
    shape = line_shape(np.arange(256))
    return shortest + span * (shape - shape[0]) / (shape[-1] - shape[0])


def step_response(t, delay=PULSE_DELAY, swing=SWING, rise=40e-12, tail=0.25, settle=300e-12):
    """A lossy line's step: a fast ramp carrying most of the swing, then a slow skin-effect tail."""
    since = np.clip(t - delay, 0.0, None)
    ramp = np.clip(since / rise, 0.0, 1.0)
    ramp = ramp * ramp * (3 - 2 * ramp)
    return swing * ((1 - tail) * ramp + tail * (1 - np.exp(-since / settle)))


def crosstalk_response(t, size=0.012, delay=PULSE_DELAY, width=25e-12):
    """Far-end crosstalk of a rising aggressor: a short pulse that leaves a small step behind."""
    bump = np.exp(-0.5 * ((t - delay) / width) ** 2)
    return size * bump + 0.1 * size * np.clip((t - delay) / width, 0.0, 1.0)


def curves(clk_delay=650e-12, duty_error=1e-12, threshold=(16.15e-3, 8.28e-3), trip=(58.5, 51.5)):
    """Curves of a tt-like corner, the strobe's clk `clk_delay` after its data bit's start at the
    source at the anchor's probe codes."""
    dvt = mismatch()
    codes = np.arange(256)
    refdac = 0.5 * codes / 256 + 0.2e-3 * np.sin(codes / 40)
    sdl = sdl_curve()
    deskew_clk = 58.6e-12 + 61.6e-12 * np.arange(64) / 63
    loop = sdl[[0, 255]] + FIXED_LOOP
    periods = 2 * 16 * loop

    step = 1e-12
    start = -50e-12
    pulse_t = start + step * np.arange(8001)
    dc_input = np.linspace(-0.25, 0.25, 251)
    step_t = np.arange(301) * 1e-12

    def dc(offset):
        return 0.35 * np.tanh(GAIN * (dc_input - offset) / 0.35)

    def small_step(tau):
        rise = np.clip(step_t - 4e-12, 0.0, None)
        return dc(0.0)[125] + 0.01 * GAIN * (1 - np.exp(-rise / tau))

    first_bit = BURST_START + (STATIC + TOGGLING) * PERIOD - DQS_SKEW
    first_edge = first_bit - TOGGLING * PERIOD
    clk = first_edge + clk_delay + PERIOD * np.arange(TOGGLING + 12)
    clk[0] += 4e-12
    clkb = clk + UI + duty_error
    phase = np.mod(clk_delay, PERIOD)
    data = {
        "corner": "tt", "vdd": 0.70, "vddq": 0.50, "temp": 25.0, "rscale": 1.0, "cscale": 1.0,
        "mismatch": {name: float(dvt[name]) for name in DEVICES},
        "refdac": refdac.tolist(),
        "vfix": float(np.interp(64, codes, refdac)),
        "vavg": 0.12023,
        "trip_codes": {"r": trip[0], "f": trip[1]},
        "trim": {"trip": 39.5, "step": 2.06e-3},
        "sampler": {"aperture": 9.57e-12, "threshold": {"r": threshold[0], "f": threshold[1]}},
        "sdl": sdl.tolist(),
        "deskew": {"clk": deskew_clk.tolist(), "clkb": (deskew_clk + 1e-12).tolist()},
        "ring": {"divide": 16, "codes": [0, 255], "periods": periods.tolist(),
                 "span": float((periods[1] - periods[0]) / 32)},
        "pulses": {"step": step, "start": start, "rest": 0.004,
                   "victim": step_response(pulse_t).tolist(),
                   "aggressor_1": crosstalk_response(pulse_t).tolist(),
                   "aggressor_3": crosstalk_response(pulse_t, size=0.010).tolist()},
        "preamp": {"ref_code": 56,
                   "dc": {"input": dc_input.tolist(), "r": dc(0.004).tolist(), "f": dc(-0.002).tolist()},
                   "step": {"step": 1e-12, "size": 0.01, "r": small_step(22e-12).tolist(),
                            "f": small_step(24e-12).tolist()}},
        "anchor": {"sdl_code": 0, "deskew_code": 32, "ref_codes": {"r": 56, "f": 49},
                   "first_bit": first_bit, "clk": clk.tolist(), "clkb": clkb.tolist(),
                   "clk_phase": phase, "clkb_phase": float(np.mod(phase + UI + duty_error, PERIOD)),
                   "duty_error": duty_error,
                   "first_cycle": {"clk": [4e-12, 0.0, 0.0], "clkb": [-2e-12, 0.0, 0.0]},
                   "gain_0101": 2.0},
    }
    return with_samples(data)


def with_samples(data, share=None, settled=(14, 24)):
    """The curves with the anchor run's sampled pre-amp outputs, each slice's at `share` of the
    model's about its threshold (1 for both where none is given), at the slice's instants over the
    settled bits of a 0101 burst from the anchor's first bit."""
    from . import curves as curves_module, eye

    share = share or {"r": 1.0, "f": 1.0}
    data = dict(data)
    data["anchor"] = {key: value for key, value in data["anchor"].items() if key != "sampled"}
    loaded = curves_module.from_dict(data)
    anchor = loaded.anchor
    bits = settled[1] + 6
    pattern = [k % 2 for k in range(bits)]
    codes = {"code_ref_r": anchor.ref_codes["r"], "code_ref_f": anchor.ref_codes["f"],
             "code_sdl": anchor.sdl_code, "code_deskew": anchor.deskew_code}
    times, _, outputs = eye.sampler_waves(loaded, codes, [(pattern, ([0] * bits, [0] * bits), anchor.first_bit)],
                                          anchor.first_bit + (bits + 2) * UI)
    sampled = {}
    for side in "rf":
        instants = eye.slice_instants(loaded, codes, side, anchor.first_bit,
                                      (anchor.first_bit + settled[0] * UI, anchor.first_bit + settled[1] * UI))
        threshold = loaded.threshold[side]
        values = threshold + share[side] * (np.interp(instants, times, outputs[side]) - threshold)
        sampled[side] = {"instants": instants.tolist(), "values": values.tolist()}
    data["anchor"]["sampled"] = sampled
    return data


def write(path, **options):
    with open(path, "w") as handle:
        json.dump(curves(**options), handle)
    return path


def ideal(duty_error=0.0, late=0.0, reflection=0.0, crosstalk=(0.0, 0.0), gain=2.0, ref_code=56):
    """Curves of a lossless line with a smooth 40 ps edge, a linear pre-amp that answers at once,
    and a sampler that decides at a quarter of the swing, sampled `late` after the middle of
    the eye at the anchor's codes. `reflection` adds a step one UI after the edge, and
    `crosstalk` gives each aggressor a clean step of that size at the victim's time."""
    data = curves(duty_error=duty_error)
    pulses = data["pulses"]
    since = pulses["start"] + pulses["step"] * np.arange(len(pulses["victim"]))
    edge = 40e-12
    victim = step_response(since, PULSE_DELAY, SWING, edge, tail=0.0)
    victim += step_response(since, PULSE_DELAY + UI, reflection, edge, tail=0.0)
    pulses["victim"] = victim.tolist()
    for name, size in zip(("aggressor_1", "aggressor_3"), crosstalk):
        pulses[name] = step_response(since, PULSE_DELAY, size, edge, tail=0.0).tolist()
    pulses["rest"] = 0.0
    data["refdac"] = (0.5 * np.arange(256) / 256).tolist()
    data["vfix"] = 0.125
    reference = 0.5 * ref_code / 256
    data["trip_codes"] = {"r": 64.0, "f": 64.0}
    dc_input = np.array(data["preamp"]["dc"]["input"])
    data["preamp"]["dc"]["r"] = (gain * dc_input).tolist()
    data["preamp"]["dc"]["f"] = (gain * dc_input).tolist()
    jump = [0.0] + [0.01 * gain] * 300
    data["preamp"]["step"]["r"] = jump
    data["preamp"]["step"]["f"] = jump
    threshold = gain * (0.25 * SWING - reference)
    data["sampler"]["threshold"] = {"r": threshold, "f": threshold}
    # the pre-amp's record rises over its first picosecond, half a picosecond late at its middle
    centre = PULSE_DELAY + UI / 2 + edge / 2 + 0.5e-12 - data["sampler"]["aperture"] + 4 * UI
    data["anchor"] = curves(clk_delay=centre + late, duty_error=duty_error)["anchor"]
    data["anchor"]["ref_codes"] = {"r": ref_code, "f": ref_code}
    return with_samples(data)

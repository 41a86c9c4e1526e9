"""Short block runs of the lane at one corner, and its 0101 anchor run, as the curves of the lane model."""

import argparse
import json
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import delay, deskew, lane, offset, receiver, ring, sampler, stimulus
from .measure import crossings
from .spice import ROOT, Corner, SpiceError, child_cpu_seconds, deck_prelude, note, read_wrdata, run

UI = stimulus.UI
PERIOD = stimulus.STROBE_PERIOD
WORD = 8 * UI
CODES = 256
CODE_FIX = 64

# refdac8 by superposition: code 0, each bit alone, and codes that set many bits at once
REFDAC_BASIS = (0,) + tuple(1 << k for k in range(8))
REFDAC_CHECKS = (63, 85, 127, 170, 255)
# superposition holds within 0.01 LSB at tt and within 0.41 LSB (code 255) at ss_105c, where
# the errors grow with the number of bits set
REFDAC_TOLERANCE = 0.5

# the sampler's bisections stop one halving before its bench's (two for the thresholds),
# which moved the aperture by at most 0.10 ps and a slice's threshold by at most 0.12 mV
# at the four CI corners
APERTURE_RESOLUTION = 0.5e-12
THRESHOLD_RESOLUTION = 0.4e-3

# sdl delays from the operating point at each code: the fourth flight of each kind, which
# must agree with the third
SDL_RUN = 4
SDL_FLIGHTS = 2
SDL_SPREAD = 0.5e-12
# the top codes step unevenly (odd codes by up to 0.7 ps at ss_105c), so the measured codes
# were chosen on the delay bench's full sweeps at the four CI corners. Interpolated between
# these codes, those sweeps stay within 0.5 ps at every code, where 17 evenly spaced codes
# left 0.77 ps.
SDL_CODES = (0, 48, 88, 128, 160, 190, 210, 224, 244, 252, 255)

DESKEW_SEGMENT = 8
# a 2 ps cap halves the sweep's cost against the deskew bench's 1 ps and moves every delay
# by 0.04 to 0.5 ps at tt, differences from code 32 by at most 0.3 ps. ff_m20c stops on it
# with "Timestep too small" every time, so it starts on 1.5 ps (within 0.28 ps of the bench),
# and any run that stops there is repeated on 1 ps.
DESKEW_STEP = 2e-12
DESKEW_CORNER_STEPS = {"ff_m20c": 1.5e-12}
DESKEW_SHORT_STEP_CORNERS = set()
# every code is held two strobe periods and read on its second flight, without the deskew
# bench's comparison of the second and third. Those two flights agreed within 0.004 ps on
# both clocks at the four CI corners, for every code of this sweep.
DESKEW_HOLD = 2

# ring periods: at tt the period at code 0 is within 0.2 % of its settled value 4.2 ns after
# the start, and the one at code 255 within 0.2 % 2.1 ns after the step
RING_START = 3e-9
RING_WAIT = 1.5e-9
RING_WINDOW = 3.0

# pad step responses and the averaging tap's run
AVG_SETTLE = 50e-9
PULSE_STEP = 1e-12
PULSE_LENGTH = 8e-9
PULSE_EDGE_AT = 0.5e-9
PULSE_MAX_STEP = 2.5e-12
PULSE_SETTLED = 1e-9
PULSE_DRIFT = 0.5e-3
# the channel couples each pair of neighbours alike (bogrel/channel.py), so its outer lines mirror
# each other about the victim; their step responses at its pad agreed to 1e-11 V in separate runs,
# so line 1's serves both
LINES = {"aggressor_1": 1, "victim": 2}
MIRRORED = {"aggressor_3": "aggressor_1"}

# pre-amp transfer
PREAMP_SPAN = 0.16
PREAMP_DC_STEP = 2e-3
PREAMP_STEP_SIZE = 20e-3
PREAMP_STEP_EDGE = 1e-12
PREAMP_STEP_AT = 50e-12
PREAMP_SAMPLE = 0.5e-12
PREAMP_LENGTH = 1e-9

# the anchor run
ANCHOR_BITS = 16
ANCHOR_START = lane.START
ANCHOR_SETTLED = 10
ANCHOR_SPREAD = 1e-12
FIRST_EDGES = 3
ANCHOR_WAVES = ["clk", "clkb", "outp_r", "outn_r", "outp_f", "outn_f", "in", "ref_r", "ref_f", "dqs_t", "dqs_c"]


class Meter:
    """CPU seconds of the ngspice runs under each name."""

    def __init__(self):
        self.spent = {}

    @contextmanager
    def __call__(self, name: str):
        before = child_cpu_seconds()
        try:
            yield
        finally:
            self.spent[name] = self.spent.get(name, 0.0) + child_cpu_seconds() - before
            note(f"cpu {name} {self.spent[name]:.1f} s")

    def total(self) -> float:
        return sum(self.spent.values())


# sampler and receiver

def sampler_timing(corner: Corner, folder: Path, dvt: dict) -> lane.SamplerTiming:
    aperture = sampler_aperture(corner, folder / "aperture")
    threshold = {side: sampler_threshold(corner, folder / f"threshold_{side}", dvt[f"{side}s_p"],
                                         dvt[f"{side}s_n"]) for side in "rf"}
    return lane.SamplerTiming(aperture, threshold)


def sampler_aperture(corner: Corner, folder: Path) -> float:
    """Mean of the rising and falling aperture delays, as sampler.aperture finds them."""
    def decide(t0, rising):
        return sampler.simulate(corner, Path(folder), sampler.step_drive(t0, rising))

    edge = sampler.FIRST_EDGE + (sampler.EDGES - 1) * sampler.PERIOD
    window = (edge + sampler.APERTURE_WINDOW[0], edge + sampler.APERTURE_WINDOW[1])
    rising, near = sampler.aperture_side(decide, True, window, APERTURE_RESOLUTION)
    falling, _ = sampler.aperture_side(decide, False, (near - sampler.APERTURE_NEAR, near + sampler.APERTURE_NEAR),
                                       APERTURE_RESOLUTION)
    return 0.5 * (rising + falling)


def sampler_threshold(corner: Corner, folder: Path, dvt_inp: float, dvt_inn: float) -> float:
    """Mean threshold after a 0 and after a 1, as sampler.threshold finds it."""
    guess = sampler.THRESHOLD_GAIN * (dvt_inp - dvt_inn)
    found = []
    for previous in (0, 1):
        lead = guess + (sampler.STEP_VOLTS if previous else -sampler.STEP_VOLTS)

        def decide(volts, lead=lead, previous=previous):
            record = sampler.simulate(corner, Path(folder), sampler.held_drive(volts, lead), dvt_inp, dvt_inn)
            if record.bits[0] != previous:
                raise SpiceError(f"lead-in decision {record.bits[0]}, expected {previous}")
            return record.bits[-1]

        found.append(sampler.threshold_level(decide, guess, resolution=THRESHOLD_RESOLUTION))
        guess = found[-1]
    return float(np.mean(found))


def trip_codes(corner: Corner, folder: Path, dvt: dict) -> dict:
    """Fractional trip codes of both samplers on vfix, by bisection at held codes."""
    trips = {}
    for side in "rf":
        mismatch = offset.Mismatch(dvt[f"{side}p_p"], dvt[f"{side}p_n"], dvt[f"{side}s_p"], dvt[f"{side}s_n"])
        chain = offset.Chain(corner, mismatch, folder / side)
        trips[side] = offset.trip_code(chain.decide, offset.guess_code(mismatch), offset.TRIP_HALF) - 0.5
    return trips


def trim_trip(corner: Corner, folder: Path, dvt: dict) -> tuple:
    """dqs_rx trip trim code on vfix and its step in volts."""
    return receiver.lane_trim_trip(corner, folder, dvt)


# refdac8

def refdac_deck(corner: Corner, codes) -> str:
    """refdac8 loaded by a pre-amp input, one operating point at each code."""
    vdd = corner.vdd
    text = deck_prelude(corner, "refdac8 output at chosen codes")
    text += f"Vdd vdd 0 {vdd}\nVddq vddq 0 {corner.vddq}\n"
    text += "".join(f"Vb{k} b{k} 0 0\n" for k in range(8))
    text += ("Xdac b0 b1 b2 b3 b4 b5 b6 b7 ref vddq vdd 0 refdac8\n"
             f"Vin in 0 {corner.vddq / 4}\nXpre in ref outp outn vdd vdd 0 preamp\n")
    text += ".control\nset noaskquit\n"
    for code in codes:
        text += "".join(f"alter vb{k} dc = {bit * vdd}\n" for k, bit in enumerate(lane.bits_of(code, 8)))
        text += f"op\nlet ref_{code} = v(ref)\nprint ref_{code}\n"
    text += "quit\n.endc\n.end\n"
    return text


def refdac_points(corner: Corner, folder: Path, codes) -> dict:
    codes = list(codes)
    values = run(refdac_deck(corner, codes), folder, "refdac", measures=[f"ref_{code}" for code in codes])
    return {code: values[f"ref_{code}"] for code in codes}


def superpose(points: dict) -> np.ndarray:
    """refdac8 at every code from code 0 and each bit alone, as a linear ladder would give it."""
    missing = [code for code in REFDAC_BASIS if code not in points]
    if missing:
        raise SpiceError(f"refdac8 superposition lacks codes {missing}")
    values = [float(points[code]) for code in REFDAC_BASIS]
    if not np.all(np.isfinite(values)):
        raise SpiceError("refdac8 superposition holds a value that is not a number")
    weights = np.array(values[1:]) - values[0]
    bits = (np.arange(CODES)[:, None] >> np.arange(8)[None, :]) & 1
    return values[0] + bits @ weights


def superposition_error(curve, points: dict, lsb: float) -> float:
    """Largest gap (in LSB) between the superposed curve and codes measured on their own."""
    checked = [code for code in points if code not in REFDAC_BASIS]
    if not checked:
        raise SpiceError("no refdac8 code to check the superposition against")
    return max(abs(curve[code] - points[code]) for code in checked) / lsb


def refdac_superposed(corner: Corner, folder: Path) -> tuple:
    """refdac8 output at every code by superposition, and its largest error (LSB) at the check codes."""
    points = refdac_points(corner, folder, REFDAC_BASIS + REFDAC_CHECKS)
    curve = superpose(points)
    lsb = corner.vddq / 2 / CODES
    error = superposition_error(curve, points, lsb)
    if error > REFDAC_TOLERANCE:
        raise SpiceError(f"refdac8 superposition is {error:.3f} LSB off at a check code")
    if not np.all(np.diff(curve) > -0.5 * lsb):
        raise SpiceError("refdac8 curve is not monotonic within half an LSB")
    return curve, error


def refdac_curve(corner: Corner, folder: Path) -> np.ndarray:
    """refdac8 output against code, loaded by a pre-amp input."""
    return refdac_superposed(corner, folder)[0]


def refdac_full(corner: Corner, folder: Path) -> np.ndarray:
    """refdac8 at every code, each from its own operating point, for the superposition's check."""
    points = refdac_points(corner, folder, range(CODES))
    return np.array([points[code] for code in range(CODES)])


# strobe path curves

def sdl_codes() -> list:
    """Sparse where the line's delay is nearly linear in 1/code, dense at the top, where it bends."""
    return list(SDL_CODES)


def sdl_deck(corner: Corner, codes, stops) -> str:
    """The delay bench's line under the lane's load, one transient from the operating point at
    each code.

    A code step leaves the bias settling for a nanosecond or more (a 16-code step
    still moves the delay by 1.5 ps a period after 0.6 ns), while the operating
    point at each code starts it nearly settled.
    """
    text = delay.sweep_deck(corner, [codes[0]], np.array([0.0]), max(stops), *delay.SWEEP_LAYOUTS[
        delay.SWEEP_FIRST_LAYOUT.get(corner.name, 0)])
    head, _ = text.split(".control\n")
    lines = []
    for line in head.splitlines():
        if line.startswith("Vb") and " pwl(" in line:
            name, node = line.split()[:2]
            line = f"{name} {node} 0 dc 0"
        lines.append(line)
    tran = next(line for line in text.splitlines() if line.startswith("tran ")).split()
    control = ".control\n"
    for code, stop in zip(codes, stops):
        control += "".join(f"alter vb{k} dc = {bit * corner.vdd:.4f}\n"
                           for k, bit in enumerate(lane.bits_of(code, 8)))
        control += (f"tran {tran[1]} {stop * 1e12:.0f}p 0 {tran[4]}\n"
                    f"wrdata code_{code:03d}.dat v(in) v(out)\n")
    return "\n".join(lines) + "\n" + control + "quit\n.endc\n.end\n"


def sdl_stop(bound: float) -> float:
    """End of a run whose last falling flight is the SDL_RUN-th, for a delay under bound."""
    return delay.FIRST_RISE + (SDL_RUN - 0.5) * delay.PERIOD + delay.SLOT_MARGIN * bound + delay.DRIVE_EDGE


def sdl_delays(corner: Corner, folder: Path, codes) -> dict:
    """Mean of the rising and falling delay at each code, each from its own operating point.

    The delay still creeps after the operating point (0.3 ps at code 255 and tt
    on the fourth flight, 0.5 ps on the third), so the fourth flights are taken.
    """
    codes = list(codes)
    stops = [sdl_stop(ring.period_bound(code, corner.name) / 2) for code in codes]
    for code in codes:
        (folder / f"code_{code:03d}.dat").unlink(missing_ok=True)
    run(sdl_deck(corner, codes, stops), folder, "sdl")
    found = {}
    for code, stop in zip(codes, stops):
        data = read_wrdata(folder / f"code_{code:03d}.dat", 2)
        found[code] = settled_flight(data[:, 0], data[:, 1], data[:, 2], corner.vdd / 2, stop)
    return found


def settled_flight(time, drive, output, level: float, stop: float) -> float:
    """Mean of the last rising and falling flights, each of which must match the one before."""
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"sdl run stopped at {time[-1] * 1e12:.0f} ps of {stop * 1e12:.0f} ps")
    means = []
    for direction in ("rising", "falling"):
        launch, delays = delay.paired_edges(time, drive, output, level, level, direction)
        whole = delays[launch + delays <= time[-1]]
        if whole.size < SDL_FLIGHTS:
            raise SpiceError(f"{whole.size} whole {direction} flights, {SDL_FLIGHTS} needed")
        last = whole[-SDL_FLIGHTS:]
        if np.ptp(last) > SDL_SPREAD:
            raise SpiceError(f"{direction} flights {np.round(last * 1e12, 2)} ps have not settled")
        means.append(last[-1])
    return float(np.mean(means))


def sdl_curve(corner: Corner, folder: Path) -> np.ndarray:
    """Mean sdl delay at every code, interpolated from sdl_codes().

    The line's delay goes as 1/(1 + s (255 - n)), so its inverse is interpolated
    linearly between measured codes; the whole sweep is the delay bench's.
    """
    found = sdl_delays(corner, Path(folder), sdl_codes())
    measured = sorted(found)
    return interpolate_sdl(measured, [found[code] for code in measured])


def interpolate_sdl(codes, delays) -> np.ndarray:
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes[0] != 0 or codes[-1] != delay.CODES - 1 or np.any(np.diff(codes) <= 0):
        raise SpiceError(f"sdl codes {codes.tolist()} must rise from 0 to {delay.CODES - 1}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise SpiceError("an sdl delay is not a positive number")
    return 1 / np.interp(np.arange(delay.CODES), codes, 1 / delays)


def deskew_codes(segment: int = DESKEW_SEGMENT) -> list:
    """Both ends of every segment of the deskew's low bits."""
    return [code for low in range(0, deskew.CODES, segment) for code in (low, low + segment - 1)]


def deskew_steps(codes, vdd: float) -> str:
    """Code bits through resistors, each code applied half a period into its hold."""
    lines = []
    for bit in range(6):
        values = [deskew.code_bits(code)[bit] * vdd for code in codes]
        points = [f"0 {values[0]:g}"]
        for place in range(1, len(codes)):
            if values[place] == values[place - 1]:
                continue
            change = deskew.code_change(DESKEW_HOLD * place)
            points += [f"{change - deskew.CODE_EDGE / 2:.12g} {values[place - 1]:g}",
                       f"{change + deskew.CODE_EDGE / 2:.12g} {values[place]:g}"]
        wave = f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {values[0]:g}"
        lines += [f"Vc{bit} cs{bit} 0 {wave}", f"Rc{bit} cs{bit} c{bit} {{1k*rscale}}"]
    return "\n".join(lines)


def deskew_stop(codes) -> float:
    return deskew.FIRST_RISE + (DESKEW_HOLD * len(codes) + 0.75) * deskew.PERIOD


def deskew_deck(corner: Corner, codes, cap: float) -> str:
    """The deskew bench's cell, strobe and loads through codes held DESKEW_HOLD periods each."""
    vdd = corner.vdd
    codes = list(codes)
    text = deck_prelude(corner, "deskew delay at chosen codes, one sweep")
    text += (f"{deskew.OPTIONS}\nVdd vdd 0 {vdd}\nVss vss 0 0\n"
             f"{deskew.strobe_source(vdd, DESKEW_HOLD * len(codes))}{deskew_steps(codes, vdd)}\n"
             "Xdut in c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew\n"
             f"{deskew.LOADS.format(vdd=vdd / 2)}"
             f".control\ntran 0.5p {deskew_stop(codes):.12g} 0 {cap:.3g}\n"
             "wrdata sweep.txt v(in) v(clk) v(clkb)\nquit\n.endc\n.end\n")
    return text


def held_delays(time, reference, output, level: float, reference_rising: bool, codes) -> np.ndarray:
    """Each code's delay from its hold's last flight."""
    flights = deskew.sweep_flights(time, reference, output, level, reference_rising, True,
                                   DESKEW_HOLD * len(codes))
    return flights[DESKEW_HOLD - 1::DESKEW_HOLD]


def deskew_sweep(corner: Corner, folder: Path, codes, step: float = DESKEW_STEP) -> dict:
    """The deskew bench's cell through codes on a step cap of its own: clk and clkb delays (s)."""
    codes = list(codes)
    folder = Path(folder)
    path = folder / "sweep.txt"
    first = DESKEW_CORNER_STEPS.get(corner.name, step)
    caps = (deskew.STEP,) if corner.name in DESKEW_SHORT_STEP_CORNERS else (first, deskew.STEP)
    for cap in caps:
        path.unlink(missing_ok=True)
        try:
            run(deskew_deck(corner, codes, cap), folder, "sweep")
            break
        except SpiceError as failure:
            log = folder / "sweep.log"
            if cap == deskew.STEP or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            DESKEW_SHORT_STEP_CORNERS.add(corner.name)
            note(f"{folder.name}: {failure}; run again on the deskew bench's {deskew.STEP * 1e12:g} ps cap")
    data = read_wrdata(path, 3)
    time = data[:, 0]
    if time[-1] < 0.999 * deskew_stop(codes):
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    level = corner.vdd / 2
    return {"clk": held_delays(time, data[:, 1], data[:, 2], level, True, codes),
            "clkb": held_delays(time, data[:, 1], data[:, 3], level, False, codes)}


def deskew_curves(corner: Corner, folder: Path) -> dict:
    """clk and clkb delays of the deskew at every code, from both ends of each segment in one sweep.

    The delay steps evenly over the three low bits and jumps where a higher bit
    turns, so it is interpolated within each segment only.
    """
    codes = deskew_codes()
    found = deskew_sweep(corner, folder, codes)
    return {name: interpolate_deskew(codes, found[name]) for name in ("clk", "clkb")}


def deskew_curve(corner: Corner, folder: Path) -> np.ndarray:
    """clk delay of the deskew at every code."""
    return deskew_curves(corner, folder)["clk"]


def interpolate_deskew(codes, delays) -> np.ndarray:
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes[0] != 0 or codes[-1] != deskew.CODES - 1 or np.any(np.diff(codes) <= 0):
        raise SpiceError(f"deskew codes {codes.tolist()} must rise from 0 to {deskew.CODES - 1}")
    if delays.shape != codes.shape or not np.all(np.isfinite(delays)):
        raise SpiceError("deskew delays must be numbers, one a code")
    return np.interp(np.arange(deskew.CODES), codes, delays)


def ring_schedule(corner: str) -> tuple:
    """Code-change time, the start of each count window and the run's end, for codes 0 then 255."""
    hold = RING_START + RING_WINDOW * ring.period_bound(0, corner)
    stop = hold + RING_WAIT + RING_WINDOW * ring.period_bound(255, corner)
    return hold, (RING_START, hold + RING_WAIT), stop


def ring_curve(corner: Corner, folder: Path) -> dict:
    """The ring's divided period at codes 0 and 255, in the logic's order, from one short run.

    Each period is the last whole one of its window, and the one before it must
    agree within ring.HELD_TOLERANCE, so a bias that has not settled fails the run.
    The delay bench checks the divider, so its levels are not counted here.
    """
    change, windows, stop = ring_schedule(corner.name)
    folder = Path(folder)
    (folder / "ring.dat").unlink(missing_ok=True)
    run(ring.ring_deck(corner, [0, 255], [change], stop), folder, "ring")
    data = read_wrdata(folder / "ring.dat", 2)
    time, wave = data[:, 0], data[:, 1]
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    periods = [ring.DIVIDE * ring.ring_period(time, wave, corner.vdd / 2, begin, end)
               for begin, end in zip(windows, (change, stop))]
    return {"divide": ring.DIVIDE, "codes": [0, 255], "periods": periods, "span": ring.line_span(*periods)}


# pad step responses

def pad_network(corner: Corner, tag: str, sources: dict, ref_code: int) -> str:
    """The lane's drivers, pads and channel with the victim's termination and receiver input.

    The bit's input is as in mission mode: odt on, the averaging tap off, inmux on dq
    and both pre-amps with their refdac8 at ref_code. Nodes carry tag, so that
    several copies share one deck.
    """
    vdd = corner.vdd
    text = ""
    for k in (1, 2, 3):
        text += f"Vd{k}{tag} src{k}{tag} 0 {sources.get(k, '0')}\n"
        text += f"Rd{k}{tag} src{k}{tag} n{k}{tag} {lane.DRIVER}\nXdp{k}{tag} n{k}{tag} 0 dram_pad\n"
    text += (f"Xch{tag} n1{tag} n2{tag} n3{tag} far1{tag} pad{tag} far3{tag} 0 dq_channel\n"
             f"Xrp2{tag} pad{tag} 0 rx_pad\n")
    for k in (1, 3):
        text += f"Xrp{k}{tag} far{k}{tag} 0 rx_pad\nRodt{k}{tag} far{k}{tag} 0 {{40*rscale}}\n"
    bits = " ".join("on" if bit else "0" for bit in lane.bits_of(ref_code, 8))
    text += (f"Xodt{tag} pad{tag} on vdd 0 odt40\nXavg{tag} pad{tag} 0 vavg{tag} vdd 0 avg_tap\n"
             f"Xmux{tag} pad{tag} 0 0 on 0 0 in{tag} vdd 0 inmux\n")
    for side in "rf":
        text += (f"Xdac_{side}{tag} {bits} ref_{side}{tag} vddq vdd 0 refdac8\n"
                 f"Xpre_{side}{tag} in{tag} ref_{side}{tag} outp_{side}{tag} outn_{side}{tag} on vdd 0 preamp\n")
    return text


def step_source(high: float, at: float) -> str:
    """A driver source stepping from low to high with the bench DRAM's edge, centred on at."""
    return (f"pwl(0 0 {(at - stimulus.EDGE / 2) * 1e12:.3f}p 0 "
            f"{(at + stimulus.EDGE / 2) * 1e12:.3f}p {high:.6g})")


def pulses_deck(corner: Corner, ref_code: int) -> str:
    vdd, vddq = corner.vdd, corner.vddq
    text = deck_prelude(corner, "pad step responses of the victim and an aggressor")
    text += "".join(f".include {ROOT / 'channel' / (name + '.sp')}\n" for name in ("pads", "dq_channel"))
    text += f"Vdd vdd 0 {vdd}\nVddq vddq 0 {vddq}\nVon on 0 {vdd}\n"
    for name, line in LINES.items():
        text += f"\n* line {line} steps\n" + pad_network(corner, f"_{name}", {line: step_source(vddq, PULSE_EDGE_AT)},
                                                          ref_code)
    stop = PULSE_EDGE_AT - stimulus.EDGE / 2 + PULSE_LENGTH + 10e-12
    waves = " ".join(f"v(pad_{name})" for name in LINES)
    # a 2.5 ps cap keeps every sample within 0.5 mV of a 1 ps run, the error lying in the
    # first half nanosecond after the edge; 10 ps left 6 mV there
    text += (f".option abstol=1e-10 rshunt=1e9 klu\n.control\n"
             f"tran {PULSE_MAX_STEP / 2:.3e} {stop:.4e} 0 {PULSE_MAX_STEP:.3e}\n"
             f"wrdata pulses.txt {waves}\nquit\n.endc\n.end\n")
    return text


def sample_pulses(time, steps: dict, start: float, step: float = PULSE_STEP,
                  length: float = PULSE_LENGTH) -> dict:
    """Each step response less the rest level before its edge, sampled every step from start."""
    grid = start + step * np.arange(int(round(length / step)) + 1)
    if time[0] > 0 or time[-1] < grid[-1]:
        raise SpiceError(f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, not the pulses' "
                         f"0 to {grid[-1]:.4g} s")
    before = time <= start
    if np.count_nonzero(before) < 2:
        raise SpiceError("no samples before the driver's edge for the rest level")
    rests = []
    for name, wave in steps.items():
        if np.ptp(wave[before]) > PULSE_DRIFT:
            raise SpiceError(f"the pad moves {np.ptp(wave[before]) * 1e3:.2f} mV before {name}'s edge")
        rests.append(float(np.mean(wave[before])))
    if np.ptp(rests) > PULSE_DRIFT:
        raise SpiceError("the copies of the pad network rest at different levels")
    level = float(np.mean(rests))
    found = {}
    for name, wave in steps.items():
        values = np.interp(grid, time, wave) - level
        tail = values[grid > grid[-1] - PULSE_SETTLED]
        if np.ptp(tail) > PULSE_DRIFT:
            raise SpiceError(f"{name} step still moves {np.ptp(tail) * 1e3:.2f} mV in its last ns")
        found[name] = values
    return {"rest": level, **found}


def pulses(corner: Corner, folder: Path, ref_code: int) -> dict:
    """Step responses at the receiver pad, each for one driver stepping with the others low."""
    path = folder / "pulses.txt"
    path.unlink(missing_ok=True)
    run(pulses_deck(corner, ref_code), folder, "pulses")
    data = read_wrdata(path, len(LINES))
    start = PULSE_EDGE_AT - stimulus.EDGE / 2
    found = sample_pulses(data[:, 0], {name: data[:, k + 1] for k, name in enumerate(LINES)}, start)
    result = {"step": PULSE_STEP, "start": -stimulus.EDGE / 2, "rest": found["rest"]}
    result.update({name: found[name].tolist() for name in LINES})
    result.update({name: result[twin] for name, twin in MIRRORED.items()})
    return result


def average_from_pulses(found: dict) -> float:
    """vavg on a settled 0101: the rest level and half the victim's settled step, since the tap
    averages a linear network's output."""
    victim = np.asarray(found["victim"], dtype=float)
    if victim.size < 2 or not np.all(np.isfinite(victim)):
        raise SpiceError("the victim's step response is missing or not numbers")
    settled = victim[-max(2, victim.size // 8):]
    return float(found["rest"] + 0.5 * np.mean(settled))


def average_level(corner: Corner, folder: Path, dvt: dict) -> float:
    """vavg after the RC settling time on 0101, from a run of the pad network, the tap and the mux."""
    vdd, vddq = corner.vdd, corner.vddq
    bits = int(AVG_SETTLE / UI) + 48
    burst = lane.pattern_burst(bits)
    stop = burst.first_bit + bits * UI
    text = deck_prelude(corner, "lane pad network on 0101, averaging tap")
    text += "".join(f".include {ROOT / 'channel' / (name + '.sp')}\n" for name in lane.CHANNEL)
    text += f"Vdd vdd 0 {vdd}\nVddq vddq 0 {vddq}\nVon on 0 {vdd}\n"
    for k, bits_k in ((1, burst.aggressors[0]), (2, burst.victim), (3, burst.aggressors[1])):
        text += f"Vd{k} src{k} 0 {stimulus.nrz_pwl(bits_k, vddq, burst.first_bit)}\n"
        text += f"Rd{k} src{k} n{k} {lane.DRIVER}\nXdp{k} n{k} 0 dram_pad\n"
    text += "Xch n1 n2 n3 far1 pad far3 0 dq_channel\nXrp2 pad 0 rx_pad\n"
    for k in (1, 3):
        text += f"Xrp{k} far{k} 0 rx_pad\nRodt{k} far{k} 0 {{40*rscale}}\n"
    text += ("Xodt pad on vdd 0 odt40\nXavg pad on vavg vdd 0 avg_tap\n"
             "Xfix 0 vfix vddq vdd 0 vfix\nXmux pad vfix vavg 0 0 on in vdd 0 inmux\n"
             "Xdac 0 0 0 0 0 0 on 0 ref vddq vdd 0 refdac8\n")
    for side in "rf":
        text += (f"Xpre_{side} in ref outp_{side} outn_{side} on vdd 0 preamp "
                 f"dvt_inp={dvt[side + 'p_p']:.5f} dvt_inn={dvt[side + 'p_n']:.5f}\n")
    text += (f".control\ntran 2.5p {stop:.4e} 0 5p\n"
             f"meas tran vavg_level avg v(vavg) from={stop - 4 * WORD:.4e} to={stop:.4e}\n"
             f"meas tran vavg_ripple pp v(vavg) from={stop - 4 * WORD:.4e} to={stop:.4e}\n"
             "quit\n.endc\n.end\n")
    values = run(text, folder, "average", measures=("vavg_level", "vavg_ripple"))
    level = values["vavg_level"]
    if not 0.1 * vddq < level < 0.5 * vddq:
        raise SpiceError(f"vavg {level * 1e3:.1f} mV is not near the pad's mid level")
    return level


# pre-amp transfer

def preamp_deck(corner: Corner, dvt: dict, ref_code: int, centre: float) -> str:
    """Both slices' pre-amps behind inmux on dq, each with its refdac8 at ref_code and its StrongARM
    with the clock low, the lane's mismatch, and the pad driven straight."""
    vdd, vddq = corner.vdd, corner.vddq
    text = deck_prelude(corner, "pre-amp transfer of both slices from the pad")
    text += f"Vdd vdd 0 {vdd}\nVddq vddq 0 {vddq}\nVon on 0 {vdd}\n"
    low, high = centre - PREAMP_STEP_SIZE / 2, centre + PREAMP_STEP_SIZE / 2
    at = PREAMP_STEP_AT
    text += (f"Vpad pad 0 dc {centre:.6g} pwl(0 {low:.6g} {at * 1e12:.3f}p {low:.6g} "
             f"{(at + PREAMP_STEP_EDGE) * 1e12:.3f}p {high:.6g})\n")
    bits = " ".join("on" if bit else "0" for bit in lane.bits_of(ref_code, 8))
    text += "Xmux pad 0 0 on 0 0 in vdd 0 inmux\n"
    for side in "rf":
        text += (f"Xdac_{side} {bits} ref_{side} vddq vdd 0 refdac8\n"
                 f"Xpre_{side} in ref_{side} outp_{side} outn_{side} on vdd 0 preamp "
                 f"dvt_inp={dvt[side + 'p_p']:.5f} dvt_inn={dvt[side + 'p_n']:.5f}\n"
                 f"Xsa_{side} outp_{side} outn_{side} 0 q_{side} qb_{side} vdd 0 strongarm "
                 f"dvt_inp={dvt[side + 's_p']:.5f} dvt_inn={dvt[side + 's_n']:.5f}\n")
    stop = at + PREAMP_LENGTH + 10e-12
    waves = "v(pad) v(ref_r) v(ref_f) v(outp_r) v(outn_r) v(outp_f) v(outn_f)"
    text += (f".control\ndc vpad {centre - PREAMP_SPAN:.6g} {centre + PREAMP_SPAN + PREAMP_DC_STEP / 2:.6g} "
             f"{PREAMP_DC_STEP:.6g}\nwrdata dc.txt {waves}\n"
             f"tran {PREAMP_SAMPLE / 2:.3e} {stop:.4e} 0 {PREAMP_SAMPLE:.3e}\nwrdata step.txt {waves}\n"
             "quit\n.endc\n.end\n")
    return text


def preamp_transfer(corner: Corner, folder: Path, dvt: dict, ref_code: int, centre: float) -> dict:
    """DC curve of outp-outn against pad-ref and the response to a small pad step, each slice."""
    for name in ("dc.txt", "step.txt"):
        (folder / name).unlink(missing_ok=True)
    run(preamp_deck(corner, dvt, ref_code, centre), folder, "preamp")
    dc = read_wrdata(folder / "dc.txt", 7)
    tran = read_wrdata(folder / "step.txt", 7)
    return preamp_curves(dc, tran)


def preamp_curves(dc: np.ndarray, tran: np.ndarray) -> dict:
    """The preamp section from the DC sweep and the step run, columns pad, ref_r, ref_f, outp_r,
    outn_r, outp_f, outn_f after the sweep variable or time."""
    _, pad, ref_r, ref_f, outp_r, outn_r, outp_f, outn_f = dc.T
    if np.max(np.abs(ref_r - ref_f)) > 1e-4:
        raise SpiceError("both slices' references must sit at one level for one input axis")
    input_ = pad - ref_r
    if input_[0] > -0.15 or input_[-1] < 0.15 or np.any(np.diff(input_) <= 0):
        raise SpiceError(f"the DC sweep spans {input_[0] * 1e3:.0f} to {input_[-1] * 1e3:.0f} mV, "
                         "not +-150 mV rising")
    dc_r, dc_f = outp_r - outn_r, outp_f - outn_f
    for name, curve in (("r", dc_r), ("f", dc_f)):
        if not (curve[0] < 0 < curve[-1]):
            raise SpiceError(f"slice {name}'s pre-amp does not cross zero over the sweep")

    time = tran[:, 0]
    grid = PREAMP_STEP_AT + PREAMP_SAMPLE * np.arange(int(round(PREAMP_LENGTH / PREAMP_SAMPLE)) + 1)
    if time[-1] < grid[-1]:
        raise SpiceError(f"the step run stopped at {time[-1]:.4g} s")
    step = {"step": PREAMP_SAMPLE, "size": PREAMP_STEP_SIZE}
    for name, (p, n) in (("r", (4, 5)), ("f", (6, 7))):
        wave = np.interp(grid, time, tran[:, p] - tran[:, n])
        if not wave[-1] - wave[0] > 0:
            raise SpiceError(f"slice {name}'s pre-amp does not follow a rising pad step")
        step[name] = wave.tolist()
    return {"dc": {"input": input_.tolist(), "r": dc_r.tolist(), "f": dc_f.tolist()}, "step": step}


def code_for(curve, level: float) -> float:
    """Fractional code at which a rising DAC curve reaches level."""
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or curve.size < 2 or np.any(np.diff(curve) <= 0) or not np.all(np.isfinite(curve)):
        raise SpiceError("a DAC curve must rise strictly")
    if not curve[0] <= level <= curve[-1]:
        raise SpiceError(f"{level * 1e3:.2f} mV lies outside the DAC's range")
    return float(np.interp(level, curve, np.arange(curve.size)))


def reference_codes(refdac, vfix: float, vavg: float, trips: dict) -> dict:
    """Each slice's reference code that puts its trip on vavg, as the level training would.

    A slice that trips at code t on vfix carries an offset of refdac(t) - vfix, so its
    reference sits that much above vavg.
    """
    codes = {}
    for side, trip in trips.items():
        offset_volts = float(np.interp(trip, np.arange(len(refdac)), refdac)) - vfix
        codes[side] = int(round(code_for(refdac, vavg + offset_volts)))
    return codes


# measure and anchor

def measure(corner: Corner, folder: Path, meter: Meter | None = None, dvt: dict | None = None) -> dict:
    """Every block curve of the lane at this corner, also written to folder/curves.json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    meter = meter or Meter()
    dvt = lane.mismatch() if dvt is None else dvt

    with meter("refdac"):
        refdac = refdac_curve(corner, folder / "refdac")
    vfix = float(refdac[CODE_FIX])
    ref_code = int(round(code_for(refdac, vfix)))
    with meter("pulses"):
        found_pulses = pulses(corner, folder / "pulses", ref_code)
    vavg = average_from_pulses(found_pulses)
    with meter("offset"):
        trips = trip_codes(corner, folder / "offset", dvt)
    with meter("trim"):
        trim, trim_step = trim_trip(corner, folder / "trim", dvt)
    with meter("sampler"):
        timing = sampler_timing(corner, folder / "sampler", dvt)
    with meter("preamp"):
        transfer = preamp_transfer(corner, folder / "preamp", dvt, ref_code, vfix)
    with meter("sdl"):
        sdl = sdl_curve(corner, folder / "sdl")
    with meter("deskew"):
        skew = deskew_curves(corner, folder / "deskew")
    with meter("ring"):
        periods = ring_curve(corner, folder / "ring")

    curves = {"corner": corner.name, "vdd": corner.vdd, "vddq": corner.vddq, "temp": corner.temp,
              "rscale": corner.rscale, "cscale": corner.cscale,
              "mismatch": {name: float(value) for name, value in dvt.items()},
              "refdac": refdac.tolist(), "vfix": vfix, "vavg": vavg, "vavg_source": "pulses",
              "trip_codes": {side: float(value) for side, value in trips.items()},
              "trim": {"trip": float(trim), "step": float(trim_step)},
              "sampler": {"aperture": float(timing.aperture),
                          "threshold": {side: float(value) for side, value in timing.threshold.items()}},
              "sdl": sdl.tolist(), "deskew": {name: value.tolist() for name, value in skew.items()},
              "ring": periods, "pulses": found_pulses,
              "preamp": {"ref_code": ref_code, **transfer}}
    write(folder / "curves.json", curves)
    return curves


def write(path: Path, curves: dict) -> None:
    path.write_text(json.dumps(curves, indent=1) + "\n")


def settled_phase(edges, first_bit: float, period: float = PERIOD) -> float:
    """Circular mean of (edge - first_bit) modulo the period, in [0, period)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise SpiceError("no settled edges to take a phase from")
    angle = 2 * np.pi * np.mod(edges - first_bit, period) / period
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.99:
        raise SpiceError(f"settled edges spread over the period (resultant {abs(mean):.3f})")
    return float(np.mod(np.angle(mean), 2 * np.pi) / (2 * np.pi) * period)


def grid_offsets(edges, first_bit: float, phase: float, period: float = PERIOD) -> np.ndarray:
    """Each edge less the nearest point of the settled grid first_bit + phase + k period."""
    lag = np.asarray(edges, dtype=float) - first_bit - phase
    return lag - period * np.round(lag / period)


def wrap(value: float, half: float = UI) -> float:
    return float(np.mod(value + half, 2 * half) - half)


def anchor_figures(time, clk, clkb, vdd: float, burst: "lane.Burst", bits: int, first_strobe: float) -> dict:
    """Edges, settled phases, duty-cycle error and the first strobe cycle's edges of a 0101 run.

    The first cycle's edges are the first ones after the strobe's first rising edge at
    the receiver pad (first_strobe), because the static preamble can move an idle strobe
    path once before it.
    """
    found = {}
    for name, wave in (("clk", clk), ("clkb", clkb)):
        edges = crossings(time, wave, vdd / 2, "rising")
        found[name] = edges[edges > burst.start]
    phases = {}
    for name, edges in found.items():
        settled = edges[(edges > burst.first_bit + (bits - ANCHOR_SETTLED) * UI)
                        & (edges < burst.first_bit + bits * UI)]
        if settled.size < 3:
            raise SpiceError(f"{settled.size} settled {name} edges in the 0101 run, 3 needed")
        phases[name] = settled_phase(settled, burst.first_bit)
        spread = np.ptp(grid_offsets(settled, burst.first_bit, phases[name]))
        if spread > ANCHOR_SPREAD:
            raise SpiceError(f"settled {name} edges spread over {spread * 1e12:.2f} ps")
    first = {}
    for name, edges in found.items():
        first[name] = edges[edges > first_strobe][:FIRST_EDGES]
        if first[name].size < FIRST_EDGES:
            raise SpiceError(f"{first[name].size} {name} edges after the first strobe edge")
    return {"clk": found["clk"].tolist(), "clkb": found["clkb"].tolist(),
            "clk_phase": phases["clk"], "clkb_phase": phases["clkb"],
            "duty_error": wrap(phases["clkb"] - phases["clk"] - UI),
            "first_strobe": float(first_strobe),
            "first_cycle": {name: grid_offsets(first[name], burst.first_bit, phases[name]).tolist()
                            for name in found}}


def gain_0101(time, pad_in, ref, outp, outn, window: tuple) -> float:
    inside = (time >= window[0]) & (time <= window[1])
    swing_in = np.ptp((pad_in - ref)[inside]) if np.any(inside) else 0.0
    if not swing_in > 0:
        raise SpiceError("no input swing on 0101 for the pre-amp gain")
    gain = float(np.ptp((outp - outn)[inside]) / swing_in)
    if not np.isfinite(gain) or gain <= 0:
        raise SpiceError("no pre-amp gain on 0101")
    return gain


def probe_setting(curves: dict) -> lane.Setting:
    sdl_code = int(np.argmin(curves["sdl"]))
    codes = reference_codes(curves["refdac"], curves["vfix"], curves["vavg"], curves["trip_codes"])
    return lane.Setting(codes["r"], codes["f"], int(round(curves["trim"]["trip"])), sdl_code,
                        lane.DESKEW_PROBE)


def anchor(corner: Corner, folder: Path, curves: dict, bits: int = ANCHOR_BITS,
           start: float = ANCHOR_START, meter: Meter | None = None) -> dict:
    """The lane's own deck on a 0101 burst at the probe codes: its clk and clkb edges and phases."""
    meter = meter or Meter()
    setting = probe_setting(curves)
    burst = lane.pattern_burst(bits, start)
    # one strobe period past the last settled edge, and a UI for run_lane's end check
    stop = burst.first_bit + (bits + 3) * UI
    with meter("anchor"):
        waves = lane.run_lane(corner, Path(folder), setting, curves["mismatch"], [burst], stop, ANCHOR_WAVES,
                              "lane on 0101, clk and clkb against the data")
    return anchor_section(waves, corner.vdd, setting, burst, bits, float(curves["sampler"]["aperture"]))


def sampled_outputs(time, clock, outp, outn, vdd: float, aperture: float, window: tuple) -> dict:
    """A slice's pre-amp output (outp - outn) at its settled sampling instants, its clock's rising
    crossings plus the sampler's aperture, for the StrongARM's kickback in the model."""
    instants = crossings(time, clock, vdd / 2, "rising") + aperture
    instants = instants[(instants > window[0]) & (instants < window[1])]
    if instants.size < 3:
        raise SpiceError(f"{instants.size} settled sampling instants in the 0101 run, 3 needed")
    return {"instants": instants.tolist(), "values": np.interp(instants, time, outp - outn).tolist()}


def anchor_section(waves: dict, vdd: float, setting: "lane.Setting", burst: "lane.Burst", bits: int,
                   aperture: float) -> dict:
    time = waves["time"]
    pad = lane.strobe_edges(time, waves["dqs_t"] - waves["dqs_c"])
    pad = pad[pad > burst.start]
    if pad.size == 0:
        raise SpiceError("no strobe edge at the receiver pad in the 0101 run")
    found = anchor_figures(time, waves["clk"], waves["clkb"], vdd, burst, bits, float(pad[0]))
    window = (burst.first_bit + (bits - ANCHOR_SETTLED) * UI, burst.first_bit + bits * UI)
    gain = gain_0101(time, waves["in"], waves["ref_r"], waves["outp_r"], waves["outn_r"], window)
    sampled = {side: sampled_outputs(time, waves[clock], waves[f"outp_{side}"], waves[f"outn_{side}"], vdd,
                                     aperture, window) for side, clock in (("r", "clk"), ("f", "clkb"))}
    return {"sdl_code": setting.sdl, "deskew_code": setting.deskew,
            "ref_codes": {"r": setting.ref_r, "f": setting.ref_f}, "trim_code": setting.trim,
            "first_bit": burst.data_start, **found, "gain_0101": gain,
            "strobe_delay": lane.strobe_delay(waves, vdd, burst), "sampled": sampled}


def main(argv=None) -> int:
    from .corners import lane_corner

    parser = argparse.ArgumentParser(description="the lane's block curves and 0101 anchor at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    corner = lane_corner(args.corner, folder)
    meter = Meter()
    try:
        curves = measure(corner, folder, meter)
        curves["anchor"] = anchor(corner, folder / "anchor", curves, meter=meter)
    except (SpiceError, ValueError) as failure:
        note(f"blocks {args.corner}: {failure}")
        return 1
    write(folder / "curves.json", curves)
    print(f"cpu total {meter.total():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

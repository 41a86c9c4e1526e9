"""The lane as the logic sees it, built from one corner's measured block curves.

LaneModel answers the same calls as the logic bench's behavioural stand-in, so the bench's
driver runs it unchanged. Bit 0 is the transistor lane's bit: its offsets, pre-amp and
timing are the measured ones. Bits 1 to 7 share its curves but carry seeded offsets and
data skews of the lane's sizes. Decisions take 3 mV rms input-referred noise and 2 ps rms
jitter, drawn from a seeded generator.
"""

import math
import random
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import pad, preamp, timing
from .curves import SIDES, Curves, at_code, from_dict, load

UI_PS = 125.0
PERIOD_PS = 2 * UI_PS
# the bench DRAM sends each data bit this long ahead of the strobe edge that goes with it
DQS_SKEW_PS = 20.0
TOGGLING_PREAMBLE_CYCLES = 6
STATIC_PREAMBLE_PS = 500.0

NOISE_V = 3e-3
JITTER_PS = 2.0
TRIM_NOISE_V = 3e-3
# input-referred offset of a slice (pre-amp and StrongARM pairs, 12 mV each) and the spread of
# the bits' data skews, for the bits that have no transistor run behind them
OFFSET_SIGMA_V = 0.017
DATA_SKEW_PS = 15.0
CK1_SKEW_PS = 40.0

SURE_SIGMAS = 6
SURE_CHANCE = float(ndtr(-SURE_SIGMAS))
JITTER_QUANTILES = np.array([statistics.NormalDist().inv_cdf((k + 0.5) / 32) for k in range(32)])

# grid of the pad and pre-amp waves: UI/50, so bit starts fall on grid points
GRID_PS = 2.5
STEPS_PER_UI = int(round(UI_PS / GRID_PS))

# the biasdac8 line's normalised delay, 1/(1 + n/128) with n = 255 - code
BASE_UNITS = 128


def line_shape(code):
    return BASE_UNITS / (BASE_UNITS + 255.0 - np.asarray(code, dtype=float))


def lookup(values, code):
    """A curve (a list) at a code, linear between codes; codes beyond the ends raise."""
    if not 0 <= code <= len(values) - 1:
        raise ValueError(f"code {code} is outside 0..{len(values) - 1}")
    whole = int(code)
    if whole == code:
        return values[whole]
    return values[whole] + (code - whole) * (values[whole + 1] - values[whole])


def sure(chance):
    """A chance within SURE_SIGMAS of 0 or 1 taken as certain, so that the driver can repeat the word."""
    if chance < SURE_CHANCE:
        return 0.0
    if chance > 1.0 - SURE_CHANCE:
        return 1.0
    return chance


def normal_table(count, seed):
    rng = random.Random(seed)
    return [rng.gauss(0.0, 1.0) for _ in range(count)]


# unit normal draws, read from a seeded random place for each group of samples
NORMALS = normal_table(1 << 16, 4093)


@dataclass
class ModelParameters:
    """What the driver reads from the lane, and the draws that make bits 1 to 7.

    offset_*_v are input-referred offsets (V) of each slice, against which a level
    trips at refdac(code) + offset. data_skew_ps moves a bit's data later. dq_skew_ps
    is the data's eye start at the sampler, less the aperture, after the strobe's edge
    at the source, so that strobe_delay_ps - dq_skew_ps is where slice R samples.
    path_ps is added to the measured strobe path (drift after training).
    """
    seed: int = 2027
    bits: int = 8
    offset_r_v: list = field(default_factory=list)
    offset_f_v: list = field(default_factory=list)
    data_skew_ps: list = field(default_factory=list)
    dq_skew_ps: list = field(default_factory=list)
    ck1_skew_ps: list = field(default_factory=list)
    vfix_v: float = 0.0
    vavg_v: float = 0.0
    noise_v: float = NOISE_V
    jitter_ps: float = JITTER_PS
    trim_trip: float = 32.0
    trim_step_v: float = 2e-3
    trim_noise_v: float = TRIM_NOISE_V
    path_ps: float = 0.0
    sdl_span_ps: float = 0.0
    duty_error_ps: float = 0.0
    strobe_present: bool = True
    clock_pattern: str = "0101"
    gate_lead_ps: float = STATIC_PREAMBLE_PS


def as_curves(curves) -> Curves:
    if isinstance(curves, Curves):
        return curves
    if isinstance(curves, dict):
        return from_dict(curves)
    if isinstance(curves, (str, Path)):
        return load(curves)
    raise ValueError(f"no curves in a {type(curves).__name__}")


class LaneModel:
    """Sampler decisions of the lane's bits for the codes and inputs that the logic sets.

    added_offset=(bit, side, volts) adds an input-referred offset to one slice, for the
    case where it lies beyond the reference DAC's range and training must time out.
    The neighbouring lines stay low (aggressors="quiet"), as in the transistor lane's 0101
    runs, or carry each bit's own data ("same"), as every DQ line does in read training.
    """

    def __init__(self, curves, bits=8, seed=2027, added_offset=None, noise_v=NOISE_V, jitter_ps=JITTER_PS,
                 aggressors="quiet", **overrides):
        self.curves = curves = as_curves(curves)
        if curves.anchor is None:
            raise ValueError("the lane model needs the anchor run's section in the curves")
        if aggressors not in ("quiet", "same"):
            raise ValueError(f"aggressors must be 'quiet' or 'same', not {aggressors!r}")
        self.lines = ("victim",) + (pad.AGGRESSORS if aggressors == "same" else ())
        if not 1 <= bits <= 8:
            raise ValueError(f"{bits} bits; the lane has 1 to 8")
        draw = random.Random(seed)
        measured = {side: curves.vfix - float(at_code(curves.refdac, curves.trip_codes[side])) for side in SIDES}
        offsets = {side: [measured[side]] + [draw.gauss(0.0, OFFSET_SIGMA_V) for _ in range(bits - 1)]
                   for side in SIDES}
        skews = [0.0] + [draw.uniform(-DATA_SKEW_PS, DATA_SKEW_PS) for _ in range(bits - 1)]
        ck1 = [draw.uniform(0.0, CK1_SKEW_PS) for _ in range(bits)]
        if added_offset is not None:
            bit, side, volts = added_offset
            if not 0 <= bit < bits or side not in SIDES:
                raise ValueError(f"no slice {side!r} on bit {bit}")
            offsets[side][bit] += volts
        values = dict(seed=seed, bits=bits, offset_r_v=offsets["r"], offset_f_v=offsets["f"], data_skew_ps=skews,
                      ck1_skew_ps=ck1, vfix_v=curves.vfix, vavg_v=curves.vavg, noise_v=noise_v, jitter_ps=jitter_ps,
                      trim_trip=curves.trim_trip, trim_step_v=curves.trim_step,
                      sdl_span_ps=curves.ring_span * 1e12, duty_error_ps=curves.anchor.duty_error * 1e12)
        values.update(overrides)
        self.p = ModelParameters(**values)

        # timing in ps against the data bit's start at the DRAM source
        self.refdac = curves.refdac.tolist()
        self.sdl_ps = (curves.sdl * 1e12).tolist()
        self.anchor_sdl_ps = float(at_code(curves.sdl, curves.anchor.sdl_code)) * 1e12
        self.base_ps = {side: timing.clock_delay(curves, side, curves.anchor.sdl_code, 0) * 1e12
                        - self.anchor_sdl_ps for side in SIDES}
        self.deskew_ps = {side: ((curves.deskew[clock] - curves.deskew[clock][0]) * 1e12).tolist()
                          for side, clock in timing.CLOCKS.items()}
        self.aperture_ps = curves.aperture * 1e12

        # the data path
        self.decision = {side: preamp.inverse(curves, side, curves.threshold[side]) for side in SIDES}
        self.noise_out = {side: preamp.gain(curves, side, self.decision[side]) for side in SIDES}
        self.taps = {side: preamp.weights(curves, side, GRID_PS * 1e-12) for side in SIDES}
        self._pulse_grid()
        self.waves = {}
        self.certain = False
        self.reseed(seed)
        self.eye_start_ps = self._eye_start()
        self.p.dq_skew_ps = [self.eye_start_ps - DQS_SKEW_PS + skew - self.aperture_ps for skew in skews]

    # sources and the data path

    def _pulse_grid(self):
        """The summed pulse of the lines that carry the bit's data, on the model grid, and its fold
        over every other bit."""
        pulses = self.curves.pulses
        first = math.floor(pulses.start * 1e12 / GRID_PS)
        last = math.ceil((pulses.start + pulses.step * (pulses.victim.size - 1)) * 1e12 / GRID_PS) + STEPS_PER_UI
        since = np.arange(first, last + 1) * GRID_PS * 1e-12
        total = sum(pad.pulse(self.curves, line, since) for line in self.lines)
        self.pulse_first = first
        self.pulse = total
        # the pulse summed over every other bit, by grid step after the bit's start
        self.fold = np.bincount((first + np.arange(total.size)) % (2 * STEPS_PER_UI), weights=total,
                                minlength=2 * STEPS_PER_UI)
        self.pulse_peak_ps = (first + int(np.argmax(self.curves.pulses.rest + total))) * GRID_PS

    def threshold_v(self, bit, codes):
        """Each slice's input-referred trip level at its reference code."""
        p = self.p
        return (lookup(self.refdac, codes["code_r"][bit]) + p.offset_r_v[bit],
                lookup(self.refdac, codes["code_f"][bit]) + p.offset_f_v[bit])

    def _input(self, side, limit, pad_v):
        """pre-amp input, moved so that the static decision falls on the slice's trip level."""
        return pad_v - limit + self.decision[side]

    def periodic_wave(self, side, limit, pattern):
        """Pre-amp output less the sampler's threshold over two bits of a repeating pattern, from
        the first bit's start at the source, on the model grid."""
        key = (side, round(limit, 9), pattern)
        wave = self.waves.get(key)
        if wave is None:
            fold = self.fold
            level = (self.curves.pulses.rest + pattern[0] * fold
                     + pattern[1] * np.roll(fold, STEPS_PER_UI))
            out = preamp.periodic(self.curves, side, GRID_PS * 1e-12, self._input(side, limit, level))
            wave = out - self.curves.threshold[side]
            if len(self.waves) > 4096:
                self.waves.clear()
            self.waves[key] = wave
        return wave

    def burst_wave(self, side, limit, bit_at, first, last):
        """Pre-amp output less the threshold for the bits that bit_at gives, on grid steps
        first..last from bit 0's start at the source. A source that repeats every two bits over
        the whole span is read from its cached periodic wave."""
        taps = self.taps[side].size
        begin = first - taps
        low = math.floor((begin - self.pulse_first - self.pulse.size) / STEPS_PER_UI) - 1
        high = math.ceil((last - self.pulse_first) / STEPS_PER_UI) + 1
        bits = [int(bit_at(k)) for k in range(low, high + 1)]
        pattern = (bits[-low % 2], bits[(1 - low) % 2])
        if all(bit == pattern[(k + low) % 2] for k, bit in enumerate(bits)):
            wave = self.periodic_wave(side, limit, pattern)
            steps = np.arange(first, last + 1) % wave.size
            return wave[steps], first
        values = np.full(last + 1 - begin, self.curves.pulses.rest)
        for k, bit in zip(range(low, high + 1), bits):
            if not bit:
                continue
            # grid step s takes pulse sample s - k*STEPS_PER_UI - pulse_first
            offset = begin - k * STEPS_PER_UI - self.pulse_first
            lo, hi = max(0, -offset), min(values.size, self.pulse.size - offset)
            if lo < hi:
                values[lo:hi] += self.pulse[offset + lo:offset + hi]
        inputs = self._input(side, limit, values)
        out = preamp.output(self.curves, side, GRID_PS * 1e-12 * np.arange(inputs.size), inputs)
        return out[taps:] - self.curves.threshold[side], first

    # timing

    def line_ps(self, sdl_code):
        return lookup(self.sdl_ps, sdl_code)

    def clock_ps(self, bit, side, sdl_code, deskew_code):
        """The slice's sampling instant after its data bit's start at the source."""
        return (self.base_ps[side] + self.line_ps(sdl_code) + lookup(self.deskew_ps[side], deskew_code)
                + self.p.path_ps + self.aperture_ps - self.p.data_skew_ps[bit])

    def strobe_delay_ps(self, sdl_code, deskew_code):
        """From the strobe's edge at the source to clk."""
        return (self.base_ps["r"] + self.line_ps(sdl_code) + lookup(self.deskew_ps["r"], deskew_code)
                + self.p.path_ps - DQS_SKEW_PS)

    def ring_half_period_ps(self, sdl_code):
        """A divided ring level: the measured periods at codes 0 and 255, the line's shape between."""
        low, high = (period * 1e12 / 2 for period in self.curves.ring_periods)
        shape = (line_shape(sdl_code) - line_shape(0)) / (line_shape(255) - line_shape(0))
        return float(low + (high - low) * shape)

    def _eye_start(self):
        """Where bit 0's 0101 eye at slice R opens, after the data bit's start at the source."""
        anchor = self.curves.anchor
        limit = self.threshold_v(0, {"code_r": [anchor.ref_codes["r"]], "code_f": [anchor.ref_codes["f"]]})[0]
        wave = self.periodic_wave("r", limit, (0, 1))
        above = wave > 0
        rising = np.flatnonzero(~above & np.roll(above, -1))
        falling = np.flatnonzero(above & ~np.roll(above, -1))
        if rising.size != 1 or falling.size != 1:
            raise ValueError("slice R's 0101 wave does not cross its threshold once each way")

        def crossing(k):
            a, b = wave[k], wave[(k + 1) % wave.size]
            return (k + a / (a - b)) * GRID_PS

        rise, fall = crossing(rising[0]), crossing(falling[0])
        if fall < rise:
            fall += PERIOD_PS
        # the 1 is the second bit of 0101; the whole periods come from the flight time, which
        # the pulse's peak half a UI in and the pre-amp's delay give
        folded = 0.5 * (rise + fall) - UI_PS / 2 - UI_PS
        guess = self.pulse_peak_ps - UI_PS / 2 + preamp.delay(self.curves, "r") * 1e12
        return guess + (folded - guess + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2

    def sampling_phase_ps(self, bit, sdl_code, deskew_code):
        """Where slice R of `bit` samples inside a data bit, 0 where its eye opens."""
        return self._since(bit, sdl_code, deskew_code) % UI_PS

    def eye_error_ps(self, bit, sdl_code, deskew_code):
        """Slice R's distance from the middle of its eye, late positive."""
        return self.sampling_phase_ps(bit, sdl_code, deskew_code) - UI_PS / 2

    def _since(self, bit, sdl_code, deskew_code):
        return self.strobe_delay_ps(sdl_code, deskew_code) - self.p.dq_skew_ps[bit]

    def data_lead(self, bit, sdl_code, deskew_code):
        """Samples in a read's stream ahead of its first data bit: 4 stale ones, then the preamble's."""
        return 4 + math.ceil(2 * TOGGLING_PREAMBLE_CYCLES - self._since(bit, sdl_code, deskew_code) / UI_PS)

    # decisions

    def reseed(self, seed):
        self.rng = random.Random(seed)

    def normals(self, count):
        """The table of unit normal draws and a seeded random place in it for `count` of them."""
        return NORMALS, self.rng.randrange(len(NORMALS) - count)

    def _noise(self, side):
        return self.p.noise_v * self.noise_out[side]

    def samples(self, bit, first_edge, count, start_ps, source, codes):
        """Samples of `bit` at strobe edges first_edge.., slice R on even edges and slice F on odd ones.

        `source` is ("level", volts) or ("data", bit_at, first_bit_ps), bit_at(k) giving data
        bit k, sent from first_bit_ps at the source as the strobe's edges are sent from
        start_ps. `certain` tells whether every sample lay SURE_SIGMAS of noise and jitter
        clear of its threshold.
        """
        p = self.p
        limits = self.threshold_v(bit, codes)
        edges = np.arange(first_edge, first_edge + count)
        odd = edges & 1
        if source[0] == "level":
            margins = source[1] - np.where(odd, limits[1], limits[0])
            self.certain = bool(np.all(np.abs(margins) > SURE_SIGMAS * p.noise_v))
            pool, n = self.normals(count)
            noise = p.noise_v * np.asarray(pool[n:n + count])
            return [int(m > 0) for m in margins + noise]

        _, bit_at, first_bit_ps = source
        since = {side: start_ps - first_bit_ps + self.clock_ps(bit, side, codes["sdl"], codes["deskew"][bit])
                 for side in SIDES}
        pool, n = self.normals(2 * count)
        draws = np.asarray(pool[n:n + 2 * count]).reshape(count, 2)
        out = np.zeros(count, dtype=int)
        self.certain = True
        sure_ps = SURE_SIGMAS * p.jitter_ps
        for index, side in enumerate(SIDES):
            picked = np.flatnonzero(odd == index)
            if picked.size == 0:
                continue
            instants = since[side] + edges[picked] * UI_PS
            first = math.floor((instants.min() - sure_ps) / GRID_PS) - 1
            last = math.ceil((instants.max() + sure_ps) / GRID_PS) + 1
            wave, origin = self.burst_wave(side, limits[index], bit_at, first, last)
            grid = (origin + np.arange(wave.size)) * GRID_PS
            jittered = instants + p.jitter_ps * draws[picked, 1]
            sigma = self._noise(side)
            margins = np.interp(jittered, grid, wave) + sigma * draws[picked, 0]
            out[picked] = margins > 0
            if self.certain:
                nominal = np.interp(instants, grid, wave)
                early = np.interp(instants - sure_ps, grid, wave)
                late = np.interp(instants + sure_ps, grid, wave)
                clear = ((np.sign(early) == np.sign(late)) & (np.sign(nominal) == np.sign(late))
                         & (np.minimum(np.abs(early), np.abs(late)) > SURE_SIGMAS * sigma))
                self.certain = bool(np.all(clear))
        return out.tolist()

    def odds(self, bit, source, codes, start_ps):
        """Chances of a 1 from slice R and from slice F of `bit` on a source that repeats every two
        bits (a level or the clock pattern), whose samples are independent draws of these."""
        p = self.p
        limits = self.threshold_v(bit, codes)
        if source[0] == "level":
            return tuple(sure(float(ndtr((source[1] - limit) / p.noise_v))) for limit in limits)
        _, bit_at, first_bit_ps = source
        pattern = (int(bit_at(0)), int(bit_at(1)))
        chances = []
        for index, side in enumerate(SIDES):
            wave = self.periodic_wave(side, limits[index], pattern)
            instant = (start_ps - first_bit_ps + index * UI_PS
                       + self.clock_ps(bit, side, codes["sdl"], codes["deskew"][bit]))
            at = (instant + p.jitter_ps * JITTER_QUANTILES) % PERIOD_PS / GRID_PS
            values = np.interp(at, np.arange(wave.size + 1), np.append(wave, wave[0]))
            chances.append(float(np.mean(ndtr(values / self._noise(side)))))
        return tuple(sure(chance) for chance in chances)

    def monitor(self, trim_code):
        """dqs_rx's output with both inputs on vfix: its offset against the trim."""
        p = self.p
        pool, n = self.normals(1)
        value = (trim_code - p.trim_trip) * p.trim_step_v + p.trim_noise_v * pool[n]
        return int(value > 0)

"""First-cut calibration of the lane on its measured block curves, with the logic's loop rule."""

from dataclasses import dataclass, field

import numpy as np

SAMPLES = 8
REVERSALS = 4
PERSIST = 4
UI = 125e-12
NOISE = 3e-3
JITTER = 2e-12

BASE_UNITS = 128

WAIT_REFDAC = 5
WAIT_TRIM = 5
WAIT_SDL = 13
WAIT_DESKEW = 3


@dataclass
class LoopResult:
    code: int
    timed_out: bool
    words: int
    steps: int
    turns: list = field(default_factory=list)


@dataclass
class Edge:
    delay: float
    kind: str
    first: int
    last: int


@dataclass
class SweepResult:
    code: int
    timed_out: bool
    words: int
    edges: list
    e1: Edge | None
    e2: Edge | None
    centre_delay: float
    off_line: bool = False


def vote(bits) -> int:
    bits = np.asarray(bits)
    return int(2 * np.count_nonzero(bits) > bits.size)


def rounded_mean(values) -> int:
    return int(np.floor(np.mean(values) + 0.5))


def dither_loop(sample, start, low, high, wait, sign=1, cycle_cap=None) -> LoopResult:
    """Bang-bang loop on a sampler: vote a word, step, wait, until 4 reversals.

    sample(code) returns one word's samples (0 or 1). A vote of 1 moves the code
    by +sign. The held code is the rounded mean of the codes at the last two
    reversals, each taken where the direction turned.
    """
    if not low <= start <= high:
        raise ValueError(f"start code {start} is outside {low}..{high}")
    step_cap = 2 * (high - low)
    if cycle_cap is None:
        cycle_cap = 2 * step_cap * (wait + 1)
    code, words, steps, previous, turns = start, 0, 0, 0, []
    while steps < step_cap and words < cycle_cap:
        words += 1
        direction = sign if vote(sample(code)) else -sign
        if previous and direction != previous:
            turns.append(code)
            if len(turns) == REVERSALS:
                return LoopResult(rounded_mean(turns[-2:]), False, words, steps, turns)
        previous = direction
        code = int(np.clip(code + direction, low, high))
        steps += 1
        words += wait
    return LoopResult(code, True, words, steps, turns)


def find_edges(votes, delay, persist=PERSIST) -> list:
    """Edges of a swept vote sequence, each where a flip persists `persist` votes.

    An edge sits at the mean, in delay, of its first and last vote change; a
    flicker that falls back and holds for `persist` votes is forgotten. The
    kind is the data edge in time: rising when the later-delay side votes 1.
    """
    votes = np.asarray(votes, dtype=int)
    delay = np.asarray(delay, dtype=float)
    later_up = delay[-1] > delay[0]
    edges, state, first, last = [], votes[0], None, 0
    for n in range(1, votes.size):
        if votes[n] != votes[n - 1]:
            last = n
            if first is None:
                first = n
        if first is None or n - last + 1 < persist:
            continue
        if votes[n] != state:
            at = 0.25 * (delay[first - 1] + delay[first] + delay[last - 1] + delay[last])
            kind = "rising" if (votes[n] == 1) == later_up else "falling"
            edges.append(Edge(at, kind, first, last))
            state = votes[n]
        first = None
    return edges


def lone_edge_centre(edge: float, low: float, high: float, ui=UI) -> float | None:
    """The centre half a UI from a lone edge, on the side that leaves more line beyond it.

    Of edge + ui/2 and edge - ui/2, the one whose nearer end of the line is farther
    away wins, so that drift after training has room both ways. None when neither
    lies on the line.
    """
    centres = (edge + ui / 2, edge - ui / 2)
    room = [min(centre - low, high - centre) for centre in centres]
    best = int(np.argmax(room))
    return centres[best] if room[best] >= 0 else None


def strobe_sweep(sample, delay, wait=WAIT_SDL, ui=UI) -> SweepResult:
    """Sweeps the delay code from 0 up and centres between E1 and E2 in delay.

    A line shorter than 2 UI can hold a single data edge. The centre is then half a
    UI from E1 (see lone_edge_centre) and E2 stays None. A lone edge whose centre
    lies off the line on both sides sets off_line.
    """
    delay = np.asarray(delay, dtype=float)
    if delay.size < 2 or not np.all(np.isfinite(delay)):
        raise ValueError("the delay curve is empty or not finite")
    votes, words = [], 0
    for code in range(delay.size):
        words += wait + 1
        votes.append(vote(sample(code)))
    edges = find_edges(votes, delay)
    if not edges:
        return SweepResult(0, True, words, edges, None, None, float("nan"))
    e1 = edges[0]
    e2 = next((edge for edge in edges[1:] if abs(edge.delay - e1.delay) >= 0.75 * ui), None)
    if e2 is not None:
        centre = 0.5 * (e1.delay + e2.delay)
    else:
        centre = lone_edge_centre(e1.delay, delay.min(), delay.max(), ui)
        if centre is None:
            return SweepResult(0, False, words, edges, e1, None, float("nan"), off_line=True)
    code = int(np.argmin(np.abs(delay - centre)))
    return SweepResult(code, False, words, edges, e1, e2, centre)


def line_estimate(span: float, codes: int = 256) -> np.ndarray:
    """The line's delay at every code as the controller knows it, less its fixed part.

    biasdac8 gives 128 base units and 255 - code more, so the starved delay goes as
    1/(1 + (255 - code)/128) at every corner, and a measured span (the ring's, from
    codes 0 and 255) scales it to this corner.
    """
    span = float(span)
    if not np.isfinite(span) or span <= 0:
        raise ValueError(f"the line's span must be a positive number, not {span}")
    shape = BASE_UNITS / (BASE_UNITS + codes - 1 - np.arange(codes))
    return shape * span / (shape[-1] - shape[0])


def deskew_sign(kind: str, deskew_delay) -> int:
    """Loop sign for a deskew parked on an edge: a 1 must move the clock towards the edge.

    On a rising data edge a 1 means the clock is late, on a falling edge early;
    the slope of the deskew curve turns that into a code direction.
    """
    slope = np.sign(deskew_delay[-1] - deskew_delay[0])
    if slope == 0 or kind not in ("rising", "falling"):
        raise ValueError(f"no deskew sign for edge {kind!r} and a flat curve")
    return int(-slope if kind == "rising" else slope)


def level_sampler(level, reference, offset, rng, noise=NOISE):
    """Decisions of a sampler on a static input: sign of input - reference - offset + noise."""
    def sample(code):
        return (level - reference[code] - offset + noise * rng.standard_normal(SAMPLES)) > 0
    return sample


def trim_sampler(trip, step, rng, noise=NOISE):
    """dqs_rx output on vfix: 1 above its trip trim code, with input noise in trim steps."""
    def sample(code):
        return ((code - trip) * step + noise * rng.standard_normal(SAMPLES)) > 0
    return sample


@dataclass
class PeriodicWave:
    """A periodic sampler input (preamp outp-outn) around one clock edge.

    The sampler takes its input `aperture` after the clock crossing and decides
    against its own `threshold` (both measured on the sampler alone).
    """
    time: np.ndarray
    value: np.ndarray
    period: float
    edge: float
    gain: float
    aperture: float = 0.0
    threshold: float = 0.0

    def at(self, t):
        return np.interp(np.mod(t, self.period), self.time, self.value, period=self.period)


def timing_sampler(wave: PeriodicWave, shift, rng, noise=NOISE, jitter=JITTER):
    """Decisions of a clocked sampler whose edge moves by shift(code) from the measured edge."""
    def sample(code):
        t = wave.edge + wave.aperture + shift(code) + jitter * rng.standard_normal(SAMPLES)
        return (wave.at(t) - wave.threshold + wave.gain * noise * rng.standard_normal(SAMPLES)) > 0
    return sample


@dataclass
class LevelCurves:
    refdac: np.ndarray
    vfix: float
    vavg: float
    trip_codes: dict
    trim_trip: float
    trim_step: float


@dataclass
class Codes:
    values: dict = field(default_factory=dict)
    flags: list = field(default_factory=list)
    words: int = 0
    log: list = field(default_factory=list)


def offset_from_trip(curves: LevelCurves, trip: float) -> float:
    """Input-referred offset that puts the trip at a (fractional) reference code."""
    codes = np.arange(curves.refdac.size)
    return curves.vfix - float(np.interp(trip, codes, curves.refdac))


def train_levels(curves: LevelCurves, rng, codes: Codes | None = None) -> Codes:
    """dqs_rx trim alone, then the offset and VREF steps on every slice's reference DAC."""
    codes = codes or Codes()
    top = curves.refdac.size - 1

    trim = dither_loop(trim_sampler(curves.trim_trip, curves.trim_step, rng), 32, 0, 63,
                       WAIT_TRIM, sign=-1)
    codes.values["code_trim"] = trim.code
    codes.words += trim.words
    codes.log.append(("trim", trim))
    if trim.timed_out:
        codes.flags.append("trim")
        return codes

    offsets = {}
    for slice_name, trip in curves.trip_codes.items():
        offsets[slice_name] = offset_from_trip(curves, trip)
        loop = dither_loop(level_sampler(curves.vfix, curves.refdac, offsets[slice_name], rng),
                           64, 0, top, WAIT_REFDAC)
        codes.values[f"code_offset_{slice_name}"] = loop.code
        codes.log.append((f"offset_{slice_name}", loop))
        codes.words = max(codes.words, trim.words + loop.words)
        if loop.timed_out:
            codes.flags.append(f"offset_{slice_name}")
            return codes
    start = codes.words

    for slice_name in curves.trip_codes:
        loop = dither_loop(level_sampler(curves.vavg, curves.refdac, offsets[slice_name], rng),
                           codes.values[f"code_offset_{slice_name}"], 0, top, WAIT_REFDAC)
        codes.values[f"code_ref_{slice_name}"] = loop.code
        codes.log.append((f"vref_{slice_name}", loop))
        codes.words = max(codes.words, start + loop.words)
        if loop.timed_out:
            codes.flags.append(f"vref_{slice_name}")
    return codes


def train_timing(wave: PeriodicWave, sdl_delay, sdl_code, deskew_delay, deskew_code, rng,
                 line_span: float, codes: Codes | None = None) -> Codes:
    """Strobe sweep, deskew at E2 and the centre code, on the rising sampler's 0101 input.

    The wave was measured with the line at sdl_code and the deskew at deskew_code.
    The samplers see the measured curves, while the sweep places its edges and the
    centre on the line's normalised curve scaled by line_span, as the controller does.
    """
    codes = codes or Codes()
    sdl_delay = np.asarray(sdl_delay, dtype=float)
    deskew_delay = np.asarray(deskew_delay, dtype=float)
    known = line_estimate(line_span, sdl_delay.size)

    def shift_sdl(code):
        return sdl_delay[code] - sdl_delay[sdl_code]

    sweep = strobe_sweep(timing_sampler(wave, shift_sdl, rng), known)
    codes.words += sweep.words
    codes.log.append(("strobe", sweep))
    if sweep.timed_out or sweep.off_line:
        codes.flags.append("strobe_off_line" if sweep.off_line else "strobe")
        return codes
    parked = sweep.e2 or sweep.e1
    park = int(np.argmin(np.abs(known - parked.delay)))

    def shift_deskew(code):
        return (sdl_delay[park] - sdl_delay[sdl_code]) + deskew_delay[code] - deskew_delay[deskew_code]

    sign = deskew_sign(parked.kind, deskew_delay)
    loop = dither_loop(timing_sampler(wave, shift_deskew, rng), 32, 0, deskew_delay.size - 1,
                       WAIT_DESKEW, sign=sign)
    codes.words += loop.words + 1
    codes.log.append(("deskew", loop))
    codes.values["code_deskew"] = loop.code
    codes.values["code_sdl"] = sweep.code
    if loop.timed_out:
        codes.flags.append("deskew")
    return codes

"""Sampler offset on transistors: trip code, trim loop and residual for one mismatch draw."""

import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bogrel import spice
from bogrel.calibrate import SAMPLES, WAIT_REFDAC, LoopResult, dither_loop
from bogrel.delay import bit_steps

SIGMA = 12e-3
SEEDS = 32
CODES = 256
CODE_FIX = 64
START_DISTANCE = 8
RESOLUTION = 0.1e-3
FIX_HALF = 1.59e-3
FIX_SHIFT = -0.5e-3
TRIP_HALF = 4
PREAMP_GAIN = 1.7
LSB = 0.5 / CODES

PERIOD = 250e-12
FIRST_EDGE = 30e-12
CLOCK_EDGE = 15e-12
READ_AFTER = 120e-12
LEAD_IN = 1
STEPS = (5e-12, 4e-12, 2e-12)
SOURCE_OHMS = 1e3
DQ_OHMS = 50.0
UNDECIDED = 0.25
LATCH_NODES = ("q", "qb", "qr")
LATCH_MATCH = 0.05
WORD_ABOVE = 4
WORD_BELOW = 6
WORD_BELOW_ONES = 5
FAR_ABOVE = 2
FAR_BELOW = 3
SETTLE_STEPS = 0.5
CODE_AFTER = 60e-12


@dataclass(frozen=True)
class Mismatch:
    preamp_inp: float = 0.0
    preamp_inn: float = 0.0
    strongarm_inp: float = 0.0
    strongarm_inn: float = 0.0


def draw(seed: int, sigma: float = SIGMA) -> Mismatch:
    """Threshold offsets of the four input-pair devices for one fixed seed."""
    return Mismatch(*(sigma * np.random.default_rng(seed).standard_normal(4)))


@dataclass
class Held:
    samples: list
    vfix: float
    reference: float
    input: float
    first: int | None = None


def read_held(values: dict, edges: int, vdd: float, lead_in: int = LEAD_IN) -> Held:
    """Decisions after the lead-in edges and the levels of one held run, from its measures.

    A q between the rails means the sampler did not decide or the run went
    wrong, and is never read as a bit. The first decision after the
    operating point is kept apart, and left as None when it sits between
    the rails.
    """
    samples = []
    for n in range(lead_in, edges):
        key = f"q{n}"
        if key not in values:
            raise spice.SpiceError(f"no value for {key}")
        level = values[key] / vdd
        if not np.isfinite(level) or not (-0.1 < level < 1.1):
            raise spice.SpiceError(f"{key} = {values[key]} is off the rails")
        if abs(level - 0.5) < UNDECIDED:
            raise spice.SpiceError(f"{key} = {values[key]} is undecided")
        samples.append(int(level > 0.5))
    levels = []
    for key in ("vfix_level", "ref_level", "inp_level"):
        if key not in values or not np.isfinite(values[key]) or not (0 <= values[key] <= vdd):
            raise spice.SpiceError(f"{key} is missing or not a level")
        levels.append(values[key])
    first = values["q0"] / vdd if "q0" in values else np.nan
    first = int(first > 0.5) if abs(first - 0.5) >= UNDECIDED else None
    return Held(samples, *levels, first)


NODE_ROW = re.compile(r"^(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def read_operating_point(text: str) -> dict:
    """Node voltages of the initial transient solution in an ngspice batch log.

    Branch currents are left out. A row that does not parse raises, so a
    garbled table never seeds the next run.
    """
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = lines.index("Initial Transient Solution")
        header = next(n for n in range(start, len(lines))
                      if lines[n].split()[:2] == ["Node", "Voltage"])
    except (ValueError, StopIteration):
        raise spice.SpiceError("no initial transient solution in the log") from None
    points = {}
    for line in lines[header + 1:]:
        if not line:
            break
        if set(line) <= set("- "):
            continue
        found = NODE_ROW.match(line)
        if not found:
            raise spice.SpiceError(f"unparsed operating point row '{line}'")
        if "#" not in found.group(1):
            points[found.group(1).lower()] = float(found.group(2))
    if not points:
        raise spice.SpiceError("the initial transient solution has no nodes")
    return points


def nodeset(points: dict) -> str:
    """A .nodeset card for the nodes that no source fixes."""
    cards = [f"v({node})={value:.6g}" for node, value in points.items()
             if node not in ("vdd", "vddq") and not node.endswith("_src")]
    lines = [" ".join(cards[n:n + 6]) for n in range(0, len(cards), 6)]
    return ".nodeset " + "\n+ ".join(lines)


def same_latch(points: dict, start: dict) -> bool:
    """True when the output latch nodes of two operating points agree."""
    return all(abs(points.get(node, np.inf) - start[node]) < LATCH_MATCH
               for node in LATCH_NODES if node in start)


def settled(samples, size: int = SAMPLES) -> bool:
    """True when the samples still to come can no longer turn the vote of the whole word."""
    ones = int(np.count_nonzero(samples))
    return 2 * ones > size or 2 * (len(samples) - ones) >= size


def clock_pwl(edges: int, vdd: float) -> str:
    points = [(0.0, 0.0)]
    for n in range(edges):
        rise = FIRST_EDGE + n * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


class Chain:
    """One sampler chain at one corner and one mismatch draw, run one held state at a time.

    Every run starts from its own operating point with the code, select and
    dq level already in place, so the reference and the preamp are settled
    by construction and no settling time is simulated. The first run at a
    code finds its operating point by gmin stepping. Later runs at that code
    start Newton from the stored solution nearest in level, which takes
    about 10 iterations against about 160.

    With latch_low the output latches start from a 0 decision (q low, qb
    high), the state that a clocked cycle leaves, and the first edge is read.
    Without it the operating point leaves them balanced and a lead-in edge is
    run first, as the lane's trip codes still do.
    """

    def __init__(self, corner: spice.Corner, mismatch: Mismatch, folder: Path, levels=(),
                 latch_low: bool = False):
        self.corner = corner
        self.latch_low = latch_low
        self.lead_in = 0 if latch_low else LEAD_IN
        self.mismatch = mismatch
        self.folder = Path(folder)
        self.levels = levels
        self.runs = 0
        self.cache = {}
        self.points = {}
        self.step = 0
        self.firsts = {}
        # rlatch is not among the cells that the configuration hands this bench, so the
        # project's own file is read unless the netlist already holds it
        netlist = corner.netlist.read_text().lower() if corner.netlist.exists() else ""
        self.rlatch = "" if ".subckt rlatch" in netlist else \
            f".include {spice.ROOT / 'cells' / 'rlatch.sp'}\n"

    def deck(self, code: int, dq: float | None, edges: int, step: float = STEPS[0],
             start: dict | None = None) -> str:
        bits = {f"b{k}": f"{self.corner.vdd * ((code >> k) & 1):.4g}" for k in range(8)}
        return self.chain_deck(bits, dq, edges, step, start, "sampler chain offset, held state")

    def sweep_deck(self, codes: list, step: float = STEPS[0]) -> str:
        """One code a clock cycle, each changed CODE_AFTER past the previous sampling edge.

        By then the far codes' decisions have regenerated, and the reference has
        190 ps to settle before the next edge.
        """
        vdd = self.corner.vdd
        turns = [FIRST_EDGE + (n - 1) * PERIOD + CODE_AFTER for n in range(1, len(codes))]
        bits = {}
        for k, points in enumerate(bit_steps(codes, turns, 8, CLOCK_EDGE)):
            bits[f"b{k}"] = "pwl(" + " ".join(f"{t * 1e12:.3f}p {vdd * v:.4g}" for t, v in points) \
                + ")" if len(points) > 1 else f"{vdd * points[0][1]:.4g}"
        deck = self.chain_deck(bits, None, len(codes), step, None,
                               "sampler chain offset, one code a cycle")
        lines = []
        for n in range(len(codes)):
            rise = FIRST_EDGE + n * PERIOD
            lines.append(f".meas tran ref_edge{n} find v(ref) at={(rise - 2e-12) * 1e12:.3f}p")
        return deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")

    def chain_deck(self, bits: dict, dq: float | None, edges: int, step: float,
                   start: dict | None, title: str) -> str:
        c, m = self.corner, self.mismatch
        select = (1, 0) if dq is None else (0, 1)
        stop = FIRST_EDGE + (edges - 1) * PERIOD + READ_AFTER + 10e-12
        lines = [spice.deck_prelude(c, title, levels=self.levels) + self.rlatch,
                 "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]

        lines.append("* held controls")
        controls = dict(bits)
        controls.update({name: f"{c.vdd * bit:.4g}" for name, bit in
                         dict(sel_fix=select[0], sel_dq=select[1], sel_avg=0, en=1).items()})
        for name, level in controls.items():
            lines.append(f"V{name} {name}_src 0 {level}")
            lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS:g}")
        lines.append("")

        lines.append("* pad and average levels")
        lines.append(f"Vdq dq_src 0 {c.vddq / 4 if dq is None else dq:.7g}")
        lines.append(f"Rdq dq_src dq {DQ_OHMS:g}")
        lines.append(f"Vavg vavg_src 0 {c.vddq / 4:.6g}")
        lines.append(f"Ravg vavg_src vavg {SOURCE_OHMS:g}")
        lines.append("")

        lines.append("* clock through two inverters")
        lines.append(f"Vck ck_src 0 pwl({clock_pwl(edges, c.vdd)})")
        lines.append("Nck1p ckb ck_src vdd vdd pmos_lvt l=21n nfin=4")
        lines.append("Nck1n ckb ck_src 0 0 nmos_lvt l=21n nfin=4")
        lines.append("Nck2p clk ckb vdd vdd pmos_lvt l=21n nfin=8")
        lines.append("Nck2n clk ckb 0 0 nmos_lvt l=21n nfin=8")
        lines.append("")

        lines.append("* chain")
        lines.append("Xfix en vfix vddq vdd 0 vfix")
        lines.append("Xmux dq vfix vavg sel_dq sel_fix sel_avg in vdd 0 inmux")
        lines.append("Xdac " + " ".join(f"b{k}" for k in range(8)) + " ref vddq vdd 0 refdac8")
        lines.append(f"Xpre in ref outp outn en vdd 0 preamp dvt_inp={m.preamp_inp:.6g} "
                     f"dvt_inn={m.preamp_inn:.6g}")
        lines.append(f"Xsa outp outn clk q qb vdd 0 strongarm dvt_inp={m.strongarm_inp:.6g} "
                     f"dvt_inn={m.strongarm_inn:.6g}")
        lines.append("Xnext q clk qr vdd 0 rlatch")
        lines.append("")

        # a 5 ps step keeps trip levels within 0.1 mV of a 2 ps step at half the CPU time
        lines.append(f".tran {step * 1e12:g}p {stop * 1e12:.3f}p")
        for n in range(edges):
            at = FIRST_EDGE + n * PERIOD + READ_AFTER
            lines.append(f".meas tran q{n} find v(q) at={at * 1e12:.3f}p")
        lines.append(f".meas tran vfix_level find v(vfix) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        lines.append(f".meas tran ref_level find v(ref) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        lines.append(f".meas tran inp_level find v(in) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        if self.latch_low:
            # the output latches start from a 0 decision, the state that every
            # clocked cycle leaves, so the first edge already gives a held decision
            lines.append(f".ic v(q)=0 v(qb)={c.vdd:.4g} v(qr)=0")
        # a cold start goes straight to gmin stepping, because plain Newton from
        # zero never converged on this chain and only cost 100 iterations first
        lines.append(nodeset(start) if start else ".option noopiter")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def held(self, code: int, dq: float | None = None, count: int = 1,
             lead_in: int | None = None) -> Held:
        """count decisions with the code and the input held, after the lead-in.

        With the output latches left balanced by the operating point, the
        first edge is a lead-in and is not read, because the sampler's nodes
        start from the DC solution instead of the previous cycle, which moves
        its trip by several mV. A chain that starts its latches low reads the
        first edge. A longer run already made at the same code and level
        serves a shorter one.
        """
        lead_in = self.lead_in if lead_in is None else lead_in
        key = (code, None if dq is None else round(dq, 7), count, lead_in)
        longer = [other for other in self.cache if other[:2] == key[:2]
                  and other[3] == lead_in and other[2] > count]
        if key not in self.cache and longer:
            found = self.cache[longer[0]]
            self.cache[key] = Held(found.samples[:count], found.vfix, found.reference,
                                   found.input, found.first)
        if key not in self.cache:
            if not 0 <= code < CODES:
                raise ValueError(f"code {code} is outside the reference DAC")
            edges = lead_in + count
            measures = [f"q{n}" for n in range(edges)] + ["vfix_level", "ref_level", "inp_level"]
            start = self.nearest(code, dq)

            def deck(step, start):
                return self.deck(code, dq, edges, step, start)

            values, points = self.simulate(deck, measures, start)
            if start is not None and not same_latch(points, start):
                # a warm start that leaves the latch state it started from is run
                # again from scratch
                values, points = self.simulate(deck, measures, None)
            self.points[key[:2]] = points
            self.cache[key] = read_held(values, edges, self.corner.vdd, lead_in)
            if dq is None and self.cache[key].first is not None:
                self.firsts[code] = self.cache[key].first
        return self.cache[key]

    def nearest(self, code: int, dq: float | None) -> dict | None:
        """The stored operating point at the same code, same select and nearest level first.

        A point at another code is never used, because Newton from there did
        not converge in any run tried and fell back to gmin stepping after 100
        wasted iterations.
        """
        keys = [key for key in self.points if key[0] == code]
        if not keys:
            return None

        def distance(key):
            other = key[1]
            if (other is None) != (dq is None):
                return (1, 0.0)
            return (0, 0.0 if dq is None else abs(other - dq))

        return self.points[min(keys, key=distance)]

    def simulate(self, deck, measures: list, start: dict | None) -> tuple:
        name = f"run{self.runs:03d}"
        self.runs += 1
        folder = self.folder / name
        while True:
            try:
                values = spice.run(deck(STEPS[self.step], start), folder, "chain", measures)
                break
            except spice.SpiceError as error:
                # at ff_m20c most runs stop at the first clock edge on a too small
                # time step at 5 ps, and a few at 4 ps; the run is repeated at the
                # next smaller step, which the chain then keeps
                log = folder / "chain.log"
                text = str(error) + (log.read_text() if log.exists() else "")
                if "Timestep too small" not in text or self.step + 1 == len(STEPS):
                    raise
                self.step += 1
                folder = self.folder / f"{name}_step{self.step}"
        log = folder / "chain.log"
        if not log.exists():
            raise spice.SpiceError(f"{name}: no log")
        return values, read_operating_point(log.read_text())

    def decide(self, code: int, dq: float | None = None) -> int:
        """The sampler's decision in a short held run: 1 when its input is above the reference."""
        return self.held(code, dq).samples[-1]

    def word(self, code: int, edges: int = SAMPLES) -> list:
        """The samples of one word on vfix with the code held, up to where its vote is settled.

        A word has no lead-in: its first sample comes from the DC solution,
        and the other seven outvote it. A run of `edges` samples whose vote
        can still turn is run again with the whole word.
        """
        samples = self.held(code, None, edges, lead_in=0).samples
        if edges < SAMPLES and not settled(samples):
            samples = self.held(code, None, SAMPLES, lead_in=0).samples
        return samples

    def sweep(self, codes: list) -> list:
        """The decision on vfix at each code of one run that steps the code every clock cycle.

        The run starts from low latches like a held run. Every step of the
        reference just before a sampling edge must match its step in codes
        within SETTLE_STEPS of a DAC step, so that a decision at least two
        codes from the trip keeps the sign of the held decision at its code.
        """
        if not self.latch_low:
            raise ValueError("a sweep needs a chain that starts its latches low")
        if not codes or not all(0 <= code < CODES for code in codes):
            raise ValueError(f"codes {codes} are empty or outside the reference DAC")
        edges = len(codes)
        measures = [f"q{n}" for n in range(edges)] + ["vfix_level", "ref_level", "inp_level"]
        measures += [f"ref_edge{n}" for n in range(edges)]

        def deck(step, start):
            return self.sweep_deck(codes, step)

        values, _ = self.simulate(deck, measures, None)
        held = read_held(values, edges, self.corner.vdd, 0)
        step = held.vfix / CODE_FIX
        for n in range(1, edges):
            moved = values[f"ref_edge{n}"] - values[f"ref_edge{n - 1}"]
            error = moved - (codes[n] - codes[n - 1]) * step
            if not abs(error) <= SETTLE_STEPS * step:
                raise spice.SpiceError(f"the reference at code {codes[n]} is {error * 1e3:.3f} mV "
                                       "off its step at the sampling edge")
        return held.samples


def bisect(rises, low, high, resolution, floor=-np.inf, ceiling=np.inf, widen: int = 8):
    """Bracket (low, high) of the point where rises() turns from 0 to 1, at most `resolution` wide.

    The ends of the first window are run only when the bisection reaches
    them. A window that misses the flip is moved outwards with its width
    doubled each time, never past floor or ceiling, and its far end is run
    before anything inside it, so a flip far outside costs one run a window.
    """
    integer = isinstance(low, (int, np.integer)) and isinstance(high, (int, np.integer))
    width = high - low
    known_low = known_high = False

    def narrow():
        nonlocal low, high, known_low, known_high
        while high - low > resolution:
            middle = (low + high) // 2 if integer else 0.5 * (low + high)
            if rises(middle):
                high, known_high = middle, True
            else:
                low, known_low = middle, True

    for _ in range(widen):
        if known_low == known_high:
            narrow()
        if not known_low:
            if rises(low):
                if low <= floor:
                    raise spice.SpiceError(f"no flip above {low}")
                width *= 2
                high, known_high, low = low, True, max(floor, low - width)
                continue
            known_low = True
        if not known_high:
            if not rises(high):
                if high >= ceiling:
                    raise spice.SpiceError(f"no flip below {high}")
                width *= 2
                low, known_low, high = high, True, min(ceiling, high + width)
                continue
            known_high = True
        narrow()
        return low, high
    raise spice.SpiceError(f"no flip found after {widen} windows")


def trip_code(decide, guess: int = CODE_FIX, half: int = 32) -> int:
    """Lowest code that the sampler calls 0 (input below the reference), by bisection.

    The trim loop settles on this code. A trip outside the DAC raises.
    """
    low, high = max(0, guess - half), min(CODES - 1, guess + half)
    return int(bisect(lambda code: 1 - decide(code), low, high, 1, 0, CODES - 1)[1])


def guess_code(mismatch: Mismatch) -> int:
    """Trip code expected from the pairs' threshold offsets, to centre the first bracket.

    The StrongARM's pair is referred to the input through the preamp gain.
    """
    volts = (mismatch.preamp_inp - mismatch.preamp_inn
             + (mismatch.strongarm_inp - mismatch.strongarm_inn) / PREAMP_GAIN)
    return int(np.clip(np.floor(CODE_FIX + 1 - volts / LSB), 0, CODES - 1))


def word_edges(code: int, trip: int, firsts: dict) -> int:
    """Samples to run for a word so that its vote is settled in most cases.

    Above the trip four 0s settle it. Below, the first sample after the
    operating point is 1 far from the trip and 0 close to it, so five
    samples are run where a code at or above this one, still below the
    trip, has already given a first 1, and six otherwise.
    """
    if code >= trip:
        return WORD_ABOVE
    if any(first == 1 for other, first in firsts.items() if code <= other < trip):
        return WORD_BELOW_ONES
    return WORD_BELOW


def far_codes(start: int, trip: int) -> list:
    """The loop's codes from its start towards the trip code, while at least FAR_ABOVE
    above it or FAR_BELOW below it."""
    if start >= trip + FAR_ABOVE:
        return list(range(start, trip + FAR_ABOVE - 1, -1))
    if start <= trip - FAR_BELOW:
        return list(range(start, trip - FAR_BELOW + 1))
    return []


def trim_loop(word, start: int, wait: int = WAIT_REFDAC) -> LoopResult:
    """The logic's offset loop on the sampler's words, from a given code.

    word(code) gives the 8 samples of one word with the code held. The loop's
    waits of `wait` words are counted but not simulated, because every word is
    run from the operating point at its code.
    """
    return dither_loop(word, start, 0, CODES - 1, wait)


def trip_level(decide, centre: float, width: float, resolution: float = RESOLUTION) -> float:
    """Input level where the decision flips from 0 to 1, by bisection to `resolution`."""
    low, high = bisect(decide, centre - width, centre + width, resolution)
    return 0.5 * (low + high)


@dataclass
class SeedResult:
    seed: int
    mismatch: Mismatch
    trip: int
    start: int
    loop: LoopResult
    vfix: float
    reference_fix: float
    residual: float
    before: float
    level_trimmed: float
    level_fix: float
    runs: int
    log: list = field(default_factory=list)


def measure(corner: spice.Corner, mismatch: Mismatch, folder: Path, seed: int = 0,
            start_side: int = 1, levels=(), chain=None) -> SeedResult:
    """Trip code, trim loop from 8 codes away, and the offsets before and after trim.

    The residual is |trip level - vfix| with the trimmed code held, and the
    figure before trim is |trip level - DAC(64)| with code 64 held. vfix and
    DAC(64) are read from the chain's own runs. The loop's words at codes far
    from the trip come from one sweep, and every other word from its own run.
    """
    chain = chain or Chain(corner, mismatch, folder, levels, latch_low=True)
    trip = trip_code(chain.decide, guess_code(mismatch), TRIP_HALF)
    start = int(np.clip(trip + start_side * START_DISTANCE, 0, CODES - 1))

    # the loop's codes far from the trip are decided in one run, and each
    # decision stands for its whole word, because the previous decision moves
    # the trip by well under the two codes between them
    far = far_codes(start, trip)
    swept = dict(zip(far, chain.sweep(far))) if far else {}
    for code, bit in swept.items():
        if bit != int(code < trip):
            raise spice.SpiceError(f"seed {seed}: code {code} decided {bit} on the far side "
                                   f"of trip code {trip}")

    def word(code):
        if code in swept:
            return [swept[code]] * SAMPLES
        return chain.word(code, word_edges(code, trip, chain.firsts))

    loop = trim_loop(word, start)
    if loop.timed_out:
        raise spice.SpiceError(f"seed {seed}: the trim loop timed out at code {loop.code}")

    fix = chain.held(loop.code)

    def decide_trimmed(level):
        return chain.decide(loop.code, level)

    # the trip at the held code lies within a step of vfix, on the side set by
    # where the code sits against the trip code, and vfix is the level of code 64
    step = fix.vfix / CODE_FIX
    centre = fix.vfix + (loop.code - trip + 0.5) * step
    level_trimmed = trip_level(decide_trimmed, centre, 0.8 * step)

    # the offset seen at the trimmed code places the window at code 64, and
    # DAC(64) is read from the window's first run, which holds the centre.
    # The trip at code 64 came out below that guess on nearly every seed at
    # tt and ss_105c, by up to 2 mV at ss_105c, so the window is moved down
    # and made as wide as five runs allow.
    def decide_fix(level):
        return chain.decide(CODE_FIX, level)

    if loop.code == CODE_FIX:
        at_fix, level_fix = fix, level_trimmed
    else:
        centre = level_trimmed + (CODE_FIX - loop.code) * step + FIX_SHIFT
        level_fix = trip_level(decide_fix, centre, FIX_HALF)
        at_fix = chain.held(CODE_FIX, centre)
    return SeedResult(seed, mismatch, trip, start, loop, fix.vfix, at_fix.reference,
                      abs(level_trimmed - fix.vfix), abs(level_fix - at_fix.reference),
                      level_trimmed, level_fix, chain.runs)


def _measure_seed(args):
    corner, seed, levels = args
    side = 1 if seed % 2 == 0 else -1
    return measure(corner, draw(seed), corner.workdir / f"seed{seed:02d}", seed, side, levels)


def measure_seeds(corner: spice.Corner, seeds=range(SEEDS), workers: int = 1, levels=()) -> list:
    """Every seed's result; even seeds start the loop 8 codes above the trip, odd ones below."""
    jobs = [(corner, seed, levels) for seed in seeds]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_measure_seed, jobs))


def lane_trip_codes(corner: spice.Corner, folder: Path, dvt: dict, levels=()) -> dict:
    """Fractional trip codes of the lane's rising and falling samplers on vfix.

    dvt holds the lane's offsets as rp_p, rp_n (rising preamp), rs_p, rs_n
    (rising strongarm) and the same with f. The trip lies between the
    lowest code called 0 and the code below it, so half a code is taken off.
    """
    trips = {}
    for side in ("r", "f"):
        mismatch = Mismatch(dvt[f"{side}p_p"], dvt[f"{side}p_n"], dvt[f"{side}s_p"],
                            dvt[f"{side}s_n"])
        chain = Chain(corner, mismatch, Path(folder) / side, levels)
        trips[side] = trip_code(chain.decide) - 0.5
    return trips

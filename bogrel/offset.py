"""Sampler offset on transistors: trip code, trim loop and residual for one mismatch draw."""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bogrel import spice
from bogrel.calibrate import SAMPLES, WAIT_REFDAC, LoopResult, dither_loop

SIGMA = 12e-3
SEEDS = 32
CODES = 256
CODE_FIX = 64
START_DISTANCE = 8
RESOLUTION = 0.1e-3
WINDOW = 2e-3

PERIOD = 250e-12
FIRST_EDGE = 30e-12
CLOCK_EDGE = 15e-12
READ_AFTER = 120e-12
LEAD_IN = 1
STEP = 4e-12
SOURCE_OHMS = 1e3
DQ_OHMS = 50.0
UNDECIDED = 0.25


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


def read_held(values: dict, edges: int, vdd: float, lead_in: int = LEAD_IN) -> Held:
    """Decisions after the lead-in edges and the levels of one held run, from its measures.

    A q between the rails means the sampler did not decide or the run went
    wrong, and is never read as a bit.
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
    return Held(samples, *levels)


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
    by construction and no settling time is simulated.
    """

    def __init__(self, corner: spice.Corner, mismatch: Mismatch, folder: Path, levels=()):
        self.corner = corner
        self.mismatch = mismatch
        self.folder = Path(folder)
        self.levels = levels
        self.runs = 0
        self.cache = {}
        # rlatch is not among the cells that the configuration hands this bench, so the
        # project's own file is read unless the netlist already holds it
        netlist = corner.netlist.read_text().lower() if corner.netlist.exists() else ""
        self.rlatch = "" if ".subckt rlatch" in netlist else \
            f".include {spice.ROOT / 'cells' / 'rlatch.sp'}\n"

    def deck(self, code: int, dq: float | None, edges: int, step: float = STEP) -> str:
        c, m = self.corner, self.mismatch
        bits = [(code >> k) & 1 for k in range(8)]
        select = (1, 0) if dq is None else (0, 1)
        stop = FIRST_EDGE + (edges - 1) * PERIOD + READ_AFTER + 10e-12
        lines = [spice.deck_prelude(c, "sampler chain offset, held state", levels=self.levels)
                 + self.rlatch,
                 "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]

        lines.append("* held controls")
        controls = {f"b{k}": bit for k, bit in enumerate(bits)}
        controls.update(sel_fix=select[0], sel_dq=select[1], sel_avg=0, en=1)
        for name, bit in controls.items():
            lines.append(f"V{name} {name}_src 0 {c.vdd * bit:.4g}")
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

        # a 4 ps step keeps trip levels within 0.1 mV of a 2 ps step at 40 % less CPU time
        lines.append(f".tran {step * 1e12:g}p {stop * 1e12:.3f}p")
        for n in range(edges):
            at = FIRST_EDGE + n * PERIOD + READ_AFTER
            lines.append(f".meas tran q{n} find v(q) at={at * 1e12:.3f}p")
        lines.append(f".meas tran vfix_level find v(vfix) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        lines.append(f".meas tran ref_level find v(ref) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        lines.append(f".meas tran inp_level find v(in) at={FIRST_EDGE * 1e12 / 2:.3f}p")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def held(self, code: int, dq: float | None = None, count: int = 1,
             lead_in: int = LEAD_IN) -> Held:
        """count decisions with the code and the input held, after the lead-in.

        The first edge after the operating point is a lead-in and is not read,
        because the sampler's nodes start from the DC solution instead of the
        previous cycle, which moves its trip by several mV.
        """
        key = (code, None if dq is None else round(dq, 7), count, lead_in)
        if key not in self.cache:
            if not 0 <= code < CODES:
                raise ValueError(f"code {code} is outside the reference DAC")
            edges = lead_in + count
            name = f"run{self.runs:03d}"
            self.runs += 1
            measures = [f"q{n}" for n in range(edges)] + ["vfix_level", "ref_level", "inp_level"]
            try:
                values = spice.run(self.deck(code, dq, edges), self.folder / name, "chain",
                                   measures)
            except spice.SpiceError as error:
                # a few runs at ff_m20c stop on a too small time step at the first clock
                # edge; the same run at half the step goes through
                log = self.folder / name / "chain.log"
                text = str(error) + (log.read_text() if log.exists() else "")
                if "Timestep too small" not in text:
                    raise
                values = spice.run(self.deck(code, dq, edges, STEP / 2),
                                   self.folder / f"{name}_fine", "chain", measures)
            self.cache[key] = read_held(values, edges, self.corner.vdd, lead_in)
        return self.cache[key]

    def decide(self, code: int, dq: float | None = None) -> int:
        """The sampler's decision in a short held run: 1 when its input is above the reference."""
        return self.held(code, dq).samples[-1]

    def word(self, code: int) -> list:
        """The 8 samples of one word on vfix with the code held.

        A word has no lead-in: its first sample comes from the DC solution,
        and the other seven outvote it.
        """
        return self.held(code, None, SAMPLES, lead_in=0).samples


def bisect(rises, low, high, resolution, floor=-np.inf, ceiling=np.inf, widen: int = 8):
    """Bracket (low, high) of the point where rises() turns from 0 to 1, at most `resolution` wide.

    The ends of the first window are run only when the bisection reaches
    them. A window that misses the flip is moved outwards with its width
    doubled each time, never past floor or ceiling.
    """
    integer = isinstance(low, (int, np.integer)) and isinstance(high, (int, np.integer))
    width = high - low
    known_low = known_high = False
    for _ in range(widen):
        while high - low > resolution:
            middle = (low + high) // 2 if integer else 0.5 * (low + high)
            if rises(middle):
                high, known_high = middle, True
            else:
                low, known_low = middle, True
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
        return low, high
    raise spice.SpiceError(f"no flip found after {widen} windows")


def trip_code(decide, guess: int = CODE_FIX, half: int = 32) -> int:
    """Lowest code that the sampler calls 0 (input below the reference), by bisection.

    The trim loop settles on this code. A trip outside the DAC raises.
    """
    low, high = max(0, guess - half), min(CODES - 1, guess + half)
    return int(bisect(lambda code: 1 - decide(code), low, high, 1, 0, CODES - 1)[1])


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
    DAC(64) are read from the chain's own runs.
    """
    chain = chain or Chain(corner, mismatch, folder, levels)
    trip = trip_code(chain.decide)
    start = int(np.clip(trip + start_side * START_DISTANCE, 0, CODES - 1))
    loop = trim_loop(chain.word, start)
    if loop.timed_out:
        raise spice.SpiceError(f"seed {seed}: the trim loop timed out at code {loop.code}")

    fix = chain.held(loop.code)

    def decide_trimmed(level):
        return chain.decide(loop.code, level)

    level_trimmed = trip_level(decide_trimmed, fix.vfix, WINDOW)

    # the offset seen at the trimmed code places the window at code 64
    at_fix = chain.held(CODE_FIX)
    guess = at_fix.reference + level_trimmed - fix.reference

    def decide_fix(level):
        return chain.decide(CODE_FIX, level)

    level_fix = trip_level(decide_fix, guess, WINDOW / 2)
    return SeedResult(seed, mismatch, trip, start, loop, fix.vfix, at_fix.reference,
                      abs(level_trimmed - fix.vfix), abs(level_fix - at_fix.reference),
                      level_trimmed, level_fix, chain.runs)


def _measure_seed(args):
    corner, seed, levels = args
    side = 1 if seed % 2 == 0 else -1
    return measure(corner, draw(seed), corner.workdir / f"seed{seed:02d}", seed, side, levels)


def measure_seeds(corner: spice.Corner, seeds=range(SEEDS), workers: int = 2, levels=()) -> list:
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

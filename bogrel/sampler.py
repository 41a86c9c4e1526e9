"""StrongARM aperture delay and threshold on transistors, from short stepped and held runs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import crossings
from .offset import bisect
from .spice import Corner, SpiceError, deck_prelude, read_wrdata, run

PERIOD = 250e-12
FIRST_EDGE = 30e-12
EDGES = 2
READ_AFTER = 100e-12
STOP = FIRST_EDGE + (EDGES - 1) * PERIOD + READ_AFTER + 50e-12

# a 1 ps step moves the aperture by 0.01 ps against 0.25 ps and gives the same
# thresholds as 0.5 ps, at a third of the CPU time
STEP = 1e-12

# the pre-amp's output as the sampler sees it: its 4.7k load in parallel with the
# cascode, and about 0.7 fF on the node of which 0.15 fF is the wire
SOURCE_OHMS = 4.6e3
SOURCE_FARADS = 0.55e-15

# the clk load stands for the gates that the deskew's clk driver sees in the lane, so
# it does not scale with cscale; with it clk's 20-80 % rise matches the deskew's
# output within 0.3 ps at every corner (4.5 ps at tt)
CLOCK_EDGE = 15e-12
CLOCK_LOAD = 0.75e-15

STEP_VOLTS = 20e-3
SOURCE_EDGE = 1e-12
APERTURE_WINDOW = (5e-12, 35e-12)
APERTURE_NEAR = 2e-12
APERTURE_RESOLUTION = 0.2e-12
THRESHOLD_WINDOW = 3e-3
THRESHOLD_RESOLUTION = 0.1e-3

# the threshold follows dvt_inp - dvt_inn about one for one (0.99 at tt), which
# places the first window
THRESHOLD_GAIN = 1.0

DECIDED = 0.25
WAVES = ("v(clk)", "v(inp)", "v(inn)", "v(q)", "v(qb)")


@dataclass
class Run:
    clock: np.ndarray
    bits: list
    zeros: np.ndarray


def clock_source(vdd: float) -> str:
    """The clock as the deskew hands it on: a PWL source behind two kit inverters into clk."""
    points = ["0 0"]
    for n in range(EDGES):
        rise = FIRST_EDGE + n * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise:.12g} 0", f"{rise + CLOCK_EDGE:.12g} {vdd}",
                   f"{fall:.12g} {vdd}", f"{fall + CLOCK_EDGE:.12g} 0"]
    return f"""Vck ck_src 0 pwl({' '.join(points)})
Nck1p ckb ck_src vdd vdd pmos_lvt l=21n nfin=2
Nck1n ckb ck_src 0 0 nmos_lvt l=21n nfin=2
Nck2p clk ckb vdd vdd pmos_lvt l=21n nfin=4
Nck2n clk ckb 0 0 nmos_lvt l=21n nfin=4
Cck clk 0 {CLOCK_LOAD}
"""


def held_drive(volts: float, lead: float) -> str:
    """Differential source at lead for the lead-in edge, then held at volts from its falling edge."""
    switch = FIRST_EDGE + PERIOD / 2 + CLOCK_EDGE
    return (f"pwl(0 {lead:.7g} {switch:.12g} {lead:.7g} {switch + SOURCE_EDGE:.12g} {volts:.7g})")


def step_drive(t0: float, rising: bool, centre: float = 0.0, volts: float = STEP_VOLTS) -> str:
    """Differential source that steps from centre -/+ volts to centre +/- volts at t0."""
    sign = 1 if rising else -1
    before, after = centre - sign * volts, centre + sign * volts
    start, end = t0 - SOURCE_EDGE / 2, t0 + SOURCE_EDGE / 2
    return f"pwl(0 {before:.7g} {start:.12g} {before:.7g} {end:.12g} {after:.7g})"


def deck(corner: Corner, drive: str, dvt_inp: float = 0.0, dvt_inn: float = 0.0) -> str:
    """One strongarm behind pre-amp-like sources at the pre-amp's output common mode."""
    vdd, vddq = corner.vdd, corner.vddq
    text = deck_prelude(corner, "strongarm aperture and threshold")
    text += f"""
Vdd vdd 0 {vdd}

* clock
{clock_source(vdd)}
* common mode from a replica pre-amp at the reference level
Vrep rep 0 {vddq / 4:.6g}
Xrep rep rep rep_p rep_n vdd vdd 0 preamp
Bcm cm 0 v=0.5*(v(rep_p)+v(rep_n))

* differential input, half on each side
Vdiff diff 0 {drive}
Bsp sp 0 v=v(cm)+0.5*v(diff)
Bsn sn 0 v=v(cm)-0.5*v(diff)
Rsp sp inp {{{SOURCE_OHMS}*rscale}}
Rsn sn inn {{{SOURCE_OHMS}*rscale}}
Csp inp 0 {SOURCE_FARADS}
Csn inn 0 {SOURCE_FARADS}
Cwp inp 0 {{0.15f*wscale*cscale}}
Cwn inn 0 {{0.15f*wscale*cscale}}

Xsa inp inn clk q qb vdd 0 strongarm dvt_inp={dvt_inp:.6g} dvt_inn={dvt_inn:.6g}

.control
tran {STEP / 2:.3e} {STOP:.4e} 0 {STEP:.3e}
wrdata waves.txt {' '.join(WAVES)}
quit
.endc
.end
"""
    return text


def read_run(path: Path, vdd: float, centre: float = 0.0, stop: float = STOP) -> Run:
    """Rising clk crossings, the decision read after each and the input's crossings of centre.

    A q or qb between the rails means no decision, and a run that ends early is
    a failed run: neither is read as a bit.
    """
    try:
        data = read_wrdata(path, len(WAVES))
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from None
    time, clk, inp, inn, q, qb = data.T
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    edges = crossings(time, clk, vdd / 2, "rising")
    if edges.size != EDGES:
        raise SpiceError(f"{path}: {edges.size} rising clk edges, expected {EDGES}")
    bits = []
    for edge in edges:
        at = edge + READ_AFTER
        if at > time[-1]:
            raise SpiceError(f"{path}: no time left to read the decision after {edge:.4g} s")
        high, low = np.interp(at, time, q) / vdd, np.interp(at, time, qb) / vdd
        if min(high, 1 - low) > 1 - DECIDED:
            bits.append(1)
        elif min(1 - high, low) > 1 - DECIDED:
            bits.append(0)
        else:
            raise SpiceError(f"{path}: q = {high * vdd:.3f} V, qb = {low * vdd:.3f} V, undecided")
    return Run(edges, bits, crossings(time, inp - inn, centre))


def simulate(corner: Corner, folder: Path, drive: str, dvt_inp: float = 0.0,
             dvt_inn: float = 0.0, centre: float = 0.0) -> Run:
    wave_file = Path(folder) / "waves.txt"
    wave_file.unlink(missing_ok=True)
    run(deck(corner, drive, dvt_inp, dvt_inn), Path(folder), "strongarm")
    return read_run(wave_file, corner.vdd, centre)


def flip(turns, low: float, high: float, resolution: float, reach: float) -> tuple:
    """Bracket (low, high) of the point where turns() goes from 0 to 1, no wider than resolution.

    The window is widened up to `reach` beyond its ends, and a decision that
    does not flip within that raises.
    """
    return bisect(turns, low, high, resolution, floor=low - reach, ceiling=high + reach, widen=6)


def step_offset(record: Run, t0: float, centre: float = 0.0) -> float:
    """Delay from the source step to the input's crossing of centre at the sampler's pins."""
    after = record.zeros[record.zeros > t0 - SOURCE_EDGE]
    if after.size == 0:
        raise SpiceError(f"the input never crosses {centre * 1e3:.1f} mV after the step at {t0:.4g} s")
    return float(after[0] - t0)


def aperture_side(decide, rising: bool, window: tuple, resolution: float = APERTURE_RESOLUTION,
                  centre: float = 0.0) -> tuple:
    """Aperture delay for one step direction and the source step time at the flip.

    decide(t0, rising) returns the Run of a step at source time t0. The aperture is
    the time from the read edge's clk crossing to the input's crossing of centre at
    the pins, halfway between the last step that the sampler takes and the first
    that it misses.
    """
    runs = {}
    old = 0 if rising else 1

    def late(t0):
        record = decide(t0, rising)
        if record.bits[0] != old:
            raise SpiceError(f"lead-in decision {record.bits[0]}, expected {old}")
        runs[t0] = record
        return int(record.bits[-1] == old)

    low, high = flip(late, window[0], window[1], resolution, 4 * (window[1] - window[0]))
    points = [t0 + step_offset(runs[t0], t0, centre) - runs[t0].clock[-1] for t0 in (low, high)]
    return float(np.mean(points)), 0.5 * (low + high)


def aperture(corner: Corner, folder: Path, dvt_inp: float = 0.0, dvt_inn: float = 0.0,
             centre: float = 0.0) -> dict:
    """Aperture delay (s) after clk's half-supply crossing for steps about centre (V): rising, falling, mean."""
    def decide(t0, rising):
        return simulate(corner, Path(folder) / "aperture", step_drive(t0, rising, centre),
                        dvt_inp, dvt_inn, centre)

    edge = FIRST_EDGE + (EDGES - 1) * PERIOD
    rising, near = aperture_side(decide, True, (edge + APERTURE_WINDOW[0], edge + APERTURE_WINDOW[1]),
                                 centre=centre)

    # the other direction flips within a few ps of the first, so its window is narrow
    falling, _ = aperture_side(decide, False, (near - APERTURE_NEAR, near + APERTURE_NEAR),
                               centre=centre)
    return {"rising": rising, "falling": falling, "mean": 0.5 * (rising + falling)}


def threshold_level(decide, centre: float = 0.0, width: float = THRESHOLD_WINDOW,
                    resolution: float = THRESHOLD_RESOLUTION) -> float:
    """Held differential input where decide(volts) turns from 0 to 1, by bisection."""
    low, high = flip(decide, centre - width, centre + width, resolution, 16 * width)
    return 0.5 * (low + high)


def thresholds(corner: Corner, folder: Path, dvt_inp: float = 0.0, dvt_inn: float = 0.0) -> dict:
    """Threshold after a 0 and after a 1, each with the lead-in decision forced by a large input.

    The previous decision moves the threshold by a few tenths of a mV, and a
    lead-in from the operating point takes whichever state the output latch
    was solved in, so the history is always set.
    """
    guess = THRESHOLD_GAIN * (dvt_inp - dvt_inn)
    found = {}
    for previous in (0, 1):
        lead = guess + (STEP_VOLTS if previous else -STEP_VOLTS)

        def decide(volts):
            record = simulate(corner, Path(folder) / "threshold", held_drive(volts, lead),
                              dvt_inp, dvt_inn)
            if record.bits[0] != previous:
                raise SpiceError(f"lead-in decision {record.bits[0]}, expected {previous}")
            return record.bits[-1]

        found[previous] = threshold_level(decide, guess)
        guess = found[previous]
    return found


def threshold(corner: Corner, folder: Path, dvt_inp: float = 0.0, dvt_inn: float = 0.0) -> float:
    """Differential input (inp - inn, V) at which the decision flips, mean over the previous decision."""
    found = thresholds(corner, folder, dvt_inp, dvt_inn)
    return 0.5 * (found[0] + found[1])

#!/usr/bin/env python3
"""Read bursts through both slices' samplers, rlatch, demux4 and div4, every bit at a fixed latency."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import resource
import sys
from pathlib import Path

import numpy as np

from bogrel import deskew
from bogrel.corners import local_corner
from bogrel.deskew import EDGE, PERIOD
from bogrel.measure import crossings, edge_kind, energy_fj_per_bit
from bogrel.spice import ROOT, SpiceError, deck_prelude, figure, note, read_wrdata, run
from bogrel.stimulus import TOGGLING_PREAMBLE_CYCLES, prbs7

CASES = {"ff_m20c": 0.200, "ss_105c": 0.025}
EXTRA_CASES = {"tt": 0.050, "ss_m20c_rlo": 0.025}
BIT_RATE = 8e9
CELLS = ["deskew", "strongarm", "rlatch", "div4", "demux4"]
CODE = 32
COMMON_MODE = 0.17
DATA_EDGE = 25e-12
OUTPUTS = [f"d{side}{k}" for k in range(4) for side in "rf"]

# read bursts: 6 toggling preamble cycles, 8 or 16 data cycles and 1 postamble cycle
PREAMBLE_CYCLES = TOGGLING_PREAMBLE_CYCLES
POSTAMBLE_CYCLES = 1
BL16_CYCLES = PREAMBLE_CYCLES + 8 + POSTAMBLE_CYCLES
WORD = 4
FIRST_EDGE = 0.6e-9
IDLE = 4e-9
RELEASE_LEAD = PERIOD
ASSERT_LAG = 1.5 * PERIOD
TAIL = 1.5 * PERIOD
# steps of up to 2 ps keep the bench within its cpu time; second-order gear then
# stopped at ff_m20c on a step below the minimum, and backward euler does not.
# a run that still stops there is repeated whole at 1 ps
MAX_STEPS = (2e-12, 1e-12)


@dataclass
class Burst:
    first_edge: float
    cycles: int


# every sample from a burst's first edge to its last but one is compared, so
# the data is checked wherever the preamble and the strobe delay put it
RUNS = {"lone": [BL16_CYCLES], "pair": [BL16_CYCLES, BL16_CYCLES], "bl32": [BL16_CYCLES + 8]}
# the pair's first burst is itself a lone burst, so CI runs the pair alone
DEFAULT_RUNS = ["pair"]


def schedule(plan, first_edge: float = FIRST_EDGE, idle: float = IDLE) -> list[Burst]:
    """Bursts of so many strobe cycles, idle from each burst's last edge to the next one's first."""
    bursts, start = [], first_edge
    for cycles in plan:
        if cycles < WORD - 1 or (cycles + 1) % WORD:
            raise SpiceError(f"a burst of {cycles} strobe cycles leaves a word incomplete")
        bursts.append(Burst(start, cycles))
        start += (cycles - 0.5) * PERIOD + idle
    return bursts


def words_per_burst(cycles: int) -> int:
    """ck1 rises on falling edges 3, 7, 11 ..., so a burst of 4k - 1 cycles gives k words."""
    return (cycles + 1) // WORD


def strobe_source(vdd: float, bursts: list[Burst]) -> str:
    """The strobe as the delay line hands it on: low, the bursts' cycles, low again, behind two inverters."""
    half = PERIOD / 2
    points = ["0 0"]
    for burst in bursts:
        points.append(f"{burst.first_edge:.12g} 0")
        for k in range(burst.cycles):
            rise = burst.first_edge + k * PERIOD
            points += [f"{rise + EDGE:.12g} {vdd}", f"{rise + half:.12g} {vdd}",
                       f"{rise + half + EDGE:.12g} 0"]
            if k < burst.cycles - 1:
                points.append(f"{rise + PERIOD:.12g} 0")
    return f"""Vsrc src 0 pwl({' '.join(points)})
Nsa1p sb src vdd vdd pmos_lvt l=21n nfin=2
Nsa1n sb src vss vss nmos_lvt l=21n nfin=2
Nsa2p in sb vdd vdd pmos_lvt l=21n nfin=2
Nsa2n in sb vss vss nmos_lvt l=21n nfin=2
"""


def reset_source(vdd: float, bursts: list[Burst]) -> str:
    """rst high while the gate is shut: released in each static preamble, asserted after the last edge."""
    points = [f"0 {vdd}"]
    for burst in bursts:
        release = burst.first_edge - RELEASE_LEAD
        shut = burst.first_edge + burst.cycles * PERIOD + ASSERT_LAG
        points += [f"{release - 10e-12:.12g} {vdd}", f"{release + 10e-12:.12g} 0",
                   f"{shut - 10e-12:.12g} 0", f"{shut + 10e-12:.12g} {vdd}"]
    return f"Vrst rsts 0 pwl({' '.join(points)})\nRrst rsts rst {{1k*rscale}}\n"


def sample_times(bursts: list[Burst], rise: float, fall: float) -> list[np.ndarray]:
    """Decision instants of each burst's bits: bit 2k on clk rise k, bit 2k + 1 on clkb rise k."""
    times = []
    for burst in bursts:
        index = np.arange(2 * burst.cycles)
        start = burst.first_edge + (index // 2) * PERIOD
        times.append(np.where(index % 2 == 0, start + rise, start + PERIOD / 2 + fall))
    return times


def data_source(bits, times: np.ndarray, amplitude: float) -> str:
    """Differential PWL pair that changes half way between decisions, with corners at bit changes only."""
    sign = 2 * np.asarray(bits) - 1
    sign = np.concatenate([[-sign[0]], sign])
    bounds = np.concatenate([[times[0] - PERIOD / 4], (times[1:] + times[:-1]) / 2])
    level = COMMON_MODE + sign[0] * amplitude / 2
    points_p = [f"0 {level:.6g}"]
    points_n = [f"0 {2 * COMMON_MODE - level:.6g}"]
    for bound, before, after in zip(bounds, sign[:-1], sign[1:]):
        if before == after:
            continue
        new = COMMON_MODE + after * amplitude / 2
        # times to 12 digits: rounded to 5 they sat on a 0.1 ps grid, which the
        # 1 ps steps after a strobe corner hit exactly, and ngspice stopped there
        for time, value in ((bound - DATA_EDGE / 2, level), (bound + DATA_EDGE / 2, new)):
            points_p.append(f"{time:.12g} {value:.6g}")
            points_n.append(f"{time:.12g} {2 * COMMON_MODE - value:.6g}")
        level = new
    return (f"Vdp dp 0 pwl({' '.join(points_p)})\nRdp dp inp {{2k*rscale}}\n"
            f"Vdn dn 0 pwl({' '.join(points_n)})\nRdn dn inn {{2k*rscale}}\n")


def expected_words(streams: list[np.ndarray], bursts: list[Burst]) -> list[np.ndarray]:
    """Each burst's words as the fifo must see them, rows of r0 f0 r1 f1 r2 f2 r3 f3, -1 where unknown.

    Sample k of a slice (k = 1 on the burst's first edge) enters demux4 on rising
    edge k + 1 and sits in word (k + 5) // 4 at place (k + 5) % 4. Places 0 and 1
    of word 1 hold the previous burst's samples cycles - 1 and cycles, unknown
    before the first burst. The samples on the burst's last edges never leave.
    """
    words = []
    for number, (stream, burst) in enumerate(zip(streams, bursts)):
        stream = np.asarray(stream)
        if stream.size != 2 * burst.cycles:
            raise SpiceError(f"burst {number}: {stream.size} bits for {burst.cycles} strobe cycles")
        table = np.full((words_per_burst(burst.cycles), 2 * WORD), -1, dtype=int)
        for word in range(table.shape[0]):
            for place in range(WORD):
                sample = WORD * word + place - 1
                for side in range(2):
                    if sample >= 1:
                        value = stream[2 * (sample - 1) + side]
                    elif number > 0:
                        previous = bursts[number - 1].cycles + sample
                        value = streams[number - 1][2 * (previous - 1) + side]
                    else:
                        continue
                    table[word, 2 * place + side] = value
        words.append(table)
    return words


def word_edges(ck1_rises: np.ndarray, clk_falls: np.ndarray, bursts: list[Burst]) -> list[np.ndarray]:
    """The ck1 rising edge of every word, each within half a period after its clk falling edge.

    Every ck1 rise must belong to a word, so one that comes at a clear or in the
    idle, and a word whose edge is late or missing, are errors.
    """
    edges, used = [], 0
    for number, burst in enumerate(bursts):
        inside = clk_falls[(clk_falls > burst.first_edge) &
                           (clk_falls < burst.first_edge + (burst.cycles + 1) * PERIOD)]
        if inside.size != burst.cycles:
            raise SpiceError(f"burst {number}: {inside.size} clk falling edges for {burst.cycles} cycles")
        falls = inside[WORD - 2::WORD]
        picked = []
        for fall in falls:
            match = ck1_rises[(ck1_rises > fall) & (ck1_rises < fall + PERIOD / 2)]
            if match.size != 1:
                raise SpiceError(f"burst {number}: {match.size} ck1 rises after the clk fall at "
                                 f"{fall * 1e9:.4f} ns")
            picked.append(match[0])
        used += len(picked)
        edges.append(np.array(picked))
    if ck1_rises.size != used:
        raise SpiceError(f"{ck1_rises.size} ck1 rising edges, {used} of them on words")
    return edges


def compare_words(read: np.ndarray, expected: np.ndarray) -> tuple[int, int]:
    """Errors and bits compared, place by place, where the expected bit is known."""
    read, expected = np.asarray(read), np.asarray(expected)
    if read.shape != expected.shape:
        raise SpiceError(f"{read.shape} words read against {expected.shape} expected")
    known = expected >= 0
    return int(np.count_nonzero(read[known] != expected[known])), int(np.count_nonzero(known))


def edge_margin(edges: np.ndarray, changes: np.ndarray) -> float:
    """Smallest time between any of the edges and any change."""
    edges, changes = np.asarray(edges, dtype=float), np.asarray(changes, dtype=float)
    if edges.size == 0 or changes.size == 0:
        raise SpiceError("no edges or no changes to take a margin from")
    return float(np.min(np.abs(edges[:, None] - changes[None, :])))


def deck(corner, bursts: list[Burst], bits, times: np.ndarray, amplitude: float, stop: float,
         max_step: float = MAX_STEPS[0]) -> str:
    vdd = corner.vdd
    return deck_prelude(corner, "read bursts into demux4 and div4 behind both slices' samplers") + f"""
{deskew.OPTIONS}
.option maxord=1
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe and deskew
{strobe_source(vdd, bursts)}
{deskew.code_sources(CODE, vdd)}
Vclock vclock 0 {vdd}
Xdesk in c0 c1 c2 c3 c4 c5 clk clkb vclock vss deskew

* sampler inputs
{data_source(bits, times, amplitude)}
* slices
Xsr inp inn clk qr qrb vdd vss strongarm
Xlat qr clk qrl vdd vss rlatch
Xsf inp inn clkb qf qfb vdd vss strongarm

* divider, cleared while the gate is shut
{reset_source(vdd, bursts)}
Vword vword 0 {vdd}
Xdiv clk rst ckd ckdb ck1 ck1b vword vss div4
Xdr qrl ckd ckdb dr0 dr1 dr2 dr3 vword vss demux4
Xdf qf ckd ckdb df0 df1 df2 df3 vword vss demux4

* word clock load of the fifo
Nfwp fw ck1 vdd vdd pmos_lvt l=21n nfin=4
Nfwn fw ck1 vss vss nmos_lvt l=21n nfin=4

.control
tran 0.5p {stop:.6g} 0 {max_step:.3g}
wrdata words.txt v(clk) v(ck1) {' '.join(f'v({name})' for name in OUTPUTS)} i(vclock) i(vword) v(ckd) v(qrl) v(qf)
quit
.endc
.end
"""


def bursts_and_bits(run_name: str, rise: float, fall: float):
    """The run's bursts, each burst's bits from one PRBS7 sequence, and their decision instants."""
    bursts = schedule(RUNS[run_name])
    times = sample_times(bursts, rise, fall)
    source = np.array(prbs7(sum(t.size for t in times)))
    streams, used = [], 0
    for burst_times in times:
        streams.append(source[used:used + burst_times.size])
        used += burst_times.size
    return bursts, streams, times


def stop_time(bursts: list[Burst]) -> float:
    return bursts[-1].first_edge + bursts[-1].cycles * PERIOD + ASSERT_LAG + TAIL


def read_run(path: Path, vdd: float, bursts: list[Burst], streams, times, label: str) -> dict:
    """Words at their ck1 edges against the sent bits, the margin around those edges, and energy."""
    waves = read_wrdata(path, 7 + len(OUTPUTS))
    time = waves[:, 0]
    stop = stop_time(bursts)
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{label}: run stopped at {time[-1]:.4g} s")
    level = vdd / 2
    clk_falls = crossings(time, waves[:, 1], level, "falling")
    ck1_rises = crossings(time, waves[:, 2], level, "rising")
    edges = word_edges(ck1_rises, clk_falls, bursts)

    outputs = waves[:, 3:3 + len(OUTPUTS)]
    changes = np.concatenate([crossings(time, outputs[:, k], level, edge_kind(rising))
                              for k in range(len(OUTPUTS)) for rising in (True, False)])
    margin = edge_margin(np.concatenate(edges), changes)

    # both slices' inputs around the shifts that take them
    probes = 5 + len(OUTPUTS)
    shifts = crossings(time, waves[:, probes], level, "rising")
    inputs = np.concatenate([crossings(time, waves[:, probes + k], level) for k in (1, 2)])
    capture = edge_margin(shifts, inputs)

    errors = compared = 0
    for number, (burst_edges, expected) in enumerate(zip(edges, expected_words(streams, bursts))):
        read = np.array([np.interp(burst_edges, time, outputs[:, k]) > level
                         for k in range(len(OUTPUTS))]).T.astype(int)
        wrong, counted = compare_words(read, expected)
        note(f"{label}: burst {number + 1}, {read.shape[0]} words, {wrong} errors in {counted} bits")
        errors += wrong
        compared += counted

    # energy while each burst's bits are sampled
    supplies = 3 + len(OUTPUTS)
    energy = {"deskew": [], "word": []}
    for burst_times in times:
        span = (time >= burst_times[0]) & (time <= burst_times[-1])
        for key, column in (("deskew", supplies), ("word", supplies + 1)):
            energy[key].append(energy_fj_per_bit(time[span], waves[span, column], vdd, BIT_RATE))
    return {"errors": errors, "bits": compared, "margin": margin, "capture": capture,
            "deskew_energy": float(np.mean(energy["deskew"])),
            "word_energy": float(np.mean(energy["word"]))}


def run_case(corner, rise: float, fall: float, run_name: str, amplitude: float, workdir: Path) -> dict:
    bursts, streams, times = bursts_and_bits(run_name, rise, fall)
    folder = workdir / run_name
    for max_step in MAX_STEPS:
        (folder / "words.txt").unlink(missing_ok=True)
        try:
            run(deck(corner, bursts, np.concatenate(streams), np.concatenate(times), amplitude,
                     stop_time(bursts), max_step), folder, "demux")
            break
        except SpiceError as failure:
            if max_step == MAX_STEPS[-1]:
                raise
            note(f"{corner.name} {run_name}: {failure}; rerun at {MAX_STEPS[-1] * 1e12:g} ps")
    return read_run(folder / "words.txt", corner.vdd, bursts, streams, times,
                    f"{corner.name} {run_name}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    amplitudes = {**CASES, **EXTRA_CASES}
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(amplitudes)}; "
                        f"{' and '.join(CASES)} when none is given")
    parser.add_argument("--runs", nargs="+", choices=list(RUNS), default=DEFAULT_RUNS,
                        help=f"burst runs; {' and '.join(DEFAULT_RUNS)} when none is given")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "demux")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    args.corners = args.corners or list(CASES)
    unknown = [name for name in args.corners if name not in amplitudes]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")

    corners = {}
    for name in args.corners:
        corner = local_corner(name, args.workdir / name, CELLS)
        rise, fall = deskew.code_delay(corner, CODE, args.workdir / name / "clock")
        note(f"{name}: clk {rise * 1e12:.1f} ps, clkb {fall * 1e12:.1f} ps after the strobe")
        corners[name] = (corner, rise, fall)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {(name, run_name): pool.submit(run_case, *corners[name], run_name, amplitudes[name],
                                              args.workdir / name)
                for name in args.corners for run_name in args.runs}
        results = {key: job.result() for key, job in jobs.items()}

    failed = False
    for (name, run_name), result in results.items():
        note(f"{name} {run_name}: {amplitudes[name] * 1e3:.0f} mV at the samplers")
        figure("demux_errors", result["errors"])
        figure("demux_bits", result["bits"])
        figure("demux_word_margin_ps", result["margin"] * 1e12)
        figure("demux_capture_margin_ps", result["capture"] * 1e12)
        figure("deskew_energy_fj_per_bit", result["deskew_energy"])
        figure("demux_energy_fj_per_bit", result["word_energy"])
        failed |= result["errors"] > 0
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("demux_cpu_s", used.ru_utime + used.ru_stime)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

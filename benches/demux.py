#!/usr/bin/env python3
"""Both slices' samplers into demux4 and div4, with a known pattern, at the two extreme corners."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from bogrel import deskew
from bogrel.corners import local_corner
from bogrel.deskew import FIRST_RISE, PERIOD
from bogrel.measure import crossings, edge_kind
from bogrel.spice import ROOT, SpiceError, deck_prelude, figure, note, read_wrdata, run
from bogrel.stimulus import prbs7

CASES = {"ff_m20c": 0.200, "ss_105c": 0.025}
EXTRA_CASES = {"tt": 0.050}
BIT_RATE = 8e9
CELLS = ["deskew", "strongarm", "rlatch", "div4", "demux4"]
BITS = 80
CODE = 32
FIRST_BIT_PERIOD = 2
RELEASE_PERIOD = 1
TAIL_PERIODS = 8
COMMON_MODE = 0.17
DATA_EDGE = 25e-12
MIN_BITS = 32
OUTPUTS = [f"d{side}{k}" for side in "rf" for k in range(4)]


def sample_times(rise: float, fall: float) -> np.ndarray:
    """Decision instants of bits 0, 1, ...: even bits on clk rising, odd bits on clkb rising."""
    index = np.arange(BITS)
    period = FIRST_RISE + (FIRST_BIT_PERIOD + index // 2) * PERIOD
    return np.where(index % 2 == 0, period + rise, period + PERIOD / 2 + fall)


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


def deck(corner, bits, times: np.ndarray, amplitude: float, release: float, stop: float) -> str:
    vdd = corner.vdd
    periods = int(np.ceil((stop - FIRST_RISE) / PERIOD))
    return deck_prelude(corner, "demux4 and div4 behind both slices' samplers") + f"""
{deskew.OPTIONS}
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe and deskew
{deskew.strobe_source(vdd, periods)}
{deskew.code_sources(CODE, vdd)}
Vclock vclock 0 {vdd}
Xdesk in c0 c1 c2 c3 c4 c5 clk clkb vclock vss deskew

* sampler inputs
{data_source(bits, times, amplitude)}
* slices
Xsr inp inn clk qr qrb vdd vss strongarm
Xlat qr clk qrl vdd vss rlatch
Xsf inp inn clkb qf qfb vdd vss strongarm

* divider, cleared until clk is low
Vrst rsts 0 pwl(0 {vdd} {release - 10e-12:.12g} {vdd} {release + 10e-12:.12g} 0)
Rrst rsts rst {{1k*rscale}}
Vword vword 0 {vdd}
Xdiv clk rst ck2 ck2b ck1 ck1b vword vss div4
Xdr qrl ck2 ck2b ck1 dr0 dr1 dr2 dr3 vword vss demux4
Xdf qf ck2 ck2b ck1 df0 df1 df2 df3 vword vss demux4

* word clock load of the fifo
Nfwp fw ck1 vdd vdd pmos_lvt l=21n nfin=4
Nfwn fw ck1 vss vss nmos_lvt l=21n nfin=4

.control
tran 0.5p {stop:.5g} 0 1p
wrdata words.txt v(ck1) {' '.join(f'v({name})' for name in OUTPUTS)} i(vclock) i(vword)
quit
.endc
.end
"""


def compare(words: np.ndarray, stream: np.ndarray) -> tuple[int, int, int]:
    """Errors and bits compared at the word alignment with the fewest errors, and that offset.

    Word j, q0 first, is compared with stream[offset + 4j ...]; only bits that fall
    inside the sent stream count, and an offset must compare MIN_BITS or more.
    """
    best = None
    count = words.shape[0]
    for offset in range(-4 * count, stream.size):
        index = offset + 4 * np.arange(count)[:, None] + np.arange(4)[None, :]
        inside = (index >= 0) & (index < stream.size)
        bits = int(np.count_nonzero(inside))
        if bits < MIN_BITS:
            continue
        errors = int(np.count_nonzero(words[inside] != stream[index[inside]]))
        if best is None or errors * best[1] < best[0] * bits:
            best = (errors, bits, offset)
    if best is None:
        raise SpiceError(f"fewer than {MIN_BITS} bits can be compared")
    return best


def energy_per_bit(time: np.ndarray, current: np.ndarray, vdd: float, start: float, stop: float) -> float:
    """Energy drawn from one supply over [start, stop], per bit of the lane, in fJ."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise SpiceError("no samples in the energy window")
    charge = -np.trapezoid(current[keep], time[keep])
    return float(charge * vdd / ((stop - start) * BIT_RATE) * 1e15)


def run_case(name: str, amplitude: float, workdir: Path) -> dict:
    corner = local_corner(name, workdir, CELLS)
    rise, fall = deskew.code_delay(corner, CODE, workdir / "clock")
    note(f"{name}: clk {rise * 1e12:.1f} ps, clkb {fall * 1e12:.1f} ps after the strobe")

    bits = np.array(prbs7(BITS))
    times = sample_times(rise, fall)
    release = FIRST_RISE + RELEASE_PERIOD * PERIOD + 0.75 * PERIOD + (rise + fall) / 2
    stop = times[-1] + TAIL_PERIODS * PERIOD
    folder = workdir / "words"
    (folder / "words.txt").unlink(missing_ok=True)
    run(deck(corner, bits, times, amplitude, release, stop), folder, "demux")

    waves = read_wrdata(folder / "words.txt", 3 + len(OUTPUTS))
    time = waves[:, 0]
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{name}: run stopped at {time[-1]:.4g} s")
    level = corner.vdd / 2
    edges = crossings(time, waves[:, 1], level, "rising")
    edges = edges[edges > release + 2 * PERIOD]
    if edges.size < 4:
        raise SpiceError(f"{name}: only {edges.size} ck1 rising edges after the release")

    # words as held at each ck1 rise, and how close any output moves to it
    changes = np.sort(np.concatenate([crossings(time, waves[:, 2 + k], level, edge_kind(rising))
                                      for k in range(len(OUTPUTS)) for rising in (True, False)]))
    if changes.size == 0:
        raise SpiceError(f"{name}: no demux4 output moved")
    margin = float(np.min(np.abs(edges[:, None] - changes[None, :])))
    values = np.array([np.interp(edges, time, waves[:, 2 + k]) > level
                       for k in range(len(OUTPUTS))]).T.astype(int)

    errors = compared = 0
    for side, stream in ((0, bits[0::2]), (1, bits[1::2])):
        wrong, counted, offset = compare(values[:, 4 * side:4 * side + 4], stream)
        note(f"{name}: {'rising' if side == 0 else 'falling'} slice {wrong} errors in {counted} bits, "
             f"word offset {offset}")
        errors += wrong
        compared += counted
    supplies = 2 + len(OUTPUTS)
    return {"errors": errors, "bits": compared, "margin": margin,
            "deskew_energy": energy_per_bit(time, waves[:, supplies], corner.vdd, times[0], times[-1]),
            "word_energy": energy_per_bit(time, waves[:, supplies + 1], corner.vdd, times[0], times[-1])}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    amplitudes = {**CASES, **EXTRA_CASES}
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(amplitudes)}; "
                        f"{' and '.join(CASES)} when none is given")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "demux")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    args.corners = args.corners or list(CASES)
    unknown = [name for name in args.corners if name not in amplitudes]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(run_case, name, amplitudes[name], args.workdir / name)
                for name in args.corners]
        results = [job.result() for job in jobs]

    failed = False
    for name, result in zip(args.corners, results):
        note(f"{name}: {amplitudes[name] * 1e3:.0f} mV at the samplers")
        figure("demux_errors", result["errors"])
        figure("demux_bits", result["bits"])
        figure("demux_word_margin_ps", result["margin"] * 1e12)
        figure("deskew_energy_fj_per_bit", result["deskew_energy"])
        figure("demux_energy_fj_per_bit", result["word_energy"])
        failed |= result["errors"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

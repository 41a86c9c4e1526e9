#!/usr/bin/env python3
"""The strobe path's drift at the trained codes, in supply and temperature (a make target, not in CI)."""

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bogrel import drift, lane, training
from bogrel.corners import corner_names, lane_corner
from bogrel.spice import ROOT, SpiceError, cpu_minutes, note

FAILURES = (SpiceError, ValueError, OSError)


def one_corner(name: str, workdir: Path, workers: int) -> tuple:
    """Training, then every drift case; returns the corner's table lines and whether all ran."""
    corner = lane_corner(name, workdir / name)
    dvt = lane.mismatch()
    lines = [f"corner {name} ({corner.vdd:.3f} V, {corner.temp:g} C)"]
    try:
        codes = training.train(corner, corner.workdir).codes
    except FAILURES as failure:
        return lines + [f"training failed: {failure}"], False
    setting = lane.Setting(codes["code_ref_r"], codes["code_ref_f"], codes["code_trim"], codes["code_sdl"],
                           codes["code_deskew"])
    lines.append(f"trained codes: trim {setting.trim}, reference DACs {setting.ref_r}/{setting.ref_f}, "
                 f"line {setting.sdl}, deskew {setting.deskew}")

    runs, same = drift.cases(corner)
    note(f"drift {name}: {len(runs)} strobe-only runs")

    def one(case):
        try:
            return case, drift.run_case(corner, corner.workdir / "drift" / case.name, setting, dvt, case)
        except FAILURES as failure:
            return case, failure

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, runs))

    settled = f"{drift.SETTLED_FROM + 1} to {drift.toggling_cycles(lane.pattern_burst(drift.BURST_BITS))}"
    lines.append(f"strobe-only deck, one BL{drift.BURST_BITS} burst, means over cycles {settled}")
    lines.append(f"{'case':<12} {'vdd_v':>6} {'temp_c':>6} {'clk_ps':>7} {'clkb_clk_ps':>11} "
                 f"{'d_clk_ps':>8} {'d_clkb_clk_ps':>13}")
    found = {case.name: result for case, result in done if isinstance(result, dict)}
    nominal = found.get("nominal")
    ran = True
    for case, result in done:
        if not isinstance(result, dict):
            lines.append(f"{case.name:<12} failed: {result}")
            ran = False
            continue
        if nominal is None:
            change = f"{'-':>8} {'-':>13}"
        else:
            change = (f"{(result['clk'] - nominal['clk']) * 1e12:8.2f} "
                      f"{(result['skew'] - nominal['skew']) * 1e12:13.2f}")
        lines.append(f"{case.name:<12} {result['vdd']:6.3f} {result['temp']:6g} {result['clk'] * 1e12:7.1f} "
                     f"{result['skew'] * 1e12:11.2f} {change}")
    for case in same:
        lines.append(f"{case.name:<12} the corner's own temperature: the nominal run, not repeated")

    if not ran:
        return lines + ["budget not checked: a run failed"], False
    try:
        check = drift.budget(corner, found)
    except FAILURES as failure:
        return lines + [f"budget not checked: {failure}"], False
    for clock, line in check.items():
        verdict = "met" if line["met"] else "MISS, above the drift line"
        lines.append(f"budget {clock}: 10 mV {line['supply'] * 1e12:.2f} ps + 20 C "
                     f"{line['temperature'] * 1e12:.2f} ps (from {line['from']}) = {line['total'] * 1e12:.2f} ps "
                     f"against {drift.BUDGET * 1e12:.1f} ps: {verdict}")
    return lines, True


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=corner_names())
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "drift")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    # every deck runs in a folder of its own, so the header and netlist paths must be absolute
    args.workdir = args.workdir.resolve()

    # corners side by side, each with its share of the ngspice processes
    side_by_side = min(args.workers, len(args.corner))
    per_corner = max(1, args.workers // side_by_side)
    lock = threading.Lock()

    def run(name):
        try:
            lines, ran = one_corner(name, args.workdir, per_corner)
        except FAILURES as failure:
            lines, ran = [f"corner {name} failed: {failure}"], False
        with lock:
            print("\n".join(lines) + "\n", flush=True)
        return lines, ran

    with ThreadPoolExecutor(max_workers=side_by_side) as pool:
        results = list(pool.map(run, args.corner))

    args.workdir.mkdir(parents=True, exist_ok=True)
    table = "\n\n".join("\n".join(lines) for lines, _ in results) + "\n"
    (args.workdir / "drift.txt").write_text(table)
    failed = [name for name, (_, ran) in zip(args.corner, results) if not ran]
    note(f"cpu_min {cpu_minutes():.1f}")
    if failed:
        note(f"runs failed at {', '.join(failed)}")
        return 1
    note(f"table in {args.workdir / 'drift.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

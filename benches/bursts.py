#!/usr/bin/env python3
"""The lane's burst run at the delay line's and the deskew's end codes (a make target, not in CI)."""

import argparse
import sys
from pathlib import Path

from bogrel import lane
from bogrel.corners import lane_corner
from bogrel.spice import ROOT, cpu_minutes, note


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "bursts")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    # every deck runs in a folder of its own, so the header and netlist paths must be absolute
    args.workdir = args.workdir.resolve()
    corner = lane_corner(args.corner, args.workdir / args.corner)
    results = lane.extreme_bursts(corner, args.workers)

    print(f"corner {args.corner}: two BL16 bursts, data moved against the strobe by the path's change")
    print("sdl deskew shift_ps strobe_edges_sent strobe_edges_at_pad clk_edges_reached words errors bits slip "
          "ck1_margin_ps clk_edges_outside")
    failed = False
    for result in results:
        head = (f"{result['sdl']} {result['deskew']} {result['shift_ps']:.1f} {result['sent']} "
                f"{result['strobe_edges']} {result['clk_edges']}")
        outside = len(result["outside"])
        if "failure" in result:
            print(f"{head} failed: {result['failure']} (clk edges outside: {outside})")
            failed = True
            continue
        print(f"{head} {'/'.join(map(str, result['words']))} {result['errors']} {result['bits']} "
              f"{result['slip']} {result['ck1_margin'] * 1e12:.1f} {outside}")
        failed |= result["errors"] > 0 or result["slip"] != results[0].get("slip")
    for result in results:
        for burst, after in result["outside"]:
            where = "before the first burst" if burst is None else f"{after * 1e12:.0f} ps after burst {burst}'s release"
            print(f"sdl {result['sdl']} deskew {result['deskew']}: clk edge outside the bursts, {where}")
    note(f"cpu_min {cpu_minutes():.1f}")
    note("every run must have every clk edge, no error and the trained codes' slip" if failed
         else "all runs match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

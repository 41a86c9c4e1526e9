#!/usr/bin/env python3
"""The lane's burst run at the delay line's and the deskew's end codes (a make target, not in CI)."""

import argparse
import sys
from pathlib import Path

from bogrel import lane
from bogrel.corners import local_corner
from bogrel.spice import ROOT, note

CELLS = ["odt40", "inmux", "avg_tap", "vfix", "refdac8", "preamp", "strongarm", "rlatch", "demux4", "div4",
         "deskew", "dqs_rx", "dqs_gate", "sdl", "biasdac8", "scale_ring"]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "bursts")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    corner = local_corner(args.corner, args.workdir / args.corner, CELLS)
    results = lane.extreme_bursts(corner, args.workers)

    print(f"corner {args.corner}: three BL16 bursts, data moved against the strobe by the path's change")
    print("sdl deskew shift_ps strobe_edges clk_edges words errors bits slip ck1_margin_ps")
    failed = False
    for result in results:
        head = (f"{result['sdl']} {result['deskew']} {result['shift_ps']:.1f} {result['strobe_edges']} "
                f"{result['clk_edges']}")
        if "failure" in result:
            print(f"{head} failed: {result['failure']}")
            failed = True
            continue
        print(f"{head} {'/'.join(map(str, result['words']))} {result['errors']} {result['bits']} "
              f"{result['slip']} {result['ck1_margin'] * 1e12:.1f}")
        failed |= result["errors"] > 0 or result["slip"] != results[0].get("slip")
    note("every run must have every clk edge, no error and the trained codes' slip" if failed
         else "all runs match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

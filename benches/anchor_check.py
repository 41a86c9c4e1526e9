"""The model's strobe edges held to the transistors, outside CI: at every corner the logic trains on the
model, and the lane's own 0101 deck then runs two codes below and above each edge that it found, with the
sweep's codes; the rising sampler of bit 0 must decide differently at the two."""

import argparse
import sys
from pathlib import Path

import numpy as np

from bogrel import blocks, lane, training
from bogrel.corners import corner_names, lane_corner
from bogrel.measure import bits_at, crossings
from bogrel.spice import ROOT, SpiceError

BITS = 16
MARGIN = 2
SETTLED_BITS = 8
# the strobe sweep runs with the reference bit's deskew at mid-range
SWEEP_DESKEW = 32
# rlatch hands slice R's decision on while clk is low, so it is read this long after clk falls
READ_AFTER_FALL = 60e-12


def decisions(corner, folder: Path, setting: lane.Setting, dvt: dict) -> list:
    """Slice R's settled decisions on 0101 at the setting's codes."""
    burst = lane.pattern_burst(BITS, blocks.ANCHOR_START)
    stop = burst.first_bit + (BITS + 3) * lane.UI
    waves = lane.run_lane(corner, folder, setting, dvt, [burst], stop, ["clk", "qr"],
                          f"lane on 0101 at sdl code {setting.sdl}, slice R's decisions")
    falls = crossings(waves["time"], waves["clk"], corner.vdd / 2, "falling")
    settled = falls[(falls > burst.first_bit + (BITS - SETTLED_BITS) * lane.UI) & (falls < burst.first_bit + BITS * lane.UI)]
    if settled.size < 2:
        raise SpiceError(f"{settled.size} settled clk falls at sdl code {setting.sdl}")
    return [int(bit) for bit in bits_at(waves["time"], waves["qr"], settled + READ_AFTER_FALL, corner.vdd / 2)]


def check_corner(name: str, work: Path) -> list:
    corner = lane_corner(name, work / name)
    trained = training.train(corner, corner.workdir)
    edges, codes = trained.logic["edges"], trained.codes
    rows = []
    for label in ("E1", "E2"):
        edge = edges.get(label)
        if edge is None:
            rows.append((name, label, None, None, None, "no edge found on the model"))
            continue
        found = {}
        for code in (edge - MARGIN, edge + MARGIN):
            if not 0 <= code <= 255:
                found[code] = None
                continue
            setting = lane.Setting(codes["code_ref_r"], codes["code_ref_f"], codes["code_trim"], code, SWEEP_DESKEW)
            found[code] = decisions(corner, corner.workdir / f"{label}_{code}", setting, trained.curves["mismatch"])
        low, high = found.values()
        if low is None or high is None:
            verdict = "a code beyond the line"
        elif len(set(low)) > 1 or len(set(high)) > 1:
            verdict = "decisions not settled"
        else:
            verdict = "flips" if low[0] != high[0] else "does not flip"
        rows.append((name, label, edge, low, high, verdict))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=corner_names())
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "anchor_check")
    args = parser.parse_args(argv)
    # the decks include their corner and cells by this path from their own folders
    args.workdir = args.workdir.resolve()
    names = [args.corner] if args.corner else corner_names()
    lines = [f"corner edge code decisions_at_code-{MARGIN} decisions_at_code+{MARGIN} verdict"]
    missed = 0
    for name in names:
        for corner, label, edge, low, high, verdict in check_corner(name, args.workdir):
            lines.append(f"{corner} {label} {edge} {low} {high} {verdict}")
            missed += verdict not in ("flips", "no edge found on the model")
    text = "\n".join(lines) + "\n"
    args.workdir.mkdir(parents=True, exist_ok=True)
    (args.workdir / "anchor_check.txt").write_text(text)
    print(text, end="")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

"""The model's strobe edges held to the transistors, outside CI: at every corner the logic trains on the
model, and the lane's own 0101 deck then runs two codes below and above each edge that it found, with the
sweep's codes; the rising sampler of bit 0 must decide differently at the two. Where it does not, the
deck steps on outward, two codes a run on the side where the transistors' edge lies, and records the
codes between which the sampler flips."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bogrel import blocks, lane, training
from bogrel.corners import corner_names, lane_corner
from bogrel.measure import bits_at, crossings
from bogrel.spice import ROOT, SpiceError

# after the idle-low preamble the sampler's input wanders for about 10 strobe cycles (at tt, line
# code 232, slice R decides 0 for 10 cycles and 1 from then on, with a 3 or a 6 ns start alike), so
# the decisions are read on the last 8 cycles of 24
BITS = 48
MARGIN = 2
SETTLED_BITS = 16
# the outward search stops this many codes from the model's edge
REACH = 12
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


def steady(found: list):
    """The decision that every settled cycle gave, or None where they differ."""
    return found[0] if len(set(found)) == 1 else None


def transistor_flip(decide, edge: int, rising: bool) -> str:
    """Where slice R's settled decision changes on transistors, stepping outward from the model's edge.

    decide(code) gives the settled decisions at a code. A rising edge (in the sweep's sense) reads 0
    below it and 1 above it, a falling edge the other way round.
    """
    below = 0 if rising else 1
    code = edge + MARGIN
    while True:
        value = steady(decide(code))
        if value is None:
            return f"the decisions change within the run at {code}"
        step = 2 if value == below else -2
        nearer = code + step
        if abs(nearer - edge) > REACH or not 0 <= nearer <= 255:
            return f"no flip within {REACH} codes"
        after = steady(decide(nearer))
        if after is None:
            return f"the decisions change within the run at {nearer}"
        if after != value:
            low, high = sorted((code, nearer))
            return f"flips between {low} and {high}"
        code = nearer


def check_corner(name: str, work: Path) -> list:
    corner = lane_corner(name, work / name)
    trained = training.train(corner, corner.workdir)
    edges, codes = trained.logic["edges"], trained.codes
    runs = {}

    def decide(code):
        if code not in runs:
            setting = lane.Setting(codes["code_ref_r"], codes["code_ref_f"], codes["code_trim"], code, SWEEP_DESKEW)
            runs[code] = decisions(corner, corner.workdir / f"sdl_{code}", setting, trained.curves["mismatch"])
        return runs[code]

    # both edges' first pair of runs side by side, then each edge's search on a worker of its own
    first = [code for label in ("E1", "E2") if edges.get(label) is not None
             for code in (edges[label] - MARGIN, edges[label] + MARGIN) if 0 <= code <= 255]
    with ThreadPoolExecutor(max_workers=len(first) or 1) as pool:
        list(pool.map(decide, first))
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda label: check_edge(name, label, edges, decide), ("E1", "E2")))


def check_edge(name: str, label: str, edges: dict, decide) -> tuple:
    edge = edges.get(label)
    if edge is None:
        return (name, label, None, None, None, "no edge found on the model", "")
    low_code, high_code = edge - MARGIN, edge + MARGIN
    if not (0 <= low_code and high_code <= 255):
        return (name, label, edge, None, None, "a code beyond the line", "")
    low, high = decide(low_code), decide(high_code)
    if steady(low) is not None and steady(high) is not None and low[0] != high[0]:
        return (name, label, edge, low, high, "flips", f"flips between {low_code} and {high_code}")
    return (name, label, edge, low, high, "does not flip",
            transistor_flip(decide, edge, edges[f"{label}_kind"] == "rising"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=corner_names())
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "anchor_check")
    args = parser.parse_args(argv)
    # the decks include their corner and cells by this path from their own folders
    args.workdir = args.workdir.resolve()
    names = [args.corner] if args.corner else corner_names()
    lines = [f"corner edge code decisions_at_code-{MARGIN} decisions_at_code+{MARGIN} verdict; on transistors"]
    missed = 0
    for name in names:
        for corner, label, edge, low, high, verdict, where in check_corner(name, args.workdir):
            lines.append(f"{corner} {label} {edge} {low} {high} {verdict}; {where}")
            missed += verdict not in ("flips", "no edge found on the model")
    text = "\n".join(lines) + "\n"
    args.workdir.mkdir(parents=True, exist_ok=True)
    (args.workdir / "anchor_check.txt").write_text(text)
    print(text, end="")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Bathtub of both slices from the model's bathtub record, about each slice's sampling instant."""

import argparse
import json
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FLOOR = 1e-18
SLICES = (("r", "rising slice (clk)"), ("f", "falling slice (clkb)"))


def load(source: Path) -> dict:
    try:
        record = json.loads(source.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"{source}: no bathtub record ({error})")
    for key in ("rate", "note", "corner", "slices"):
        if key not in record:
            raise SystemExit(f"{source}: the record has no {key}")
    for side, _ in SLICES:
        data = record["slices"].get(side)
        if data is None or len(data.get("phase_ps", [])) < 2 or len(data["phase_ps"]) != len(data.get("rate", [])):
            raise SystemExit(f"{source}: slice {side} has no bathtub")
    return record


def plot(source: Path, target: Path, title: str) -> None:
    record = load(source)
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for (side, label), colour in zip(SLICES, ("tab:blue", "tab:orange")):
        data = record["slices"][side]
        rate = np.clip(np.asarray(data["rate"], dtype=float), FLOOR, 1.0)
        axis.semilogy(data["phase_ps"], rate, color=colour, linewidth=1.0,
                      label=f"{label}: setup {data['setup_ps']:.1f} ps, hold {data['hold_ps']:.1f} ps")
        for edge in data["eye_ps"]:
            axis.axvline(edge, color=colour, linewidth=0.5, linestyle=":")
    axis.axhline(record["rate"], color="black", linewidth=0.6, linestyle="--")
    axis.axvline(0, color="black", linewidth=0.6)
    axis.set_ylim(FLOOR, 1.0)
    axis.set_xlabel("sampling point from the trained instant (ps)", fontsize=8)
    axis.set_ylabel("bit error rate (estimate)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="lower right")
    heading = textwrap.fill(title, 90) + "\n" + textwrap.fill(record["note"], 110)
    axis.set_title(heading, fontsize=7)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    plot(args.source, args.target, args.title)


if __name__ == "__main__":
    main()

"""Eye at the sampler inputs from a lane run's eye.npz, about each sampler's instant and threshold."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def plot(source: Path, target: Path, title: str) -> None:
    data = np.load(source)
    tau = data["tau"] * 1e12
    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, name, label in ((axes[0], "rising", "rising slice (clk)"),
                              (axes[1], "falling", "falling slice (clkb)")):
        traces = data[name] * 1e3
        if traces.size == 0:
            raise SystemExit(f"{source}: no {name} traces")
        axis.plot(tau, traces.T, color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.axvline(0, color="black", linewidth=0.6)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("time from the sampling instant (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("outp - outn - threshold (mV)", fontsize=8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    plot(args.source, args.target, args.title)


if __name__ == "__main__":
    main()

"""Every code of a training around the lane model against time, from its training.json."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SHOWN_STEPS = ("trim", "scale", "offset", "vref", "strobe", "deskew", "centre", "align")
LABEL_GAP = 0.06


def series(points, end, bit=None):
    """Times in µs and values of a step trace held to the training's end."""
    times = [t * 1e-3 for t, _ in points] + [end * 1e-3]
    values = [v if bit is None else v[bit] for _, v in points]
    return times, values + values[-1:]


def plot(source: Path, target: Path, title: str) -> None:
    data = json.loads(source.read_text())
    trace = data.get("trace")
    if not trace:
        raise SystemExit(f"{source}: no trace")
    missing = [key for key in ("code_r", "code_f", "deskew", "sdl", "trim", "step", "end") if key not in trace]
    if missing:
        raise SystemExit(f"{source}: the trace has no {', '.join(missing)}")
    end = trace["end"]
    bits = len(trace["code_r"][0][1])

    figure, axes = plt.subplots(3, 1, figsize=(7, 4.6), sharex=True)
    for bit in range(bits):
        colour = f"C{bit}"
        axes[0].plot(*series(trace["code_r"], end, bit), drawstyle="steps-post", color=colour, linewidth=0.7)
        axes[0].plot(*series(trace["code_f"], end, bit), drawstyle="steps-post", color=colour, linewidth=0.7,
                     linestyle="--")
        axes[1].plot(*series(trace["deskew"], end, bit), drawstyle="steps-post", color=colour, linewidth=0.7,
                     label=f"bit {bit}")
    axes[1].plot(*series(trace["trim"], end), drawstyle="steps-post", color="black", linewidth=0.9,
                 label="dqs_rx trim")
    axes[2].plot(*series(trace["sdl"], end), drawstyle="steps-post", color="black", linewidth=0.9)
    axes[0].set_ylabel("refdac8\n(R solid, F dashed)", fontsize=7)
    axes[1].set_ylabel("deskew, trim", fontsize=7)
    axes[2].set_ylabel("strobe delay", fontsize=7)
    axes[1].legend(fontsize=5, ncol=5, loc="center", frameon=False)

    # the steps, labelled at their starts, with short ones sharing a label
    labels = []
    for begin, name in trace["step"]:
        if name not in SHOWN_STEPS:
            continue
        for axis in axes:
            axis.axvline(begin * 1e-3, color="grey", linewidth=0.4)
        if labels and begin - labels[-1][0] < LABEL_GAP * end:
            labels[-1][1].append(name)
        else:
            labels.append((begin, [name]))
    for begin, names in labels:
        axes[0].text(begin * 1e-3, 1.02, ", ".join(names), transform=axes[0].get_xaxis_transform(), fontsize=6,
                     ha="left", va="bottom")
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.set_xlim(0, end * 1e-3)
    axes[2].set_xlabel("time from the training's start (µs)", fontsize=8)
    flags = ", ".join(data["flags"]) or "none"
    figure.suptitle(f"{title}\n{data['cycles']} cycles ({data['training_us']:.2f} µs), flags: {flags}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="training.json from the training on the model")
    parser.add_argument("target", type=Path)
    parser.add_argument("--title", required=True, help="the run that made the training")
    args = parser.parse_args()
    plot(args.source, args.target, args.title)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Victim insertion loss and crosstalk of the DQ channel ladder against the analytic line."""

import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bogrel import channel, spice

ROOT = Path(__file__).resolve().parent.parent
LOAD = channel.TERMINATION


def instance(tag, driven):
    ends = [f"{side}{line}{tag}" for side in "nf" for line in (1, 2, 3)]
    rows = [f"X{tag} {' '.join(ends)} 0 dq_channel", f"V{tag} src{tag} 0 dc 0 ac 1"]
    for end in ends:
        if end == f"n{driven}{tag}":
            rows.append(f"R{end} src{tag} {end} {LOAD:g}")
        else:
            rows.append(f"R{end} {end} 0 {LOAD:g}")
    return "\n".join(rows)


def simulate(folder):
    deck = f"""* dq_channel insertion loss and crosstalk
.include {ROOT / 'channel' / 'dq_channel.sp'}
{instance('v', 2)}
{instance('a', 1)}
.control
ac lin 500 10meg 10g
wrdata channel_loss.txt v(f2v) v(n2a) v(f2a)
meas ac loss_4g find vdb(f2v) at=4g
.endc
.end
"""
    spice.run(deck, folder, "channel_loss", measures=["loss_4g"])
    data = np.loadtxt(folder / "channel_loss.txt", ndmin=2)
    if data.shape[1] != 9:
        raise spice.SpiceError(f"channel_loss.txt has {data.shape[1]} columns, expected 9")
    waves = [2 * (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]) for k in range(3)]
    return data[:, 0], waves


def main():
    with tempfile.TemporaryDirectory() as folder:
        f, (victim, near, far) = simulate(Path(folder))
    analytic_near, analytic_far = channel.crosstalk(f)
    db = lambda x: 20 * np.log10(np.abs(x))
    ghz = f / 1e9

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for wave, analytic, label, colour in (
            (victim, channel.s21(f), "victim S21", "C0"),
            (near, analytic_near, "near-end crosstalk, one neighbour", "C1"),
            (far, analytic_far, "far-end crosstalk, one neighbour", "C2")):
        axis.plot(ghz, db(wave), colour, label=label)
        axis.plot(ghz, db(analytic), colour, linestyle="--", linewidth=1)
    axis.plot([], [], "k--", linewidth=1, label="analytic RLGC line")
    loss = -np.interp(4.0, ghz, db(victim))
    axis.axvline(4.0, color="grey", linewidth=0.5)
    axis.annotate(f"{loss:.2f} dB at 4 GHz", (4.0, -loss), xytext=(4.3, -loss + 3))
    axis.set_xlim(0, 10)
    axis.set_ylim(-60, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB), 40 ohm ends")
    axis.set_title("ngspice .ac of channel/dq_channel.sp, every end 40 ohm, pads left out",
                   fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bogrel import channel, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent
LADDERS = ROOT / "channel"
LOAD = channel.TERMINATION


def coupled(tag, driven):
    """A dq_channel instance with a 40 ohm source on line `driven` and 40 ohm at every other end."""
    ends = [f"{side}{line}{tag}" for side in "nf" for line in (1, 2, 3)]
    rows = [f"X{tag} {' '.join(ends)} 0 dq_channel"]
    for end in ends:
        if end == f"n{driven}{tag}":
            rows.append(f"R{end} src{tag} {end} {LOAD:g}")
        else:
            rows.append(f"R{end} {end} 0 {LOAD:g}")
    return "\n".join(rows)


def ac_deck():
    return f"""* ladder against the analytic line, .ac
.param cscale=1.15
.include {LADDERS / 'dq_channel.sp'}
.include {LADDERS / 'dqs_line.sp'}
.include {LADDERS / 'pads.sp'}
Vv srcv 0 dc 0 ac 1
{coupled('v', 2)}
Va srca 0 dc 0 ac 1
{coupled('a', 1)}
Vs srcs 0 dc 0 ac 1
Rs srcs ns {LOAD:g}
Xs ns fs 0 dqs_line
Rfs fs 0 {LOAD:g}
Vp padp 0 dc 0 ac 1
Xd padp 0 dram_pad
Xr padp 0 rx_pad
.control
ac dec 40 100meg 10g
wrdata ladder_ac.txt v(f2v) v(n2a) v(f2a) v(fs)
let pad_current = imag(i(vp))
meas ac pad_current find pad_current at=1g
.endc
.end
"""


def db(value):
    return 20 * np.log10(np.abs(value))


@pytest.fixture(scope="module")
def ladder_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    values = spice.run(ac_deck(), folder, "ladder_ac", measures=["pad_current"])
    data = np.loadtxt(folder / "ladder_ac.txt", ndmin=2)
    assert data.shape[1] == 12
    f = data[:, 0]
    waves = [2 * (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]) for k in range(4)]
    return f, waves, values


def test_generated_ladders_are_current(tmp_path):
    subprocess.run([sys.executable, str(LADDERS / "make_channel.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("dq_channel.sp", "dqs_line.sp"):
        assert (tmp_path / name).read_text() == (LADDERS / name).read_text(), name


def test_victim_loss_at_4ghz(ladder_ac):
    f, (victim, _, _, _), _ = ladder_ac
    loss = -np.interp(np.log(4e9), np.log(f), db(victim))
    assert loss == pytest.approx(5.0, abs=0.2)


def test_ladder_follows_the_analytic_line(ladder_ac):
    f, (victim, near, far, strobe), _ = ladder_ac
    band = f <= 8e9
    analytic_near, analytic_far = channel.crosstalk(f)
    assert np.max(np.abs(db(victim) - db(channel.s21(f)))[band]) < 0.2
    assert np.max(np.abs(db(strobe) - db(channel.s21(f, lines=1)))[band]) < 0.2
    assert np.max(np.abs(db(near) - db(analytic_near))[band]) < 0.5
    assert np.max(np.abs(db(far) - db(analytic_far))[band]) < 0.5


def test_pads(ladder_ac):
    *_, values = ladder_ac
    capacitance = abs(values["pad_current"]) / (2 * np.pi * 1e9)
    assert capacitance == pytest.approx(0.2e-12 + 0.25e-12 * 1.15, rel=1e-3)


def test_pulse_matches_inverse_fft(tmp_path):
    """A one-UI pulse through the ladder against the analytic line's S21 by inverse FFT.

    Tolerance: 2 % of the peak at every time, 1 % on the peak and 2 ps on its time.
    """
    source = stimulus.nrz_pwl([1], 1.0, 100e-12)
    deck = f"""* ladder pulse response
.include {LADDERS / 'dq_channel.sp'}
Vv srcv 0 {source}
{coupled('v', 2)}
.control
tran 0.5p 3n
linearize
wrdata pulse.txt v(f2v)
meas tran peak max v(f2v)
.endc
.end
"""
    spice.run(deck, tmp_path, "pulse", measures=["peak"])
    data = spice.read_wrdata(tmp_path / "pulse.txt", 1)
    time, ladder = data[:, 0], data[:, 1]

    grid = np.arange(0, 20e-9, 0.25e-12)
    analytic = np.interp(time, grid, channel.response(grid, np.interp(grid, *stimulus.pwl_points(source))))

    peak = analytic.max()
    assert peak > 0.3
    assert np.max(np.abs(ladder - analytic)) < 0.02 * peak
    assert ladder.max() == pytest.approx(peak, rel=0.01)
    assert time[ladder.argmax()] == pytest.approx(time[analytic.argmax()], abs=2e-12)

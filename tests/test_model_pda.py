import numpy as np
import pytest

from model import curves as curves_module
from model import fixture, pda

UI = 125e-12
SWING = fixture.SWING


def ideal(**options):
    return curves_module.from_dict(fixture.ideal(**options))


def smooth_fraction(level):
    x = np.linspace(0, 1, 100001)
    return x[np.argmin(np.abs(3 * x ** 2 - 2 * x ** 3 - level))]


def test_clean_pulse_opens_the_whole_swing():
    eye = pda.pad_eye(ideal())
    assert eye.height == pytest.approx(SWING, rel=1e-3)
    assert eye.isi_height == pytest.approx(SWING, rel=1e-3)
    assert eye.width(SWING / 2) == pytest.approx(UI, abs=1e-12)
    # at a quarter of the swing the edges close the eye by (1 - 2a) of the 40 ps edge
    assert eye.width(SWING / 4) == pytest.approx(UI - (2 * smooth_fraction(0.75) - 1) * 40e-12, abs=0.5e-12)


@pytest.mark.parametrize("reflection", [0.03, -0.03])
def test_postcursor_lifts_the_zero_or_lowers_the_one(reflection):
    eye = pda.pad_eye(ideal(reflection=reflection))
    best = int(np.argmax(eye.high - eye.low))
    assert eye.height == pytest.approx(SWING - abs(reflection), rel=2e-3)
    # the pulse is SWING for one UI, then `reflection` for the next
    assert eye.low[best] == pytest.approx(max(reflection, 0.0), abs=1e-4)
    assert eye.high[best] == pytest.approx(SWING + min(reflection, 0.0), abs=1e-4)


def test_each_aggressor_closes_by_its_own_size():
    quiet = pda.pad_eye(ideal())
    one = pda.pad_eye(ideal(crosstalk=(0.010, 0.0)))
    both = pda.pad_eye(ideal(crosstalk=(0.010, 0.025)))
    assert quiet.height - one.height == pytest.approx(0.010, abs=2e-4)
    assert quiet.height - both.height == pytest.approx(0.035, abs=2e-4)
    assert both.isi_height == pytest.approx(quiet.isi_height)


def test_sampler_eye_carries_the_gain():
    curves = ideal(gain=3.0)
    eye = pda.sampler_eye(curves, "r", 0.11)
    assert eye.height == pytest.approx(3.0 * SWING, rel=5e-3)
    assert pda.gain_at(curves, "f", 0.11) == pytest.approx(3.0, rel=0.01)


def test_slow_preamp_loses_gain_at_4ghz():
    # the fixture's slice R answers as one pole of 22 ps
    curves = curves_module.from_dict(fixture.curves())
    ratio = pda.gain_at(curves, "r", 0.11, 4e9) / pda.gain_at(curves, "r", 0.11, 1e6)
    assert ratio == pytest.approx(1 / np.hypot(1, 2 * np.pi * 4e9 * 22e-12), abs=0.01)


def test_shut_eye_has_no_edges():
    eye = pda.pad_eye(ideal())
    assert eye.edges(SWING * 1.2) is None
    assert eye.width(-0.01) == 0.0

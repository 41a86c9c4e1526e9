import numpy as np
import pytest

from bogrel.stimulus import prbs7, prbs15
from model import curves as curves_module
from model import eye, fixture

UI = 125e-12
GAIN = 2.0
RISE = 40e-12
SWING = 0.22
START = 4e-9
BITS = 96


def ideal(**options):
    return curves_module.from_dict(fixture.ideal(**options))


CODES = {"code_ref_r": 56, "code_ref_f": 56, "code_sdl": 0, "code_deskew": 32}


def burst():
    return prbs7(BITS, 51), (prbs15(BITS, 0x5133), prbs15(BITS, 0x4A0B))


def smooth_fraction(level):
    """Where smoothstep reaches `level`."""
    x = np.linspace(0, 1, 100001)
    return x[np.argmin(np.abs(3 * x ** 2 - 2 * x ** 3 - level))]


def test_ideal_line_gives_the_known_eye():
    victim, aggressors = burst()
    window = (START + 1.5e-9, START + BITS * UI)
    eyes = eye.compared(ideal(), CODES, victim, aggressors, START, window)
    a = smooth_fraction(0.25)
    width = (UI - (1 - 2 * a) * RISE) / UI
    for side in "rf":
        assert eyes[side][0] == pytest.approx(GAIN * SWING, rel=2e-3)
        assert eyes[side][1] == pytest.approx(width, abs=0.01)


def test_late_falling_slice_is_the_worse_one():
    victim, aggressors = burst()
    window = (START + 1.5e-9, START + BITS * UI)
    eyes = eye.compared(ideal(duty_error=55e-12), CODES, victim, aggressors, START, window)
    assert eyes["f"][0] < 0.8 * eyes["r"][0]
    assert eyes["worse"] == (eyes["f"][0], min(eyes["r"][1], eyes["f"][1]))


def test_crosstalk_and_loss_close_the_fixture_eye():
    victim, aggressors = burst()
    window = (START + 1.5e-9, START + BITS * UI)
    curves = curves_module.from_dict(fixture.curves())
    quiet = eye.compared(ideal(), CODES, victim, aggressors, START, window)
    lossy = eye.compared(curves, {"code_ref_r": 56, "code_ref_f": 49, "code_sdl": 120, "code_deskew": 32},
                         victim, aggressors, START, window)
    assert 0 < lossy["worse"][0] < quiet["worse"][0]


def test_missing_code_fails():
    victim, aggressors = burst()
    with pytest.raises(ValueError, match="code_sdl"):
        eye.compared(ideal(), {"code_ref_r": 56, "code_ref_f": 56, "code_deskew": 32}, victim, aggressors,
                     START, (START + 1.5e-9, START + BITS * UI))


def test_error_in_per_cent():
    assert eye.error_pct((0.12, 0.9), (0.10, 1.0)) == pytest.approx((20.0, -10.0))


def with_samples(share, **options):
    """Ideal curves whose anchor run saw each slice's samples at `share` of the model's, about
    its threshold."""
    return fixture.with_samples(fixture.ideal(**options), share)


def test_kickback_share_comes_from_the_anchor_samples():
    shares = eye.kickback(curves_module.from_dict(with_samples({"r": 0.8, "f": 0.7})))
    assert shares["r"] == pytest.approx(0.8, abs=0.01)
    assert shares["f"] == pytest.approx(0.7, abs=0.01)
    assert eye.kickback(ideal()) == pytest.approx({"r": 1.0, "f": 1.0})


def test_kickback_without_anchor_samples_fails():
    data = fixture.ideal()
    del data["anchor"]["sampled"]
    with pytest.raises(ValueError, match="kickback"):
        eye.kickback(curves_module.from_dict(data))


def test_kickback_lowers_the_height_and_keeps_the_width():
    victim, aggressors = burst()
    window = (START + 1.5e-9, START + BITS * UI)
    plain = eye.compared(ideal(), CODES, victim, aggressors, START, window)
    kicked = eye.compared(curves_module.from_dict(with_samples({"r": 0.8, "f": 0.6})), CODES, victim, aggressors,
                          START, window)
    assert kicked["r"][0] == pytest.approx(0.8 * plain["r"][0], rel=0.01)
    assert kicked["f"][0] == pytest.approx(0.6 * plain["f"][0], rel=0.01)
    assert kicked["worse"][0] == kicked["f"][0]
    assert kicked["r"][1] == pytest.approx(plain["r"][1], abs=0.005)


def test_garbled_anchor_samples_fail():
    data = with_samples({"r": 0.8, "f": 0.8})
    data["anchor"]["sampled"]["f"]["values"].pop()
    with pytest.raises(ValueError, match=r"anchor\.sampled\.f\.values"):
        curves_module.from_dict(data)

import numpy as np
import pytest

from model import curves as curves_module
from model import fixture, timing


def make(**options):
    return curves_module.from_dict(fixture.curves(**options))


def test_anchor_delay_is_the_whole_delay():
    assert timing.anchor_delay(make(clk_delay=650e-12)) * 1e12 == pytest.approx(650.0)
    assert timing.anchor_delay(make(clk_delay=520e-12)) * 1e12 == pytest.approx(520.0)


def test_delay_moves_by_curve_differences():
    curves = make()
    base = timing.clock_delay(curves, "r", 0, 32)
    assert timing.clock_delay(curves, "r", 255, 32) - base == pytest.approx(curves.sdl[255] - curves.sdl[0])
    assert (timing.clock_delay(curves, "r", 0, 63) - base
            == pytest.approx(curves.deskew["clk"][63] - curves.deskew["clk"][32]))
    assert timing.clock_delay(curves, "r", 0, 10) < base


def test_falling_slice_carries_the_duty_error():
    data = fixture.curves(duty_error=3e-12)
    data["deskew"]["clkb"] = [value + 0.1e-12 * code for code, value in enumerate(data["deskew"]["clk"])]
    curves = curves_module.from_dict(data)
    gap = timing.clock_delay(curves, "f", 100, 20) - timing.clock_delay(curves, "r", 100, 20)
    # clkb's own code difference from the probe code 32 counts, its offset at the probe does not
    assert gap == pytest.approx(3e-12 - 1.2e-12)


def test_instants_add_the_aperture():
    curves = make()
    starts = np.array([0.0, 250e-12])
    got = timing.instants(curves, "r", 0, 32, starts)
    assert np.allclose(got - starts, 650e-12 + curves.aperture)


def test_anchor_that_disagrees_with_itself_fails():
    data = fixture.curves()
    data["anchor"]["clk_phase"] += 20e-12
    with pytest.raises(ValueError, match="settled phase"):
        timing.anchor_delay(curves_module.from_dict(data))


def test_codes_off_the_curve_fail():
    with pytest.raises(ValueError):
        timing.clock_delay(make(), "r", 256, 32)

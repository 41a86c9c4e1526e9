import numpy as np
import pytest

from model import curves as curves_module
from model import fixture, pad

UI = 125e-12


@pytest.fixture(scope="module")
def curves():
    return curves_module.from_dict(fixture.curves())


def test_step_is_zero_before_and_settled_after(curves):
    assert pad.step_at(curves, "victim", -1e-9) == 0.0
    assert pad.step_at(curves, "victim", 20e-9) == pytest.approx(curves.pulses.victim[-1])


def test_single_bit_is_the_difference_of_two_steps(curves):
    times = np.linspace(0, 3e-9, 301)
    start = 0.5e-9
    got = pad.wave(curves, [1], ([0], [0]), start, times)
    expected = (curves.pulses.rest + pad.step_at(curves, "victim", times - start)
                - pad.step_at(curves, "victim", times - start - UI))
    assert np.allclose(got, expected)
    assert np.allclose(pad.pulse(curves, "victim", times - start) + curves.pulses.rest, got)


def test_long_run_of_ones_reaches_the_swing(curves):
    times = np.array([0.0, 7.9e-9])
    got = pad.wave(curves, [1] * 70, ([0] * 70, [0] * 70), 0.0, times)
    assert got[0] == pytest.approx(curves.pulses.rest)
    assert got[1] == pytest.approx(curves.pulses.rest + curves.pulses.victim[-1], rel=1e-3)


def test_aggressors_add_on_their_own_lines(curves):
    times = np.linspace(0, 2e-9, 201)
    quiet = pad.wave(curves, [0, 1, 0], ([0, 0, 0], [0, 0, 0]), 0.0, times)
    one = pad.wave(curves, [0, 1, 0], ([1, 0, 0], [0, 0, 0]), 0.0, times)
    three = pad.wave(curves, [0, 1, 0], ([0, 0, 0], [0, 0, 1]), 0.0, times)
    assert np.allclose(one - quiet, pad.line_wave(curves, "aggressor_1", [1], 0.0, times))
    assert np.allclose(three - quiet, pad.line_wave(curves, "aggressor_3", [1], 2 * UI, times))
    assert not np.allclose(one, three)


def test_bad_bits_fail(curves):
    with pytest.raises(ValueError):
        pad.wave(curves, [1, 2], ([0, 0], [0, 0]), 0.0, [0.0])
    with pytest.raises(ValueError):
        pad.wave(curves, [1, 0], ([0, 0],), 0.0, [0.0])

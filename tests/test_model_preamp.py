import numpy as np
import pytest

from model import curves as curves_module
from model import fixture, preamp


@pytest.fixture(scope="module")
def curves():
    return curves_module.from_dict(fixture.curves())


def test_static_input_gives_the_static_curve(curves):
    times = np.arange(200) * 1e-12
    out = preamp.output(curves, "r", times, np.full(200, 0.03))
    assert np.allclose(out, preamp.static(curves, "r", 0.03))


def test_small_step_reproduces_the_measured_response(curves):
    dt = curves.preamp.step_dt
    times = np.arange(400) * dt
    size = 2e-3
    inp = np.where(times >= 100 * dt, size, 0.0)
    out = preamp.output(curves, "f", times, inp)
    shape = preamp.normalised_step(curves, "f")
    moved = (out[100:399] - out[0]) / (out[-1] - out[0])
    # the input moves over the grid interval before sample 100, as a one-interval ramp
    assert np.allclose(moved, 0.5 * (shape[:299] + shape[1:300]), atol=1e-3)
    assert not np.allclose(moved[1:], shape[:298], atol=1e-3)
    assert (out[-1] - out[0]) / size == pytest.approx(preamp.gain(curves, "f", 0.001), rel=0.02)


def test_delay_to_half_of_the_step(curves):
    # the fixture's step starts 4 ps late and rises with 24 ps: 4 + 24 ln 2
    assert preamp.delay(curves, "f") * 1e12 == pytest.approx(4 + 24 * np.log(2), abs=0.3)
    assert preamp.delay(curves, "r") < preamp.delay(curves, "f")


def test_inverse_of_the_static_curve(curves):
    x = preamp.inverse(curves, "r", 0.016)
    assert preamp.static(curves, "r", x) == pytest.approx(0.016, abs=1e-5)
    with pytest.raises(ValueError):
        preamp.inverse(curves, "r", 5.0)


def test_periodic_matches_a_long_run(curves):
    dt = 1e-12
    period = 250
    one = np.where(np.arange(period) < 125, 0.05, -0.05)
    long = np.tile(one, 6)
    settled = preamp.output(curves, "r", dt * np.arange(long.size), long)[-period:]
    assert np.allclose(preamp.periodic(curves, "r", dt, one), settled, atol=1e-6)


def test_uneven_grid_and_bad_side_fail(curves):
    with pytest.raises(ValueError):
        preamp.output(curves, "r", [0.0, 1e-12, 3e-12], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        preamp.static(curves, "x", 0.0)

import numpy as np
import pytest

from bogrel import calibrate


def linear_dac(step=2e-3):
    return step * np.arange(256)


def comparator(trip, rng, step=2e-3):
    """A sampler whose input sits exactly on the reference at a fractional code."""
    return calibrate.level_sampler(step * trip, linear_dac(step), 0.0, rng)


@pytest.mark.parametrize("trip", [80.3, 41.6])
def test_loop_converges_to_trip(trip):
    result = calibrate.dither_loop(comparator(trip, np.random.default_rng(3)), 64, 0, 255, 5)
    assert not result.timed_out
    assert abs(result.code - trip) <= 1.0
    assert len(result.turns) == calibrate.REVERSALS


def test_loop_waits_between_steps():
    result = calibrate.dither_loop(comparator(80.3, np.random.default_rng(3)), 64, 0, 255, 5)
    assert result.words == result.steps * 6 + 1


def test_loop_holds_mean_of_last_two_reversals():
    turns = iter([1, 1, 1, 0, 0, 1, 0, 1, 0])
    result = calibrate.dither_loop(lambda code: np.full(8, next(turns)), 10, 0, 63, 0)
    assert result.turns == [13, 11, 12, 11]
    assert result.code == 12


def test_trip_outside_range_times_out():
    result = calibrate.dither_loop(comparator(300.0, np.random.default_rng(4)), 64, 0, 255, 5)
    assert result.timed_out
    assert result.code == 255
    assert result.steps == 2 * 255


def test_trim_loop_sign():
    rng = np.random.default_rng(5)
    result = calibrate.dither_loop(calibrate.trim_sampler(20.4, 2.2e-3, rng), 32, 0, 63, 5, sign=-1)
    assert not result.timed_out and abs(result.code - 20.4) <= 1.0
    wrong = calibrate.dither_loop(calibrate.trim_sampler(20.4, 2.2e-3, rng), 32, 0, 63, 5, sign=1)
    assert wrong.timed_out


def test_start_outside_range_fails():
    with pytest.raises(ValueError):
        calibrate.dither_loop(lambda code: np.ones(8), 70, 0, 63, 3)


def test_vote_is_strict_majority():
    assert calibrate.vote([1, 1, 1, 1, 1, 0, 0, 0]) == 1
    assert calibrate.vote([1, 1, 1, 1, 0, 0, 0, 0]) == 0
    assert calibrate.vote([0, 0, 0, 1, 1, 1, 1, 1]) == 1

import numpy as np
import pytest

from bogrel import receiver
from bogrel.spice import SpiceError


@pytest.mark.parametrize("trip", [0.5, 17.5, 31.5, 62.5])
def test_bisection_finds_trip(trip):
    asked = []

    def decides_high(code):
        asked.append(code)
        return code > trip

    assert receiver.bisect_trip(decides_high) == trip
    assert len(asked) <= 8


@pytest.mark.parametrize("always", [False, True])
def test_bisection_out_of_range_fails(always):
    with pytest.raises(SpiceError):
        receiver.bisect_trip(lambda code: always)


def test_offset_figures_count_and_worst():
    outside, largest = receiver.offset_figures([0.01, -0.045, 0.02], [True, False, True])
    assert outside == 1
    assert largest == pytest.approx(0.045)


def test_offset_figures_reject_garbage():
    with pytest.raises(ValueError):
        receiver.offset_figures([0.01, np.nan], [True, True])
    with pytest.raises(ValueError):
        receiver.offset_figures([], [])


def test_seed_draws_fixed():
    first, again = receiver.seed_offsets(4), receiver.seed_offsets(4)
    assert first == again
    assert len(set(first)) == 4

import numpy as np
import pytest

from bogrel import receiver
from bogrel.spice import ROOT, Corner, SpiceError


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


@pytest.mark.parametrize("level, high", [(0.69, True), (0.01, False)])
def test_held_level_reads_the_monitor(level, high):
    assert receiver.held_level(level, level, 0.70, 32) is high


@pytest.mark.parametrize("monitor, out", [(0.69, 0.01), (0.01, 0.69)])
def test_held_level_disagreement_fails(monitor, out):
    with pytest.raises(SpiceError):
        receiver.held_level(monitor, out, 0.70, 32)


@pytest.mark.parametrize("monitor, out, high", [(0.40, 0.20, True), (0.30, 0.50, False)])
def test_held_level_near_the_trip_follows_the_monitor(monitor, out, high):
    assert receiver.held_level(monitor, out, 0.70, 32) is high


@pytest.mark.parametrize("monitor, out", [(0.90, 0.90), (-0.10, -0.10), (np.nan, 0.01), (0.01, np.nan)])
def test_held_level_off_the_rails_fails(monitor, out):
    with pytest.raises(SpiceError):
        receiver.held_level(monitor, out, 0.70, 32)


def test_instance_matches_cell_ports(tmp_path):
    header = (ROOT / "cells" / "dqs_rx.sp").read_text().splitlines()[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    corner = Corner("tt", tmp_path, tmp_path, tmp_path, 0.7, 0.5, 1, 1, 25, None)
    line = next(text for text in receiver.Receiver(corner, tmp_path).instance().splitlines()
                if text.startswith("Xrx"))
    words = line.split()
    nodes = words[1:words.index("dqs_rx")]
    assert len(nodes) == len(ports)
    assert nodes[ports.index("mon")] == "mon" and nodes[ports.index("out")] == "out"


@pytest.mark.parametrize("low, high, short", [(-0.088, 0.078, 0.078), (-0.060, 0.082, 0.060),
                                              (-0.070, 0.070, 0.070)])
def test_span_short_picks_the_shorter_side(low, high, short):
    assert receiver.span_short(low, high) == pytest.approx(short)


@pytest.mark.parametrize("low, high", [(0.005, 0.080), (-0.080, -0.005), (0.0, 0.070), (0.078, -0.088),
                                       (None, 0.070), (-0.070, None), (np.nan, 0.070), (-0.070, np.inf),
                                       ("garbled", 0.070)])
def test_span_short_rejects_bad_spans(low, high):
    with pytest.raises(ValueError):
        receiver.span_short(low, high)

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


def transfer_sweep(trip, calls, miss_coarse=0.0):
    """Stands in for a dc sweep: the first mid-supply crossing of a steep transfer, interpolated
    between the swept levels as ngspice's meas does."""
    def sweep(code, levels, name):
        levels = np.asarray(levels, dtype=float)
        calls.append((name, levels))
        out = 0.7 / (1 + np.exp(np.clip((trip - levels) / 0.4e-3, -50, 50)))
        above = np.flatnonzero(out > 0.35)
        if above.size == 0 or above[0] == 0:
            raise SpiceError("no crossing in the sweep")
        k = above[0]
        found = levels[k - 1] + (0.35 - out[k - 1]) * (levels[k] - levels[k - 1]) / (out[k] - out[k - 1])
        return found + (miss_coarse if name == "coarse" else 0.0)
    return sweep


def tt_receiver(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path, tmp_path, 0.7, 0.5, 1, 1, 25, None)
    return receiver.Receiver(corner, tmp_path)


@pytest.mark.parametrize("offset", [-71.3e-3, -0.06e-3, 4.37e-3, 72.07e-3])
def test_trip_voltage_reads_the_whole_sweeps_flip(tmp_path, monkeypatch, offset):
    found = tt_receiver(tmp_path)
    middle = found.corner.vddq / 4
    calls = []
    monkeypatch.setattr(found, "sweep_trip", transfer_sweep(middle + offset, calls))
    trip = found.trip_voltage(32)
    whole = middle - receiver.SWEEP_SPAN / 2 + receiver.SWEEP_STEP * np.arange(1201)
    expected = transfer_sweep(middle + offset, [])(32, whole, "sweep") - middle
    assert trip == pytest.approx(expected, abs=1e-9)
    assert abs(trip - offset) < 0.1e-3
    assert [name for name, _ in calls] == ["coarse", "fine"]
    assert sum(levels.size for _, levels in calls) < 300
    assert np.all(np.isin(np.round(calls[1][1] * 1e7), np.round(whole * 1e7)))


def test_trip_voltage_falls_back_to_the_whole_sweep(tmp_path, monkeypatch):
    found = tt_receiver(tmp_path)
    middle = found.corner.vddq / 4
    calls = []
    monkeypatch.setattr(found, "sweep_trip", transfer_sweep(middle + 10e-3, calls, miss_coarse=-20e-3))
    assert found.trip_voltage(32) == pytest.approx(10e-3, abs=0.1e-3)
    assert [name for name, _ in calls] == ["coarse", "fine", "sweep"]
    assert calls[-1][1].size == 1201


def test_trip_voltage_without_a_flip_fails(tmp_path, monkeypatch):
    found = tt_receiver(tmp_path)
    monkeypatch.setattr(found, "sweep_trip", transfer_sweep(1.0, []))
    with pytest.raises(SpiceError):
        found.trip_voltage(32)


@pytest.mark.parametrize("levels", [[0.1], [0.1, 0.1], [0.2, 0.1], [[0.1, 0.2]]])
def test_sweep_levels_must_rise(tmp_path, levels):
    with pytest.raises(ValueError):
        tt_receiver(tmp_path).sweep_trip(32, levels, "sweep")

from pathlib import Path

import numpy as np
import pytest

from bogrel import drift, lane, stimulus
from bogrel.spice import Corner, SpiceError

VDD = 0.7
VDDQ = 0.5
STEP = 1e-12
EDGE = 10e-12
UI = lane.UI


def pulses(time, rises, width=UI, high=VDD):
    """Trapezoid pulses whose half-level rising crossings sit at rises, each `width` long."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += high * (np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - width) / EDGE + 0.5, 0, 1))
    return wave


def burst_waves(clk_delays, clkb_delays):
    """A BL16 burst at the receiver pad, and clk and clkb rising at the given delays after
    the pad's rising and falling crossings, one delay a cycle."""
    burst = lane.pattern_burst(drift.BURST_BITS, start=2e-9)
    true, complement = stimulus.strobe_pwl(len(burst.victim) // 2, VDDQ, burst.first_bit)
    time = np.arange(0, burst.last_edge + drift.TAIL, STEP)
    waves = {"time": time,
             "dqs_t": np.interp(time, *stimulus.pwl_points(true)),
             "dqs_c": np.interp(time, *stimulus.pwl_points(complement))}
    count = drift.toggling_cycles(burst)
    first = burst.first_bit + stimulus.DQS_SKEW - stimulus.TOGGLING_PREAMBLE_CYCLES * lane.PERIOD
    rising = first + lane.PERIOD * np.arange(count)
    waves["clk"] = pulses(time, rising + np.asarray(clk_delays))
    waves["clkb"] = pulses(time, rising + UI + np.asarray(clkb_delays))
    return waves, burst, rising


def delays(settled, first=None):
    count = drift.toggling_cycles(lane.pattern_burst(drift.BURST_BITS))
    values = np.full(count, settled)
    values[:drift.SETTLED_FROM] = settled + (15e-12 if first is None else first)
    return values


# pairing and the settled mean

def test_burst_has_fifteen_cycles_and_twelve_settled():
    assert drift.toggling_cycles(lane.pattern_burst(16)) == 15
    waves, burst, _ = burst_waves(delays(430e-12), delays(433e-12))
    assert drift.settled_delays(waves, VDD, burst)["cycles"] == 12


@pytest.mark.parametrize("clk, clkb", [(430e-12, 433e-12), (433e-12, 430e-12), (180e-12, 181e-12)])
def test_settled_means_and_clkb_against_clk_with_its_sign(clk, clkb):
    waves, burst, _ = burst_waves(delays(clk), delays(clkb, first=-20e-12))
    found = drift.settled_delays(waves, VDD, burst)
    assert found["clk"] == pytest.approx(clk, abs=0.05e-12)
    assert found["clkb"] == pytest.approx(clkb, abs=0.05e-12)
    assert found["skew"] == pytest.approx(clkb - clk, abs=0.05e-12)


def test_settled_mean_skips_the_first_three_cycles_only():
    clk = delays(430e-12)
    clk[drift.SETTLED_FROM] += 12e-12
    waves, burst, _ = burst_waves(clk, delays(430e-12))
    found = drift.settled_delays(waves, VDD, burst)
    assert found["clk"] == pytest.approx(430e-12 + 12e-12 / 12, abs=0.05e-12)


def test_settled_mean_uses_the_clock_supply_for_its_threshold():
    waves, burst, _ = burst_waves(delays(430e-12), delays(430e-12))
    lowered = drift.settled_delays(waves, VDD - 0.2 * VDD, burst)
    # half of 0.8 VDD is reached a tenth of an edge early
    assert lowered["clk"] == pytest.approx(430e-12 - 0.1 * EDGE, abs=0.05e-12)


def test_lost_clk_edge_fails():
    waves, burst, rising = burst_waves(delays(430e-12), delays(430e-12))
    lost = rising[7] + 430e-12
    waves["clk"] -= pulses(waves["time"], [lost])
    with pytest.raises(SpiceError, match="clock edges"):
        drift.settled_delays(waves, VDD, burst)


def test_extra_clkb_edge_fails():
    waves, burst, rising = burst_waves(delays(430e-12), delays(430e-12))
    waves["clkb"] = np.maximum(waves["clkb"], pulses(waves["time"], [rising[-1] + 1e-9], width=30e-12))
    with pytest.raises(SpiceError, match="clock edges"):
        drift.settled_delays(waves, VDD, burst)


def test_clk_edge_before_the_burst_is_not_counted_but_one_inside_early_fails():
    waves, burst, _ = burst_waves(delays(430e-12), delays(430e-12))
    waves["clk"] += pulses(waves["time"], [burst.start - 0.5e-9], width=50e-12)
    assert drift.settled_delays(waves, VDD, burst)["clk"] == pytest.approx(430e-12, abs=0.05e-12)
    waves["clk"] += pulses(waves["time"], [burst.start + 0.1e-9], width=50e-12)
    with pytest.raises(SpiceError):
        drift.settled_delays(waves, VDD, burst)


def test_missing_pad_edge_fails():
    waves, burst, rising = burst_waves(delays(430e-12), delays(430e-12))
    held = (waves["time"] > rising[5] - 2 * UI) & (waves["time"] < rising[5] + UI / 2)
    waves["dqs_t"][held], waves["dqs_c"][held] = 0.0, VDDQ
    with pytest.raises(SpiceError, match="pad edges"):
        drift.settled_delays(waves, VDD, burst)


def test_garbled_or_missing_waves_fail():
    waves, burst, _ = burst_waves(delays(430e-12), delays(430e-12))
    waves["clk"][1000] = np.nan
    with pytest.raises(SpiceError):
        drift.settled_delays(waves, VDD, burst)
    waves, burst, _ = burst_waves(delays(430e-12), delays(430e-12))
    del waves["clkb"]
    with pytest.raises(SpiceError):
        drift.settled_delays(waves, VDD, burst)
    waves, burst, _ = burst_waves(delays(430e-12), delays(430e-12))
    waves["clk"] = waves["clk"][:-10]
    with pytest.raises(SpiceError):
        drift.settled_delays(waves, VDD, burst)


def test_paired_delays_in_order_longer_than_a_period():
    pad = 1e-9 + lane.PERIOD * np.arange(6)
    found = drift.paired_delays(pad, pad + 560e-12, 6)
    assert found == pytest.approx(np.full(6, 560e-12), abs=1e-15)


def test_paired_delays_fail_on_a_shifted_pairing_or_a_clock_ahead():
    pad = 1e-9 + lane.PERIOD * np.arange(6)
    clock = pad + 300e-12
    clock[3:] += lane.PERIOD
    with pytest.raises(SpiceError, match="lost or gained"):
        drift.paired_delays(pad, clock, 6)
    with pytest.raises(SpiceError, match="before its pad edge"):
        drift.paired_delays(pad, pad - 10e-12, 6)
    with pytest.raises(SpiceError, match="out of order"):
        drift.paired_delays(pad[::-1], pad[::-1] + 300e-12, 6)
    with pytest.raises(SpiceError):
        drift.paired_delays(pad, pad + 300e-12, 7)
    with pytest.raises(SpiceError):
        drift.paired_delays([], [], 0)


# budget

CORNER = Corner(name="tt", header=Path("corner.sp"), netlist=Path("cells.sp"), workdir=Path("."),
                vdd=0.7, vddq=0.5, rscale=1.0, cscale=1.0, temp=25.0, seed=None)


def result(clk, clkb, temp=25.0):
    return {"clk": clk, "clkb": clkb, "skew": clkb - clk, "temp": temp}


@pytest.mark.parametrize("order", [1, -1])
def test_budget_takes_the_larger_scaled_temperature_change_in_either_order(order):
    heat = [("temp_m20c", result(420e-12, 420e-12, -20.0)), ("temp_105c", result(436e-12, 432e-12, 105.0))]
    found = {"nominal": result(424e-12, 424e-12), "supply_10mv": result(427e-12, 426e-12)}
    found.update(heat[::order])
    lines = drift.budget(CORNER, found)
    # clk: 4 ps over 45 C is 1.78 ps for 20 C, 12 ps over 80 C is 3 ps
    assert lines["clk"]["from"] == "temp_105c"
    assert lines["clk"]["supply"] == pytest.approx(3e-12)
    assert lines["clk"]["temperature"] == pytest.approx(3e-12)
    assert lines["clk"]["total"] == pytest.approx(6e-12)
    assert lines["clk"]["met"]
    # clkb: 4 ps over 45 C is 1.78 ps, 8 ps over 80 C is 2 ps
    assert lines["clkb"]["temperature"] == pytest.approx(2e-12)
    assert lines["clkb"]["supply"] == pytest.approx(2e-12)


def test_budget_counts_drift_of_either_sign_and_misses_above_the_line():
    found = {"nominal": result(424e-12, 424e-12), "supply_10mv": result(420e-12, 424e-12),
             "temp_m20c": result(432e-12, 424e-12, -20.0)}
    lines = drift.budget(CORNER, found)
    assert lines["clk"]["total"] == pytest.approx(4e-12 + 8e-12 * 20 / 45)
    assert not lines["clk"]["met"]
    assert lines["clkb"]["total"] == pytest.approx(0.0)
    assert lines["clkb"]["met"]


def test_budget_fails_without_its_runs():
    found = {"nominal": result(424e-12, 424e-12), "supply_10mv": result(427e-12, 426e-12)}
    with pytest.raises(SpiceError):
        drift.budget(CORNER, found)
    found["temp_m20c"] = result(420e-12, 420e-12, -20.0)
    del found["supply_10mv"]
    with pytest.raises(KeyError):
        drift.budget(CORNER, found)
    found["supply_10mv"] = result(427e-12, 426e-12)
    found["temp_m20c"]["temp"] = 25.0
    with pytest.raises(SpiceError):
        drift.budget(CORNER, found)


# cases and headers

def test_cases_skip_the_end_at_the_corner_temperature():
    runs, same = drift.cases(CORNER)
    assert [case.name for case in runs] == ["nominal", "supply_10mv", "supply_35mv", "temp_m20c", "temp_105c"]
    assert same == []
    cold = Corner(**{**CORNER.__dict__, "temp": -20.0})
    runs, same = drift.cases(cold)
    assert [case.name for case in runs] == ["nominal", "supply_10mv", "supply_35mv", "temp_105c"]
    assert [case.name for case in same] == ["temp_m20c"]
    assert runs[2].vdd_drop == pytest.approx(35e-3)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "corner.sp"
    header.write_text(".include models.pm\n.temp 25\n.param vdd=0.7 vddq=0.5\n")
    moved = drift.corner_at(Corner(**{**CORNER.__dict__, "header": header}), -20.0, tmp_path / "m20" / "corner.sp")
    assert moved.temp == -20.0
    assert moved.header.read_text() == ".include models.pm\n.temp -20\n.param vdd=0.7 vddq=0.5\n"
    assert header.read_text().count(".temp 25") == 1


@pytest.mark.parametrize("text", [".include models.pm\n", ".temp 25\n.temp 105\n"])
def test_header_without_one_temp_line_fails(tmp_path, text):
    header = tmp_path / "corner.sp"
    header.write_text(text)
    with pytest.raises(SpiceError):
        drift.corner_at(Corner(**{**CORNER.__dict__, "header": header}), 105.0, tmp_path / "hot.sp")

import json

import numpy as np
import pytest

from bogrel import blocks, deskew, lane, sampler
from bogrel.spice import SpiceError

VDD = 0.7
VDDQ = 0.5


# refdac8

def ideal_points(offset=1e-3, lsb=VDDQ / 512):
    return {code: offset + lsb * code for code in blocks.REFDAC_BASIS + blocks.REFDAC_CHECKS}


def test_superpose_rebuilds_a_linear_ladder():
    curve = blocks.superpose(ideal_points())
    assert curve.shape == (256,)
    assert curve == pytest.approx(1e-3 + VDDQ / 512 * np.arange(256))


def test_superpose_keeps_each_bit_weight():
    points = ideal_points()
    points[4] += 0.3e-3
    curve = blocks.superpose(points)
    assert curve[4] - curve[0] == pytest.approx(4 * VDDQ / 512 + 0.3e-3)
    assert curve[7] - curve[3] == pytest.approx(4 * VDDQ / 512 + 0.3e-3)
    assert curve[8] == pytest.approx(points[8])


def test_superposition_error_in_lsb():
    lsb = VDDQ / 512
    points = ideal_points()
    curve = blocks.superpose(points)
    points[170] += 0.25 * lsb
    assert blocks.superposition_error(curve, points, lsb) == pytest.approx(0.25)


def test_superposition_needs_a_check_code():
    points = {code: 0.0 for code in blocks.REFDAC_BASIS}
    with pytest.raises(SpiceError):
        blocks.superposition_error(blocks.superpose(points), points, 1e-3)


@pytest.mark.parametrize("broken", ["missing", "nan"])
def test_superpose_refuses_a_broken_basis(broken):
    points = ideal_points()
    if broken == "missing":
        del points[32]
    else:
        points[32] = float("nan")
    with pytest.raises(SpiceError):
        blocks.superpose(points)


# strobe path curves

def test_sdl_interpolation_is_exact_on_the_line_law():
    codes = np.arange(256)
    law = 1 / (2.5e9 * (1 + 0.004 * (255 - codes)))
    measured = [0, 16, 100, 255]
    curve = blocks.interpolate_sdl(measured, law[measured])
    assert curve == pytest.approx(law, rel=1e-12)


@pytest.mark.parametrize("codes, delays", [([16, 255], [1e-10, 2e-10]), ([0, 128], [1e-10, 2e-10]),
                                           ([0, 255], [1e-10, float("nan")]), ([0, 255], [1e-10, -2e-10])])
def test_sdl_interpolation_refuses_bad_points(codes, delays):
    with pytest.raises(SpiceError):
        blocks.interpolate_sdl(codes, delays)


def test_deskew_codes_hold_both_ends_of_every_segment():
    codes = blocks.deskew_codes()
    assert codes[:4] == [0, 7, 8, 15]
    assert codes[-1] == 63 and len(codes) == 16
    assert all(b > a for a, b in zip(codes, codes[1:]))


def test_deskew_interpolation_keeps_the_segment_jumps():
    codes = np.arange(64)
    # even steps over the low bits, a jump where a higher bit turns
    true = 60e-12 + 0.8e-12 * codes + 1.7e-12 * (codes >> 3)
    measured = blocks.deskew_codes()
    curve = blocks.interpolate_deskew(measured, true[measured])
    assert curve == pytest.approx(true, abs=1e-18)


def test_deskew_interpolation_refuses_a_short_list():
    with pytest.raises(SpiceError):
        blocks.interpolate_deskew([0, 8, 16], [1e-11, 2e-11, 3e-11])
    with pytest.raises(SpiceError):
        blocks.interpolate_deskew([0, 63], [1e-11])


# pad step responses

def pulse_waves(stop=9e-9, step=1e-12, edge_at=0.5e-9, rest=1e-6):
    time = np.arange(0, stop, step)
    start = edge_at - 25e-12
    rise = np.clip(time - start, 0, None)
    victim = rest + 0.24 * (1 - np.exp(-rise / 0.2e-9))
    aggressor = rest + 0.01 * np.exp(-rise / 0.1e-9) * (rise > 0)
    return time, {"aggressor_1": aggressor, "victim": victim}, start


def test_sample_pulses_takes_the_rest_level_off():
    time, steps, start = pulse_waves()
    found = blocks.sample_pulses(time, steps, start)
    assert found["rest"] == pytest.approx(1e-6)
    assert found["victim"].size == round(blocks.PULSE_LENGTH / blocks.PULSE_STEP) + 1
    assert found["victim"][0] == pytest.approx(0, abs=1e-12)
    assert found["victim"][200] == pytest.approx(0.24 * (1 - np.exp(-1)), rel=1e-3)
    assert found["victim"][-1] == pytest.approx(0.24, rel=1e-6)


def test_sample_pulses_refuses_a_short_run():
    time, steps, start = pulse_waves(stop=5e-9)
    with pytest.raises(SpiceError):
        blocks.sample_pulses(time, steps, start)


def test_sample_pulses_refuses_an_unsettled_step():
    time, steps, start = pulse_waves()
    steps["victim"] = steps["victim"] + 10e-3 * time / time[-1]
    with pytest.raises(SpiceError):
        blocks.sample_pulses(time, steps, start)


def test_sample_pulses_refuses_copies_at_different_rests():
    time, steps, start = pulse_waves()
    steps["aggressor_1"] = steps["aggressor_1"] + 2e-3
    with pytest.raises(SpiceError):
        blocks.sample_pulses(time, steps, start)


def test_pulses_reads_its_run(tmp_path, monkeypatch):
    time, steps, start = pulse_waves()

    def fake_run(deck, folder, name, measures=()):
        assert "dq_channel" in deck and "refdac8" in deck and "preamp" in deck
        columns = []
        for wave in steps.values():
            columns += [time, wave]
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "pulses.txt", np.column_stack(columns))
        return {}

    monkeypatch.setattr(blocks, "run", fake_run)
    corner = lane_corner_stub(tmp_path)
    found = blocks.pulses(corner, tmp_path / "pulses", 64)
    assert found["start"] == pytest.approx(-25e-12)
    assert found["victim"][-1] == pytest.approx(0.24, rel=1e-6)
    assert set(found) == {"step", "start", "rest", "victim", "aggressor_1", "aggressor_3"}
    assert found["aggressor_3"] == found["aggressor_1"]


def test_pulses_fails_on_a_garbled_file(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, measures=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pulses.txt").write_text("0 0 0\n1e-12 0.1 x\n")
        return {}

    monkeypatch.setattr(blocks, "run", fake_run)
    with pytest.raises((SpiceError, ValueError)):
        blocks.pulses(lane_corner_stub(tmp_path), tmp_path / "pulses", 64)


def test_pulses_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda deck, folder, name, measures=(): {})
    with pytest.raises(SpiceError):
        blocks.pulses(lane_corner_stub(tmp_path), tmp_path / "pulses", 64)


def test_average_from_pulses_is_half_the_settled_step():
    found = {"rest": 2e-3, "victim": [0.0] * 10 + [0.24] * 90}
    assert blocks.average_from_pulses(found) == pytest.approx(0.122)


def test_average_from_pulses_refuses_nan():
    with pytest.raises(SpiceError):
        blocks.average_from_pulses({"rest": 0.0, "victim": [0.1, float("nan")]})


def lane_corner_stub(folder):
    from bogrel.spice import Corner
    return Corner("tt", folder / "corner.sp", folder / "cells.sp", folder, VDD, VDDQ, 1.0, 1.0, 25.0, None)


# pre-amp transfer

def preamp_runs(span=0.16, gain=2.0):
    pad = np.arange(0.125 - span, 0.125 + span + 1e-9, 2e-3)
    ref = np.full_like(pad, 0.125)
    diff = gain * np.tanh((pad - ref) / 0.1) * 0.1
    cm = 0.3
    dc = np.column_stack([pad, pad, ref, ref, cm + diff / 2, cm - diff / 2, cm + diff / 2 - 0.01, cm - diff / 2])
    time = np.arange(0, 1.2e-9, 0.25e-12)
    rise = np.clip(time - blocks.PREAMP_STEP_AT, 0, None)
    out = 0.04 * (1 - np.exp(-rise / 10e-12)) - 0.02
    tran = np.column_stack([time, 0.125 + 0 * time, ref[0] + 0 * time, ref[0] + 0 * time,
                            cm + out / 2, cm - out / 2, cm + out / 2, cm - out / 2])
    return dc, tran


def test_preamp_curves_from_the_runs():
    dc, tran = preamp_runs()
    found = blocks.preamp_curves(dc, tran)
    assert found["dc"]["input"][0] == pytest.approx(-0.16)
    assert found["dc"]["r"][len(found["dc"]["r"]) // 2] == pytest.approx(0, abs=1e-9)
    assert found["dc"]["f"][len(found["dc"]["f"]) // 2] == pytest.approx(-0.01, abs=1e-9)
    step = found["step"]
    assert step["size"] == blocks.PREAMP_STEP_SIZE
    assert step["r"][0] == pytest.approx(-0.02, abs=1e-9)
    assert step["r"][-1] == pytest.approx(0.02, abs=1e-6)
    assert len(step["r"]) == round(blocks.PREAMP_LENGTH / blocks.PREAMP_SAMPLE) + 1


def test_preamp_curves_refuse_a_narrow_sweep():
    dc, tran = preamp_runs(span=0.1)
    with pytest.raises(SpiceError):
        blocks.preamp_curves(dc, tran)


def test_preamp_curves_refuse_a_short_step_run():
    dc, tran = preamp_runs()
    with pytest.raises(SpiceError):
        blocks.preamp_curves(dc, tran[tran[:, 0] < 0.5e-9])


def test_preamp_curves_refuse_references_apart():
    dc, tran = preamp_runs()
    dc[:, 3] += 5e-3
    with pytest.raises(SpiceError):
        blocks.preamp_curves(dc, tran)


# reference codes

def test_code_for_inverts_the_curve():
    curve = 0.5 / 256 * np.arange(256)
    assert blocks.code_for(curve, 0.125) == pytest.approx(64)
    with pytest.raises(SpiceError):
        blocks.code_for(curve, 0.6)
    with pytest.raises(SpiceError):
        blocks.code_for(curve[::-1], 0.1)


def test_reference_codes_carry_each_slice_offset():
    curve = 0.5 / 256 * np.arange(256)
    vfix = curve[64]
    codes = blocks.reference_codes(curve, vfix, 0.120, {"r": 58.5, "f": 70.0})
    lsb = 0.5 / 256
    assert codes["r"] == round(0.120 / lsb - 5.5)
    assert codes["f"] == round(0.120 / lsb + 6)


# anchor

def clock(time, first, period=blocks.PERIOD, edge=10e-12, high=VDD):
    phase = np.mod(time - first + edge / 2, period)
    wave = high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))
    wave[time < first - edge / 2] = 0
    return wave


def anchor_waves(clk_phase=90e-12, clkb_phase=218e-12, late=0.0):
    burst = lane.pattern_burst(24, start=2e-9)
    time = np.arange(0, burst.first_bit + 27 * blocks.UI, 0.25e-12)
    first = burst.first_bit - 12 * blocks.UI
    clk = clock(time, first + clk_phase)
    clkb = clock(time, first + clkb_phase)
    if late:
        # the first clk edge comes late against the settled grid
        spot = (time > first + clk_phase - 20e-12) & (time < first + clk_phase + late + 5e-12)
        clk[spot] = np.where(time[spot] < first + clk_phase + late, 0, clk[spot])
    return time, clk, clkb, burst


def test_anchor_figures_on_known_clocks():
    time, clk, clkb, burst = anchor_waves()
    found = blocks.anchor_figures(time, clk, clkb, VDD, burst, 24, burst.start)
    assert found["clk_phase"] == pytest.approx(90e-12, abs=0.05e-12)
    assert found["clkb_phase"] == pytest.approx(218e-12, abs=0.05e-12)
    assert found["duty_error"] == pytest.approx(3e-12, abs=0.05e-12)
    assert found["first_cycle"]["clk"] == pytest.approx([0, 0, 0], abs=0.05e-12)
    assert len(found["clk"]) == 20 and all(edge > burst.start for edge in found["clk"])


def test_anchor_figures_see_a_late_first_edge():
    time, clk, clkb, burst = anchor_waves(late=6e-12)
    found = blocks.anchor_figures(time, clk, clkb, VDD, burst, 24, burst.start)
    assert found["first_cycle"]["clk"][0] == pytest.approx(6e-12, abs=0.3e-12)
    assert found["first_cycle"]["clk"][1] == pytest.approx(0, abs=0.05e-12)


def test_anchor_phase_wraps_round_the_period():
    time, clk, clkb, burst = anchor_waves(clk_phase=249.5e-12, clkb_phase=124e-12)
    found = blocks.anchor_figures(time, clk, clkb, VDD, burst, 24, burst.start)
    assert found["clk_phase"] == pytest.approx(249.5e-12, abs=0.05e-12)
    assert found["duty_error"] == pytest.approx(-0.5e-12 - 125e-12 + 250e-12 - 125e-12, abs=0.05e-12)


def test_anchor_first_cycle_starts_at_the_first_strobe_edge():
    time, clk, clkb, burst = anchor_waves()
    # an idle path that the static preamble moves once, before the first strobe edge
    early = (time > burst.start + 0.2e-9) & (time < burst.start + 0.35e-9)
    clkb[early] = VDD
    found = blocks.anchor_figures(time, clk, clkb, VDD, burst, 24, burst.first_bit - 12 * blocks.UI)
    assert found["clkb"][0] < burst.first_bit - 12 * blocks.UI
    assert found["first_cycle"]["clkb"] == pytest.approx([0, 0, 0], abs=0.05e-12)


def test_anchor_figures_need_settled_edges():
    time, clk, clkb, burst = anchor_waves()
    clk[time > burst.first_bit + 10 * blocks.UI] = 0
    with pytest.raises(SpiceError):
        blocks.anchor_figures(time, clk, clkb, VDD, burst, 24, burst.start)


def test_settled_phase_refuses_spread_edges():
    with pytest.raises(SpiceError):
        blocks.settled_phase([0.0, 60e-12, 125e-12, 190e-12], 0.0)
    with pytest.raises(SpiceError):
        blocks.settled_phase([], 0.0)


def test_wrap_and_grid_offsets():
    assert blocks.wrap(130e-12) == pytest.approx(-120e-12)
    assert blocks.wrap(-126e-12) == pytest.approx(124e-12)
    offsets = blocks.grid_offsets([1e-9 + 52e-12, 1e-9 + 298e-12], 1e-9, 50e-12)
    assert offsets == pytest.approx([2e-12, -2e-12])


def test_gain_0101():
    time = np.arange(0, 1e-9, 1e-12)
    wave = 0.05 * np.sin(2 * np.pi * time / 250e-12)
    gain = blocks.gain_0101(time, 0.12 + wave, 0.12 + 0 * time, 0.3 + wave, 0.3 - wave, (0, 1e-9))
    assert gain == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(SpiceError):
        blocks.gain_0101(time, 0 * time, 0 * time, wave, -wave, (0, 1e-9))


# driver and bookkeeping

def test_meter_counts_each_name(monkeypatch):
    clock_now = iter([1.0, 3.5, 3.5, 4.0])
    monkeypatch.setattr(blocks, "child_cpu_seconds", lambda: next(clock_now))
    meter = blocks.Meter()
    with meter("refdac"):
        pass
    with meter("refdac"):
        pass
    assert meter.spent == {"refdac": 3.0}
    assert meter.total() == pytest.approx(3.0)


def test_write_gives_json(tmp_path):
    blocks.write(tmp_path / "curves.json", {"refdac": [0.0, 1.0], "vfix": 0.125})
    assert json.loads((tmp_path / "curves.json").read_text())["vfix"] == 0.125


def test_main_fails_on_a_corner_not_in_the_limits(tmp_path):
    with pytest.raises(SpiceError):
        blocks.main(["--corner", "nokit", "--out", str(tmp_path)])


# sdl runs

def test_sdl_codes_cover_both_ends_densest_at_the_top():
    codes = blocks.sdl_codes()
    assert codes[0] == 0 and codes[-1] == 255
    assert all(b > a for a, b in zip(codes, codes[1:]))
    gaps = np.diff(codes)
    assert gaps[-2] <= gaps[0]


def sdl_flights(delays_rise, delays_fall, stop=1.5e-9, step=0.1e-12):
    """A drive square wave and an output that follows each edge after the given delays."""
    time = np.arange(0, stop, step)
    drive = np.zeros_like(time)
    output = np.zeros_like(time)
    for k, (rise, fall) in enumerate(zip(delays_rise, delays_fall)):
        up = 20e-12 + k * 250e-12
        down = up + 125e-12
        drive += VDD * ((time >= up) & (time < down))
        output += VDD * ((time >= up + rise) & (time < down + fall))
    return time, drive, output


def test_settled_flight_takes_the_last_pair():
    time, drive, output = sdl_flights([300e-12, 301e-12, 301.2e-12], [302e-12, 302.8e-12, 303e-12])
    found = blocks.settled_flight(time, drive, output, VDD / 2, time[-1])
    assert found == pytest.approx((301.2e-12 + 303e-12) / 2, abs=0.2e-12)


def test_settled_flight_refuses_a_creeping_delay():
    time, drive, output = sdl_flights([300e-12, 302e-12, 305e-12], [300e-12, 302e-12, 305e-12])
    with pytest.raises(SpiceError):
        blocks.settled_flight(time, drive, output, VDD / 2, time[-1])


def test_settled_flight_refuses_a_short_run():
    time, drive, output = sdl_flights([300e-12, 301e-12], [300e-12, 301e-12])
    with pytest.raises(SpiceError):
        blocks.settled_flight(time, drive, output, VDD / 2, 2 * time[-1])


def test_sdl_deck_runs_every_code_from_its_operating_point(tmp_path):
    corner = lane_corner_stub(tmp_path)
    deck = blocks.sdl_deck(corner, [0, 200, 255], [1e-9, 1.1e-9, 1.2e-9])
    assert deck.count("\ntran ") == 3 and "wrdata code_200.dat" in deck
    assert "pwl(" not in deck.split("Xbias")[1].split(".control")[0]
    assert "alter vb7 dc = 0.7000" in deck and "1200p" in deck


# deskew sweep

def test_deskew_sweep_swaps_the_step_and_reads_both_clocks(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, measures=()):
        decks.append(deck)
        raise SpiceError("stop here")

    monkeypatch.setattr(blocks, "run", fake_run)
    with pytest.raises(SpiceError):
        blocks.deskew_sweep(lane_corner_stub(tmp_path), tmp_path, [0, 7])
    assert " 0 2e-12\n" in decks[0] and " 0 1e-12\n" not in decks[0]


def test_deskew_deck_holds_each_code_two_periods(tmp_path):
    deck = blocks.deskew_deck(lane_corner_stub(tmp_path), [0, 7, 8], 2e-12)
    c3 = next(line for line in deck.splitlines() if line.startswith("Vc3 "))
    # c3 turns on half a period into the third code's hold, which begins at period 4
    change = deskew.code_change(4)
    assert f"{change - deskew.CODE_EDGE / 2:.12g} 0 {change + deskew.CODE_EDGE / 2:.12g} 0.7" in c3
    assert "Vc4 cs4 0 dc 0" in deck
    assert f"tran 0.5p {deskew.FIRST_RISE + 6.75 * deskew.PERIOD:.12g} 0 2e-12" in deck


def deskew_waves(clk_delays, clkb_delays, step=0.25e-12):
    """A strobe and clk and clkb that follow its rising and falling edges after the given delays."""
    periods = len(clk_delays)
    time = np.arange(0, deskew.FIRST_RISE + (periods + 0.75) * deskew.PERIOD, step)
    strobe = np.zeros_like(time)
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    for k, (rise, fall) in enumerate(zip(clk_delays, clkb_delays)):
        up = deskew.FIRST_RISE + k * deskew.PERIOD
        down = up + deskew.PERIOD / 2
        strobe += VDD * ((time >= up) & (time < down))
        clk += VDD * ((time >= up + rise) & (time < up + rise + 60e-12))
        clkb += VDD * ((time >= down + fall) & (time < down + fall + 60e-12))
    return time, strobe, clk, clkb


def test_held_delays_read_the_second_period_of_each_hold():
    clk = [80e-12, 60e-12, 75e-12, 66e-12]
    clkb = [61e-12, 59e-12, 70e-12, 64e-12]
    time, strobe, out_clk, out_clkb = deskew_waves(clk, clkb)
    found = blocks.held_delays(time, strobe, out_clk, VDD / 2, True, [0, 63])
    assert found == pytest.approx([60e-12, 66e-12], abs=0.3e-12)
    found = blocks.held_delays(time, strobe, out_clkb, VDD / 2, False, [0, 63])
    assert found == pytest.approx([59e-12, 64e-12], abs=0.3e-12)


def test_held_delays_refuse_a_missing_edge():
    time, strobe, clk, _ = deskew_waves([60e-12] * 4, [60e-12] * 4)
    clk[time > deskew.FIRST_RISE + 2.5 * deskew.PERIOD] = 0
    with pytest.raises(SpiceError):
        blocks.held_delays(time, strobe, clk, VDD / 2, True, [0, 63])


def test_deskew_sweep_starts_ff_m20c_on_its_own_step(tmp_path, monkeypatch):
    from bogrel.spice import Corner
    decks = []

    def fake_run(deck, folder, name, measures=()):
        decks.append(deck)
        raise SpiceError("stop here")

    monkeypatch.setattr(blocks, "run", fake_run)
    corner = Corner("ff_m20c", tmp_path / "corner.sp", tmp_path / "cells.sp", tmp_path, 0.77, 0.5, 1.0, 1.0,
                    -20.0, None)
    with pytest.raises(SpiceError):
        blocks.deskew_sweep(corner, tmp_path, [0, 7])
    assert " 0 1.5e-12\n" in decks[0]


def test_deskew_sweep_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda deck, folder, name, measures=(): {})
    with pytest.raises(SpiceError):
        blocks.deskew_sweep(lane_corner_stub(tmp_path), tmp_path, [0, 7])


# ring

def ring_file(path, change, stop, periods=(0.609e-9, 1.008e-9), step=1e-12):
    time = np.arange(0, stop, step)
    period = np.where(time < change, periods[0], periods[1])
    phase = np.cumsum(step / period)
    wave = VDD * (np.mod(phase, 1) < 0.5)
    np.savetxt(path, np.column_stack([time, wave, time, wave]))


def test_ring_curve_reads_both_periods(tmp_path, monkeypatch):
    change, _, stop = blocks.ring_schedule("tt")

    def fake_run(deck, folder, name, measures=()):
        assert "biasdac8" in deck and "scale_ring" in deck
        ring_file(folder / "ring.dat", change, stop + 1e-12)
        return {}

    monkeypatch.setattr(blocks, "run", fake_run)
    found = blocks.ring_curve(lane_corner_stub(tmp_path), tmp_path)
    assert found["periods"] == pytest.approx([16 * 0.609e-9, 16 * 1.008e-9], rel=2e-3)
    assert found["span"] == pytest.approx(16 * (1.008e-9 - 0.609e-9) / 32, rel=1e-2)


def test_ring_curve_fails_on_a_short_run(tmp_path, monkeypatch):
    change, _, stop = blocks.ring_schedule("tt")

    def fake_run(deck, folder, name, measures=()):
        ring_file(folder / "ring.dat", change, stop / 2)
        return {}

    monkeypatch.setattr(blocks, "run", fake_run)
    with pytest.raises(SpiceError):
        blocks.ring_curve(lane_corner_stub(tmp_path), tmp_path)


def test_ring_schedule_holds_each_code_for_three_bound_periods():
    change, windows, stop = blocks.ring_schedule("ss_105c")
    assert windows[0] == blocks.RING_START
    assert change - windows[0] == pytest.approx(3 * 0.9e-9)
    assert stop - windows[1] == pytest.approx(3 * 1.36e-9)


# curves for the training and the anchor's codes

def small_curves():
    refdac = (0.5 / 256 * np.arange(256)).tolist()
    return {"refdac": refdac, "vfix": refdac[64], "vavg": 0.120, "trip_codes": {"r": 58.5, "f": 51.5},
            "trim": {"trip": 39.5, "step": 2e-3}, "sampler": {"aperture": 9.6e-12, "threshold": {"r": 0.016, "f": 0.008}},
            "sdl": (200e-12 + np.arange(256) * 0.8e-12).tolist(),
            "deskew": {"clk": (60e-12 + np.arange(64) * 1e-12).tolist(), "clkb": (59e-12 + np.arange(64) * 1e-12).tolist()},
            "ring": {"divide": 16, "codes": [0, 255], "periods": [9.7e-9, 16.1e-9], "span": 2e-10},
            "mismatch": lane.mismatch()}


def test_probe_setting_at_the_fastest_code():
    setting = blocks.probe_setting(small_curves())
    assert setting.sdl == 0 and setting.deskew == lane.DESKEW_PROBE
    assert (setting.ref_r, setting.ref_f) == (56, 49)


def test_anchor_runs_the_lane_deck_on_0101(tmp_path, monkeypatch):
    calls = []

    def run_lane(corner, folder, setting, dvt, bursts, stop, waves, title):
        calls.append((setting, bursts, stop, waves))
        burst = bursts[0]
        time = np.arange(0, stop, 0.25e-12)
        first = burst.first_bit - 12 * blocks.UI
        clk, clkb = clock(time, first + 100e-12), clock(time, first + 226e-12)
        swing = 0.05 * np.sin(2 * np.pi * time / blocks.PERIOD)
        named = {name: 0 * time for name in waves}
        strobe = clock(time, burst.first_bit - 12 * blocks.UI + 20e-12, high=0.5) - 0.25
        strobe[time < burst.start + 0.5e-9] = -0.2
        named.update({"time": time, "clk": clk, "clkb": clkb, "in": 0.12 + swing, "ref_r": 0.12 + 0 * time,
                      "outp_r": 0.3 + swing, "outn_r": 0.3 - swing, "dqs_t": strobe / 2, "dqs_c": -strobe / 2})
        return named

    monkeypatch.setattr(lane, "run_lane", run_lane)
    found = blocks.anchor(lane_corner_stub(tmp_path), tmp_path, small_curves())
    setting, bursts, stop, waves = calls[0]
    assert bursts[0].start == blocks.ANCHOR_START and len(bursts[0].victim) == blocks.ANCHOR_BITS
    assert stop == pytest.approx(bursts[0].first_bit + (blocks.ANCHOR_BITS + 3) * blocks.UI)
    assert found["clk_phase"] == pytest.approx(100e-12, abs=0.05e-12)
    assert found["duty_error"] == pytest.approx(1e-12, abs=0.05e-12)
    assert found["gain_0101"] == pytest.approx(2.0, rel=1e-3)
    assert found["first_bit"] == bursts[0].data_start
    assert found["ref_codes"] == {"r": 56, "f": 49}
    assert found["first_strobe"] == pytest.approx(bursts[0].first_bit - 12 * blocks.UI + 20e-12, abs=0.5e-12)


def test_deskew_sweep_reruns_on_the_bench_step_after_a_too_small_timestep(tmp_path, monkeypatch):
    caps = []

    def fake_run(deck, folder, name, measures=()):
        caps.append(" 0 2e-12\n" in deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sweep.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise SpiceError("ngspice reports 'Timestep too small'")

    monkeypatch.setattr(blocks, "run", fake_run)
    monkeypatch.setattr(blocks, "DESKEW_SHORT_STEP_CORNERS", set())
    with pytest.raises(SpiceError):
        blocks.deskew_sweep(lane_corner_stub(tmp_path), tmp_path, [0, 7])
    assert caps == [True, False]
    assert blocks.DESKEW_SHORT_STEP_CORNERS == {"tt"}
    caps.clear()
    with pytest.raises(SpiceError):
        blocks.deskew_sweep(lane_corner_stub(tmp_path), tmp_path, [0, 7])
    assert caps == [False]


# sampler bisections

def threshold_runs(monkeypatch, flip, history=0.3e-3, lead_ok=True):
    """simulate() for a StrongARM that flips at flip after a 0 and flip + history after a 1."""
    calls = []

    def simulate(corner, folder, drive, dvt_inp=0.0, dvt_inn=0.0, centre=0.0):
        lead = float(drive.split()[1])
        held = float(drive.split()[-1].rstrip(")"))
        previous = int(lead > 0) if lead_ok else 1 - int(lead > 0)
        calls.append(held)
        level = flip + history * previous
        return sampler.Run(np.array([30e-12, 280e-12]), [previous, int(held > level)], np.array([]))

    monkeypatch.setattr(sampler, "simulate", simulate)
    monkeypatch.setattr(sampler, "held_drive", lambda volts, lead: f"pwl(0 {lead:.7g} 1e-10 {volts:.7g})")
    return calls


def test_sampler_threshold_finds_the_mean_flip(tmp_path, monkeypatch):
    calls = threshold_runs(monkeypatch, 1.23e-3)
    found = blocks.sampler_threshold(lane_corner_stub(tmp_path), tmp_path, 0.0, 0.0)
    assert found == pytest.approx(1.23e-3 + 0.15e-3, abs=0.2e-3)
    assert len(calls) <= 12


def test_sampler_threshold_refuses_a_wrong_lead_in(tmp_path, monkeypatch):
    threshold_runs(monkeypatch, 1.23e-3, lead_ok=False)
    with pytest.raises(SpiceError):
        blocks.sampler_threshold(lane_corner_stub(tmp_path), tmp_path, 0.0, 0.0)


def test_sampler_aperture_from_both_step_directions(tmp_path, monkeypatch):
    edge = sampler.FIRST_EDGE + (sampler.EDGES - 1) * sampler.PERIOD
    flips = {True: edge + 12.3e-12, False: edge + 13.1e-12}

    def simulate(corner, folder, drive, dvt_inp=0.0, dvt_inn=0.0, centre=0.0):
        t0, rising = drive
        old = 0 if rising else 1
        late = t0 > flips[rising]
        return sampler.Run(np.array([sampler.FIRST_EDGE, edge]), [old, old if late else 1 - old],
                           np.array([t0 + 4e-12]))

    monkeypatch.setattr(sampler, "simulate", simulate)
    monkeypatch.setattr(sampler, "step_drive", lambda t0, rising: (t0, rising))
    found = blocks.sampler_aperture(lane_corner_stub(tmp_path), tmp_path)
    assert found == pytest.approx(12.7e-12 + 4e-12, abs=0.3e-12)


def test_sampler_aperture_refuses_a_wrong_lead_in(tmp_path, monkeypatch):
    monkeypatch.setattr(sampler, "simulate", lambda corner, folder, drive, *args: sampler.Run(
        np.array([30e-12, 280e-12]), [1, 1], np.array([300e-12])))
    monkeypatch.setattr(sampler, "step_drive", lambda t0, rising: (t0, rising))
    with pytest.raises(SpiceError):
        blocks.sampler_aperture(lane_corner_stub(tmp_path), tmp_path)

import numpy as np
import pytest

from bogrel import deskew, measure
from bogrel.deskew import FIRST_RISE, HOLD, LONG_HOLD, PERIOD, PERIODS, STOP
from bogrel.spice import SpiceError

VDD = 0.7
STEP = 0.25e-12


def clock(time, delay, width=PERIOD / 2, edge=12e-12, invert=False):
    """Trapezoid clock whose 50 % rising crossings sit at FIRST_RISE + k PERIOD + delay."""
    phase = np.mod(time - FIRST_RISE - delay + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    wave = VDD * (rise - fall)
    wave[time < FIRST_RISE + delay - edge / 2] = 0
    return VDD - wave if invert else wave


def write_wrdata(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def timebase():
    return np.arange(0, STOP + STEP / 2, STEP)


def test_crossings_of_a_ramp():
    time = np.array([0, 10e-12, 20e-12, 30e-12])
    wave = np.array([0, 0.2, 0.6, 0.7])
    assert measure.crossings(time, wave, 0.35, "rising") == pytest.approx([13.75e-12])
    assert measure.crossings(time, wave, 0.35, "falling").size == 0


def test_edge_delay_known_answer():
    time = timebase()
    start = clock(time, 0)
    out = clock(time, 37e-12)
    delay = deskew.edge_delay(time, start, out, VDD / 2, True, True)
    assert delay == pytest.approx(37e-12, abs=0.05e-12)


def test_edge_delay_tells_the_edges_apart():
    time = timebase()
    start = clock(time, 0)
    # output high for 140 ps: its falling edge is 15 ps later than a 50 % duty clock's
    out = clock(time, 37e-12, width=140e-12)
    rise = deskew.edge_delay(time, start, out, VDD / 2, True, True)
    fall = deskew.edge_delay(time, start, out, VDD / 2, False, False)
    assert rise == pytest.approx(37e-12, abs=0.05e-12)
    assert fall == pytest.approx(52e-12, abs=0.05e-12)


def test_edge_delay_fails_when_not_settled():
    time = timebase()
    start = clock(time, 0)
    out = clock(time, 37e-12)
    late = time > FIRST_RISE + (PERIODS - 0.5) * PERIOD
    out[late] = clock(time, 39e-12)[late]
    with pytest.raises(SpiceError):
        deskew.edge_delay(time, start, out, VDD / 2, True, True)


def test_edge_delay_fails_without_output_edges():
    time = timebase()
    with pytest.raises(SpiceError):
        deskew.edge_delay(time, clock(time, 0), np.zeros_like(time), VDD / 2, True, True)


def test_crossings_fail_on_nan():
    time = timebase()
    wave = clock(time, 0)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(time, wave, VDD / 2, "rising")


def test_curve_figures_known_answer():
    delays = 50 + 1.1 * np.arange(64)
    delays[40:] += 0.9
    span, step = deskew.curve_figures(delays)
    assert span == pytest.approx(1.1 * 63 + 0.9)
    assert step == pytest.approx(2.0)


def test_curve_figures_worst_step_in_both_orders():
    delays = 50 + 1.0 * np.arange(64)
    delays[1:] += 2.5
    forward = deskew.curve_figures(delays)
    backward = deskew.curve_figures(delays[::-1])
    assert forward[1] == pytest.approx(3.5)
    assert backward == pytest.approx(forward)
    # a step backwards counts by its size
    dip = 50 + 1.0 * np.arange(64)
    dip[32:] -= 4.0
    assert deskew.curve_figures(dip)[1] == pytest.approx(3.0)
    assert deskew.curve_figures(dip[::-1])[1] == pytest.approx(3.0)


def test_curve_figures_reject_garbage():
    with pytest.raises(ValueError):
        deskew.curve_figures([50.0])
    with pytest.raises(ValueError):
        deskew.curve_figures([50.0, np.nan, 52.0])


def test_measure_code_reads_both_outputs(tmp_path):
    time = timebase()
    path = tmp_path / "code_00.txt"
    start = clock(time, 0)
    clk = clock(time, 80e-12)
    clkb = clock(time, 81.5e-12, invert=True)
    write_wrdata(path, time, start, clk, clkb)
    rise, fall = deskew.measure_code(path, VDD)
    assert rise == pytest.approx(80e-12, abs=0.05e-12)
    # clkb rises when clk falls, half a period after its own rising edge
    assert fall == pytest.approx(81.5e-12, abs=0.05e-12)


def test_measure_code_fails_on_missing_or_garbled_output(tmp_path):
    with pytest.raises(SpiceError):
        deskew.measure_code(tmp_path / "absent.txt", VDD)

    time = timebase()
    short = tmp_path / "short.txt"
    keep = time < STOP / 2
    write_wrdata(short, time[keep], clock(time, 0)[keep], clock(time, 80e-12)[keep],
                 clock(time, 80e-12, invert=True)[keep])
    with pytest.raises(SpiceError):
        deskew.measure_code(short, VDD)

    narrow = tmp_path / "narrow.txt"
    write_wrdata(narrow, time, clock(time, 0), clock(time, 80e-12))
    with pytest.raises(SpiceError):
        deskew.measure_code(narrow, VDD)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(in)\nnot a number\n")
    with pytest.raises(Exception):
        deskew.measure_code(garbled, VDD)


@pytest.fixture
def tt_corner(tmp_path):
    return deskew.Corner(name="tt", header=tmp_path / "h.sp", netlist=tmp_path / "n.sp", workdir=tmp_path,
                         vdd=VDD, vddq=0.5, rscale=1, cscale=1, temp=25, seed=None)


def test_deck_sweeps_every_code_from_its_operating_point(tt_corner):
    corner = tt_corner
    text = deskew.deck(corner)
    assert text.count("\ntran ") == 64
    assert text.count("\nwrdata code_") == 64
    block = text.split("wrdata code_36.txt")[1].split("wrdata code_37.txt")[0]
    # code 37 = 100101: c0, c2 and c5 high
    assert "alter vc0 dc = 0.7" in block and "alter vc1 dc = 0" in block
    assert "alter vc2 dc = 0.7" in block and "alter vc5 dc = 0.7" in block


def test_strobe_corners_keep_their_times_past_ten_nanoseconds():
    periods = 60
    text = deskew.strobe_source(VDD, periods)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    assert times[-1] > 15e-9
    assert np.all(np.diff(times) > 0)
    rises = times[1:][np.diff(levels) > 0] - times[:-1][np.diff(levels) > 0]
    falls = times[1:][np.diff(levels) < 0] - times[:-1][np.diff(levels) < 0]
    assert rises.size == falls.size == periods + 1
    assert rises == pytest.approx(np.full(rises.size, deskew.EDGE), abs=1e-16)
    assert falls == pytest.approx(np.full(falls.size, deskew.EDGE), abs=1e-16)
    starts = times[:-1][np.diff(levels) > 0]
    assert starts == pytest.approx(FIRST_RISE + PERIOD * np.arange(periods + 1), abs=1e-16)


def square(time, rises, falls, edge=12e-12):
    """Wave that rises through VDD/2 at each of rises and falls through it at each of falls."""
    wave = np.zeros_like(time)
    for when in rises:
        wave += np.clip((time - when) / edge + 0.5, 0, 1)
    for when in falls:
        wave -= np.clip((time - when) / edge + 0.5, 0, 1)
    return VDD * wave


def sweep_waves(clk_delays, clkb_delays):
    """Reference, clk and clkb of a sweep whose strobe periods have the given delays, one per period."""
    periods = len(clk_delays)
    time = np.arange(0, FIRST_RISE + (periods + 0.75) * PERIOD, STEP)
    rises = FIRST_RISE + PERIOD * np.arange(periods + 1)
    falls = rises + PERIOD / 2
    reference = square(time, rises, falls)
    clk_rises = rises[:-1] + np.asarray(clk_delays)
    clkb_rises = falls[:-1] + np.asarray(clkb_delays)
    clk = square(time, clk_rises, clk_rises + PERIOD / 2)
    clkb = VDD - square(time, clkb_rises - PERIOD / 2, clkb_rises)
    return time, reference, clk, clkb


def per_period(codes, values):
    """One delay a strobe period, each code's value repeated over its hold."""
    return np.repeat(np.asarray(values, dtype=float), deskew.holds(codes))


def test_holds_follow_the_bits_that_change():
    # 7 to 8 switches c3, 8 to 9 only c0, 56 to 63 is seven steps at once
    assert list(deskew.holds([7, 8, 9])) == [LONG_HOLD, LONG_HOLD, HOLD]
    assert list(deskew.holds([36, 37])) == [LONG_HOLD, HOLD]
    assert list(deskew.holds([37, 36])) == [LONG_HOLD, HOLD]
    assert list(deskew.holds([31, 32, 0])) == [LONG_HOLD, LONG_HOLD, LONG_HOLD]
    assert list(deskew.holds([56, 63])) == [LONG_HOLD, LONG_HOLD]
    assert list(deskew.holds([3, 4, 6])) == [LONG_HOLD, HOLD, LONG_HOLD]
    assert list(deskew.hold_starts([7, 8, 9])) == [0, LONG_HOLD, 2 * LONG_HOLD]
    assert deskew.holds(range(64)).sum() == 8 * LONG_HOLD + 56 * HOLD
    with pytest.raises(SpiceError):
        deskew.holds([3, 64])
    with pytest.raises(SpiceError):
        deskew.holds([])


def test_sweep_delays_known_answer():
    codes = [7, 8, 9]
    clk = per_period(codes, [40e-12, 47e-12, 61e-12])
    clkb = per_period(codes, [41e-12, 46e-12, 63.5e-12])
    starts = deskew.hold_starts(codes)
    # clk's first period in a hold is never read, nor clkb's in a long hold
    clk[starts] += 9e-12
    clkb[starts[:2]] -= 9e-12
    # clkb's first period in a short hold is only compared with its second
    clkb[starts[2]] += 0.3e-12
    # a long hold reads the mean of its last two periods
    clk[starts[1] + 1] += 0.2e-12
    clk[starts[1] + 2] -= 0.2e-12
    time, reference, out, outb = sweep_waves(clk, clkb)
    rise = deskew.sweep_delays(time, reference, out, VDD / 2, True, True, codes)
    fall = deskew.sweep_delays(time, reference, outb, VDD / 2, False, True, codes)
    assert rise == pytest.approx([40e-12, 47e-12, 61e-12], abs=0.05e-12)
    assert fall == pytest.approx([41e-12, 46e-12, 63.5e-12], abs=0.05e-12)


def test_sweep_delays_fail_when_a_hold_has_not_settled():
    codes = [7, 8, 9]
    starts = deskew.hold_starts(codes)
    flat = per_period(codes, [40e-12, 47e-12, 52e-12])

    # long hold: its last two periods differ
    late = flat.copy()
    late[starts[1] + 2] += 1e-12
    time, reference, out, outb = sweep_waves(late, late)
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, out, VDD / 2, True, True, codes)
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, outb, VDD / 2, False, True, codes)

    # short hold: clkb's first flight after the change differs from its second
    early = flat.copy()
    early[starts[2]] -= 0.8e-12
    time, reference, out, outb = sweep_waves(early, early)
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, outb, VDD / 2, False, True, codes)
    # clk's first edge in a hold left before the change, so it is not compared
    rise = deskew.sweep_delays(time, reference, out, VDD / 2, True, True, codes)
    assert rise == pytest.approx([40e-12, 47e-12, 52e-12], abs=0.05e-12)


def test_sweep_checks_every_code_on_two_periods():
    # a long hold reads two periods after the one the change falls in
    assert LONG_HOLD >= 3
    assert HOLD >= 2
    assert deskew.LARGE_BIT == 3


def test_sweep_delays_fail_on_missing_or_extra_edges():
    codes = [36, 37]
    clk = per_period(codes, [40e-12, 47e-12])
    time, reference, out, _ = sweep_waves(clk, clk)
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, out, VDD / 2, True, True, [36, 37, 38])
    glitch = out.copy()
    inside = (time > FIRST_RISE + 1.6 * PERIOD) & (time < FIRST_RISE + 1.62 * PERIOD)
    glitch[inside] = VDD - glitch[inside]
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, glitch, VDD / 2, True, True, codes)
    with pytest.raises(SpiceError):
        deskew.sweep_delays(time, reference, np.zeros_like(time), VDD / 2, True, True, codes)


def test_sweep_deck_steps_every_code_in_one_run(tt_corner):
    corner = tt_corner
    text = deskew.sweep_deck(corner)
    assert text.count("\ntran ") == 1
    assert text.count("\nwrdata ") == 1
    stop = float(text.split("\ntran 0.5p ")[1].split()[0])
    assert stop == pytest.approx(FIRST_RISE + (8 * LONG_HOLD + 56 * HOLD + 0.75) * PERIOD)
    assert stop == pytest.approx(deskew.sweep_stop(range(64)))
    steps = deskew.code_steps([36, 37], VDD)
    # 100100 to 100101: only c0 moves, half a period into the second hold
    change = deskew.code_change(deskew.hold_starts([36, 37])[1])
    assert change == pytest.approx(FIRST_RISE + (LONG_HOLD + 0.5) * PERIOD)
    lines = {line.split()[0]: line for line in steps.splitlines()}
    values = [float(word) for word in lines["Vc0"].split("pwl(")[1].rstrip(")").split()]
    assert values == pytest.approx([0, 0, change - deskew.CODE_EDGE / 2, 0,
                                    change + deskew.CODE_EDGE / 2, VDD])
    assert lines["Vc5"].endswith(f"dc {VDD}")
    assert lines["Vc1"].endswith("dc 0")
    # 7, 8, 9: the third code starts after two long holds
    steps = deskew.code_steps([7, 8, 9], VDD)
    lines = {line.split()[0]: line for line in steps.splitlines()}
    values = [float(word) for word in lines["Vc0"].split("pwl(")[1].rstrip(")").split()]
    third = FIRST_RISE + (2 * LONG_HOLD + 0.5) * PERIOD
    assert values[-2:] == pytest.approx([third + deskew.CODE_EDGE / 2, VDD])
    with pytest.raises(SpiceError):
        deskew.code_steps([3, 64], VDD)


def test_backward_step_known_answer_in_both_orders():
    delays = 50 + 1.2 * np.arange(64)
    assert deskew.backward_step(delays) == 0
    delays[32:] -= 1.2 + 0.45
    assert deskew.backward_step(delays) == pytest.approx(0.45)
    # a falling curve steps backwards when it rises
    assert deskew.backward_step(delays[::-1]) == pytest.approx(0.45)
    delays[16:] -= 1.2 + 0.8
    assert deskew.backward_step(delays) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        deskew.backward_step(np.full(64, 50.0))
    with pytest.raises(ValueError):
        deskew.backward_step([50.0, np.nan, 52.0])


def test_skew_figures_known_answer():
    clk = 50 + 1.0 * np.arange(64)
    clkb = clk + np.linspace(-3.7, 1.3, 64)
    spread, worst = deskew.skew_figures(clk, clkb)
    assert spread == pytest.approx(5.0)
    assert worst == pytest.approx(3.7)
    # clkb late by more than it is ever early, and the curves swapped
    spread, worst = deskew.skew_figures(clkb, clk)
    assert spread == pytest.approx(5.0)
    assert worst == pytest.approx(3.7)
    spread, worst = deskew.skew_figures(clk, clk + 2.5)
    assert spread == pytest.approx(0.0)
    assert worst == pytest.approx(2.5)
    with pytest.raises(ValueError):
        deskew.skew_figures(clk, clkb[:63])
    with pytest.raises(ValueError):
        deskew.skew_figures(clk, np.where(np.arange(64) == 9, np.nan, clkb))

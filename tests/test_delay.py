import numpy as np
import pytest

from bogrel import delay
from bogrel.spice import SpiceError

VDD = 0.7
LEVEL = VDD / 2
DT = 1e-12
EDGE = 20e-12


def square(time, first_rise, period=delay.PERIOD, high=None, edge=EDGE):
    """Trapezoidal clock from rest (low), first rising edge starting at first_rise."""
    high = period / 2 if high is None else high
    phase = np.mod(time - first_rise, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    wave[time < first_rise] = 0
    return VDD * wave


def pair(delay_rise, delay_fall=None, stop=2e-9):
    """Reference clock and a delayed copy whose falling edges may lag differently."""
    delay_fall = delay_rise if delay_fall is None else delay_fall
    time = np.arange(0, stop, DT)
    reference = square(time, 20e-12)
    high = delay.PERIOD / 2 + delay_fall - delay_rise
    output = square(time, 20e-12 + delay_rise, high=high)
    return time, reference, output


def one_slot(time, reference, output):
    """Rising and falling delay of a run that holds one code throughout."""
    rise, fall = delay.slot_delays(time, reference, output, LEVEL, [0.0], time[-1])
    return rise[0], fall[0]


# known answers

def test_delay_longer_than_a_period():
    time, reference, output = pair(612.3e-12)
    rise, fall = one_slot(time, reference, output)
    assert rise == pytest.approx(612.3e-12, abs=0.02e-12)
    assert fall == pytest.approx(612.3e-12, abs=0.02e-12)


def test_rise_and_fall_kept_apart():
    time, reference, output = pair(400e-12, 404e-12)
    rise, fall = one_slot(time, reference, output)
    assert rise == pytest.approx(400e-12, abs=0.02e-12)
    assert fall == pytest.approx(404e-12, abs=0.02e-12)


def test_curve_figures_known_answer():
    delays = 300 + 500 / (1 + np.arange(256) / 192)
    span, step = delay.curve_figures(delays)
    assert span == pytest.approx(delays[0] - delays[-1])
    assert step == pytest.approx(delays[0] - delays[1])


# wrong edges caught

def test_doubled_output_frequency_caught():
    time = np.arange(0, 2e-9, DT)
    reference = square(time, 20e-12)
    output = square(time, 100e-12, period=delay.PERIOD / 2)
    with pytest.raises(SpiceError):
        one_slot(time, reference, output)


def test_halved_output_frequency_caught():
    time = np.arange(0, 2e-9, DT)
    reference = square(time, 20e-12)
    output = square(time, 300e-12, period=2 * delay.PERIOD, high=delay.PERIOD)
    with pytest.raises(SpiceError):
        one_slot(time, reference, output)


def test_inverted_output_caught():
    time, reference, output = pair(300e-12)
    with pytest.raises(SpiceError):
        one_slot(time, reference, VDD - output)


def test_swapped_reference_and_output_caught():
    time, reference, output = pair(300e-12)
    with pytest.raises(SpiceError):
        one_slot(time, output, reference)


def test_rise_fall_disagreement_caught():
    time, reference, output = pair(400e-12, 400e-12 + 2 * delay.RISE_FALL_TOLERANCE)
    with pytest.raises(SpiceError):
        one_slot(time, reference, output)


def test_no_whole_flight_caught():
    time, reference, output = pair(600e-12, stop=600e-12)
    with pytest.raises(SpiceError):
        one_slot(time, reference, output)


# worst picked in either order

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_step_in_both_orders(reverse):
    delays = np.linspace(800, 500, 256)
    delays[37] += 2.5
    if reverse:
        delays = delays[::-1]
    span, step = delay.curve_figures(delays)
    assert step == pytest.approx(300 / 255 + 2.5)
    assert span == pytest.approx(300)


@pytest.mark.parametrize("reverse", [False, True])
def test_range_ignores_order_and_interior_extremes(reverse):
    delays = np.full(256, 500.0)
    delays[100] = 650.0
    delays[200] = 480.0
    if reverse:
        delays = delays[::-1]
    span, _ = delay.curve_figures(delays)
    assert span == pytest.approx(170.0)


def test_curve_with_nan_fails():
    delays = np.linspace(800, 500, 256)
    delays[5] = np.nan
    with pytest.raises(ValueError):
        delay.curve_figures(delays)


def test_missing_duty_edges_fail():
    time = np.arange(0, 1e-9, DT)
    wave = np.zeros_like(time)
    with pytest.raises(SpiceError):
        delay.duty_error(time, wave, LEVEL, 0, 3)


# duty cycle, trim bisection and seed counts

def test_duty_error_known_answer():
    time = np.arange(0, 3e-9, DT)
    wave = square(time, 20e-12, high=delay.PERIOD / 2 + 6e-12)
    assert delay.duty_error(time, wave, LEVEL, 100e-12, 8) == pytest.approx(6e-12, abs=0.02e-12)


# stepped-code runs

def stepped(delays_rise, delays_fall, periods, stop_extra=0.0):
    """Clock and a copy whose delay changes at each slot start, as a stepped-code run."""
    starts = delay.slot_starts(periods)
    stop = delay.FIRST_RISE - delay.SETTLE + sum(periods) * delay.PERIOD + stop_extra
    time = np.arange(0, stop, DT)
    reference = square(time, delay.FIRST_RISE)
    launches = delay.FIRST_RISE + np.arange(0, stop / delay.PERIOD + 1) * delay.PERIOD
    slot = np.searchsorted(starts, launches, side="right") - 1
    output = np.zeros_like(time)
    for launch, k in zip(launches, slot):
        rise, fall = launch + delays_rise[k], launch + delay.PERIOD / 2 + delays_fall[k]
        output += VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))
    return time, reference, output, starts, stop


def test_slot_delays_known_answer():
    rise = np.array([200e-12, 202.5e-12, 205e-12])
    fall = np.array([201e-12, 203e-12, 209e-12])
    time, reference, output, starts, stop = stepped(rise, fall, [3, 3, 3])
    got_rise, got_fall = delay.slot_delays(time, reference, output, LEVEL, starts, stop)
    assert got_rise == pytest.approx(rise, abs=0.02e-12)
    assert got_fall == pytest.approx(fall, abs=0.02e-12)


def test_slot_too_short_for_the_flight_fails():
    rise = fall = np.array([200e-12, 400e-12])
    time, reference, output, starts, stop = stepped(rise, fall, [3, 1])
    with pytest.raises(SpiceError):
        delay.slot_delays(time, reference, output, LEVEL, starts, stop)


def test_lost_pulse_between_slots_caught():
    rise = fall = np.array([200e-12, 201e-12, 202e-12])
    time, reference, output, starts, stop = stepped(rise, fall, [3, 3, 3])
    lost = (time > starts[1] + 200e-12) & (time < starts[1] + 450e-12)
    output[lost] = 0
    with pytest.raises(SpiceError):
        delay.slot_delays(time, reference, output, LEVEL, starts, stop)


def test_slot_rise_fall_disagreement_caught():
    rise = np.array([200e-12, 200e-12])
    fall = rise + 2 * delay.RISE_FALL_TOLERANCE
    time, reference, output, starts, stop = stepped(rise, fall, [3, 3])
    with pytest.raises(SpiceError):
        delay.slot_delays(time, reference, output, LEVEL, starts, stop)


def test_slot_starts_fall_settle_before_a_rising_edge():
    starts = delay.slot_starts([2, 3])
    assert starts[0] == 0
    assert starts[1] == pytest.approx(delay.FIRST_RISE - delay.SETTLE + 2 * delay.PERIOD)


def test_slot_periods_cover_settling_and_both_flights():
    periods = delay.slot_periods(300e-12)
    needed = delay.SETTLE + delay.PERIOD / 2 + 300e-12
    assert needed < periods * delay.PERIOD < needed + delay.PERIOD + delay.SLOT_MARGIN * 300e-12


def test_stepped_bits_change_only_where_a_bit_flips():
    text = delay.stepped_bit_sources("b", [1, 2, 3], [1e-9, 2e-9], 2, VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "1000.0p 0.7000 1020.0p 0.0000" in lines["Vb0"]
    assert "2000.0p 0.0000 2020.0p 0.7000" in lines["Vb0"]
    assert "1000.0p 0.0000 1020.0p 0.7000" in lines["Vb1"]
    assert "2000.0p" not in lines["Vb1"]


def test_stepped_bits_need_one_change_per_step():
    with pytest.raises(ValueError):
        delay.stepped_bit_sources("b", [1, 2, 3], [1e-9], 2, VDD)


@pytest.mark.parametrize("reverse", [False, True])
def test_duty_errors_known_answer_in_both_orders(reverse):
    rise = np.array([300e-12, 310e-12, 320e-12])
    fall = np.array([301e-12, 305e-12, 320e-12])
    if reverse:
        rise, fall = rise[::-1], fall[::-1]
    errors = delay.duty_errors(rise, fall)
    assert np.max(errors) == pytest.approx(2.5e-12)
    assert errors[1] == pytest.approx(2.5e-12)


def test_duty_errors_reject_nan():
    with pytest.raises(ValueError):
        delay.duty_errors([300e-12, np.nan], [300e-12, 301e-12])


def test_carry_slots_settle_longer():
    settles = delay.slot_settles([126, 127, 128, 129, 130, 131, 132])
    assert settles[0] == delay.SETTLE
    assert settles[1] == delay.SETTLE
    assert settles[2] == delay.CARRY_SETTLES[5]
    assert settles[3] == delay.SETTLE
    assert settles[4] == delay.CARRY_SETTLES[2]
    assert settles[5] == delay.SETTLE
    assert settles[6] == delay.CARRY_SETTLES[3]


def test_slot_delays_skip_edges_inside_a_long_settle():
    rise = fall = np.array([200e-12, 230e-12])
    time, reference, output, starts, stop = stepped(rise, fall, [3, 8])
    late = delay.slot_delays(time, reference, output, LEVEL, starts, stop, [delay.SETTLE, 1e-9],
                             adjacent=False)
    assert late[0] == pytest.approx(rise, abs=0.02e-12)


def test_slot_periods_skip_to_the_first_rising_edge_after_settling():
    short = delay.slot_periods(300e-12)
    long = delay.slot_periods(300e-12, delay.SETTLE + 10e-12)
    assert long == short + 1


# strobe path supply sensitivity

def pad_and_output(delay_rise, delay_fall=None, stop=2e-9, first=delay.PATH_START):
    """Differential pad wave around zero and the line's output, delayed by pairs of edges."""
    delay_fall = delay_rise if delay_fall is None else delay_fall
    time = np.arange(0, stop, DT)
    pad = square(time, first) * 2 / VDD * 0.25 - 0.25
    high = delay.PERIOD / 2 + delay_fall - delay_rise
    output = square(time, first + delay_rise, high=high)
    return time, pad, output


def settled_start():
    return delay.PATH_START + delay.PATH_SETTLE * delay.PERIOD


def test_path_delay_known_answer():
    time, pad, output = pad_and_output(312.3e-12, 316.1e-12)
    found = delay.path_delay(time, pad, output, LEVEL, settled_start())
    assert found == pytest.approx(314.2e-12, abs=0.02e-12)


def test_path_delay_takes_only_settled_flights():
    time, pad, output = pad_and_output(400e-12)
    # the first two flights run 30 ps late, as after the operating point
    early = time < settled_start() + 400e-12 - delay.PERIOD / 2
    late = square(time, delay.PATH_START + 430e-12)
    output[early] = late[early]
    found = delay.path_delay(time, pad, output, LEVEL, settled_start())
    assert found == pytest.approx(400e-12, abs=0.02e-12)


def test_path_delay_inverted_output_fails():
    time, pad, output = pad_and_output(300e-12)
    with pytest.raises(SpiceError):
        delay.path_delay(time, pad, VDD - output, LEVEL, settled_start())


def test_path_delay_swapped_waves_fail():
    time, pad, output = pad_and_output(300e-12)
    with pytest.raises(SpiceError):
        delay.path_delay(time, output - LEVEL, pad + LEVEL, LEVEL, settled_start())


def test_path_delay_short_run_fails():
    time, pad, output = pad_and_output(500e-12, stop=settled_start() + 600e-12)
    with pytest.raises(SpiceError):
        delay.path_delay(time, pad, output, LEVEL, settled_start())


def test_path_delay_drifting_flights_fail():
    time, pad, output = pad_and_output(400e-12)
    # the second settled period arrives 2 ps later than the first
    drifted = square(time, delay.PATH_START + 402e-12)
    later = time > settled_start() + delay.PERIOD + 300e-12
    output[later] = drifted[later]
    with pytest.raises(SpiceError):
        delay.path_delay(time, pad, output, LEVEL, settled_start())


def test_path_delay_rise_fall_disagreement_fails():
    time, pad, output = pad_and_output(400e-12, 400e-12 + 2 * delay.RISE_FALL_TOLERANCE)
    with pytest.raises(SpiceError):
        delay.path_delay(time, pad, output, LEVEL, settled_start())


def test_sensitivity_figures_known_answer():
    figures = delay.sensitivity_figures({0: (300e-12, 302e-12), 128: (350e-12, 349e-12),
                                         255: (450e-12, 453.5e-12)})
    assert figures["supply_sens_code0_ps_per_mv"] == pytest.approx(0.2)
    assert figures["supply_sens_code128_ps_per_mv"] == pytest.approx(-0.1)
    assert figures["supply_sens_code255_ps_per_mv"] == pytest.approx(0.35)
    assert figures["supply_sens_max_ps_per_mv"] == pytest.approx(0.35)


@pytest.mark.parametrize("reverse", [False, True])
def test_sensitivity_worst_is_the_largest_magnitude_in_both_orders(reverse):
    changes = [-4e-12, 1e-12, 3e-12]
    if reverse:
        changes = changes[::-1]
    delays = {code: (300e-12, 300e-12 + change) for code, change in zip(delay.SENSITIVITY_CODES, changes)}
    figures = delay.sensitivity_figures(delays)
    assert figures["supply_sens_max_ps_per_mv"] == pytest.approx(0.4)
    first = f"supply_sens_code{delay.SENSITIVITY_CODES[0]}_ps_per_mv"
    assert figures[first] == pytest.approx(0.3 if reverse else -0.4)


def test_sensitivity_missing_code_fails():
    with pytest.raises(ValueError):
        delay.sensitivity_figures({0: (300e-12, 301e-12), 255: (450e-12, 452e-12)})


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-12])
def test_sensitivity_garbled_delay_fails(bad):
    delays = {code: (300e-12, 301e-12) for code in delay.SENSITIVITY_CODES}
    delays[128] = (300e-12, bad)
    with pytest.raises(ValueError):
        delay.sensitivity_figures(delays)


def test_path_deck_lowers_the_path_but_not_vfix(tmp_path):
    corner = delay.Corner(name="tt", header=tmp_path / "h.sp", netlist=tmp_path / "n.sp", workdir=tmp_path,
                          vdd=VDD, vddq=0.5, rscale=1, cscale=1, temp=25, seed=None)
    text = delay.path_deck(corner, 36, 128, 0.0, 0.0, 2e-9, delay.SUPPLY_DROP)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip() and line[0] in "VXN"}
    assert lines["Vpath"].split()[-1] == "0.6900"
    assert lines["Vdd"].split()[-1] == f"{VDD}"
    for name in ("Xrx", "Xgate", "Xbias", "Xsdl", "Xfan", "Xfarin"):
        assert " vpath vss " in lines[name]
    assert " vddq vdd vss vfix" in lines["Xfix"]
    # code 128: only b7 high, at the lowered supply
    assert lines["Vb7"].split()[-1] == "0.6900" and lines["Vb0"].split()[-1] == "0.0000"


def test_sweep_deck_carries_its_solver_options(tmp_path):
    from bogrel.spice import Corner
    corner = Corner("tt", tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, VDD, 0.5, 1.0, 1.0, 25.0, None)
    lines = delay.sweep_deck(corner, [3, 4], np.array([0.0, 1e-9]), 2e-9).splitlines()
    assert lines.index(delay.SWEEP_OPTIONS.strip()) < lines.index(".control")
    assert next(line for line in lines if line.startswith("tran")).endswith(" 4p")


# driver ramps and the fallback layouts

def pwl_wave(source: str, time):
    """Samples a deck's pwl source text at the given times."""
    body = source.split("pwl(", 1)[1].split(")")[0].replace("\n+", " ").split()
    points = np.array([float(value.rstrip("p")) * (1e-12 if value.endswith("p") else 1)
                       for value in body]).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) >= 0)
    return np.interp(time, points[:, 0], points[:, 1])


def test_split_ramps_follow_the_pulse():
    stop = 3e-9
    time = np.arange(0, stop, 0.5e-12)
    expected = square(time, delay.FIRST_RISE, high=delay.PERIOD / 2, edge=delay.DRIVE_EDGE)
    wave = pwl_wave(delay.drive_source(stop, VDD, split_ramps=True), time)
    assert np.max(np.abs(wave - expected)) < 1e-4
    corners = {round(point[0] * 1e12, 3) for point in delay.drive_points(stop, VDD)}
    assert {30.0, 155.0, 280.0, 405.0} <= corners


def test_whole_ramps_stay_a_pulse():
    source = delay.drive_source(3e-9, VDD)
    assert source == f"Vdrive drive_s 0 pulse(0 {VDD} 20p 20p 20p 105p 250p)\n"


def test_drive_points_need_a_rising_edge():
    with pytest.raises(ValueError):
        delay.drive_points(10e-12, VDD)


def fake_sweeps(monkeypatch, failing):
    """ngspice stand-in: fails the (step, split) layouts in failing, else writes a flat sweep."""
    layouts = []

    def run(deck, folder, name):
        step = float(next(line for line in deck.splitlines() if line.startswith("tran")).split()[-1][:-1])
        layout = (step * 1e-12, "Vdrive drive_s 0 pwl(" in deck)
        layouts.append(layout)
        folder.mkdir(parents=True, exist_ok=True)
        if any(layout[1] == bad[1] and abs(layout[0] - bad[0]) < 1e-15 for bad in failing):
            raise SpiceError(f"{name}: ngspice reports 'doAnalyses'")
        (folder / "sweep.dat").write_text("0 0 0 0\n")

    monkeypatch.setattr(delay, "run", run)
    monkeypatch.setattr(delay, "slot_delays", lambda *args, **kwargs: (np.array([1e-10]), np.array([1e-10])))
    monkeypatch.setattr(delay, "read_wrdata", lambda path, columns: np.array([[1.0, 0.0, 0.0]]))
    return layouts


@pytest.mark.parametrize("failing, tried, first", [
    ([], [(4e-12, False), (4e-12, False)], None),
    ([(4e-12, False)], [(4e-12, False), (4e-12, True), (4e-12, True)], 1),
    ([(4e-12, False), (4e-12, True)], [(4e-12, False), (4e-12, True), (2e-12, False), (2e-12, False)], 2),
])
def test_sweep_falls_back_through_the_layouts(tmp_path, monkeypatch, failing, tried, first):
    from bogrel.spice import Corner
    monkeypatch.setattr(delay, "SWEEP_FIRST_LAYOUT", {})
    layouts = fake_sweeps(monkeypatch, failing)
    corner = Corner("ss_105c", tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, VDD, 0.5, 1.0, 1.0, 25.0, None)
    for run in ("one", "two"):
        delay.sweep_codes(corner, tmp_path / run, [255], [2e-9])
    assert [(round(step * 1e12), split) for step, split in layouts] == [(round(s * 1e12), p) for s, p in tried]
    assert delay.SWEEP_FIRST_LAYOUT.get("ss_105c") == first


def test_sweep_fails_when_every_layout_fails(tmp_path, monkeypatch):
    from bogrel.spice import Corner
    monkeypatch.setattr(delay, "SWEEP_FIRST_LAYOUT", {"ff_m20c": 1})
    layouts = fake_sweeps(monkeypatch, list(delay.SWEEP_LAYOUTS))
    corner = Corner("ff_m20c", tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, VDD, 0.5, 1.0, 1.0, 25.0, None)
    with pytest.raises(SpiceError):
        delay.sweep_codes(corner, tmp_path / "run", [0], [2e-9])
    assert layouts == [(4e-12, True), (2e-12, False)]

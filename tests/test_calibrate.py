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


def test_deskew_sign():
    rising_curve = np.linspace(20e-12, 90e-12, 64)
    assert calibrate.deskew_sign("rising", rising_curve) == -1
    assert calibrate.deskew_sign("falling", rising_curve) == 1
    assert calibrate.deskew_sign("rising", rising_curve[::-1]) == 1
    assert calibrate.deskew_sign("falling", rising_curve[::-1]) == -1
    with pytest.raises(ValueError):
        calibrate.deskew_sign("flat", rising_curve)


def square_0101(rising_at, edge=20e-12, swing=0.1):
    """One 250 ps period of 0101 at a sampler input, rising at rising_at."""
    time = np.linspace(0, 250e-12, 2001)[:-1]
    phase = np.mod(time - rising_at + 62.5e-12, 250e-12) - 62.5e-12
    return time, swing * np.clip(np.minimum(phase, 125e-12 - phase) / (edge / 2), -1, 1)


def harmonic_curve(d0=330e-12, s=0.01, count=256):
    return d0 / (1 + s * np.arange(count))


@pytest.mark.parametrize("edge_kind", ["rising", "falling"])
def test_deskew_loop_tracks_edge_with_its_sign(edge_kind):
    rng = np.random.default_rng(6)
    time, value = square_0101(100e-12)
    if edge_kind == "falling":
        value = -value
    deskew = np.linspace(20e-12, 90e-12, 64)
    wave = calibrate.PeriodicWave(time, value, 250e-12, 100e-12 - (deskew[40] - deskew[32]), 10.0)
    sample = calibrate.timing_sampler(wave, lambda code: deskew[code] - deskew[32], rng)
    sign = calibrate.deskew_sign(edge_kind, deskew)
    result = calibrate.dither_loop(sample, 32, 0, 63, 3, sign=sign)
    assert not result.timed_out and abs(result.code - 40) <= 2
    wrong = calibrate.dither_loop(sample, 32, 0, 63, 3, sign=-sign)
    assert wrong.timed_out


def test_strobe_sweep_centres_in_delay():
    delay = harmonic_curve()
    time, value = square_0101(0.0)
    # clock at 300 ps of line delay sits on the rising edge, so E1 is there and E2 is at 175 ps
    wave = calibrate.PeriodicWave(time, value, 250e-12, -300e-12 + delay[0], 10.0)
    sample = calibrate.timing_sampler(wave, lambda code: delay[code] - delay[0],
                                      np.random.default_rng(7))
    result = calibrate.strobe_sweep(sample, delay)
    assert not result.timed_out
    assert abs(result.e1.delay - 300e-12) < 2e-12
    assert abs(result.e2.delay - 175e-12) < 2e-12
    assert result.e1.kind == "rising" and result.e2.kind == "falling"
    assert abs(delay[result.code] - 237.5e-12) < 2e-12
    code_midpoint = int(round(0.5 * (result.e1.first + result.e2.last)))
    assert abs(delay[code_midpoint] - 237.5e-12) > 10e-12


def test_flicker_is_not_an_edge():
    delay = harmonic_curve(count=40)
    votes = [0] * 8 + [1, 0, 1, 0, 1] + [1] * 12 + [0] + [1] * 14
    edges = calibrate.find_edges(votes, delay)
    assert len(edges) == 1
    expected = 0.25 * (delay[7] + delay[8] + delay[11] + delay[12])
    assert edges[0].delay == pytest.approx(expected)


def test_second_edge_needs_three_quarters_ui():
    delay = np.linspace(400e-12, 0, 401)
    votes = [0] * 100 + [1] * 50 + [0] * 80 + [1] * 171
    result = calibrate.strobe_sweep(lambda code: np.full(8, votes[code]), delay)
    assert result.e2.first == 230
    assert result.centre_delay == pytest.approx(0.5 * (300.5e-12 + 170.5e-12))


def test_lone_edge_centres_half_a_ui_from_it():
    delay = np.linspace(200e-12, 380e-12, 256)
    votes = [0] * 30 + [1] * 226
    result = calibrate.strobe_sweep(lambda code: np.full(8, votes[code]), delay)
    assert not result.timed_out and not result.off_line and result.e2 is None
    assert result.centre_delay == pytest.approx(result.e1.delay + 62.5e-12)

    # too near the end of the line: the centre goes before the edge
    votes = [0] * 220 + [1] * 36
    result = calibrate.strobe_sweep(lambda code: np.full(8, votes[code]), delay)
    assert result.centre_delay == pytest.approx(result.e1.delay - 62.5e-12)
    assert abs(delay[result.code] - result.centre_delay) < 1e-12


@pytest.mark.parametrize("edge, high, centre", [
    # +62.5 ps leaves 15 ps above, -62.5 ps leaves 20 ps below
    (82.5e-12, 160e-12, 20e-12),
    # +62.5 ps leaves 20 ps above, -62.5 ps leaves 15 ps below
    (77.5e-12, 160e-12, 140e-12),
    # equal room: the later side
    (80e-12, 160e-12, 142.5e-12),
    # the later side 0.8 ps from the top, the earlier one 74.2 ps from the bottom
    (136.7e-12, 200e-12, 74.2e-12),
])
def test_lone_edge_takes_the_side_with_more_line(edge, high, centre):
    assert calibrate.lone_edge_centre(edge, 0.0, high) == pytest.approx(centre, abs=1e-15)


def test_lone_edge_with_neither_side_on_the_line():
    assert calibrate.lone_edge_centre(60e-12, 0.0, 100e-12) is None
    assert calibrate.lone_edge_centre(62.5e-12, 0.0, 100e-12) == pytest.approx(0.0)

    delay = np.linspace(0, 100e-12, 256)
    votes = [0] * 150 + [1] * 106
    result = calibrate.strobe_sweep(lambda code: np.full(8, votes[code]), delay)
    assert result.off_line and not result.timed_out
    assert result.e1 is not None and result.e2 is None and np.isnan(result.centre_delay)


def test_sweep_without_any_edge_times_out():
    delay = harmonic_curve()
    result = calibrate.strobe_sweep(lambda code: np.ones(8), delay)
    assert result.timed_out and result.e1 is None and result.e2 is None


def test_sweep_rejects_garbled_curve():
    with pytest.raises(ValueError):
        calibrate.strobe_sweep(lambda code: np.ones(8), np.array([1e-10, np.nan, 2e-10]))


def test_line_estimate_follows_the_normalised_curve():
    known = calibrate.line_estimate(180e-12)
    assert known[-1] - known[0] == pytest.approx(180e-12)
    # 1 / (1 + (255 - n)/128): code 127 sits at 128/256 of code 255's starved delay
    shape = known / (known[-1] - known[0]) * (1 - 128 / 383)
    assert shape[-1] == pytest.approx(1.0)
    assert shape[127] == pytest.approx(0.5)
    assert np.all(np.diff(known) > 0)
    # the step grows towards code 255 as the current falls
    assert np.diff(known)[-1] > 2.5 * np.diff(known)[0]


def test_line_estimate_rejects_a_bad_span():
    for span in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            calibrate.line_estimate(span)


def test_lone_edge_moves_half_a_ui_by_the_measured_span():
    # a line that follows the table exactly, 190 ps from code 0 to 255; the 0101 input's
    # rising edge lies 100 ps up the line and no other edge is in range, so the centre
    # half a UI below it leaves 37.5 ps of line against 27.5 ps above it
    true = 150e-12 + calibrate.line_estimate(190e-12)
    time, value = square_0101(0.0)
    wave = calibrate.PeriodicWave(time, value, 250e-12, 150e-12, 10.0)
    deskew = np.linspace(20e-12, 90e-12, 64)
    codes = calibrate.train_timing(wave, true, 0, deskew, 32, np.random.default_rng(7), 190e-12)
    sweep = codes.log[0][1]
    assert not codes.flags and sweep.e1 is not None and sweep.e2 is None
    assert true[codes.values["code_sdl"]] - true[0] == pytest.approx(37.5e-12, abs=2e-12)

    # a span read 26 % short makes the half UI 85 ps long on the line
    short = calibrate.train_timing(wave, true, 0, deskew, 32, np.random.default_rng(7), 140e-12)
    assert true[short.values["code_sdl"]] - true[0] == pytest.approx(15.2e-12, abs=3e-12)


def test_lone_edge_off_the_line_stops_the_timing_training():
    # the same line with its span read as 100 ps puts the edge 52.6 ps up a 100 ps table,
    # and half a UI either side of it falls off the table
    true = 150e-12 + calibrate.line_estimate(190e-12)
    time, value = square_0101(0.0)
    wave = calibrate.PeriodicWave(time, value, 250e-12, 150e-12, 10.0)
    deskew = np.linspace(20e-12, 90e-12, 64)
    codes = calibrate.train_timing(wave, true, 0, deskew, 32, np.random.default_rng(7), 100e-12)
    assert codes.flags == ["strobe_off_line"]
    assert "code_sdl" not in codes.values and "code_deskew" not in codes.values

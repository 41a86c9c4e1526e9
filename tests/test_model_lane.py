import pytest

from model import fixture
from model.lane import LaneModel, UI_PS

BURST = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


@pytest.fixture(scope="module")
def lane():
    return LaneModel(fixture.curves())


def codes(sdl=128, ref=(56, 49), deskew=32):
    return {"code_r": [ref[0]] * 8, "code_f": [ref[1]] * 8, "sdl": sdl, "deskew": [deskew] * 8}


def pattern(start=1000.0, bits=(0, 1)):
    return ("data", lambda k: bits[k & 1], start)


def test_level_trips_at_the_measured_code(lane):
    vfix = lane.curves.vfix
    rising, falling = lane.odds(0, ("level", vfix), codes(ref=(58.5, 51.5)), 0.0)
    assert rising == pytest.approx(0.5, abs=1e-6) and falling == pytest.approx(0.5, abs=1e-6)
    low, high = lane.odds(0, ("level", vfix), codes(ref=(50, 60)), 0.0)
    assert low > 0.99 and high < 0.01


def test_seeded_bits_differ_and_bit_zero_is_measured(lane):
    assert lane.p.data_skew_ps[0] == 0.0
    assert len(set(round(x, 6) for x in lane.p.offset_r_v)) == 8
    again = LaneModel(fixture.curves())
    assert again.p.offset_f_v == lane.p.offset_f_v
    assert LaneModel(fixture.curves(), seed=5).p.offset_f_v[1:] != lane.p.offset_f_v[1:]


def test_centre_is_certain_and_edge_is_not(lane):
    errors = {code: lane.eye_error_ps(0, code, 32) for code in range(256)}
    centre = min(errors, key=lambda code: abs(errors[code]))
    chances = lane.odds(0, pattern(), codes(sdl=centre), 1000.0)
    assert sorted(chances) == [0.0, 1.0]
    edge = min(errors, key=lambda code: abs(abs(errors[code]) - UI_PS / 2))
    rising = lane.odds(0, pattern(), codes(sdl=edge), 1000.0)[0]
    assert 0.02 < rising < 0.98


def test_samples_follow_odds(lane):
    edge = min(range(256), key=lambda code: abs(abs(lane.eye_error_ps(0, code, 32)) - UI_PS / 2))
    chance = lane.odds(0, pattern(), codes(sdl=edge), 1000.0)[0]
    lane.reseed(3)
    ones = sum(sum(lane.samples(0, 0, 64, 1000.0, pattern(), codes(sdl=edge))[0::2]) for _ in range(40))
    assert ones / (32 * 40) == pytest.approx(chance, abs=0.06)


def test_a_read_arrives_after_its_lead(lane):
    centre = min(range(256), key=lambda code: abs(lane.eye_error_ps(0, code, 32)))
    start = 1000.0
    source = ("data", lambda k: BURST[k] if 0 <= k < len(BURST) else 0, start + 12 * UI_PS)
    stream = [0] * 4 + lane.samples(0, 0, 62, start, source, codes(sdl=centre))
    lead = lane.data_lead(0, centre, 32)
    assert stream[lead:lead + 16] == BURST
    assert stream[lead - 1:lead + 15] != BURST


def test_line_and_ring_follow_the_curves(lane):
    curves = lane.curves
    assert lane.ring_half_period_ps(0) == pytest.approx(curves.ring_periods[0] * 0.5e12)
    assert lane.ring_half_period_ps(255) == pytest.approx(curves.ring_periods[1] * 0.5e12)
    assert lane.ring_half_period_ps(0) < lane.ring_half_period_ps(128) < lane.ring_half_period_ps(255)
    moved = lane.strobe_delay_ps(200, 10) - lane.strobe_delay_ps(100, 10)
    assert moved == pytest.approx((curves.sdl[200] - curves.sdl[100]) * 1e12)
    assert lane.strobe_delay_ps(0, 32) == pytest.approx(650.0 - 20.0)


def test_monitor_follows_the_trim(lane):
    lane.reseed(1)
    assert sum(lane.monitor(50) for _ in range(50)) == 50
    assert sum(lane.monitor(30) for _ in range(50)) == 0


def test_offset_beyond_the_dac_never_trips():
    lane = LaneModel(fixture.curves(), added_offset=(3, "f", 0.6))
    vfix = lane.curves.vfix
    assert all(lane.odds(3, ("level", vfix), codes(ref=(0, code)), 0.0)[1] < 1e-9 for code in (0, 128, 255))
    with pytest.raises(ValueError):
        LaneModel(fixture.curves(), added_offset=(8, "f", 0.6))


def test_curves_without_anchor_fail():
    data = fixture.curves()
    del data["anchor"]
    with pytest.raises(ValueError, match="anchor"):
        LaneModel(data)


def test_aggressors_that_carry_the_data_move_the_eye():
    quiet = LaneModel(fixture.curves())
    same = LaneModel(fixture.curves(), aggressors="same")
    assert same.eye_start_ps != pytest.approx(quiet.eye_start_ps, abs=0.05)
    with pytest.raises(ValueError):
        LaneModel(fixture.curves(), aggressors="loud")

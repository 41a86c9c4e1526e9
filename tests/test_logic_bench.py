import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", ROOT / "benches" / "logic.py")
standin = load("lane_standin", ROOT / "tb" / "lane_standin.py")
curve = load("gen_sdl_curve", ROOT / "rtl" / "gen_sdl_curve.py")

RESULTS = """<testsuites><testsuite name="t">
<testcase name="loop_holds_mean" classname="t"/>
<testcase name="offset_times_out" classname="t"><failure message="assert"/></testcase>
<testcase name="reads_whole" classname="t"><error message="crash"/></testcase>
</testsuite></testsuites>"""


# case results and records

def test_cases_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert bench.cases(path) == [("loop_holds_mean", True), ("offset_times_out", False), ("reads_whole", False)]


def test_cases_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.cases(tmp_path / "results.xml")


def test_cases_fails_on_a_garbled_or_empty_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='t'></testsuite></testsuites>")
    with pytest.raises(bench.BenchError):
        bench.cases(path)
    path.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(Exception):
        bench.cases(path)


def test_cases_fails_on_a_skipped_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name='a'><skipped/></testcase></testsuites>")
    with pytest.raises(bench.BenchError):
        bench.cases(path)


def test_record_reads_its_figure_and_fails_on_a_garbled_one(tmp_path):
    path = tmp_path / "recentre.json"
    assert bench.read_record(path, "cycles") is None
    path.write_text('{"cycles": 212}')
    assert bench.read_record(path, "cycles") == 212
    path.write_text('{"cycle": 212}')
    with pytest.raises(bench.BenchError):
        bench.read_record(path, "cycles")
    path.write_text('{"cycles": 21')
    with pytest.raises(bench.BenchError):
        bench.read_record(path, "cycles")


# delay curve, its table and the ring

def test_table_is_the_normalised_curve():
    assert curve.normalised_delay(255) == 4096
    assert curve.normalised_delay(0) == round(4096 * 128 / 383)
    values = [curve.normalised_delay(code) for code in range(256)]
    assert all(b > a for a, b in zip(values, values[1:]))


def test_standin_line_follows_the_table_shape():
    delays = [standin.sdl_delay_ps(code) for code in (0, 128, 255)]
    assert delays[0] == pytest.approx(200.0) and delays[2] == pytest.approx(396.0)
    share = (curve.normalised_delay(128) - curve.normalised_delay(0)) / (4096 - curve.normalised_delay(0))
    assert (delays[1] - delays[0]) / (delays[2] - delays[0]) == pytest.approx(share, abs=1e-3)
    for code in (0, 37.5, 128, 254):
        assert standin.sdl_code_at(standin.sdl_delay_ps(code, 180.0, 156.0), 180.0, 156.0) == pytest.approx(code)


@pytest.mark.parametrize("span", [156.0, 196.0])
def test_ring_counts_give_the_line_span_in_table_units(span):
    lane = standin.Lane(standin.LaneParameters(sdl_span_ps=span))
    assert lane.ring_half_period_ps(0) == pytest.approx(16 * (200.0 + 60.0))
    counts = [2 * 32 * lane.ring_half_period_ps(code) / standin.CLK_PS for code in (0, 255)]
    assert counts[1] - counts[0] == pytest.approx(1024 * span / 2000)
    assert 174528 / (counts[1] - counts[0]) == pytest.approx(2727 * 125 / span)


def test_standin_sampling_phase_follows_delay_and_skew():
    lane = standin.Lane(standin.LaneParameters(dq_skew_ps=[0.0] * 8))
    delay = lane.strobe_delay_ps(100, 32)
    assert lane.sampling_phase_ps(0, 100, 32) == pytest.approx(delay % 125)
    assert lane.eye_error_ps(0, 100, 32) == pytest.approx(delay % 125 - 62.5)
    late = standin.Lane(standin.LaneParameters(dq_skew_ps=[10.0] * 8))
    assert (lane.sampling_phase_ps(0, 100, 32) - late.sampling_phase_ps(0, 100, 32)) % 125 == pytest.approx(10.0)


def test_pad_level_ramps_across_edges():
    bits = [0, 1, 1, 0]

    def bit_at(k):
        return bits[k] if 0 <= k < len(bits) else 0

    low, high = standin.PAD_LOW, standin.PAD_HIGH
    assert standin.pad_level(bit_at, 1, 0.0) == pytest.approx((low + high) / 2)
    assert standin.pad_level(bit_at, 1, 60.0) == pytest.approx(high)
    assert standin.pad_level(bit_at, 2, 125.0) == pytest.approx((low + high) / 2)
    assert standin.pad_level(bit_at, 1, 125.0 + 60.0) == pytest.approx(high)
    assert standin.pad_level(bit_at, 1, -12.5) == pytest.approx(low + (high - low) / 4)


def test_history_reads_values_back_by_time():
    history = standin.History(0)
    for time, value in ((10, 3), (20, 3), (30, 5), (40, 0)):
        history.record(time, value)
    assert history.times[1:] == [10, 30, 40]
    assert [history.at(t) for t in (5, 10, 29, 30, 50)] == [0, 3, 3, 5, 0]
    assert history.between(15, 35) == [3, 5]
    assert history.since(35) == [5, 0]
    assert history.changes(0, 0) == [40]
    assert history.now == 0


# reads as the stand-in frames them

def quiet_driver(path_ps):
    parameters = standin.LaneParameters(noise_v=0.0, jitter_ps=0.0, path_ps=path_ps)
    return standin.LaneDriver(None, standin.Lane(parameters))


def eye_codes(lane):
    """Delay codes whose slice R samples bit 0 at least 30 ps inside its eye."""
    return [code for code in range(256) if 30.0 < lane.sampling_phase_ps(0, code, 32) < 95.0]


def read_codes(code):
    middle = round((standin.PAD_LOW + standin.PAD_HIGH) / 2 / standin.LSB)
    return {"code_r": [middle] * 8, "code_f": [middle] * 8, "sdl": code, "deskew": [32] * 8}


@pytest.mark.parametrize("length, bursts, words", [(16, 1, 4), (32, 1, 6), (48, 3, 8), (64, 2, 10)])
def test_standin_read_words_and_lead_follow_the_six_cycle_preamble(length, bursts, words):
    data = standin.prbs(7, 6, 0x7F, length)
    leads = set()
    for path in (30, 130):
        driver = quiet_driver(path)
        codes = eye_codes(driver.lane)
        assert len(codes) > 60
        for code in codes:
            driver.stale[0] = [1, 0, 1, 1]
            stream, count = driver.read_stream(0, standin.Read(data, bursts=bursts), 0.0, read_codes(code))
            assert count == words and len(stream) == 4 + 8 * words - 2
            lead = next(k for k in range(4, len(stream)) if stream[k:k + length] == data)
            assert stream[:4] == [1, 0, 1, 1] and not any(stream[4:lead])
            assert lead == driver.lane.data_lead(0, code, 32)
            assert driver.stale[0] == stream[-4:]
            leads.add(lead)

    # 4 stale samples, then 8 to 10 preamble samples over the line's range and two paths
    assert sorted(leads) == [12, 13, 14]


@pytest.mark.parametrize("lead, length, words", [(8, 16, 4), (23, 16, 6), (23, 32, 8), (9, 32, 6)])
def test_standin_lead_reads_place_the_data_and_give_whole_pairs_of_words(lead, length, words):
    data = standin.prbs(7, 6, 0x7F, length)
    driver = quiet_driver(130)
    read = standin.Read(data, lead=lead, filler_seed=3)
    stream, count = driver.read_stream(2, read, 0.0, read_codes(200))
    assert count == words and len(stream) == 8 * words
    assert stream[lead:lead + length] == data
    again, _ = quiet_driver(130).read_stream(2, read, 0.0, read_codes(200))
    assert again == stream


def test_standin_samples_are_certain_on_the_flat_top_and_noisy_at_an_edge():
    lane = standin.Lane(standin.LaneParameters(dq_skew_ps=[0.0] * 8))
    codes = read_codes(0)
    pattern = ("data", lambda k: k & 1, 0.0)
    for code in range(256):
        phase = lane.sampling_phase_ps(0, code, 32)
        codes["sdl"] = code
        samples = lane.samples(0, 4, 8, 0.0, pattern, codes)
        if 40.0 < phase < 85.0:
            assert lane.certain
            first = int(lane.strobe_delay_ps(code, 32) // 125)
            assert samples == [(first + edge) & 1 for edge in range(4, 12)]
        if phase < 5.0 or phase > 120.0:
            assert not lane.certain
    level = ("level", standin.VFIX)
    codes["code_r"] = [round(standin.VFIX / standin.LSB)] * 8
    lane.samples(0, 0, 8, 0.0, level, codes)
    assert not lane.certain
    codes["code_r"] = codes["code_f"] = [0] * 8
    assert lane.samples(0, 0, 8, 0.0, level, codes) == [1] * 8 and lane.certain


def test_standin_noise_repeats_from_its_seed():
    lane = standin.Lane(standin.LaneParameters(seed=5))
    first = [lane.monitor(37) for _ in range(200)]
    lane.reseed(5)
    assert [lane.monitor(37) for _ in range(200)] == first
    assert 0 < sum(first) < 200


def test_scattered_lanes_repeat_and_differ_by_seed():
    a, b = standin.LaneParameters.scattered(11), standin.LaneParameters.scattered(11)
    assert a == b and a != standin.LaneParameters.scattered(12)
    assert all(5.0 <= skew <= 35.0 for skew in a.dq_skew_ps)
    assert standin.LaneParameters.scattered(11, sdl_span_ps=156.0).sdl_span_ps == 156.0


def test_standin_odds_match_the_samples_they_stand_for():
    lane = standin.Lane(standin.LaneParameters(dq_skew_ps=[0.0] * 8, seed=9))
    codes = read_codes(0)
    level = ("level", codes["code_r"][0] * standin.LSB)
    assert lane.odds(0, level, codes, 0.0) == pytest.approx((0.5, 0.5))
    pattern = ("data", lambda k: k & 1, 0.0)
    flat = next(code for code in range(256) if 55.0 < lane.sampling_phase_ps(0, code, 32) < 70.0)
    codes["sdl"] = flat
    odds = lane.odds(0, pattern, codes, 0.0)
    assert odds in ((0.0, 1.0), (1.0, 0.0))
    assert lane.samples(0, 4, 2, 0.0, pattern, codes) == [int(odds[0]), int(odds[1])]

    # near a data edge the chance is neither, and the samples' share of ones follows it
    edge = min(range(256), key=lambda code: abs(lane.sampling_phase_ps(0, code, 32) - 1.0))
    codes["sdl"] = edge
    odds = lane.odds(0, pattern, codes, 0.0)
    assert 0.05 < odds[0] < 0.95
    ones = sum(lane.samples(0, 8 * j, 2, 0.0, pattern, codes)[0] for j in range(2000))
    assert ones / 2000 == pytest.approx(odds[0], abs=0.04)


def test_slice_tables_draw_words_of_the_right_shape():
    assert standin.slice_table(0.5) == pytest.approx([(k + 1) / 16 for k in range(15)])
    assert standin.slice_table(1.0) == [0.0] * 15 and standin.slice_table(0.0) == [1.0] * 15
    assert standin.SPREAD[0][0b1111] == 0x55 and standin.SPREAD[1][0b1111] == 0xAA
    assert standin.SPREAD[0][0b0010] == 0b100 and standin.SPREAD[1][0b1000] == 0b10000000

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


# case results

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


# delay curve and its table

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


def test_standin_sampling_phase_follows_delay_and_skew():
    lane = standin.Lane(standin.LaneParameters(dq_skew_ps=[0.0] * 8))
    delay = lane.strobe_delay_ps(100, 32)
    assert lane.sampling_phase_ps(0, 100, 32) == pytest.approx(delay % 125)
    late = standin.Lane(standin.LaneParameters(dq_skew_ps=[10.0] * 8))
    assert (lane.sampling_phase_ps(0, 100, 32) - late.sampling_phase_ps(0, 100, 32)) % 125 == pytest.approx(10.0)


# burst framing of the stand-in

def quiet_driver(path_ps):
    parameters = standin.LaneParameters(noise_v=0.0, jitter_ps=0.0, path_ps=path_ps)
    return standin.LaneDriver(None, standin.Lane(parameters))


def eye_codes(lane):
    """Delay codes whose slice R samples bit 0 at least 30 ps inside its eye."""
    return [code for code in range(256) if 30.0 < lane.sampling_phase_ps(0, code, 32) < 95.0]


def burst_codes(code):
    middle = round((standin.PAD_LOW + standin.PAD_HIGH) / 2 / standin.LSB)
    return {"code_r": [middle] * 8, "code_f": [middle] * 8, "sdl": code, "deskew": [32] * 8}


@pytest.mark.parametrize("length, words", [(16, 4), (32, 6)])
def test_standin_burst_words_and_lead_follow_the_six_cycle_preamble(length, words):
    data = standin.prbs(7, 6, 0x7F, length)
    leads = set()
    for path in (30, 130):
        driver = quiet_driver(path)
        codes = eye_codes(driver.lane)
        assert len(codes) > 60
        for code in codes:
            driver.stale[0] = [1, 0, 1, 1]
            stream, count = driver.burst_stream(0, standin.Burst(data), 0.0, burst_codes(code))
            assert count == words and len(stream) == 4 + 8 * words - 2
            lead = next(k for k in range(4, len(stream)) if stream[k:k + length] == data)
            assert stream[:4] == [1, 0, 1, 1] and not any(stream[4:lead])
            leads.add(lead)

    # 4 stale samples, then 8 to 10 preamble samples over the line's range and two paths
    assert sorted(leads) == [12, 13, 14]

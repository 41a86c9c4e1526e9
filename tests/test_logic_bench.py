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

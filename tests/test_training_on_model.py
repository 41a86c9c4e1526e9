import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "plots"), str(ROOT / "tests" / "cases"), str(ROOT)]

import fixture_curves  # noqa: E402
import test_model_training as cases  # noqa: E402
import train_on_model  # noqa: E402
import training_trace  # noqa: E402
from lane_standin import History  # noqa: E402
from model import fixture  # noqa: E402
from model.curves import from_dict, load  # noqa: E402

RESULTS = """<testsuites><testsuite name="t">
<testcase name="training_on_model" classname="t"/>
<testcase name="crashed" classname="t"><error message="ValueError"/></testcase>
<testcase name="left_out" classname="t"><skipped/></testcase>
</testsuite></testsuites>"""


@pytest.fixture(scope="module")
def fixture_source(tmp_path_factory):
    return fixture.write(tmp_path_factory.mktemp("curves") / "curves.json")


# the training's contract with the model and lane benches

@pytest.fixture(scope="module")
def trained(fixture_source, tmp_path_factory):
    work = tmp_path_factory.mktemp("training")
    return train_on_model.train(fixture_source, work), work


def test_training_returns_and_writes_every_figure(trained):
    result, work = trained
    assert json.loads((work / "training.json").read_text()) == result
    assert result["done"] and not result["failed"] and result["flags"] in ([], ["lone_edge"])
    codes = result["codes"]
    for key in ("code_r", "code_f", "deskew", "slip"):
        assert len(codes[key]) == 8
    assert 0 <= codes["sdl"] <= 255 and 0 <= codes["trim"] <= 63
    assert result["training_us"] == pytest.approx(result["cycles"] * 2e-3)
    assert result["training_us"] < 16.0
    assert result["read_latency"] == 7
    assert 0 <= result["edges"]["E1"] <= 255 and result["edges"]["E1_kind"] in ("rising", "falling")
    assert len(result["ring_counts"]) == 2 and result["ring_counts"][1] > result["ring_counts"][0] > 0
    assert 0 < result["cpu_s"] <= 30.0


def test_training_trace_ends_at_the_trained_codes(trained):
    result, _ = trained
    trace = result["trace"]
    assert trace["end"] == pytest.approx(result["cycles"] * 2.0, abs=4.0)
    assert trace["sdl"][-1][1] == result["codes"]["sdl"]
    assert trace["trim"][-1][1] == result["codes"]["trim"]
    assert trace["code_r"][-1][1] == result["codes"]["code_r"]
    assert [name for _, name in trace["step"]][1:] == ["trim", "scale", "offset", "vref", "strobe", "deskew",
                                                        "centre", "align", "idle"]


def test_training_plot_draws_the_trace(trained, tmp_path):
    _, work = trained
    target = tmp_path / "trace.png"
    training_trace.plot(work / "training.json", target, "test")
    assert target.stat().st_size > 10000


def test_training_fails_loudly_without_curves(tmp_path):
    with pytest.raises(train_on_model.TrainingError, match="no curves file"):
        train_on_model.train(tmp_path / "curves.json", tmp_path / "work")


def test_training_fails_loudly_when_the_logic_does_not_build(tmp_path, monkeypatch, fixture_source):
    broken = tmp_path / "broken.sv"
    broken.write_text("module bogrel_rx_ctrl(input logic clk);\n  this is no verilog\nendmodule\n")
    monkeypatch.setattr(train_on_model, "rtl_sources", lambda: [broken])
    with pytest.raises(train_on_model.TrainingError, match="failed to build or run"):
        train_on_model.train(fixture_source, tmp_path / "work")


def test_training_fails_loudly_when_the_model_rejects_its_curves(tmp_path):
    curves = tmp_path / "curves.json"
    curves.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(train_on_model.TrainingError, match="training_on_model"):
        train_on_model.train(curves, tmp_path / "work")
    assert not (tmp_path / "work" / "training.json").exists()


def test_outcomes_count_errors_and_skips_as_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert train_on_model.outcomes(path) == [("training_on_model", True), ("crashed", False), ("left_out", False)]
    with pytest.raises(train_on_model.TrainingError):
        train_on_model.outcomes(tmp_path / "none.xml")


# trace and expectations

def test_trace_holds_each_code_from_the_start_and_every_change_to_the_end():
    history = {key: History(0) for key in cases.TRACED}
    history["code_r"] = History([0] * 8)
    for time, value in ((1000, 5), (9000, 7), (15000, 9), (30000, 11)):
        history["sdl"].record(time, value)
    history["step"].record(12000, 5)
    trace = cases.trace(history, 10000, 20000)
    assert trace["sdl"] == [[0.0, 7], [5.0, 9]]
    assert trace["step"] == [[0.0, "idle"], [2.0, "strobe"]]
    assert trace["code_r"] == [[0.0, [0] * 8]]
    assert trace["end"] == 10.0


def test_trip_code_reads_the_level_less_the_offset_through_the_dac_curve():
    data = fixture.curves()
    data["refdac"] = (0.5 * np.arange(256) / 256).tolist()
    curves = from_dict(data)
    assert cases.trip_code(curves, 0.125, 0.0) == pytest.approx(64.0)
    assert cases.trip_code(curves, 0.125, -4 * 0.5 / 256) == pytest.approx(68.0)
    assert cases.trip_code(curves, 0.135, 0.010) == pytest.approx(64.0)


# the logic bench's fixture curves

def test_fixture_rounds_checks_and_names_its_source(fixture_source):
    out = fixture_curves.fixture(Path(fixture_source))
    assert out["fixture"]["digits"] == 6 and out["fixture"]["source"].endswith("curves.json")
    original = json.loads(Path(fixture_source).read_text())
    assert out["vavg"] == pytest.approx(original["vavg"], rel=1e-6)
    assert out["sdl"][100] == pytest.approx(original["sdl"][100], rel=1e-6)
    assert len(f"{out['pulses']['victim'][3000]!r}") <= 13
    from_dict(out)


def test_fixture_rejects_curves_that_the_model_would_reject(tmp_path, fixture_source):
    data = json.loads(Path(fixture_source).read_text())
    del data["trim"]
    source = tmp_path / "curves.json"
    source.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="trim"):
        fixture_curves.fixture(source)


def test_committed_fixture_is_a_tt_run_that_the_model_loads():
    path = ROOT / "tests" / "cases" / "curves_tt.json"
    assert path.is_file(), "the logic bench's fixture curves are missing"
    curves = load(path)
    assert curves.corner == "tt"
    note = json.loads(path.read_text())["fixture"]
    assert note["corner"] == "tt" and note["source"] and len(note["commit"]) == 40

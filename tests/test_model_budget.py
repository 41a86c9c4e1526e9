import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from model import budget
from model import curves as curves_module
from model import fixture

UI = 125e-12
ROOT = Path(__file__).resolve().parents[1]
CODES = {"code_ref_r": 56, "code_ref_f": 56, "code_sdl": 0, "code_deskew": 32,
         "code_offset_r": 64, "code_offset_f": 64}


def ideal(**options):
    return curves_module.from_dict(fixture.ideal(**options))


def test_quantile_and_noise_spread():
    assert budget.Q == pytest.approx(7.034, abs=1e-3)
    assert 2 * budget.Q * budget.NOISE == pytest.approx(42.2e-3, abs=0.1e-3)


def test_noise_turns_into_jitter_through_the_slope():
    # smoothstep's steepest slope, halfway, is 1.5 swing over the 40 ps edge
    got = budget.noise_jitter(ideal(), fixture.SWING / 2)
    assert got == pytest.approx(3e-3 / (1.5 * fixture.SWING / 40e-12), rel=0.01)
    with pytest.raises(ValueError):
        budget.noise_jitter(ideal(), 0.5)


def test_residual_offset_in_lsb():
    curves = ideal()
    assert budget.residual_offset(curves, "r", 64) == 0.0
    assert budget.residual_offset(curves, "f", 62) == pytest.approx(2 * 0.5 / 256)
    assert budget.residual_offset(curves, "f", 66) == pytest.approx(2 * 0.5 / 256)


@pytest.mark.parametrize("late", [0.0, 10e-12, -10e-12])
def test_centring_error_has_its_sign(late):
    errors = budget.centring(ideal(late=late), CODES)
    assert errors["r"] == pytest.approx(late, abs=0.3e-12)
    assert errors["f"] == pytest.approx(late, abs=0.3e-12)


def test_duty_error_moves_the_falling_slice_alone():
    errors = budget.centring(ideal(duty_error=6e-12), CODES)
    assert errors["r"] == pytest.approx(0.0, abs=0.3e-12)
    assert errors["f"] == pytest.approx(6e-12, abs=0.3e-12)


def test_setup_and_hold_stay_apart():
    centred = budget.evaluate(ideal(), CODES).figures
    late = budget.evaluate(ideal(late=10e-12), CODES).figures
    assert late["setup_margin_ps"] - centred["setup_margin_ps"] == pytest.approx(10.0, abs=0.5)
    assert centred["hold_margin_ps"] - late["hold_margin_ps"] == pytest.approx(10.0, abs=0.5)
    assert late["timing_margin_ui"] == pytest.approx(2 * late["hold_margin_ps"] / 125, rel=1e-6)


def test_margin_is_the_eye_less_every_line():
    result = budget.evaluate(ideal(), CODES)
    figures = result.figures
    sigma = figures["random_jitter_rms_ps"]
    steps = next(line.model for line in result.timing if line.item.startswith("delay step")) * 1e12
    # the clean eye at the trip level (half the swing) is one UI, sampled in its middle; the
    # first clk edge comes 4 ps late and the first clkb edge 2 ps early
    either = steps + 2.5 + 6.5
    assert figures["setup_margin_ps"] == pytest.approx(62.5 - either - 2.0 - budget.Q * sigma, abs=0.3)
    assert figures["hold_margin_ps"] == pytest.approx(62.5 - either - 4.0 - budget.Q * sigma, abs=0.3)


def test_bathtub_meets_the_rate_at_the_margins():
    result = budget.evaluate(ideal(), CODES)
    data = result.bathtub["slices"]["r"]
    phase, rate = np.array(data["phase_ps"]), np.log10(data["rate"])
    early = np.interp(-data["setup_ps"], phase, rate)
    assert early == pytest.approx(-12, abs=0.1)
    assert "estimate" in result.bathtub["note"] and "3 mV" in result.bathtub["note"]
    assert any("estimate" in line for line in budget.lines(result))


def test_missing_codes_fail():
    codes = dict(CODES)
    del codes["code_offset_f"]
    with pytest.raises(ValueError, match="code_offset_f"):
        budget.evaluate(ideal(), codes)


def bathtub_plot():
    spec = importlib.util.spec_from_file_location("bathtub_plot", ROOT / "plots" / "bathtub.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_draws_and_refuses_a_garbled_record(tmp_path):
    result = budget.evaluate(ideal(), CODES)
    source = budget.write_bathtub(tmp_path / "bathtub.json", result)
    plot = bathtub_plot()
    plot.plot(source, tmp_path / "bathtub.png", "test")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    record = json.loads(source.read_text())
    del record["slices"]["f"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(record))
    with pytest.raises(SystemExit):
        plot.plot(broken, tmp_path / "broken.png", "test")
    (tmp_path / "cut.json").write_text(source.read_text()[:100])
    with pytest.raises(SystemExit):
        plot.plot(tmp_path / "cut.json", tmp_path / "cut.png", "test")


def test_codes_text_is_read_and_garble_fails():
    assert budget.codes_from_text("code_sdl = 182\n\ncode_deskew = 34\n") == {"code_sdl": 182, "code_deskew": 34}
    with pytest.raises(ValueError, match="line 2"):
        budget.codes_from_text("code_sdl = 182\ncode_deskew 34\n")
    with pytest.raises(ValueError, match="line 1"):
        budget.codes_from_text("code_sdl = 18.5\n")

import json
import math

import numpy as np
import pytest

from model import curves as curves_module
from model import fixture


def write(tmp_path, data):
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(data))
    return path


def test_loads_the_fixture(tmp_path):
    loaded = curves_module.load(fixture.write(tmp_path / "curves.json"))
    assert loaded.corner == "tt"
    assert loaded.refdac.size == 256 and loaded.sdl.size == 256
    assert loaded.deskew["clkb"].size == 64
    assert loaded.threshold["r"] == pytest.approx(16.15e-3)
    assert loaded.anchor.ref_codes == {"r": 56.0, "f": 49.0}


@pytest.mark.parametrize("path", ["pulses.victim", "anchor.clk_phase", "trim.step", "sampler.threshold.f",
                                  "preamp.dc.r", "mismatch.rx_c"])
def test_missing_key_is_named(tmp_path, path):
    data = fixture.curves()
    *parents, last = path.split(".")
    node = data
    for key in parents:
        node = node[key]
    del node[last]
    with pytest.raises(ValueError, match=path.replace(".", r"\.")):
        curves_module.load(write(tmp_path, data))


@pytest.mark.parametrize("path, length", [("refdac", 255), ("sdl", 257), ("deskew.clk", 63)])
def test_wrong_length_is_named(tmp_path, path, length):
    data = fixture.curves()
    node, key = (data["deskew"], "clk") if "." in path else (data, path)
    node[key] = node[key][:length] if length < len(node[key]) else node[key] + [node[key][-1]]
    with pytest.raises(ValueError, match=f"{path}.*{length} values"):
        curves_module.load(write(tmp_path, data))


def test_nan_is_named(tmp_path):
    data = fixture.curves()
    data["preamp"]["step"]["f"][10] = math.nan
    with pytest.raises(ValueError, match=r"preamp\.step\.f.*NaN"):
        curves_module.load(write(tmp_path, data))


def test_short_pulses_fail(tmp_path):
    data = fixture.curves()
    for name in ("victim", "aggressor_1", "aggressor_3"):
        data["pulses"][name] = data["pulses"][name][:3000]
    with pytest.raises(ValueError, match="pulses span"):
        curves_module.load(write(tmp_path, data))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "curves.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError, match="not JSON"):
        curves_module.load(path)


def test_anchor_may_wait_for_its_run():
    data = fixture.curves()
    del data["anchor"]
    assert curves_module.from_dict(data, anchored=False).anchor is None
    with pytest.raises(ValueError, match="anchor"):
        curves_module.from_dict(data)


def test_at_code_interpolates_and_refuses_outside():
    curve = np.array([0.0, 2.0, 6.0])
    assert curves_module.at_code(curve, 1.5) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        curves_module.at_code(curve, 2.5)

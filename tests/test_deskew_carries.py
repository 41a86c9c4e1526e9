import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("deskew_carries", ROOT / "benches" / "deskew_carries.py")
carries = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carries)


def curve(clk, clkb=None):
    codes = np.array(carries.CODES)
    clk = np.asarray(clk, dtype=float)
    return {"codes": codes, "clk_ps": clk, "clkb_ps": clk if clkb is None else np.asarray(clkb, dtype=float)}


def test_sweep_holds_both_codes_of_every_carry():
    assert carries.CODES == [7, 8, 15, 16, 31, 32]


def test_steps_at_carries_only():
    delays = 10.0 + 1.0 * np.array(carries.CODES, dtype=float)
    steps = carries.carry_steps(curve(delays))
    assert steps == pytest.approx([1.0] * 3)


def test_the_larger_of_clk_and_clkb_in_either_order():
    clk = 1.0 * np.array(carries.CODES, dtype=float)
    clkb = clk.copy()
    clkb[carries.CODES.index(16)] += 5.0
    assert carries.carry_steps(curve(clk, clkb))[1] == pytest.approx(6.0)
    assert carries.carry_steps(curve(clkb, clk))[1] == pytest.approx(6.0)


def test_a_backward_carry_counts_by_its_size():
    clk = 1.0 * np.array(carries.CODES, dtype=float)
    clk[carries.CODES.index(32)] = clk[carries.CODES.index(31)] - 7.0
    assert carries.carry_steps(curve(clk)).max() == pytest.approx(7.0)


def test_a_missing_code_fails():
    short = curve(np.arange(len(carries.CODES), dtype=float))
    short["codes"] = short["codes"][:-1]
    with pytest.raises(ValueError):
        carries.carry_steps(short)

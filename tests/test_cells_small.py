import os

import numpy as np
import pytest

from bogrel.spice import ROOT, run

VDD, VDDQ = 0.70, 0.50
CARRIES = sorted({0, 255, 64} | {c for k in range(1, 8) for c in ((1 << k) - 1, 1 << k)})


def tt_prelude(cells):
    models = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", "7nm_TT.pm")
    lines = [f".include {models}", ".temp 25",
             f".param vdd={VDD} vddq={VDDQ} rscale=1 cscale=1 wscale=1"]
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in cells]
    return "\n".join(lines) + "\n"


def test_refdac8_carries_are_monotonic_at_tt(tmp_path):
    deck = "* refdac8 at its major carries\n" + tt_prelude(["refdac8"])
    deck += f"Vdd vdd 0 {VDD}\nVddq vddq 0 {VDDQ}\n"
    deck += "".join(f"Vb{k} b{k} 0 0\n" for k in range(8))
    deck += "Xdac b0 b1 b2 b3 b4 b5 b6 b7 out vddq vdd 0 refdac8\nCload out 0 3f\n"
    deck += ".control\n"
    for code in CARRIES:
        deck += "".join(f"alter vb{k} dc = {VDD if code >> k & 1 else 0}\n" for k in range(8))
        deck += f"op\nlet out_{code} = v(out)\nprint out_{code}\n"
        deck += "".join(f"let leg{k}_{code} = v(xdac.leg{k})\nprint leg{k}_{code}\n" for k in range(8))
    deck += "quit\n.endc\n.end\n"
    names = [f"out_{c}" for c in CARRIES] + [f"leg{k}_{c}" for c in CARRIES for k in range(8)]
    values = run(deck, tmp_path, "refdac8", measures=names)

    # a false operating point shows up as a leg off its rail
    for code in CARRIES:
        legs = np.array([values[f"leg{k}_{code}"] for k in range(8)])
        want = np.array([VDDQ * (code >> k & 1) for k in range(8)])
        assert np.abs(legs - want).max() < 0.01, code

    lsb = VDDQ / 256
    out = {code: values[f"out_{code}"] for code in CARRIES}
    for k in range(1, 8):
        step = (out[1 << k] - out[(1 << k) - 1]) / lsb
        assert 0.5 < step < 1.5, (k, step)
    assert out[64] == pytest.approx(VDDQ / 4, abs=0.5 * lsb)
    assert out[255] == pytest.approx(VDDQ * 255 / 256, abs=lsb)
    assert abs(out[0]) < 0.5 * lsb


def test_odt40_and_vfix_at_tt(tmp_path):
    deck = "* odt40 and vfix\n" + tt_prelude(["odt40", "vfix"])
    deck += f"Vdd vdd 0 {VDD}\nVddq vddq 0 {VDDQ}\nVen en 0 {VDD}\nVpad pad 0 0\n"
    deck += "Xodt pad en vdd 0 odt40\nXfix en vfix vddq vdd 0 vfix\n"
    deck += ".control\n"
    for n, level in enumerate((0.02, 0.13, 0.26)):
        deck += f"alter vpad dc = {level}\nop\nlet r_{n} = {level} / (-i(vpad))\nprint r_{n}\n"
    deck += "let vfix_on = v(vfix)\nprint vfix_on\n"
    deck += "alter ven dc = 0\nalter vpad dc = 0.25\nop\n"
    deck += "let odt_off = -i(vpad)\nprint odt_off\nlet fix_off = -i(vddq)\nprint fix_off\n"
    deck += "let vfix_off = v(vfix)\nprint vfix_off\nquit\n.endc\n.end\n"
    values = run(deck, tmp_path, "odt_vfix",
                 measures=["r_0", "r_1", "r_2", "vfix_on", "odt_off", "fix_off", "vfix_off"])

    for n in range(3):
        assert 34.0 < values[f"r_{n}"] < 46.0
    assert abs(values["r_2"] - values["r_0"]) < 0.5
    assert abs(values["odt_off"]) < 1e-6
    assert values["vfix_on"] == pytest.approx(VDDQ / 4, abs=2e-3)
    assert abs(values["fix_off"]) < 1e-8
    assert abs(values["vfix_off"]) < 1e-3


def cell_nets(text):
    """Devices, the nets that they and the capacitors touch, and the nets that carry a wire capacitor."""
    lines = [line.split() for line in text.splitlines() if line and line[0] in "NC"]
    devices = [words for words in lines if words[0].startswith("N")]
    nets = {net for words in devices for net in words[1:5]}
    nets |= {net for words in lines if words[0].startswith("C") for net in words[1:3]}
    wired = {words[1] for words in lines if words[0].startswith("Cw_")}
    return devices, nets, wired


def test_deskew_replica_is_light_and_wired():
    text = (ROOT / "cells" / "deskew_replica.sp").read_text()
    ports = set(text.splitlines()[0].split()[2:])
    devices, nets, wired = cell_nets(text)
    assert len(devices) <= 40
    assert nets - ports - wired == set()


def test_cell_check_finds_a_bare_net():
    text = (ROOT / "cells" / "deskew_replica.sp").read_text()
    ports = set(text.splitlines()[0].split()[2:])
    _, nets, wired = cell_nets(text.replace("Cw_xbs xbs vss", "Cxbs_gone xbs vss"))
    assert nets - ports - wired == {"xbs"}

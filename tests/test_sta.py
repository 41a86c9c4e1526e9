import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("sta_run", ROOT / "sta" / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules["sta_run"] = run
spec.loader.exec_module(run)


def path(start, end, group, slack, kind="rising edge-triggered flip-flop clocked by clk"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start}
            ({kind})
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: max

 Delay   Time   Description
-------------------------------------------------------
   0.0    0.0   clock clk (rise edge)
  74.7   74.7 ^ {start}/QN (DFFASRHQNx1_ASAP7_75t_R)
       2388.3   data arrival time
-------------------------------------------------------
       1965.7   data required time
       -2388.3   data arrival time
-------------------------------------------------------
       {slack:.1f}   slack ({verdict})

"""


def report(**replace):
    parts = {
        "units": " time 1ps\n capacitance 1fF\n",
        "design": "cells 38967\nmax_slew_violations 4669\nmax_capacitance_violations 9\n",
        "check_setup": "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n",
        "setup_clk": path("sync.rst_n", "fifo.burst_id[0]", "asynchronous", -19565.4)
                     + path("regs.pattern[0]", "prbs.errors[2]", "clk", -422.6),
        "hold_clk": path("mon.q", "mon.samples[0]", "clk", 63.1),
        "setup_ck1": path("writer.wptr[0]", "writer.entries[107]", "ck1_0", 499.9)
                     + path("writer.wptr[1]", "writer.entries[99]", "ck1_1", 512.0),
        "hold_ck1": path("sync.meta", "sync.rst_sync_n", "ck1_0", 61.0)
                    + path("reset.rst_n", "writer.entries[0]", "asynchronous", 501.1),
        "end": "",
    }
    parts.update(replace)
    head = "Warning 1212: a.lib line 13156, timing group from output port.\n"
    return head + "".join(f"section {name}\n{text}" for name, text in parts.items() if text is not None)


def test_known_report_gives_known_figures():
    figures = run.parse_report(report())
    assert figures["cells"] == 38967
    assert figures["setup_slack_ps_clk"] == -422.6
    assert figures["hold_slack_ps_clk"] == 63.1
    assert figures["setup_slack_ps_ck1"] == 499.9
    assert figures["hold_slack_ps_ck1"] == 61.0
    assert figures["setup_slack_ps"] == -422.6
    assert figures["hold_slack_ps"] == 61.0
    assert figures["worst_setup_start"] == "regs.pattern[0]"
    assert figures["worst_setup_end"] == "prbs.errors[2]"
    assert figures["recovery_slack_ps_clk"] == -19565.4
    assert figures["removal_slack_ps_clk"] is None
    assert figures["removal_slack_ps_ck1"] == 501.1
    assert figures["max_slew_violations"] == 4669
    assert figures["check_setup_warnings"] == 1
    assert figures["warnings"] == []


def test_a_warning_outside_the_library_is_kept():
    text = report().replace("section units", "Warning: instance u1 master FOO not found.\nsection units")
    assert run.parse_report(text)["warnings"] == ["Warning: instance u1 master FOO not found."]


@pytest.mark.parametrize("section", ["units", "design", "setup_clk", "hold_ck1", "end"])
def test_a_missing_section_fails(section):
    with pytest.raises(run.StaError):
        run.parse_report(report(**{section: None}))


def test_a_section_with_no_path_fails():
    with pytest.raises(run.StaError):
        run.parse_report(report(hold_clk="No paths found.\n"))


def test_a_section_with_only_reset_checks_fails():
    with pytest.raises(run.StaError):
        run.parse_report(report(setup_ck1=path("reset.rst_n", "writer.entries[0]", "asynchronous", 135.5)))


def test_a_garbled_slack_fails():
    garbled = path("mon.q", "mon.samples[0]", "clk", 63.1).replace("63.1   slack", "6x.1   slack")
    with pytest.raises(run.StaError):
        run.parse_report(report(hold_clk=garbled))


def test_a_path_without_its_group_fails():
    broken = path("mon.q", "mon.samples[0]", "clk", 63.1).replace("Path Group: clk\n", "")
    with pytest.raises(run.StaError):
        run.parse_report(report(hold_clk=broken))


def test_times_in_ns_fail():
    with pytest.raises(run.StaError):
        run.parse_report(report(units=" time 1ns\n"))


def test_a_missing_cell_count_fails():
    with pytest.raises(run.StaError):
        run.parse_report(report(design="max_slew_violations 0\nmax_capacitance_violations 0\n"))


def test_an_empty_report_fails():
    with pytest.raises(run.StaError):
        run.parse_report("")


# yosys reports

STAT = """=== bogrel_rx_ctrl ===
    40193        - wires
    38967 5.11E+03 cells
     1933  169.099   AND2x2_ASAP7_75t_R
"""


def test_synthesis_figures():
    figures = run.synth_figures(STAT, "0 objects.\n", "Found and reported 0 problems.\n")
    assert figures == {"cells": 38967, "unmapped_cells": 0, "synth_problems": 0}


def test_unmapped_cells_are_counted():
    assert run.synth_figures(STAT, "12 objects.\n", "Found and reported 3 problems.\n")["unmapped_cells"] == 12


@pytest.mark.parametrize("stat, unmapped, check", [
    ("", "0 objects.\n", "Found and reported 0 problems.\n"),
    (STAT, "", "Found and reported 0 problems.\n"),
    (STAT, "0 objects.\n", ""),
    (STAT.replace("38967", "many"), "0 objects.\n", "Found and reported 0 problems.\n"),
])
def test_a_missing_synthesis_figure_fails(stat, unmapped, check):
    with pytest.raises(run.StaError):
        run.synth_figures(stat, unmapped, check)

"""Logic bench: the cocotb cases on Icarus around the stand-in and around the lane model on the tt
fixture curves, the reset test and a Yosys synthesis of bogrel_rx_ctrl."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]

RTL = ["sdl_curve_pkg.sv", "sync_2ff.sv", "reset_sync.sv", "rx_fifo_wr.sv", "rx_fifo.sv",
       "loop_timer.sv", "dac_loop.sv", "prbs_check.sv", "train_seq.sv", "rx_regs.sv", "bogrel_rx_ctrl.sv"]
CASE_FILES = ["test_dac_loop", "test_prbs_check", "test_rx_fifo", "test_bogrel_rx_ctrl", "test_model_training"]
FIXTURE = ROOT / "tests" / "cases" / "curves_tt.json"
TOOLS = ["iverilog", "vvp", "yosys"]

# the cases that write the training and re-centre times
TRAINING_CASE = "test_model_training.model_training_centres_every_bit_and_reads_arrive_whole"
RECENTRE_CASE = "test_bogrel_rx_ctrl.recentre_follows_drift_both_ways"


class BenchError(RuntimeError):
    pass


def cases(results_xml: Path):
    """(name, passed) of every case in a cocotb results file."""
    if not results_xml.is_file():
        raise BenchError(f"no results file {results_xml}")
    found = []
    for case in ElementTree.parse(results_xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        if skipped:
            raise BenchError(f"case {case.get('name')} was skipped")
        found.append((case.get("name"), not failed))
    if not found:
        raise BenchError(f"{results_xml} holds no case")
    return found


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(work: Path):
    """Every case file's cases, and the CPU seconds of each file's build and run."""
    import importlib

    outcome, cpu = [], {}
    for name in CASE_FILES:
        module = importlib.import_module(name)
        begin = child_cpu_s()
        results = module.run(work / name)
        cpu[name] = child_cpu_s() - begin
        outcome += [(f"{name}.{case}", passed) for case, passed in cases(Path(results))]
    return outcome, cpu


def read_record(path: Path, key):
    """One figure from a json record that a case wrote, or None where the case wrote none."""
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())[key]
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"{path} holds no {key}") from None


def reset_test(work: Path):
    """Unknown outputs while reset is asserted with unknown inputs and after its release."""
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True, cwd=work)
    printed = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=work,
                             capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(reset_\w+) = (\d+)$", printed, re.M))
    if "reset_unknown_outputs" not in figures:
        raise BenchError(f"the reset test printed no count:\n{printed}")
    return {name: int(value) for name, value in figures.items()}


SYNTHESIS = """
read_slang {sources}
hierarchy -check -top bogrel_rx_ctrl
proc
check
flatten
synth -top bogrel_rx_ctrl
check
tee -o {latches} select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*
stat
"""


def synthesis(work: Path):
    """Yosys with read_slang: latches, check problems (multiple drivers among them) and errors."""
    work.mkdir(parents=True, exist_ok=True)
    script = work / "synth.ys"
    latches = work / "latches.txt"
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL)
    script.write_text(SYNTHESIS.format(sources=sources, latches=latches))
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-s", str(script)],
                          cwd=work, env=environment, capture_output=True, text=True)
    log = (work / "yosys.log").read_text() if (work / "yosys.log").is_file() else ""
    errors = int(done.returncode != 0) + len(re.findall(r"^ERROR", log, re.M))
    problems = sum(int(n) for n in re.findall(r"Found and reported (\d+) problems", log))
    if done.returncode == 0 and "Found and reported" not in log:
        raise BenchError("yosys ran but its check printed nothing")
    count = re.search(r"(\d+) objects", latches.read_text()) if latches.is_file() else None
    if done.returncode == 0 and count is None:
        raise BenchError("yosys ran but the latch count is missing")
    cells = re.findall(r"^\s+(\d+) cells$", log, re.M)
    if done.returncode == 0 and not cells:
        raise BenchError("yosys ran but printed no cell count")
    return {"synth_errors": errors, "synth_problems": problems,
            "synth_latches": int(count.group(1)) if count else 0,
            "synth_cells": int(cells[-1]) if cells else 0}


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    if not FIXTURE.is_file():
        raise BenchError(f"no fixture curves {FIXTURE}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.environ["BOGREL_LOGIC_DIR"] = str(work)
    records = {name: work / f"{name}.json" for name in ("training", "recentre", "case_cpu")}
    for path in records.values():
        path.unlink(missing_ok=True)

    outcome, file_cpu = run_cases(work)
    begin = child_cpu_s()
    reset = reset_test(work / "reset")
    file_cpu["reset test"] = child_cpu_s() - begin
    begin = child_cpu_s()
    synth = synthesis(work / "synth")
    file_cpu["synthesis"] = child_cpu_s() - begin
    synth_failures = int(synth["synth_errors"] > 0 or synth["synth_problems"] > 0 or synth["synth_latches"] > 0)
    failed = [name for name, passed in outcome if not passed]
    cycles = read_record(records["training"], "cycles")
    recentre = read_record(records["recentre"], "cycles")
    case_cpu = json.loads(records["case_cpu"].read_text()) if records["case_cpu"].is_file() else {}

    for name, passed in outcome:
        print(f"case {'passed' if passed else 'FAILED'}: {name}")
    for name, seconds in file_cpu.items():
        print(f"part cpu: {name} {seconds:.1f} s")
    for name, seconds in case_cpu.items():
        print(f"case cpu: {name} {seconds:.1f} s")
    print(f"cases = {len(outcome)}")
    print(f"case_failures = {len(failed)}")
    for name, value in {**synth, **reset}.items():
        print(f"{name} = {value}")
    print(f"cells = {synth['synth_cells']}")
    print(f"failures = {len(failed) + synth_failures}")
    if cycles is not None:
        print(f"training_cycles = {cycles}")
        print(f"training_us = {cycles * 2e-3:.2f}")
    if recentre is not None:
        print(f"recentre_cycles = {recentre}")
    print(f"cpu_min = {child_cpu_s() / 60:.2f}")

    # a case that failed before writing its figure is already a failure; one that passed must have written it
    passed = dict(outcome)
    for figure, value, case in (("training time", cycles, TRAINING_CASE), ("re-centre time", recentre, RECENTRE_CASE)):
        if case not in passed:
            raise BenchError(f"no case {case} ran")
        if value is None and passed[case]:
            raise BenchError(f"{case} passed but wrote no {figure}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, RuntimeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

"""Yosys synthesis of bogrel_rx_ctrl on the ASAP7 slow corner and OpenSTA on the netlist."""

import argparse
import gzip
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "sta"
TOOLS = ["yosys", "sta"]

# the flow's WC_NLDM_LIB_FILES for RVT
LIBERTY = ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz",
           "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
           "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"]

CLK_PERIODS = {"": 2000, "_1ghz": 1000}
DOMAINS = ["clk", "ck1"]
TIMING = [f"{check}_{domain}" for domain in DOMAINS for check in ("setup", "hold")]
SECTIONS = ["units", "design", "check_setup", *TIMING, "end"]
ASYNC_GROUP = "asynchronous"
# the Liberty files' own complaints, the same on every run
LIBRARY_WARNING = re.compile(r"^Warning 1212: .*timing group from output port\.$")


class StaError(RuntimeError):
    pass


@dataclass
class TimingPath:
    start: str
    end: str
    group: str
    slack: float


def rtl_sources():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sources = [ROOT / "rtl" / name for name in module.RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise StaError(f"missing sources: {', '.join(missing)}")
    return sources


def liberty(build: Path):
    platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lib" / "NLDM"
    if not os.environ.get("FLOW_HOME") or not platform.is_dir():
        raise StaError(f"no ASAP7 Liberty folder at {platform} (FLOW_HOME)")
    folder = build / "lib"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copies = []
    for name in LIBERTY:
        source = platform / name
        target = folder / name.removesuffix(".gz")
        if name.endswith(".gz"):
            with gzip.open(source, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copyfile(source, target)
        copies.append(target)
    return copies


def synth_figures(stat: str, unmapped: str, check: str):
    cells = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells$", stat, re.M)
    if not cells:
        raise StaError("the Yosys statistics hold no cell count")
    count = re.search(r"^(\d+) objects\.?$", unmapped.strip(), re.M)
    if count is None:
        raise StaError("the count of unmapped cells is missing")
    problems = re.search(r"Found and reported (\d+) problems", check)
    if problems is None:
        raise StaError("the Yosys check printed no result")
    return {"cells": int(cells[0]), "unmapped_cells": int(count.group(1)),
            "synth_problems": int(problems.group(1))}


def synthesize(build: Path, sources, libraries):
    netlist = build / "bogrel_rx_ctrl.v"
    for name in ["synth_stat.txt", "synth_unmapped.txt", "synth_check.txt", netlist.name]:
        (build / name).unlink(missing_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", STA_BUILD=str(build),
                       STA_SOURCES=" ".join(map(str, sources)),
                       STA_LIBERTY=" ".join(map(str, libraries)))
    log = build / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(HERE / "synth.tcl")],
                          cwd=build, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else done.stderr
        errors = [line for line in text.splitlines() if re.search(r"\berror\b|^ERROR", line, re.I)]
        raise StaError("yosys failed:\n" + "\n".join(errors[-20:] or text.splitlines()[-20:]))
    figures = synth_figures(*((build / name).read_text() if (build / name).is_file() else ""
                              for name in ["synth_stat.txt", "synth_unmapped.txt", "synth_check.txt"]))
    if figures["unmapped_cells"]:
        raise StaError(f"{figures['unmapped_cells']} cells are left unmapped")
    if not netlist.is_file():
        raise StaError("yosys wrote no netlist")
    return netlist, figures


def sections(report: str):
    """Text of each section by name, what comes before the first under ""."""
    found = {"": []}
    name = ""
    for line in report.splitlines():
        marker = re.fullmatch(r"section (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise StaError(f"section {name} appears twice")
            found[name] = []
        else:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise StaError(f"the report lacks the sections {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def paths(text: str, section: str):
    chunks = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    if not chunks:
        raise StaError(f"section {section} holds no path")
    found = []
    for chunk in chunks:
        start = re.match(r"\s*(\S+)", chunk)
        end = re.search(r"^Endpoint:\s*(\S+)", chunk, re.M)
        group = re.search(r"^Path Group:\s*(\S+)", chunk, re.M)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", chunk, re.M)
        if not (start and end and group and slack):
            raise StaError(f"a path in section {section} can't be read")
        found.append(TimingPath(start.group(1), end.group(1), group.group(1), float(slack.group(1))))
    return found


def parse_report(report: str):
    """Figures of one OpenSTA run: cells, worst slacks by domain, the worst setup path."""
    parts = sections(report)
    if not re.search(r"^\s*time 1ps$", parts["units"], re.M):
        raise StaError("OpenSTA does not report time in ps")
    design = dict(re.findall(r"^(\w+) (\d+)$", parts["design"], re.M))
    for name in ["cells", "max_slew_violations", "max_capacitance_violations"]:
        if name not in design:
            raise StaError(f"the design section lacks {name}")

    figures = {name: int(value) for name, value in design.items()}
    worst_setup = None
    for domain in DOMAINS:
        for check, reset_check in (("setup", "recovery"), ("hold", "removal")):
            found = paths(parts[f"{check}_{domain}"], f"{check}_{domain}")
            data = [path for path in found if path.group != ASYNC_GROUP]
            reset = [path for path in found if path.group == ASYNC_GROUP]
            if not data:
                raise StaError(f"section {check}_{domain} holds no {check} check")
            worst = min(data, key=lambda path: path.slack)
            figures[f"{check}_slack_ps_{domain}"] = worst.slack
            figures[f"{reset_check}_slack_ps_{domain}"] = min(path.slack for path in reset) if reset else None
            if check == "setup" and (worst_setup is None or worst.slack < worst_setup.slack):
                worst_setup = worst
    figures["setup_slack_ps"] = min(figures[f"setup_slack_ps_{domain}"] for domain in DOMAINS)
    figures["hold_slack_ps"] = min(figures[f"hold_slack_ps_{domain}"] for domain in DOMAINS)
    figures["worst_setup_start"] = worst_setup.start
    figures["worst_setup_end"] = worst_setup.end
    figures["check_setup"] = [line.strip() for line in parts["check_setup"].splitlines() if line.strip()]
    figures["check_setup_warnings"] = sum(line.startswith("Warning") for line in figures["check_setup"])
    figures["warnings"] = [line for name, text in parts.items() if name != "check_setup"
                           for line in text.splitlines()
                           if line.startswith(("Warning", "Error")) and not LIBRARY_WARNING.match(line)]
    return figures


def timing(build: Path, netlist: Path, libraries):
    runs = {}
    for suffix, period in CLK_PERIODS.items():
        environment = dict(os.environ, STA_NETLIST=str(netlist), STA_SDC=str(HERE / "bogrel_rx_ctrl.sdc"),
                           STA_LIBERTY=" ".join(map(str, libraries)), CLK_PERIOD_PS=str(period))
        log = open(build / f"sta_clk{period}.log", "w")
        process = subprocess.Popen(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")],
                                   cwd=build, env=environment, stdout=log, stderr=subprocess.STDOUT)
        runs[suffix] = (process, log, build / f"sta_clk{period}.log")
    for process, log, path in runs.values():
        process.wait()
        log.close()
    results = {}
    for suffix, (process, log, path) in runs.items():
        text = path.read_text(errors="replace")
        if process.returncode != 0:
            raise StaError(f"sta failed on {path}:\n" + "\n".join(text.splitlines()[-20:]))
        results[suffix] = parse_report(text)
    return results


def show(value):
    if value is None:
        return "none"
    return f"{value:.1f}" if isinstance(value, float) else str(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sta")
    arguments = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise StaError(f"missing tools: {', '.join(missing)}")
    build = arguments.build.resolve()
    build.mkdir(parents=True, exist_ok=True)

    sources = rtl_sources()
    libraries = liberty(build)
    netlist, synth = synthesize(build, sources, libraries)
    results = timing(build, netlist, libraries)

    if results[""]["cells"] != synth["cells"]:
        raise StaError(f"OpenSTA links {results['']['cells']} cells, Yosys mapped {synth['cells']}")
    print(f"cells = {synth['cells']}")
    print(f"synth_problems = {synth['synth_problems']}")
    names = ["setup_slack_ps_clk", "hold_slack_ps_clk", "setup_slack_ps_ck1", "hold_slack_ps_ck1",
             "setup_slack_ps", "hold_slack_ps", "worst_setup_start", "worst_setup_end",
             "recovery_slack_ps_clk", "removal_slack_ps_clk", "recovery_slack_ps_ck1", "removal_slack_ps_ck1"]
    for suffix, figures in results.items():
        for name in names:
            print(f"{name}{suffix} = {show(figures[name])}")
    figures = results[""]
    for name in ["max_slew_violations", "max_capacitance_violations", "check_setup_warnings"]:
        print(f"{name} = {figures[name]}")
    for line in figures["check_setup"] + figures["warnings"]:
        print(f"sta: {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (StaError, subprocess.CalledProcessError, OSError) as error:
        print(f"sta: {error}", file=sys.stderr)
        sys.exit(1)

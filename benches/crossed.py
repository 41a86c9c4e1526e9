#!/usr/bin/env python3
"""Every leaf block's shortest bench at the crossed corners, each figure against its row (a make target, not in CI)."""

import argparse
import os
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bogrel import crossed  # noqa: E402
from bogrel.corners import CONFIG, LIMITS, bench_cells  # noqa: E402
from bogrel.spice import MEAS, ROOT, SpiceError, corner_from_env, cpu_minutes, figure, note  # noqa: E402

# own parts, run through this script as command benches are
DEMUX_CELLS = ["deskew", "strongarm", "rlatch", "div4", "demux4"]
LEVEL_CELLS = ["odt40", "avg_tap", "vfix", "inmux", "refdac8", "preamp"]
DEMUX_RUN = "pair"
LAST_LINES = 4


@dataclass
class Part:
    name: str
    cells: list
    serves: list
    command: list
    checks: dict = field(default_factory=dict)


def parts(config: Path = CONFIG) -> list:
    """The benches in the order they are started, longest first, each with the blocks it serves."""
    with open(config, "rb") as handle:
        commands = {entry["name"]: entry.get("command") for entry in tomllib.load(handle).get("bench", [])}
    for name in ("delay", "deskew", "offset"):
        if not commands.get(name):
            raise SpiceError(f"no command bench {name} in {config}")
    own = [sys.executable, str(Path(__file__).resolve()), "--part"]
    return [
        Part("delay", bench_cells("delay", config),
             ["odt40", "dqs_rx", "dqs_gate", "sdl", "biasdac8", "deskew_replica", "scale_ring"],
             shlex.split(commands["delay"])),
        Part("deskew", bench_cells("deskew", config), ["deskew", "div4"], shlex.split(commands["deskew"])),
        Part("offset", bench_cells("offset", config),
             ["inmux", "vfix", "refdac8", "preamp", "strongarm", "rlatch"], shlex.split(commands["offset"])),
        Part("demux", DEMUX_CELLS, ["demux4"], own + ["demux"], {"errors": ("max", 0)}),
        Part("levels", LEVEL_CELLS, ["avg_tap"], own + ["levels"]),
    ]


def rows(limits: Path = LIMITS, config: Path = CONFIG) -> dict:
    """Every spec row of the limits and of the project, by figure."""
    found = {}
    for path in (limits, config):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found.setdefault(row["figure"], []).append(row)
    return found


def parse_figures(text: str) -> dict:
    values = {}
    for line in text.splitlines():
        match = MEAS.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def bound(row: dict) -> str:
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "printed"


def meets(row: dict, value: float) -> bool:
    if "min" in row and value < row["min"]:
        return False
    return not ("max" in row and value > row["max"])


@dataclass
class Line:
    bench: str
    figure: str
    value: float | None
    row: str
    limit: str
    verdict: str

    @property
    def missed(self) -> bool:
        return self.verdict in ("MISSED", "NO FIGURE")


def judge(part: Part, values: dict, table: dict) -> list:
    """One line for each printed figure and for each binding row that went unprinted."""
    lines = []
    for name, value in values.items():
        if name == "cpu_min":
            continue
        matched = table.get(f"{part.name}.{name}", [])
        for row in matched:
            if row.get("stretch") and "min" not in row and "max" not in row:
                lines.append(Line(part.name, name, value, row["name"], "printed", "stretch"))
            elif row.get("corners"):
                held = ", ".join(row["corners"])
                verdict = "within" if meets(row, value) else "outside"
                lines.append(Line(part.name, name, value, row["name"], f"{bound(row)} ({held})",
                                  f"{verdict}, held at {held} only"))
            elif row.get("stretch"):
                lines.append(Line(part.name, name, value, row["name"], bound(row),
                                  "met (stretch)" if meets(row, value) else "missed (stretch)"))
            else:
                lines.append(Line(part.name, name, value, row["name"], bound(row),
                                  "met" if meets(row, value) else "MISSED"))
        if name in part.checks:
            kind, limit = part.checks[name]
            check = {kind: limit}
            lines.append(Line(part.name, name, value, "bench check", bound(check),
                              "met" if meets(check, value) else "MISSED"))
        if not matched and name not in part.checks:
            lines.append(Line(part.name, name, value, "-", "-", ""))
    for figure_name, matched in table.items():
        bench, _, name = figure_name.partition(".")
        if bench != part.name or name in values:
            continue
        for row in matched:
            if not row.get("corners") and not row.get("stretch"):
                lines.append(Line(part.name, name, None, row["name"], bound(row), "NO FIGURE"))
    for name, (kind, limit) in part.checks.items():
        if name not in values:
            lines.append(Line(part.name, name, None, "bench check", bound({kind: limit}), "NO FIGURE"))
    return lines


@dataclass
class Outcome:
    corner: str
    part: Part
    code: int
    cpu: float
    values: dict
    tail: list


def run_part(name: str, part: Part, workdir: Path) -> Outcome:
    """One bench at one crossed corner in its own folder, its corner handed over as signoff does."""
    folder = workdir / name / part.name
    corner = crossed.crossed_corner(name, folder, part.cells)
    environment = {**os.environ, **crossed.environment(corner)}
    environment.pop("SIGNOFF_SEED", None)
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(part.command, cwd=ROOT, env=environment, stdout=out, stderr=err)
        # wait4 gives this run's own CPU time, its ngspice runs included
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout = (folder / "stdout.txt").read_text()
    stderr = (folder / "stderr.txt").read_text().strip().splitlines()
    return Outcome(name, part, process.returncode, (usage.ru_utime + usage.ru_stime) / 60,
                   parse_figures(stdout), stderr[-LAST_LINES:])


def corner_title(name: str) -> str:
    entry = crossed.entry(name)
    params = entry["params"]
    return (f"corner {name} ({entry['process'].upper()}, {entry['vdd']:g} V, {entry['temp']:g} C, "
            f"VDDQ {params['vddq']:g} V, rscale {params['rscale']:g}, cscale {params['cscale']:g}): "
            f"{entry['about']}")


def report(name: str, outcomes: list, table: dict) -> tuple:
    """The corner's table and whether every bench ran and met its rows."""
    text = [corner_title(name),
            f"{'bench':<7} {'figure':<28} {'value':>10}  {'row':<26} {'limit':<24} verdict"]
    whole = True
    for outcome in outcomes:
        part = outcome.part
        for line in judge(part, outcome.values, table):
            value = "-" if line.value is None else f"{line.value:.4g}"
            text.append(f"{line.bench:<7} {line.figure:<28} {value:>10}  {line.row:<26} {line.limit:<24} "
                        f"{line.verdict}")
            whole &= not line.missed
        state = "ran" if outcome.code == 0 else f"FAILED (exit code {outcome.code})"
        text.append(f"{part.name:<7} {state}, {outcome.cpu:.1f} CPU min, serves {', '.join(part.serves)}")
        if outcome.code != 0:
            whole = False
            text += [f"        {line}" for line in outcome.tail]
    return text, whole


def demux_part() -> None:
    """The demux bench's pair run at the handed corner, at the sampler amplitude of its own corner
    with the same transistors."""
    import demux
    from bogrel import deskew

    corner = corner_from_env()
    process = crossed.entry(corner.name)["process"]
    amplitude = demux.CASES["ff_m20c"] if process == "ff" else demux.CASES["ss_105c"]
    rise, fall = deskew.code_delay(corner, demux.CODE, corner.workdir / "clock")
    note(f"{corner.name}: clk {rise * 1e12:.1f} ps, clkb {fall * 1e12:.1f} ps after the strobe, "
         f"{amplitude * 1e3:.0f} mV at the samplers")
    result = demux.run_case(corner, rise, fall, DEMUX_RUN, amplitude, corner.workdir)
    figure("errors", result["errors"])
    figure("bits", result["bits"])
    figure("word_margin_ps", result["margin"] * 1e12)
    figure("capture_margin_ps", result["capture"] * 1e12)
    figure("amplitude_mv", amplitude * 1e3)
    figure("cpu_min", cpu_minutes())


def levels_part() -> None:
    """The lane's level runs: refdac8's curve and the averaging tap's level on 0101."""
    from bogrel import blocks, lane

    # the tap first: refdac8 also has the offset bench, the tap has no other
    corner = corner_from_env()
    figure("vavg_mv", blocks.average_level(corner, corner.workdir / "average", lane.mismatch()) * 1e3)
    curve = blocks.refdac_full(corner, corner.workdir / "refdac")
    figure("refdac_code0_mv", curve[0] * 1e3)
    figure("refdac_code255_mv", curve[-1] * 1e3)
    figure("cpu_min", cpu_minutes())


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=crossed.names())
    parser.add_argument("--bench", nargs="+", help="a subset of the benches, by name")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--part", choices=["demux", "levels"], help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.part:
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        {"demux": demux_part, "levels": levels_part}[args.part]()
        return 0

    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    for name in args.corner:
        try:
            crossed.entry(name)
        except SpiceError as failure:
            parser.error(str(failure))
    chosen = parts()
    if args.bench:
        unknown = [name for name in args.bench if name not in [part.name for part in chosen]]
        if unknown:
            parser.error(f"unknown bench {', '.join(unknown)}")
        chosen = [part for part in chosen if part.name in args.bench]
    # decks run in folders of their own, so the header and netlist paths must be absolute
    args.workdir = args.workdir.resolve()
    table = rows()

    lock = threading.Lock()

    def one(job):
        name, part = job
        try:
            outcome = run_part(name, part, args.workdir)
        except (SpiceError, OSError) as failure:
            outcome = Outcome(name, part, -1, 0.0, {}, [str(failure)])
        with lock:
            note(f"{name} {part.name}: exit code {outcome.code}, {outcome.cpu:.1f} CPU min")
        return outcome

    jobs = [(name, part) for part in chosen for name in args.corner]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        outcomes = list(pool.map(one, jobs))

    text, whole = [], True
    for name in args.corner:
        lines, corner_whole = report(name, [o for o in outcomes if o.corner == name], table)
        text += lines + [""]
        whole &= corner_whole
    total = sum(outcome.cpu for outcome in outcomes)
    text.append(f"{len(outcomes)} bench runs, {total:.1f} CPU min in all")
    args.workdir.mkdir(parents=True, exist_ok=True)
    (args.workdir / "crossed.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text), flush=True)
    return 0 if whole else 1


if __name__ == "__main__":
    sys.exit(main())

"""Running ngspice on the bench decks and reading back what they print."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    vddq: float
    rscale: float
    cscale: float
    temp: float
    seed: int | None


def corner_from_env() -> Corner:
    """The corner that signoff hands a command bench, through its environment."""
    try:
        seed = os.environ.get("SIGNOFF_SEED") or None
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vddq=float(os.environ["SIGNOFF_VDDQ"]),
            rscale=float(os.environ["SIGNOFF_RSCALE"]),
            cscale=float(os.environ["SIGNOFF_CSCALE"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=int(seed) if seed else None,
        )
    except KeyError as missing:
        raise SpiceError(f"not started by signoff: {missing} is not set") from None


def deck_prelude(corner: Corner, title: str, wscale: float = 1.0, levels=()) -> str:
    """Title line, corner header, cells, the wire-load scale and the levels above the cells."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".param wscale={wscale}"]
    lines += [f".include {ROOT / 'levels' / (name + '.sp')}" for name in levels]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder: Path) -> None:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text(
        f"osdi {OSDI.replace('$PDK_ROOT', pdk)}\nset num_threads=1\n")


MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)")


def run(deck: str, folder: Path, name: str, measures=(), timeout: float = 3600) -> dict:
    """Runs one deck in its own folder and returns its measures.

    Every name in measures must be printed, else SpiceError: ASAP7 can stop a
    run early with exit code 0, and a failed meas keeps no value.
    """
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    text = done.stdout + done.stderr
    for bad in ("Error:", "ERROR", "doAnalyses", "simulation(s) aborted", "Timestep too small"):
        if bad in text:
            raise SpiceError(f"{name}: ngspice reports '{bad}', see {log}")
    values = {}
    for line in done.stdout.splitlines():
        if "failed" in line.lower():
            key = line.split("=")[0].strip().split()[0] if line.strip() else ""
            if key in measures:
                raise SpiceError(f"{name}: measure {key} failed, see {log}")
        found = MEAS.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [m for m in measures if m.lower() not in values]
    if missing:
        raise SpiceError(f"{name}: no value for {', '.join(missing)}, see {log}")
    return values


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """Reads an ngspice wrdata file of `columns` vectors as (time, v1, v2, ...)."""
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


def figure(name: str, value: float, digits: int = 4) -> None:
    """Prints one figure in the form that signoff reads."""
    if not np.isfinite(value):
        raise SpiceError(f"figure {name} is not a number: {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text: str) -> None:
    """Progress goes to stderr, so that stdout carries figures only."""
    print(text, file=os.sys.stderr, flush=True)


def cpu_minutes() -> float:
    """CPU time of this process and of every child it has waited for (ngspice runs), in minutes."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def child_cpu_seconds() -> float:
    """CPU time of every child this process has waited for (its ngspice runs), in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

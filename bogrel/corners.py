"""Corner headers for benches that signoff does not run."""

import os
import tomllib
from pathlib import Path

from .spice import ROOT, Corner, SpiceError

CONFIG = ROOT / "signoff" / "bogrel.toml"
LIMITS = ROOT / "signoff" / "bogrel.limits.toml"
MODELS = "asap7/models/ngspice/7nm_{process}.pm"


def corner_names() -> list[str]:
    with open(LIMITS, "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["corner"]]


def bench_cells(bench: str, config: Path = CONFIG) -> list[str]:
    """A bench's cells as the configuration lists them for signoff."""
    with open(config, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle).get("bench", [])}
    if bench not in benches or not benches[bench].get("cell"):
        raise SpiceError(f"no cells for a bench {bench} in {config}")
    return list(benches[bench]["cell"])


def lane_corner(name: str, workdir: Path) -> Corner:
    """A corner for lane decks run outside signoff, on the lane bench's own cells."""
    return local_corner(name, workdir, bench_cells("lane"))


def local_corner(name: str, workdir: Path, cells, cell_dir: Path = ROOT / "cells") -> Corner:
    """Writes a header and a netlist for one corner of the locked limits, as signoff would."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SpiceError(f"no corner {name} in {LIMITS}")
    return write_corner(corners[name], workdir, cells, cell_dir)


def write_corner(entry: dict, workdir: Path, cells, cell_dir: Path = ROOT / "cells") -> Corner:
    """Header and netlist for a corner given as the limits write one (name, process, vdd, temp, params)."""
    name = entry["name"]
    params = entry["params"]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    model = Path(pdk) / MODELS.format(process=entry["process"].upper())
    if not model.exists():
        raise SpiceError(f"no model file {model}")

    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "corner.sp"
    header.write_text(
        f".include {model}\n.temp {entry['temp']}\n"
        f".param vdd={entry['vdd']} vddq={params['vddq']} rscale={params['rscale']} "
        f"cscale={params['cscale']}\n")
    netlist = workdir / "cells.sp"
    texts = []
    for cell in cells:
        path = cell_dir / f"{cell}.sp"
        if not path.exists():
            raise SpiceError(f"no cell {path}")
        texts.append(path.read_text())
    netlist.write_text("\n".join(texts))

    return Corner(name=name, header=header, netlist=netlist, workdir=workdir,
                  vdd=float(entry["vdd"]), vddq=float(params["vddq"]),
                  rscale=float(params["rscale"]), cscale=float(params["cscale"]),
                  temp=float(entry["temp"]), seed=None)

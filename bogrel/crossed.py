"""Crossed corners: the crossings of process, temperature, supply and passives that the locked corners leave out."""

from pathlib import Path

from .corners import write_corner
from .spice import ROOT, Corner, SpiceError

# same fields as a corner of the limits, so one function writes both
CORNERS = [
    {"name": "ss_m20c", "process": "ss", "vdd": 0.665, "temp": -20,
     "params": {"vddq": 0.475, "rscale": 1.15, "cscale": 1.15},
     "about": "slow transistors cold, slow R and C"},
    {"name": "ff_105c_lv", "process": "ff", "vdd": 0.665, "temp": 105,
     "params": {"vddq": 0.475, "rscale": 0.85, "cscale": 0.85},
     "about": "fast transistors hot on the low supply, fast R and C"},
    {"name": "ss_105c_rclo", "process": "ss", "vdd": 0.665, "temp": 105,
     "params": {"vddq": 0.475, "rscale": 0.85, "cscale": 0.85},
     "about": "slow transistors hot with low R and C"},
    {"name": "ff_m20c_rchi", "process": "ff", "vdd": 0.735, "temp": -20,
     "params": {"vddq": 0.525, "rscale": 1.15, "cscale": 1.15},
     "about": "fast transistors cold with high R and C"},
]


def names() -> list[str]:
    return [entry["name"] for entry in CORNERS]


def entry(name: str) -> dict:
    for found in CORNERS:
        if found["name"] == name:
            return found
    raise SpiceError(f"no crossed corner {name} (known: {', '.join(names())})")


def crossed_corner(name: str, workdir: Path, cells, cell_dir: Path = ROOT / "cells") -> Corner:
    """Writes a header and a netlist for one crossed corner, as local_corner does for the locked ones."""
    return write_corner(entry(name), workdir, cells, cell_dir)


def environment(corner: Corner) -> dict:
    """The variables through which signoff hands a command bench its corner."""
    return {"SIGNOFF_CORNER": corner.name, "SIGNOFF_HEADER": str(corner.header),
            "SIGNOFF_NETLIST": str(corner.netlist), "SIGNOFF_DIR": str(corner.workdir),
            "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_VDDQ": f"{corner.vddq:g}",
            "SIGNOFF_RSCALE": f"{corner.rscale:g}", "SIGNOFF_CSCALE": f"{corner.cscale:g}",
            "SIGNOFF_TEMP": f"{corner.temp:g}"}

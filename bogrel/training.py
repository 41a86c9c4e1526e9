"""A corner's block curves, its 0101 anchor run and the logic's training on the model of them.

The model bench and the lane bench both start here, and each makes these runs itself.
"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import blocks
from .spice import ROOT, Corner, SpiceError, note

sys.path.insert(0, str(ROOT / "tb"))
import train_on_model  # noqa: E402

# bit 0 of the logic is the transistor lane's bit
LANE_BIT = 0


@dataclass
class Trained:
    curves: dict
    curves_path: Path
    logic: dict
    codes: dict


def value_at(trace: list, time: float):
    """A traced code's value as it stood at `time` (ns from the training's start)."""
    held = None
    for at, value in trace:
        if at > time:
            break
        held = value
    if held is None:
        raise SpiceError(f"the trace holds no value before {time} ns")
    return held


def step_end(steps: list, name: str) -> float:
    """Time (ns) at which the training left a step."""
    for (at, step), (after, _) in zip(steps, steps[1:]):
        if step == name:
            return after
    raise SpiceError(f"the training's trace never left its {name} step")


def lane_codes(logic: dict, bit: int = LANE_BIT) -> dict:
    """One bit's codes from the logic's training, named as the lane's Setting takes them, with the
    offset step's codes read from the trace as the step ended."""
    try:
        codes, trace = logic["codes"], logic["trace"]
        offset_end = step_end(trace["step"], "offset")
        return {"code_trim": int(codes["trim"]), "code_sdl": int(codes["sdl"]),
                "code_offset_r": int(value_at(trace["code_r"], offset_end)[bit]),
                "code_offset_f": int(value_at(trace["code_f"], offset_end)[bit]),
                "code_ref_r": int(codes["code_r"][bit]), "code_ref_f": int(codes["code_f"][bit]),
                "code_deskew": int(codes["deskew"][bit]), "slip": int(codes["slip"][bit])}
    except (KeyError, IndexError, TypeError, ValueError) as missing:
        raise SpiceError(f"the logic's training record lacks bit {bit}'s codes: {missing}") from None


def curves_of(corner: Corner, folder: Path) -> tuple[dict, Path]:
    """The block runs and the anchor run, written to folder/curves.json."""
    note("block runs")
    curves = blocks.measure(corner, folder / "blocks")
    note("0101 anchor run")
    curves["anchor"] = blocks.anchor(corner, folder / "anchor", curves)
    path = folder / "curves.json"
    path.write_text(json.dumps(curves, indent=1))
    return curves, path


def train(corner: Corner, folder: Path) -> Trained:
    """The corner's curves, then the logic trained on their model in cocotb, told nothing of the corner."""
    folder = Path(folder)
    curves, path = curves_of(corner, folder)
    note("the logic's training on the model")
    try:
        logic = train_on_model.train(path, folder / "training")
    except train_on_model.TrainingError as failure:
        raise SpiceError(str(failure)) from None
    return Trained(curves, path, logic, lane_codes(logic))

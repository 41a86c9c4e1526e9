import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bogrel import blocks, corners, delay, deskew, drift, lane, offset, receiver, ring, sampler, spice

CONFIG = spice.ROOT / "signoff" / "bogrel.toml"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class Captured(Exception):
    def __init__(self, deck):
        super().__init__("deck captured")
        self.deck = deck


class FakeSubprocess:
    """Stands in for subprocess in bogrel.spice: reads the deck that would run and stops there."""

    TimeoutExpired = TimeoutError

    @staticmethod
    def run(command, cwd, **options):
        raise Captured((Path(cwd) / command[-1]).read_text())


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit of empty model files, so that the corner headers can be written without the PDK."""
    root = tmp_path / "kit"
    with open(corners.LIMITS, "rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            model = root / corners.MODELS.format(process=entry["process"].upper())
            model.parent.mkdir(parents=True, exist_ok=True)
            model.write_text("* no models\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setattr(spice, "subprocess", FakeSubprocess)
    return root


def assemble(step) -> str:
    try:
        step()
    except Captured as captured:
        return captured.deck
    raise AssertionError("the step finished without running a deck")


# deck reading

def statements(text: str) -> list:
    """The deck's element and dot lines, continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not lowered:
            continue
        if lowered.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_subckt(line: str) -> str:
    tokens = line.split()
    if "params:" in (token.lower() for token in tokens):
        tokens = tokens[:[token.lower() for token in tokens].index("params:")]
    tokens = [token for token in tokens if "=" not in token and not token.startswith("{")]
    return tokens[-1].lower()


def undefined_subckts(deck: str, folder: Path) -> set:
    """Subcircuits that the deck or any file it includes instantiates and none of them defines."""
    defined, used, seen = set(), set(), set()

    def read(text: str, here: Path):
        for line in statements(text):
            found = INCLUDE.match(line)
            if found:
                path = Path(found.group(1).strip("'\""))
                path = path if path.is_absolute() else here / path
                assert path.exists(), f"the deck includes {path}, which does not exist"
                if path.resolve() not in seen:
                    seen.add(path.resolve())
                    read(path.read_text(), path.parent)
            elif line.lower().startswith(".subckt"):
                defined.add(line.split()[1].lower())
            elif line[0] in "xX":
                used.add(instance_subckt(line))

    read(deck, folder)
    return used - defined


def test_deck_reading_finds_a_missing_subckt(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt inner a b\nR1 a b 1k\n.ends inner\n"
                    ".subckt outer a b\nXin a b inner\nXgone a\n+ b missing p=1\n.ends outer\n")
    deck = (f"* title\n.include {cell}\nX1 n1 n2 outer\nX2 n1 n2 outer dvt={{0.1}}\n"
            ".control\nlet x = v(n1)\n.endc\n.end\n")
    assert undefined_subckts(deck, tmp_path) == {"missing"}


# the cells that the targets take

def test_lane_targets_take_the_lane_bench_cells():
    with open(CONFIG, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    assert corners.bench_cells("lane") == benches["lane"]["cell"]
    assert "deskew_replica" in corners.bench_cells("lane")
    with pytest.raises(spice.SpiceError):
        corners.bench_cells("nobench")


def load_bench(name: str):
    path = spice.ROOT / "benches" / f"{name}.py"
    found = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["bursts", "drift"])
def test_scripts_build_their_corners_from_the_configuration(name):
    script = load_bench(name)
    assert script.lane_corner is corners.lane_corner
    assert not hasattr(script, "CELLS") and not hasattr(script, "local_corner")


# every target's decks

def probe_curves(dvt: dict) -> dict:
    """Curves enough for the anchor run's probe codes."""
    refdac = (0.5 / 256 * np.arange(256)).tolist()
    return {"refdac": refdac, "vfix": refdac[64], "vavg": 0.120, "trip_codes": {"r": 58.5, "f": 51.5},
            "trim": {"trip": 39.5, "step": 2e-3}, "sampler": {"aperture": 9.6e-12, "threshold": {"r": 0.0, "f": 0.0}},
            "sdl": (200e-12 + np.arange(256) * 0.8e-12).tolist(), "mismatch": dvt}


def lane_steps(corner: spice.Corner, folder: Path) -> dict:
    """One step for every kind of deck that the lane bench runs, its block runs included."""
    dvt = lane.mismatch()
    bursts = lane.bench_bursts()
    return {
        "offset chain": lambda: blocks.trip_codes(corner, folder / "offset", dvt),
        "dqs_rx held code": lambda: blocks.trim_trip(corner, folder / "trim", dvt),
        "dqs_rx trip": lambda: receiver.Receiver(corner, folder / "trip", dvt["rx_t"], dvt["rx_c"]).trip_voltage(32),
        "refdac8 points": lambda: blocks.refdac_curve(corner, folder / "refdac"),
        "pulses": lambda: blocks.pulses(corner, folder / "pulses", 64),
        "pre-amp transfer": lambda: blocks.preamp_transfer(corner, folder / "preamp", dvt, 64, 0.125),
        "sdl runs": lambda: blocks.sdl_curve(corner, folder / "sdl"),
        "deskew sweep": lambda: blocks.deskew_curves(corner, folder / "deskew"),
        "aperture": lambda: sampler.aperture(corner, folder / "aperture"),
        "threshold": lambda: sampler.threshold(corner, folder / "threshold"),
        "ring": lambda: blocks.ring_curve(corner, folder / "ring"),
        "anchor run": lambda: blocks.anchor(corner, folder / "anchor", probe_curves(dvt)),
        "read run": lambda: lane.run_lane(corner, folder / "read", lane.Setting(), dvt, bursts,
                                          bursts[-1].last_edge + 1.5e-9, lane.PRBS_WAVES, "read run"),
    }


def bursts_steps(corner: spice.Corner, folder: Path) -> dict:
    dvt = lane.mismatch()
    moved = [lane.Burst(burst.victim, burst.aggressors, burst.start, 40e-12) for burst in lane.read_bursts()]
    setting = lane.Setting(sdl=255, deskew=63)
    steps = lane_steps(corner, folder)
    steps["end codes"] = lambda: lane.run_lane(corner, folder / "ends", setting, dvt, moved,
                                               moved[-1].last_edge + 1.5e-9, lane.BURST_WAVES, "end codes")
    return steps


def drift_steps(corner: spice.Corner, folder: Path) -> dict:
    steps = lane_steps(corner, folder)
    burst = lane.pattern_burst(drift.BURST_BITS)
    cold = drift.corner_at(corner, -20.0, folder / "cold" / "corner.sp")
    steps["strobe side"] = lambda: drift.strobe_waves(corner, folder / "strobe", lane.Setting(), lane.mismatch(),
                                                      burst, 10e-3)
    steps["strobe side, cold"] = lambda: drift.strobe_waves(cold, folder / "cold", lane.Setting(), lane.mismatch(),
                                                            burst)
    return steps


def demux_steps(corner: spice.Corner, folder: Path) -> dict:
    demux = load_bench("demux")
    bursts, streams, times = demux.bursts_and_bits("pair", 30e-12, 33e-12)

    def words():
        raise Captured(demux.deck(corner, bursts, np.concatenate(streams), np.concatenate(times), 0.05,
                                  demux.stop_time(bursts)))

    return {"deskew at its code": lambda: deskew.code_delay(corner, demux.CODE, folder / "clock"), "words": words}


def demux_corner(name: str, folder: Path) -> spice.Corner:
    return corners.local_corner(name, folder, load_bench("demux").CELLS)


TARGETS = {"lane": (corners.lane_corner, lane_steps), "bursts": (corners.lane_corner, bursts_steps),
           "drift": (corners.lane_corner, drift_steps), "demux": (demux_corner, demux_steps)}


@pytest.mark.parametrize("target", list(TARGETS))
def test_every_subckt_of_a_target_deck_is_defined(target, kit, tmp_path):
    make_corner, make_steps = TARGETS[target]
    corner = make_corner("tt", tmp_path / "tt")
    missing = {}
    for name, step in make_steps(corner, tmp_path / "runs").items():
        undefined = undefined_subckts(assemble(step), tmp_path)
        if undefined:
            missing[name] = sorted(undefined)
    assert not missing, f"{target}: subcircuits used and never defined: {missing}"


def test_a_cell_left_out_of_the_list_fails(kit, tmp_path):
    cells = [cell for cell in corners.bench_cells("lane") if cell != "deskew_replica"]
    corner = corners.local_corner("tt", tmp_path / "tt", cells)
    steps = lane_steps(corner, tmp_path / "runs")
    assert undefined_subckts(assemble(steps["read run"]), tmp_path) == {"deskew_replica"}
    assert undefined_subckts(assemble(steps["ring"]), tmp_path) == {"deskew_replica"}

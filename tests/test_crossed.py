import importlib.util
import tomllib

import pytest

from bogrel import corners, crossed, spice


@pytest.fixture
def kit(tmp_path, monkeypatch):
    root = tmp_path / "kit"
    for process in ("SS", "FF", "TT"):
        model = root / corners.MODELS.format(process=process)
        model.parent.mkdir(parents=True, exist_ok=True)
        model.write_text("* no models\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def load_script():
    found = importlib.util.spec_from_file_location("bench_crossed", spice.ROOT / "benches" / "crossed.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def locked():
    with open(corners.LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


# the table

def test_table_names_the_four_crossings():
    assert crossed.names() == ["ss_m20c", "ff_105c_lv", "ss_105c_rclo", "ff_m20c_rchi"]
    assert not set(crossed.names()) & {entry["name"] for entry in locked()}


@pytest.mark.parametrize("name, process, vdd, temp, vddq, passives", [
    ("ss_m20c", "ss", 0.665, -20, 0.475, 1.15),
    ("ff_105c_lv", "ff", 0.665, 105, 0.475, 0.85),
    ("ss_105c_rclo", "ss", 0.665, 105, 0.475, 0.85),
    ("ff_m20c_rchi", "ff", 0.735, -20, 0.525, 1.15),
])
def test_table_entries(name, process, vdd, temp, vddq, passives):
    entry = crossed.entry(name)
    assert (entry["process"], entry["vdd"], entry["temp"]) == (process, vdd, temp)
    assert entry["params"] == {"vddq": vddq, "rscale": passives, "cscale": passives}


def test_table_stays_within_the_specification_ranges():
    for entry in crossed.CORNERS:
        assert entry["vdd"] in (0.665, 0.70, 0.735)
        assert -20 <= entry["temp"] <= 105
        assert entry["params"]["vddq"] == {0.665: 0.475, 0.70: 0.50, 0.735: 0.525}[entry["vdd"]]
        for key in ("rscale", "cscale"):
            assert 0.85 <= entry["params"][key] <= 1.15


def test_no_crossing_repeats_a_locked_corner():
    def key(entry):
        return (entry["process"], entry["vdd"], entry["temp"], tuple(sorted(entry["params"].items())))
    assert not {key(entry) for entry in crossed.CORNERS} & {key(entry) for entry in locked()}


# headers

@pytest.mark.parametrize("name", crossed.names())
def test_header_for_each_crossed_corner(kit, tmp_path, name):
    entry = crossed.entry(name)
    corner = crossed.crossed_corner(name, tmp_path / name, ["vfix", "preamp"])
    header = corner.header.read_text().splitlines()
    assert header[0] == f".include {kit / corners.MODELS.format(process=entry['process'].upper())}"
    assert header[1] == f".temp {entry['temp']}"
    params = entry["params"]
    assert header[2] == (f".param vdd={entry['vdd']} vddq={params['vddq']} rscale={params['rscale']} "
                         f"cscale={params['cscale']}")
    netlist = corner.netlist.read_text()
    assert ".subckt vfix" in netlist.lower() and ".subckt preamp" in netlist.lower()
    assert (corner.name, corner.vdd, corner.vddq, corner.temp) == (name, entry["vdd"], params["vddq"],
                                                                   entry["temp"])


def test_header_matches_a_locked_corner_written_the_same_way(kit, tmp_path):
    entry = dict(locked()[0])
    mine = corners.write_corner(entry, tmp_path / "written", ["vfix"])
    theirs = corners.local_corner(entry["name"], tmp_path / "local", ["vfix"])
    assert mine.header.read_text() == theirs.header.read_text()
    assert mine.netlist.read_text() == theirs.netlist.read_text()


def test_environment_reads_back_as_signoff_hands_it(kit, tmp_path, monkeypatch):
    corner = crossed.crossed_corner("ff_105c_lv", tmp_path / "ff", ["vfix"])
    for key, value in crossed.environment(corner).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert spice.corner_from_env() == corner


# wrong names

def test_wrong_corner_name_fails(kit, tmp_path):
    with pytest.raises(spice.SpiceError, match="no crossed corner nocorner"):
        crossed.crossed_corner("nocorner", tmp_path / "x", ["vfix"])


def test_locked_corner_name_is_not_a_crossed_one(kit, tmp_path):
    with pytest.raises(spice.SpiceError):
        crossed.crossed_corner("ss_105c", tmp_path / "x", ["vfix"])


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no model file"):
        crossed.crossed_corner("ss_m20c", tmp_path / "x", ["vfix"])


def test_script_refuses_a_wrong_corner(monkeypatch):
    script = load_script()
    monkeypatch.setattr("sys.argv", ["crossed.py", "--corner", "nocorner"])
    with pytest.raises(SystemExit) as stopped:
        script.main()
    assert stopped.value.code == 2


# the benches and their rows

def test_benches_serve_every_leaf_block():
    script = load_script()
    with open(corners.CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]["cells"]
    served = [block for part in script.parts() for block in part.serves]
    assert sorted(served) == sorted(library)
    for part in script.parts():
        assert set(part.serves) <= set(part.cells)


def test_judge_holds_rows_and_flags_missing_figures():
    script = load_script()
    part = next(p for p in script.parts() if p.name == "deskew")
    lines = script.judge(part, {"range_ps": 35.0, "clkb_skew_max_ps": 2.0}, script.rows())
    verdicts = {(line.figure, line.row): line.verdict for line in lines}
    assert verdicts[("range_ps", "deskew_range")] == "MISSED"
    assert verdicts[("clkb_skew_max_ps", "deskew_clkb_skew")] == "met"
    assert verdicts[("step_max_ps", "deskew_step")] == "NO FIGURE"
    assert ("step_max_ps", "deskew_step_fault_corner") not in verdicts


def test_judge_marks_rows_held_at_named_corners():
    script = load_script()
    part = next(p for p in script.parts() if p.name == "delay")
    lines = script.judge(part, {"range_ps": 200.0}, script.rows())
    verdicts = {line.row: line.verdict for line in lines if line.figure == "range_ps"}
    assert verdicts["delay_range"] == "met"
    assert verdicts["delay_range_2ui"] == "outside, held at ff_m20c only"


def test_demux_check_counts_errors():
    script = load_script()
    part = next(p for p in script.parts() if p.name == "demux")
    lines = script.judge(part, {"errors": 3.0, "bits": 60.0}, script.rows())
    assert [line.verdict for line in lines if line.row == "bench check"] == ["MISSED"]
    assert [line.verdict for line in script.judge(part, {"bits": 60.0}, script.rows())
            if line.row == "bench check"] == ["NO FIGURE"]


def test_parse_figures():
    script = load_script()
    assert script.parse_figures("range_ps = 71.2\nnoise\nstep_max_ps = 1.5e+00\n") == {
        "range_ps": 71.2, "step_max_ps": 1.5}

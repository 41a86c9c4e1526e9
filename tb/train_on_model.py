"""The logic's training around the lane model, for the model and lane benches."""

import json
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))

TOPLEVEL = "bogrel_rx_ctrl"
TEST_MODULE = "test_model_training"
TRAINING_TEST = "training_on_model"
RESULT = "training.json"
LOG = "training.log"
SEED = 2027


class TrainingError(RuntimeError):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rtl_sources():
    import test_bogrel_rx_ctrl

    return [ROOT / "rtl" / name for name in test_bogrel_rx_ctrl.rtl_files()]


def simulate(build_dir, test_filter, extra_env=None, log_file=None):
    """One Icarus build of the logic and one run of the model's test module; the results file."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=rtl_sources(),
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
        log_file=log_file,
    )
    return runner.test(
        hdl_toplevel=TOPLEVEL,
        test_module=TEST_MODULE,
        test_filter=test_filter,
        seed=SEED,
        build_dir=build_dir,
        test_dir=build_dir,
        timescale=("1ps", "1ps"),
        extra_env=extra_env or {},
        log_file=log_file,
    )


def outcomes(results_xml):
    """(name, passed) of every case in a results file."""
    path = Path(results_xml)
    if not path.is_file():
        raise TrainingError(f"cocotb wrote no results file {path}")
    found = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        found.append((case.get("name"), not failed))
    return found


def log_tail(path, lines=30):
    if not path.is_file():
        return "(no log)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def train(curves_path, work_dir) -> dict:
    """Trains the logic from power-up around LaneModel on `curves_path` and returns the codes, flags,
    cycles, edges, ring counts, read latency and code trace, also written to work_dir/training.json.

    A training that fails returns its flags. A build or run that fails raises TrainingError."""
    curves = Path(curves_path).resolve()
    if not curves.is_file():
        raise TrainingError(f"no curves file {curves}")
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / RESULT
    out.unlink(missing_ok=True)
    log = work / LOG
    begin = child_cpu_s()
    try:
        results = simulate(work / "sim", rf"\.{TRAINING_TEST}$",
                           {"BOGREL_CURVES": str(curves), "BOGREL_TRAINING_JSON": str(out)}, log)
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"cocotb failed to build or run the training ({error}):\n{log_tail(log)}") from None
    cpu = child_cpu_s() - begin
    found = outcomes(results)
    if found != [(TRAINING_TEST, True)]:
        raise TrainingError(f"the training test ended {found}:\n{log_tail(log)}")
    if not out.is_file():
        raise TrainingError(f"the training test wrote no {out}")
    values = json.loads(out.read_text())
    values["cpu_s"] = round(cpu, 2)
    out.write_text(json.dumps(values, indent=1))
    return values


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: train_on_model.py CURVES_JSON WORK_DIR")
    try:
        trained = train(sys.argv[1], sys.argv[2])
    except TrainingError as error:
        sys.exit(f"training on the model: {error}")
    print(json.dumps({key: value for key, value in trained.items() if key != "trace"}, indent=1))

"""The dac_loop's own cocotb cases on Icarus, both widths: the short bench of the planted loop fault."""

import importlib.util
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main() -> int:
    bench = logic_bench()
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise bench.BenchError(f"missing tools: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dac_loop")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    import test_dac_loop

    outcome = bench.cases(Path(test_dac_loop.run(work / "test_dac_loop")))
    for name, passed in outcome:
        print(f"case {'passed' if passed else 'FAILED'}: {name}")
    print(f"cases = {len(outcome)}")
    print(f"failures = {sum(not passed for _, passed in outcome)}")
    print(f"cpu_min = {bench.child_cpu_s() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

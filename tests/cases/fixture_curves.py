"""Makes the logic bench's fixture curves from one corner's curves.json, as the model bench's block
runs write it: every number rounded to 6 significant digits, checked by the model's loader, with
the file and the commit that it came from recorded under "fixture"."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.curves import from_dict  # noqa: E402

# where `make bench BENCH=model CORNER=tt` leaves the corner's curves
SOURCE = ROOT / "build" / "signoff" / "bogrel.sim.model" / "spec" / "model" / "tt" / "curves.json"
TARGET = Path(__file__).resolve().parent / "curves_tt.json"
DIGITS = 6


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip(), bool(status.stdout.strip())


def fixture(source: Path):
    data = json.loads(source.read_text())
    data.pop("fixture", None)
    out = rounded(data)
    from_dict(out)
    head, changed = commit()
    try:
        shown = str(source.resolve().relative_to(ROOT))
    except ValueError:
        shown = str(source.resolve())
    out["fixture"] = {"generator": "tests/cases/fixture_curves.py", "source": shown, "corner": out.get("corner"),
                      "commit": head,
                      "uncommitted_changes": changed, "digits": DIGITS}
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", type=Path, default=SOURCE, help="a corner's curves.json")
    parser.add_argument("--out", type=Path, default=TARGET)
    arguments = parser.parse_args()
    if not arguments.source.is_file():
        sys.exit(f"no curves file {arguments.source}")
    out = fixture(arguments.source)
    arguments.out.write_text(json.dumps(out, separators=(",", ":")) + "\n")
    print(f"{arguments.out}: {out['corner']} curves from {out['fixture']['source']} at {out['fixture']['commit'][:7]}")


if __name__ == "__main__":
    main()

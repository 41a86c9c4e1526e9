"""Sampler offset before and after the trim loop, over the fixed mismatch seeds."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bogrel import offset, spice


def main() -> None:
    corner = spice.corner_from_env()
    results = offset.measure_seeds(corner, range(offset.SEEDS))

    log = corner.workdir / "offset_seeds.txt"
    with log.open("w") as out:
        out.write("seed trip start held reversals residual_mv before_mv runs\n")
        for r in results:
            out.write(f"{r.seed} {r.trip} {r.start} {r.loop.code} {r.loop.turns} "
                      f"{r.residual * 1e3:.2f} {r.before * 1e3:.2f} {r.runs}\n")

    spice.figure("residual_mv", max(r.residual for r in results) * 1e3)
    spice.figure("before_mv", max(r.before for r in results) * 1e3)
    spice.figure("seeds", len(results))
    spice.figure("cpu_min", spice.cpu_minutes())

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.note(f"offset: {sum(r.runs for r in results)} ngspice runs, "
               f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in the workers")


if __name__ == "__main__":
    main()

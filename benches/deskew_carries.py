"""Deskew steps at the carries of the bank's three large bits, from one short sweep: the short bench of the
planted deskew fault."""

import sys

import numpy as np

from bogrel import deskew
from bogrel.spice import corner_from_env, cpu_minutes, figure

# each carry's two codes, in one rising sweep: the carries into c3, c4 and c5, where the bank's large
# capacitors switch
CARRIES = [(2 ** k - 1, 2 ** k) for k in range(3, 6)]
CODES = sorted({code for pair in CARRIES for code in pair})


def carry_steps(curve: dict) -> np.ndarray:
    """Largest of the clk and clkb steps at each carry (ps)."""
    index = {int(code): k for k, code in enumerate(curve["codes"])}
    steps = []
    for low, high in CARRIES:
        if low not in index or high not in index:
            raise ValueError(f"the sweep has no delay at codes {low} and {high}")
        steps.append(max(abs(curve[name][index[high]] - curve[name][index[low]]) for name in ("clk_ps", "clkb_ps")))
    return np.array(steps)


def main() -> int:
    corner = corner_from_env()
    curve = deskew.delay_curve(corner, codes=CODES)
    deskew.write_curve(corner.workdir / "carries.txt", curve)
    steps = carry_steps(curve)
    for (low, high), step in zip(CARRIES, steps):
        figure(f"step_{low}_{high}_ps", float(step))
    figure("carry_step_max_ps", float(steps.max()))
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Deskew delay range and largest step over the 6-bit bank, loaded by its samplers and div4."""

import sys

from bogrel import deskew
from bogrel.spice import corner_from_env, cpu_minutes, figure


def main() -> int:
    corner = corner_from_env()
    curve = deskew.delay_curve(corner)
    deskew.write_curve(corner.workdir / "deskew_curve.txt", curve)

    span, step = deskew.curve_figures(curve["clk_ps"])
    figure("range_ps", span)
    figure("step_max_ps", step)
    span, step = deskew.curve_figures(curve["clkb_ps"])
    figure("clkb_range_ps", span)
    figure("clkb_step_max_ps", step)

    spread, worst = deskew.skew_figures(curve["clk_ps"], curve["clkb_ps"])
    figure("clkb_skew_spread_ps", spread)
    figure("clkb_skew_max_ps", worst)
    figure("backward_step_max_ps", max(deskew.backward_step(curve["clk_ps"]),
                                       deskew.backward_step(curve["clkb_ps"])))
    figure("delay_code32_ps", float(curve["clk_ps"][32]))
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

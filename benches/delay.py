"""Strobe path bench: sdl delay curve, dqs_rx trim on the lane seed, duty cycle, supply sensitivity, offset seeds."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bogrel import delay, receiver, ring  # noqa: E402
from bogrel.lane import mismatch  # noqa: E402
from bogrel.spice import child_cpu_seconds, corner_from_env, cpu_minutes, figure, note  # noqa: E402

DUTY_SDL_CODE = 128


def curve_figures(curve: dict, work: Path) -> dict:
    mean_ps = curve["mean"] * 1e12
    span, step = delay.curve_figures(mean_ps)
    np.savetxt(work / "sdl_curve.txt", np.column_stack([np.arange(delay.CODES), curve["rise"] * 1e12,
                                                       curve["fall"] * 1e12, mean_ps]),
               fmt=["%d", "%.3f", "%.3f", "%.3f"], header="code rise_ps fall_ps mean_ps")
    note(f"sdl delay {mean_ps[0]:.1f} ps at code 0, {mean_ps[-1]:.1f} ps at code 255")
    return {"range_ps": span, "step_max_ps": step,
            "rise_fall_max_ps": float(np.max(np.abs(curve["rise"] - curve["fall"]))) * 1e12,
            "delay_code0_ps": mean_ps[0], "delay_code255_ps": mean_ps[-1],
            "duty_error_sdl_max_ps": float(np.max(delay.duty_errors(curve["rise"], curve["fall"]))) * 1e12}


def supply_figures(paths: dict, work: Path) -> dict:
    with open(work / "supply.txt", "w") as log:
        log.write(f"code nominal_ps lowered_ps (supply {delay.SUPPLY_DROP * 1e3:g} mV lower)\n")
        for code, (nominal, lowered) in paths.items():
            log.write(f"{code} {nominal * 1e12:.3f} {lowered * 1e12:.3f}\n")
    return delay.sensitivity_figures(paths)


def main() -> None:
    corner = corner_from_env()
    work = Path(corner.workdir)
    dvt = mismatch()
    figures = {}
    line_cpu = 0.0

    # delay curve
    begin = child_cpu_seconds()
    curve = delay.sdl_curve(corner, work / "sdl")
    figures.update(curve_figures(curve, work))
    line_cpu += child_cpu_seconds() - begin

    # receiver on the lane seed and the offset seeds
    receiver_figures = receiver.bench_figures(corner, work, dvt["rx_t"], dvt["rx_c"])
    trim = receiver_figures["trim_code"]

    # trimmed strobe path: duty cycle and supply sensitivity
    begin = child_cpu_seconds()
    duty = delay.strobe_duty(corner, work / "duty", trim, DUTY_SDL_CODE, dvt["rx_t"], dvt["rx_c"])
    figures.update({"duty_error_ps": duty["rx"] * 1e12, "duty_error_sdl_ps": duty["strobe"] * 1e12,
                    "strobe_power_uw": duty["current"] * corner.vdd * 1e6})
    expected = {code: float(curve["mean"][code]) for code in delay.SENSITIVITY_CODES}
    paths = delay.supply_sensitivity(corner, work / "supply", trim, dvt["rx_t"], dvt["rx_c"], expected)
    figures.update(supply_figures(paths, work))

    # the line's span from its replica in ring mode
    span = float(curve["mean"][-1] - curve["mean"][0])
    figures.update(ring.bench_figures(corner, work / "ring", span))
    line_cpu += child_cpu_seconds() - begin

    figures.update(receiver_figures)
    figures["sdl_cpu_s"] = line_cpu
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_min", cpu_minutes())
    note(f"ngspice cpu {child_cpu_seconds():.0f} s, {line_cpu:.0f} s of it for the line, the trimmed path and the ring")


if __name__ == "__main__":
    main()

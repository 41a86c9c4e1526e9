"""Strobe path bench: sdl delay curve, dqs_rx trim on the lane seed, duty cycle, offset seeds."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bogrel import delay, receiver  # noqa: E402
from bogrel.lane import mismatch  # noqa: E402
from bogrel.spice import corner_from_env, cpu_minutes, figure, note  # noqa: E402

DUTY_SDL_CODE = 128


def cpu_seconds() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main() -> None:
    corner = corner_from_env()
    work = Path(corner.workdir)

    # delay curve and supply sensitivity
    begin = cpu_seconds()
    curve = delay.sdl_curve(corner, work / "sdl")
    mean_ps = curve["mean"] * 1e12
    span, step = delay.curve_figures(mean_ps)
    duty_sdl = delay.duty_errors(curve["rise"], curve["fall"]) * 1e12
    np.savetxt(work / "sdl_curve.txt", np.column_stack([np.arange(delay.CODES), curve["rise"] * 1e12,
                                                       curve["fall"] * 1e12, mean_ps]),
               fmt=["%d", "%.3f", "%.3f", "%.3f"], header="code rise_ps fall_ps mean_ps")
    note(f"sdl delay {mean_ps[0]:.1f} ps at code 0, {mean_ps[-1]:.1f} ps at code 255")
    sensitivity = delay.supply_sensitivity(corner, work / "supply")
    line_cpu = cpu_seconds() - begin

    # receiver on the lane seed and the offset seeds
    dvt = mismatch()
    receiver_figures = receiver.bench_figures(corner, work, dvt["rx_t"], dvt["rx_c"])
    begin = cpu_seconds()
    duty = delay.strobe_duty(corner, work / "duty", receiver_figures["trim_code"], DUTY_SDL_CODE,
                             dvt["rx_t"], dvt["rx_c"])
    line_cpu += cpu_seconds() - begin

    figure("range_ps", span)
    figure("step_max_ps", step)
    figure("rise_fall_max_ps", float(np.max(np.abs(curve["rise"] - curve["fall"]))) * 1e12)
    figure("delay_code0_ps", mean_ps[0])
    figure("delay_code255_ps", mean_ps[-1])
    figure("duty_error_sdl_max_ps", float(np.max(duty_sdl)))
    for code, change in sensitivity.items():
        figure(f"supply_sens_code{code}_ps", change * 1e12)
    figure("duty_error_ps", duty["rx"] * 1e12)
    figure("duty_error_sdl_ps", duty["strobe"] * 1e12)
    figure("strobe_power_uw", duty["current"] * corner.vdd * 1e6)
    for name, value in receiver_figures.items():
        figure(name, value)
    figure("sdl_cpu_s", line_cpu)
    figure("cpu_min", cpu_minutes())
    note(f"ngspice cpu {cpu_seconds():.0f} s, {line_cpu:.0f} s of it for the line")


if __name__ == "__main__":
    main()

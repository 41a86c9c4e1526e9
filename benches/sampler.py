"""StrongARM aperture delay after the clk crossing and threshold at its inputs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bogrel import lane, sampler
from bogrel.spice import corner_from_env, cpu_minutes, figure


def main() -> int:
    corner = corner_from_env()
    folder = corner.workdir / "sampler"
    dvt = lane.mismatch()
    devices = {"zero": (0.0, 0.0), "r": (dvt["rs_p"], dvt["rs_n"]), "f": (dvt["fs_p"], dvt["fs_n"])}

    levels, histories, apertures = {}, {}, {}
    for name, (inp, inn) in devices.items():
        histories[name] = sampler.thresholds(corner, folder / name, inp, inn)
        levels[name] = 0.5 * (histories[name][0] + histories[name][1])
        apertures[name] = sampler.aperture(corner, folder / name, inp, inn, levels[name])

    lines = ["sampler threshold_mv after_0_mv after_1_mv aperture_rising_ps aperture_falling_ps"]
    for name in devices:
        lines.append(f"{name} {levels[name] * 1e3:.2f} {histories[name][0] * 1e3:.2f} "
                     f"{histories[name][1] * 1e3:.2f} {apertures[name]['rising'] * 1e12:.2f} "
                     f"{apertures[name]['falling'] * 1e12:.2f}")
    (corner.workdir / "sampler.txt").write_text("\n".join(lines) + "\n")

    # the aperture of the samplers in the lane, each about its own threshold
    lane_apertures = [apertures[name] for name in ("r", "f")]
    figure("aperture_ps", sum(a["mean"] for a in lane_apertures) / 2 * 1e12)
    figure("aperture_spread_ps", max(abs(a["rising"] - a["falling"]) for a in lane_apertures) * 1e12)
    figure("aperture_zero_ps", apertures["zero"]["mean"] * 1e12)
    figure("threshold_r_mv", levels["r"] * 1e3)
    figure("threshold_f_mv", levels["f"] * 1e3)
    figure("threshold_zero_mv", levels["zero"] * 1e3)
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

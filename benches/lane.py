"""Lane bench: the model bench's runs and the logic's training on the model, then the transistor lane
at exactly the codes and slip that the logic found, and the model's eye against the transistors'."""

import sys

from bogrel import lane, training
from bogrel.spice import corner_from_env, cpu_minutes, figure, note
from model import curves as model_curves, eye as model_eye

# the logic drops every opening's first ck1 word, so its slip counts from the stream's 9th sample
DROPPED_SAMPLES = 8


def main() -> int:
    corner = corner_from_env()
    folder = corner.workdir
    trained = training.train(corner, folder)
    codes = trained.codes
    failed = [flag for flag in trained.logic["flags"] if flag != "lone_edge"]
    if failed:
        raise SystemExit(f"lane bench: the logic's training on the model failed in {', '.join(failed)}")

    note("lane: a BL16 read burst and the PRBS7 burst at the logic's codes")
    setting = lane.Setting(codes["code_ref_r"], codes["code_ref_f"], codes["code_trim"], codes["code_sdl"],
                           codes["code_deskew"])
    found = lane.read_run(corner, folder, setting, trained.curves, codes["slip"] + DROPPED_SAMPLES)
    figures = found.figures

    note("lane: the model's eye on the same sequences")
    curves = model_curves.load(trained.curves_path)
    burst = found.prbs
    earlier = [(other.victim, other.aggressors, other.data_start) for other in found.bursts]
    modelled = model_eye.compared(curves, codes, burst.victim, burst.aggressors, burst.data_start,
                                  found.window, earlier)
    transistor = (figures["eye_height_mv"] * 1e-3, figures["eye_width_ui"])
    height_err, width_err = model_eye.error_pct(modelled["worse"], transistor)
    figures.update({"model_eye_height_mv": modelled["worse"][0] * 1e3, "model_eye_width_ui": modelled["worse"][1],
                    "model_eye_height_err_pct": abs(height_err), "model_eye_width_err_pct": abs(width_err),
                    "model_eye_height_signed_pct": height_err, "model_eye_width_signed_pct": width_err})
    for side in "rf":
        figures[f"model_kickback_{side}"] = modelled["kickback"][side]

    figures["training_us"] = trained.logic["training_us"]
    figures.update(codes)
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

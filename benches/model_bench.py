"""Model bench: the corner's block runs and 0101 anchor run, the logic trained on the model in cocotb,
and the model's budgets at the codes that it found."""

import sys

from bogrel import training
from bogrel.spice import corner_from_env, cpu_minutes, figure, note
from model import budget, curves as model_curves

# flags that mark a training as failed; a lone edge is a way of centring, not a failure
PASSING_FLAGS = {"lone_edge"}


def main() -> int:
    corner = corner_from_env()
    folder = corner.workdir
    trained = training.train(corner, folder)
    logic = trained.logic

    failed = [flag for flag in logic["flags"] if flag not in PASSING_FLAGS]
    figure("training_failures", len(failed))
    figure("lone_edge", int("lone_edge" in logic["flags"]))
    figure("training_cycles", logic["cycles"])
    figure("training_us", logic["training_us"])
    for name, value in trained.codes.items():
        figure(name, value)
    if failed:
        note(f"training failed in {', '.join(failed)}")

    note("budgets at the logic's codes")
    curves = model_curves.load(trained.curves_path)
    result = budget.evaluate(curves, trained.codes)
    (folder / "budget.txt").write_text("\n".join(budget.lines(result)) + "\n")
    budget.write_bathtub(folder / "bathtub.json", result)
    for name, value in result.figures.items():
        figure(name, value)
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

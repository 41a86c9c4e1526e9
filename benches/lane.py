import sys

from bogrel import lane
from bogrel.spice import corner_from_env, cpu_minutes, figure


def main() -> int:
    figures = lane.bench(corner_from_env())
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())

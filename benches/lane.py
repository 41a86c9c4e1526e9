import sys

from bogrel import lane
from bogrel.spice import corner_from_env, figure


def main() -> int:
    figures = lane.bench(corner_from_env())
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from pathlib import Path

from .study import StudyError, values

# figures of the project's own, printed by the benches beside the specification's
LIMITS = {
    ("ramp_10us", "low_to_2v55"): (-math.inf, 0.3),
    ("ramp_10ms", "low_to_2v55"): (-math.inf, 0.3),
}


def read(folder, bench, figure):
    """{corner: value} of one figure from every run log that signoff left for a bench."""
    place = Path(folder) / "spec" / bench
    logs = sorted(place.glob("*/run.log"))
    if not logs:
        raise StudyError(f"no run of bench {bench} under {place}")
    found = {}
    for log in logs:
        printed = values(log.read_text())
        if figure not in printed:
            raise StudyError(f"{log} prints no {figure}")
        found[log.parent.name] = printed[figure]
    return found


def check(folder, limits=LIMITS):
    """Rows (bench, figure, corner, value, met) for every corner; the worst value of each figure comes first."""
    rows = []
    for (bench, figure), (low, high) in limits.items():
        found = read(folder, bench, figure)
        ordered = sorted(found.items(), key=lambda item: max(low - item[1], item[1] - high), reverse=True)
        rows += [(bench, figure, corner, value, low <= value <= high) for corner, value in ordered]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odewear.design.figures", description="the project's own bench figures")
    parser.add_argument("folder", nargs="?", default="build/signoff/por", help="what signoff sim or run left")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.folder)
    except StudyError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for bench, figure, corner, value, met in rows:
        print(f"{bench}.{figure:12s} {corner:8s} {value:9.4f} {'met' if met else 'miss'}")
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

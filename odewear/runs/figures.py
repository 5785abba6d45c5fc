import argparse
import sys
from pathlib import Path

from ..spice import rails
from ..spice.bench import OWN_LIMITS
from ..spice.log import SpiceError, values

def read(folder, bench, figure):
    """{corner: value} of one figure from every run log that signoff left for a bench."""
    place = Path(folder) / "spec" / bench
    logs = sorted(place.glob("*/run.log"))
    if not logs:
        raise SpiceError(f"no run of bench {bench} under {place}")
    found = {}
    for log in logs:
        printed = values(log.read_text())
        if figure not in printed:
            raise SpiceError(f"{log} prints no {figure}")
        found[log.parent.name] = printed[figure]
    return found


def check(folder, limits=OWN_LIMITS):
    """Rows (bench, figure, corner, value, met) for every corner; the worst value of each figure comes first."""
    rows = []
    for (bench, figure), (low, high) in limits.items():
        found = read(folder, bench, figure)
        ordered = sorted(found.items(), key=lambda item: max(low - item[1], item[1] - high), reverse=True)
        rows += [(bench, figure, corner, value, low <= value <= high) for corner, value in ordered]
    return rows


def rail_rows(folder):
    """(bench, run, reason) for every run folder of every bench that signoff left, the reason None where the run
    kept to the rails. A run that can't be read gives its reason too."""
    place = Path(folder) / "spec"
    benches = sorted(path for path in place.iterdir() if path.is_dir()) if place.is_dir() else []
    if not benches:
        raise SpiceError(f"no bench runs under {place}")
    rows = []
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise SpiceError(f"bench {bench.name} left no run folder under {place}")
        for run in runs:
            try:
                reason = rails.run_problem(run)
            except SpiceError as error:
                reason = f"cannot be read: {error}"
            rows.append((bench.name, run.name, reason))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear figures", description="the project's own bench figures")
    parser.add_argument("folder", nargs="?", default="build/signoff/por", help="what signoff sim or run left")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.folder)
        kept = rail_rows(arguments.folder)
    except SpiceError as error:
        print(f"odewear figures: {error}", file=sys.stderr)
        return 1
    for bench, figure, corner, value, met in rows:
        print(f"{bench}.{figure:12s} {corner:8s} {value:9.4f} {'met' if met else 'miss'}")

    benches = sorted({bench for bench, _, _ in kept})
    for bench in benches:
        mine = [(run, reason) for name, run, reason in kept if name == bench]
        left = [(run, reason) for run, reason in mine if reason]
        print(f"rails {bench:10s} {len(mine) - len(left)} of {len(mine)} runs within {rails.MARGIN:g} V of the rails")
        for run, reason in left:
            print(f"rails {bench:10s} miss {run}: {reason}")
    missed = any(not met for *_, met in rows) or any(reason for *_, reason in kept)
    return 1 if missed else 0

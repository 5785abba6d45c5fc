import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import Kit, KitError, read_corners
from .study import StudyError, body_coefficients, length_scale, ngspice, restore, values

FIGURES = ("fall_v", "rise_v", "hyst_mv")
SLOPE_LIMIT_MV = 2.0
SLOPE_CORNERS = ("tt_27", "ss_m40", "ff_125")


def compose(header, cells, bench, parameters=None):
    """A bench deck as signoff lays it out: title, models and corner, cells, the deck, and parameters that win."""
    lines = bench.rstrip().split("\n")
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the bench has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], header.rstrip(), cells.rstrip(), *body[:_control(body)], *extra, *body[_control(body):], ".end"]) + "\n"


def _control(body):
    for number, line in enumerate(body):
        if line.strip().lower().startswith(".control"):
            return number
    return len(body)


def figures(log, names=FIGURES):
    found = values(log)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def limits(path):
    with Path(path).open("rb") as file:
        rows = tomllib.load(file).get("spec", [])
    found = {row["figure"].split(".", 1)[1]: (row.get("min", -math.inf), row.get("max", math.inf))
             for row in rows if row.get("figure", "").startswith("trip.") and "samples" not in row and not row.get("stretch")}
    if "fall_v" not in found or "hyst_mv" not in found:
        raise StudyError(f"{path} has no trip.fall_v or trip.hyst_mv row")
    return found


def misses(result, bounds):
    """The figures outside their window, as (name, value, low, high)."""
    return [(name, result[name], low, high) for name, (low, high) in bounds.items()
            if name in result and not low <= result[name] <= high]


def moved(first, second, limit=SLOPE_LIMIT_MV):
    """The trips that moved by more than limit (mV) between two sweeps."""
    return [(name, 1000 * abs(second[name] - first[name])) for name in ("fall_v", "rise_v")
            if 1000 * abs(second[name] - first[name]) > limit]


def run(kit, corner, cells, bench, folder, parameters=None):
    return figures(ngspice(compose(kit.header(corner), cells, bench, parameters), folder))


def restored(root=".", folder="build/restored", workers=2):
    root, kit = Path(root), Kit()
    cells = (root / "cells/por.spice").read_text()
    bench = (root / "benches/trip.sp").read_text()
    coefficients = body_coefficients(kit)
    bounds = limits(root / "signoff/por.limits.toml")
    corners = [corner for corner in read_corners(root / "signoff/por.limits.toml") if corner.temp in (-40, 125)]
    if not corners:
        raise StudyError("the corner list has no corner at -40 C or 125 C")

    def work(job):
        corner, scaled = job
        netlist = restore(cells, length_scale(corner, coefficients)) if scaled else cells
        return run(kit, corner, netlist, bench, Path(folder) / (corner.name + ("_restored" if scaled else "")))

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(work, [(corner, scaled) for corner in corners for scaled in (False, True)]))
    failures = 0
    print(f"{'corner':8s} {'scale':>6s} {'fall_v':>7s} {'restored':>8s} {'rise_v':>7s} {'restored':>8s} {'hyst_mv':>7s} {'restored':>8s}")
    for number, corner in enumerate(corners):
        plain, scaled = found[2 * number], found[2 * number + 1]
        missed = misses(scaled, bounds)
        failures += bool(missed)
        print(f"{corner.name:8s} {length_scale(corner, coefficients):6.3f} {plain['fall_v']:7.3f} {scaled['fall_v']:8.3f} "
              f"{plain['rise_v']:7.3f} {scaled['rise_v']:8.3f} {plain['hyst_mv']:7.1f} {scaled['hyst_mv']:8.1f}"
              + "".join(f"  miss: restored {name} {value:g} outside {low:g} to {high:g}" for name, value, low, high in missed))
    return failures


def slope(root=".", folder="build/slope", workers=2, names=SLOPE_CORNERS):
    root, kit = Path(root), Kit()
    cells = (root / "cells/por.spice").read_text()
    bench = (root / "benches/trip.sp").read_text()
    corners = [corner for corner in read_corners(root / "signoff/por.limits.toml") if corner.name in names]
    if len(corners) != len(names):
        raise StudyError(f"the corner list lacks some of {', '.join(names)}")

    def work(job):
        corner, sweep = job
        return run(kit, corner, cells, bench, Path(folder) / f"{corner.name}_{sweep}", {"sweep": sweep})

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(work, [(corner, sweep) for corner in corners for sweep in ("50m", "100m")]))
    failures = 0
    print(f"{'corner':8s} {'fall 50 ms':>10s} {'100 ms':>7s} {'rise 50 ms':>10s} {'100 ms':>7s}")
    for number, corner in enumerate(corners):
        fast, slow = found[2 * number], found[2 * number + 1]
        shifts = moved(fast, slow)
        failures += bool(shifts)
        print(f"{corner.name:8s} {fast['fall_v']:10.4f} {slow['fall_v']:7.4f} {fast['rise_v']:10.4f} {slow['rise_v']:7.4f}"
              + "".join(f"  miss: {name} moved {shift:.1f} mV" for name, shift in shifts))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odewear.design.trip", description="trip bench runs of the project's own")
    parser.add_argument("run", choices=("restored", "slope"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        failures = restored(workers=arguments.workers) if arguments.run == "restored" else slope(workers=arguments.workers)
    except (StudyError, KitError, FileNotFoundError, tomllib.TOMLDecodeError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

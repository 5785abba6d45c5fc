import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import Kit, KitError, read_corners
from ..spice.bench import trip_figures
from ..spice.deck import body_coefficients, length_scale, restore
from ..spice.log import SpiceError

SLOPE_LIMIT_MV = 2.0
SLOPE_CORNERS = ("tt_27", "ss_m40", "ff_125")


class TripError(RuntimeError):
    pass


def limits(path):
    with Path(path).open("rb") as file:
        rows = tomllib.load(file).get("spec", [])
    found = {row["figure"].split(".", 1)[1]: (row.get("min", -math.inf), row.get("max", math.inf))
             for row in rows if row.get("figure", "").startswith("trip.") and "samples" not in row and not row.get("stretch")}
    if "fall_v" not in found or "hyst_mv" not in found:
        raise TripError(f"{path} has no trip.fall_v or trip.hyst_mv row")
    return found


def misses(result, bounds):
    """The figures outside their window, as (name, value, low, high)."""
    return [(name, result[name], low, high) for name, (low, high) in bounds.items()
            if name in result and not low <= result[name] <= high]


def moved(first, second, limit=SLOPE_LIMIT_MV):
    """The trips that moved by more than limit (mV) between two sweeps."""
    return [(name, 1000 * abs(second[name] - first[name])) for name in ("fall_v", "rise_v")
            if 1000 * abs(second[name] - first[name]) > limit]


def restored(root=".", folder="build/restored", workers=2):
    root, kit = Path(root), Kit()
    cells = (root / "cells/por.spice").read_text()
    bench = (root / "benches/trip.sp").read_text()
    coefficients = body_coefficients(kit)
    bounds = limits(root / "signoff/por.limits.toml")
    corners = [corner for corner in read_corners(root / "signoff/por.limits.toml") if corner.temp in (-40, 125)]
    if not corners:
        raise TripError("the corner list has no corner at -40 C or 125 C")

    def work(job):
        corner, scaled = job
        netlist = restore(cells, length_scale(corner, coefficients)) if scaled else cells
        return trip_figures(kit, corner, netlist, bench, Path(folder) / (corner.name + ("_restored" if scaled else "")))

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
        raise TripError(f"the corner list lacks some of {', '.join(names)}")

    def work(job):
        corner, sweep = job
        return trip_figures(kit, corner, cells, bench, Path(folder) / f"{corner.name}_{sweep}", {"sweep": sweep})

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


RUNS = {"restored": "the trip bench at -40 C and 125 C with the resistor's temperature coefficient restored",
        "slope": f"the trip bench at half the sweep slope, which must move neither trip by more than "
                 f"{SLOPE_LIMIT_MV:g} mV"}


def main(run, argv=None):
    parser = argparse.ArgumentParser(prog=f"odewear {run}", description=RUNS[run])
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        failures = restored(workers=arguments.workers) if run == "restored" else slope(workers=arguments.workers)
    except (TripError, SpiceError, KitError, FileNotFoundError, tomllib.TOMLDecodeError) as error:
        print(f"odewear {run}: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0

import argparse
import copy
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..kit import Kit, read_corners
from ..layout.footprint import FootprintError, footprint_table
from ..model import fast
from ..model.area import area
from ..model.equations import SIGMA_CORNER
from ..model.ladder import EquationError
from ..netlist import parameters, render
from ..sizing import SizingError, read_sizing, sizing_text
from ..spice.bench import OWN_LIMITS, mismatch_trips, run as bench_run, trip_bench
from ..spice.deck import body_coefficients, length_scale, restore
from ..spice.log import SpiceError, values
from ..spice.window import spice_trips
from . import least_area as search

CANDIDATES = 4
# The equations hold no term for the comparator's slew, so they cannot pick the corner that bounds the brownout
# detection, and every bench runs at every corner, in this order, a candidate stopping at its first miss.
BENCHES = ("brownout", "glitch", "ramp_10us", "ramp_10ms", "iq")
BRACKET_STEPS = 4
SAMPLES = 40
AGREEMENT_MV = 5.0
COMMENTS = {
    "nfet": "unit devices, as in sizing/units.toml",
    "ladder": "resistor units from vss to tap_n, tap_n to the group, the group (shorted while rst_n is high), "
              "and tap_p to vdd",
    "ncell": "threshold cells: units in parallel against ratio times as many, degeneration and common resistors in units",
    "mirror": "each cell's mirror: units in parallel on each side",
    "filter": "the slow node: series units in the weak inverter, and gate capacitors on its output",
    "supply": "low-supply reset: resistor units from vdd to the flag, the ladder node of the sense device's gate in "
              "units above tap_p, and the lengths of the sense device and of the kill device on the slow node",
}


class ChooseError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# the specification's rows of the transient benches

def bench_rows(limits):
    """(bench, figure) to (low, high) for every binding row that one run of a bench judges, and the project's own."""
    with Path(limits).open("rb") as file:
        rows = tomllib.load(file).get("spec", [])
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if row.get("stretch") or "samples" in row or not figure:
            continue
        found[bench, figure] = (row.get("min", -math.inf), row.get("max", math.inf))
    for key, bounds in OWN_LIMITS.items():
        found.setdefault(key, bounds)
    return found


# candidates in ngspice

@dataclass
class Simulated:
    number: int
    sizing: dict
    area_um2: float
    trips: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    benches: list = field(default_factory=list)
    closed: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)
    spread: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def simulated_trips(sizings, engine, corners, workers, folder):
    """ngspice's windowed trips of each sizing at each corner, the windows centred on the equations' trips."""
    found = fast.evaluate(engine, sizings, [corner.name for corner in corners], sigma=False, hold=False, timing=False)
    centres = {(index, name): (figures.fall_v, figures.rise_v) for index, row in enumerate(found)
               for name, figures in row.items()}
    nodes = {(index, name): figures.nodes for index, row in enumerate(found) for name, figures in row.items()
             if figures.nodes}
    swept = {(section, key): None for section, key in LENGTH_KEYS}
    swept.update({(section, key): max(sizing[section][key] for sizing in sizings) for section, key in COUNT_KEYS})
    fixed = unswept(sizings, swept)
    if fixed:
        raise ChooseError(f"the candidates differ in {', '.join(fixed)}, which the swept netlist takes from the first")
    netlist = render(sizings[0], "odewear choose", swept)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "por_swept.spice").write_text(netlist)
    settings = [parameters(sizing, swept) for sizing in sizings]
    trips, failures, _ = spice_trips(netlist, settings, centres, corners, workers, Path(folder) / "ngspice",
                                     nodes=nodes)
    return trips, failures


COUNT_KEYS = (("ladder", "bottom"), ("ladder", "offset"), ("ladder", "group"), ("ladder", "top"), ("switch", "units"),
              ("ncell", "units"), ("ncell", "ratio"), ("ncell", "degeneration"), ("ncell", "common"),
              ("pcell", "units"), ("pcell", "ratio"), ("pcell", "degeneration"), ("pcell", "common"),
              ("mirror", "units"), ("gain", "caps"), ("filter", "nfets"), ("filter", "pfets"), ("filter", "caps"),
              ("output", "nfets"), ("output", "pfets"), ("output", "hold_pfets"), ("output", "hold_caps"))
LENGTH_KEYS = (("switch", "length"), ("ncell", "length"), ("pcell", "length"), ("mirror", "length"),
               ("gain", "length"), ("gain", "cap_length"), ("logic", "length"), ("filter", "length"),
               ("filter", "cap_length"), ("output", "length"), ("output", "cap_length"))


def unswept(sizings, swept):
    """The values outside the swept parameters, as section.key, in which the sizings differ.

    The swept netlist renders the first sizing with the swept values left to parameters, so every other value,
    [supply] whole among them, must be the same in all. The search draws none of [supply], so its candidates carry
    the base's.
    """
    def flat(sizing):
        return {(section, key): value for section, entry in sizing.items()
                for key, value in (entry.items() if isinstance(entry, dict) else [(None, entry)])}

    values = [flat(sizing) for sizing in sizings]
    names = dict.fromkeys(name for found in values for name in found)
    return [section if key is None else f"{section}.{key}" for section, key in names
            if (section, key) not in swept and any(found.get((section, key), ...) != values[0].get((section, key), ...)
                                                  for found in values[1:])]


def trip_misses(trips, failures, index, corners, bounds):
    misses = []
    (fall_low, fall_high), (hyst_low, hyst_high) = bounds["trip", "fall_v"], bounds["trip", "hyst_mv"]
    for corner in corners:
        key = (index, corner.name)
        if key in failures:
            misses.append(f"trip at {corner.name}: {failures[key]}")
            continue
        fall, rise = trips[key]
        if not fall_low <= fall <= fall_high:
            misses.append(f"trip at {corner.name}: fall_v {fall:.4f} V outside {fall_low:g} to {fall_high:g}")
        if not hyst_low <= 1000 * (rise - fall) <= hyst_high:
            misses.append(f"trip at {corner.name}: hyst_mv {1000 * (rise - fall):.1f} outside {hyst_low:g} to {hyst_high:g}")
    return misses


def middle(trips, index, corners):
    falls = [trips[index, corner.name][0] for corner in corners]
    return (max(falls) + min(falls)) / 2


def centre_ladder(sizing, engine, corners, target, workers, folder, first=None):
    """The ladder's offset whose simulated falling trips have their middle over the corners nearest the target:
    SciPy's brentq on the middle interpolated between whole counts, each count simulated once. Returns the sizing,
    its simulated trips and the trips at each count tried."""
    tried = {}
    if first is not None:
        tried[sizing["ladder"]["offset"]] = first

    def at(offset):
        if offset not in tried:
            moved = copy.deepcopy(sizing)
            moved["ladder"]["offset"] = offset
            trips, failures = simulated_trips([moved], engine, corners, workers, Path(folder) / f"offset-{offset}")
            if failures:
                raise ChooseError(f"the ladder's offset of {offset}: {next(iter(failures.values()))}")
            tried[offset] = trips
            say(f"offset {offset}: middle of the falling trips {middle(trips, 0, corners):.4f} V")
        return middle(tried[offset], 0, corners) - target

    def between(value):
        low = math.floor(value)
        if low == value:
            return at(int(low))
        share = value - low
        return (1 - share) * at(int(low)) + share * at(int(low) + 1)

    start = sizing["ladder"]["offset"]
    # the trip rises with the offset, so the bracket walks up while the trip is low and down while it is high,
    # by the sense read from the first step
    neighbour = start + 1
    rising = (at(neighbour) - at(start)) > 0
    step = -1 if (at(start) > 0) == rising else 1
    low, high = start, start + step
    walked = 1
    while high >= 1 and walked <= BRACKET_STEPS and np.sign(at(high)) == np.sign(at(start)):
        low, high, walked = high, high + step, walked + 1
    if high < 1 or walked > BRACKET_STEPS:
        raise ChooseError(f"no offset within {BRACKET_STEPS} units of {start} brackets the target {target:g} V")
    root = brentq(between, min(low, high), max(low, high), xtol=1e-3)
    best = min((math.floor(root), math.ceil(root)), key=lambda offset: abs(at(offset)))
    chosen = copy.deepcopy(sizing)
    chosen["ladder"]["offset"] = best
    return chosen, tried[best], tried


def run_benches(netlist, benches, corners, bounds, workers, folder, kit=None):
    """Each bench at every corner, judged against the specification: rows of (bench, corner, figure, value, met)
    and the failures."""
    kit = kit or Kit()
    jobs = [(bench, corner) for bench in benches for corner in corners]

    def work(job):
        bench, corner = job
        text = (Path("benches") / f"{bench}.sp").read_text()
        try:
            log = bench_run(kit, corner, netlist, text, Path(folder) / f"{bench}-{corner.name}")
            return job, values(log), None
        except SpiceError as error:
            return job, {}, str(error)

    rows, failures = [], []
    with ThreadPoolExecutor(workers) as pool:
        for (bench, corner), printed, failure in pool.map(work, jobs):
            if failure:
                failures.append(f"{bench} at {corner.name}: {failure}")
                continue
            for (name, figure), (low, high) in bounds.items():
                if name != bench:
                    continue
                value = printed.get(figure)
                if value is None or not math.isfinite(value):
                    failures.append(f"{bench} at {corner.name}: printed no {figure}")
                    continue
                met = low <= value <= high
                rows.append((bench, corner.name, figure, value, met))
                if not met:
                    failures.append(f"{bench} at {corner.name}: {figure} {value:.4g} outside {low:g} to {high:g}")
    return rows, failures


def closed_loop_misses(netlist, windowed, corners, bounds, workers, folder, kit=None):
    """The trip bench at every corner: a miss where it can't be judged, misses its window or differs from the
    windowed sweep by more than AGREEMENT_MV. Returns the closed-loop trips and the misses."""
    kit = kit or Kit()
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda corner: trip_bench(netlist, kit, corner, Path(folder) / corner.name), corners))
    trips = {(0, corner.name): result for corner, (result, _) in zip(corners, found) if result}
    failures = {(0, corner.name): reason for corner, (_, reason) in zip(corners, found) if reason}
    misses = [f"closed loop {miss}" for miss in trip_misses(trips, failures, 0, corners, bounds)]
    for corner in corners:
        if (0, corner.name) not in trips:
            continue
        for name, ours, theirs in zip(("fall", "rise"), trips[0, corner.name], windowed[corner.name]):
            if abs(1000 * (ours - theirs)) > AGREEMENT_MV:
                misses.append(f"closed loop {name} at {corner.name}: {ours:.4f} V against {theirs:.4f} V windowed")
    return {key[1]: value for key, value in trips.items()}, misses


def sampled_spread(netlist, figures, found, corners, arguments, folder):
    """40 samples of the trip bench at the corners where the equations put the trip plus three sigma highest and less
    three sigma lowest, restored where the ranking is, each with its nominal trip: (corner, restored, trip, sigma,
    samples) entries, with tt_27's from the samples already run and its closed-loop trip."""
    kit, coefficients = Kit(), body_coefficients()
    entries = [(SIGMA_CORNER, False, found.closed[SIGMA_CORNER][0], sample_sigma(found.samples)[1], found.samples)]
    for name, restored in dict.fromkeys(ranked(figures)):
        if (name, restored) == (SIGMA_CORNER, False):
            continue
        corner = next(item for item in corners if item.name == name)
        cells = restore(netlist, length_scale(corner, coefficients)) if restored else netlist
        place = Path(folder) / f"samples-{name}{'-restored' if restored else ''}"
        if restored:
            nominal, reason = trip_bench(cells, kit, corner, place / "nominal")
            if reason:
                raise ChooseError(f"the restored trip bench at {name}: {reason}")
            trip = nominal[0]
        else:
            trip = found.closed[name][0]
        samples = mismatch_trips(cells, corner, arguments.samples, arguments.workers, place, kit=kit)
        entries.append((name, restored, trip, sample_sigma(samples)[1], samples))
        say(f"{arguments.samples} samples at {name}{' restored' if restored else ''}: trip {trip:.4f} V, sigma "
            f"{1000 * entries[-1][3]:.1f} mV")
    return entries


def sample_sigma(found):
    failed = [f"sample {seed}: {reason}" for seed, _, reason in found if reason]
    if failed:
        raise ChooseError(f"{len(failed)} mismatch samples failed, the first {failed[0]}")
    falls = np.array([trips[0] for _, trips, _ in found])
    if falls.size < 2:
        raise ChooseError("fewer than two mismatch samples")
    return float(falls.mean()), float(falls.std(ddof=1)), float(falls.min()), float(falls.max())


def ranked(figures):
    """The (corner, restored) pairs where the equations put the falling trip plus three sigma highest and the trip less
    three sigma lowest, plain and with the resistor's coefficient restored (design review F4)."""
    rows = []
    for name, item in figures.items():
        spread = search.three_sigma(item)
        for restored, fall in ((False, item.fall_v), (True, item.fall_restored_v)):
            if not (math.isfinite(spread) and math.isfinite(fall)):
                raise ChooseError(f"the equations give no falling trip and sigma at {name}"
                                  + (" restored" if restored else ""))
            rows.append(((name, restored), fall + spread, fall - spread))
    if not rows:
        raise ChooseError("the equations give no corner to rank")
    highest = max(rows, key=lambda row: row[1])[0]
    lowest = min(rows, key=lambda row: row[2])[0]
    return highest, lowest


def spread_misses(found, bounds):
    """Where a sampled corner's trip plus or minus three sigma of its samples leaves the falling trip's window, as
    (corner, restored, trip, sigma) entries of found."""
    low, high = bounds["trip", "fall_v"]
    return [f"{name}{' restored' if restored else ''}: {trip:.4f} V and 3 x {1000 * sigma:.1f} mV leave "
            f"{low:g} V to {high:g} V" for name, restored, trip, sigma in found
            if not low <= trip - 3 * sigma or not trip + 3 * sigma <= high]


def sampling_error(samples):
    """The relative standard error of a sigma taken from this many samples."""
    return 1 / math.sqrt(2 * (samples - 1))


# the sizing file

def written(sizing, header):
    text = sizing_text(sizing)
    lines = []
    for line in text.splitlines():
        section = line[1:-1] if line.startswith("[") and line.endswith("]") else None
        if section in COMMENTS:
            lines.append(f"# {COMMENTS[section]}")
        lines.append(line)
    return "\n".join([*header, *lines]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear choose",
                                     description="the search's best candidates in ngspice, the chosen one centred, "
                                                 "sampled and written")
    parser.add_argument("--space", default=search.SPACE)
    parser.add_argument("--storage", default=search.STORAGE)
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--candidates", type=int, default=CANDIDATES)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--folder", default="build/choose")
    parser.add_argument("--output", default="sizing/por.toml")
    parser.add_argument("--netlist", default="cells/por.spice")
    parser.add_argument("--run", default="make size", help="the run named in the written sizing")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        return choose(arguments, started)
    except (ChooseError, search.SearchError, EquationError, FootprintError, SizingError, SpiceError, OSError) as error:
        print(f"odewear choose: {error}", file=sys.stderr)
        return 1


def choose(arguments, started):
    import optuna

    space = search.read_space(arguments.space)
    storage = Path(arguments.storage)
    if not storage.is_file():
        raise ChooseError(f"no search storage {storage}: run odewear search first")
    study = search.open_study(storage, space.seed, resume=True)
    trials = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))
    best = search.feasible(study)[:arguments.candidates]
    if not best:
        raise ChooseError(f"{storage} holds no feasible trial")
    engine = fast.Engine(arguments.tables, arguments.limits)
    corners = read_corners(arguments.limits)
    bounds = bench_rows(arguments.limits)
    budgets = search.read_budgets(arguments.limits, engine.stimuli())
    footprints = footprint_table()
    folder = Path(arguments.folder)

    sizings = [search.sizing_of_trial(space, trial) for trial in best]
    say(f"{len(sizings)} best feasible of {trials} trials in ngspice at {len(corners)} corners")
    trips, failures = simulated_trips(sizings, engine, corners, arguments.workers, folder / "candidates")
    simulated = []
    for index, (trial, sizing) in enumerate(zip(best, sizings)):
        found = Simulated(trial.number, sizing, area(sizing, footprints).estimate)
        found.trips = {corner.name: trips.get((index, corner.name)) for corner in corners}
        found.failures = trip_misses(trips, failures, index, corners, bounds)
        simulated.append(found)
        say(f"trial {trial.number}: {found.area_um2:.0f} um2, "
            + ("trips met" if found.passed else f"{len(found.failures)} misses, first {found.failures[0]}"))

    chosen = None
    for found in sorted(simulated, key=lambda item: item.area_um2):
        if not found.passed:
            continue
        first = {(0, name): value for name, value in found.trips.items()}
        sizing, centred_trips, tried = centre_ladder(found.sizing, engine, corners, search.centre(budgets),
                                                     arguments.workers, folder / f"trial-{found.number}", first)
        found.sizing = sizing
        found.area_um2 = area(sizing, footprints).estimate
        found.trips = {corner.name: centred_trips[0, corner.name] for corner in corners}
        found.failures = trip_misses(centred_trips, {}, 0, corners, bounds)
        figures = fast.evaluate(engine, [sizing], [corner.name for corner in corners])[0]
        netlist = render(sizing, arguments.output)
        if not found.failures:
            found.closed, missed = closed_loop_misses(netlist, found.trips, corners, bounds, arguments.workers,
                                                      folder / f"trial-{found.number}" / "trip")
            found.failures += missed
        for bench in BENCHES:
            if found.failures:
                break
            rows, failed = run_benches(netlist, [bench], corners, bounds, arguments.workers,
                                       folder / f"trial-{found.number}" / "benches")
            found.benches += rows
            found.failures += failed
        if found.failures:
            say(f"trial {found.number} after centring: {len(found.failures)} misses, first {found.failures[0]}")
            continue
        corner = next(item for item in corners if item.name == SIGMA_CORNER)
        found.samples = mismatch_trips(netlist, corner, arguments.samples, arguments.workers,
                                       folder / f"trial-{found.number}" / "samples")
        try:
            mean, sigma, lowest, highest = sample_sigma(found.samples)
            spread = sampled_spread(netlist, figures, found, corners, arguments, folder / f"trial-{found.number}")
        except ChooseError as error:
            found.failures.append(str(error))
            say(f"trial {found.number}: {error}")
            continue
        say(f"trial {found.number}: {arguments.samples} samples, mean {mean:.4f} V, sigma {1000 * sigma:.1f} mV")
        if 1000 * sigma > budgets.sigma_limit_mv:
            found.failures.append(f"sigma {1000 * sigma:.1f} mV over {arguments.samples} samples, above "
                                  f"{budgets.sigma_limit_mv:g} mV")
            continue
        found.spread = spread
        found.failures += spread_misses([(name, restored, trip, spread_sigma) for name, restored, trip, spread_sigma, _
                                         in spread], bounds)
        if found.failures:
            say(f"trial {found.number}: {found.failures[0]}")
            continue
        chosen = (found, figures, (mean, sigma, lowest, highest))
        break
    if chosen is None:
        raise ChooseError("no candidate passed in ngspice: " + "; ".join(
            f"trial {found.number}: {found.failures[0]}" for found in simulated if found.failures))

    found, figures, (mean, sigma, lowest, highest) = chosen
    elapsed = time.monotonic() - started
    header = [f"# generated by odewear choose from the search in {arguments.storage} ({arguments.run})",
              f"# seed {space.seed}, {trials} trials, trial {found.number} centred by its simulated trips",
              f"# equations' sigma {figures[SIGMA_CORNER].sigma_mv:.1f} mV; {arguments.samples} mismatch samples "
              f"of the trip bench {1000 * sigma:.1f} mV",
              "# samples' sigma, each within about " f"{100 * sampling_error(arguments.samples):.0f} %: " + ", ".join(
                  f"{name}{' restored' if restored else ''} {1000 * spread:.1f} mV"
                  for name, restored, _, spread, _ in found.spread)]
    Path(arguments.output).write_text(written(found.sizing, header))
    read_sizing(arguments.output)
    Path(arguments.netlist).write_text(render(read_sizing(arguments.output), Path(arguments.output).as_posix()))
    print(report(found, figures, (mean, sigma, lowest, highest), arguments.samples))
    print(f"chosen trial {found.number}, {found.area_um2:.1f} um2 estimated; {trials} trials; choosing took "
          f"{elapsed:.0f} s")
    return 0


def report(found, figures, statistics, samples):
    mean, sigma, lowest, highest = statistics
    lines = [f"{'corner':8s} {'fall_v':>7s} {'window':>7s} {'bench':>7s} {'rise_v':>7s} {'window':>7s} {'bench':>7s}"]
    for name, (fall, rise) in found.trips.items():
        closed_fall, closed_rise = found.closed[name]
        lines.append(f"{name:8s} {figures[name].fall_v:7.4f} {fall:7.4f} {closed_fall:7.4f} "
                     f"{figures[name].rise_v:7.4f} {rise:7.4f} {closed_rise:7.4f}")
    grouped = {}
    for bench, corner, figure, value, met in found.benches:
        grouped.setdefault((bench, figure), []).append((value, corner, met))
    for (bench, figure), found_values in grouped.items():
        (least, least_corner, _), (most, most_corner, _) = min(found_values), max(found_values)
        missed = sum(not met for _, _, met in found_values)
        lines.append(f"{bench}.{figure} at {len(found_values)} corners: {least:.4g} ({least_corner}) to {most:.4g} "
                     f"({most_corner}), {'met' if not missed else f'{missed} MISSED'}")
    lines.append(f"{samples} mismatch samples of the trip bench at {SIGMA_CORNER}: mean {mean:.4f} V, sigma {1000 * sigma:.1f} mV, "
                 f"lowest {lowest:.4f} V, highest {highest:.4f} V; equations {figures[SIGMA_CORNER].sigma_mv:.1f} mV")
    error = 100 * sampling_error(samples)
    for name, restored, trip, spread, _ in found.spread:
        lines.append(f"{name}{' restored' if restored else '':9s} trip {trip:.4f} V, {samples} samples' sigma "
                     f"{1000 * spread:.1f} mV within about {error:.0f} %, equations {figures[name].sigma_mv:.1f} mV; "
                     f"trip less and plus 3 sigma {trip - 3 * spread:.4f} V to {trip + 3 * spread:.4f} V")
    return "\n".join(lines)

import copy
import math
import os
import sqlite3
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..layout.footprint import FootprintError, footprint_table
from ..model import fast
from ..model.area import area
from ..model.equations import SIGMA_CORNER
from ..model.ladder import EquationError, ratio_sigma
from ..model.timing import DETECT_TOLERANCE, TOLERANCE
from ..sizing import SizingError, read_sizing
from ..tables import TableError

SPACE = "sizing/search.toml"
STORAGE = "build/search/por.db"
STUDY = "por"

# budgets of the plan, on top of the specification's limits
# The falling trip with three sigma keeps this margin for the equations' error inside the window. It is the plan's
# twice make bench's largest difference of 2.1 mV in an earlier run, more than twice the latest run's +1.37 mV.
TRIP_MARGIN = 0.0042
# The equations' sigma is scaled by the samples' sigma over its own where that exceeds one. On trial 779 the 500
# samples of make mc at tt_27 read 24.7 mV against the equations' 23.8 mV.
SIGMA_SCALE = 1.04
QUIESCENT_MARGIN_UA = 0.5
LADDER_UA = 1.0
LADDER_RESTORED_UA = 1.3
RATIO_SIGMA = 3e-3

# margins on the timing and charge equations
DELAY_MARGIN = 1.2
PEAK_MARGIN = 0.1
# The tests hold the brownout bench's detection and the ramp bench's rst_n at vdd = 1.0 V within these factors of
# the equations, so the search takes them as its margins. The detection times its factor stays below the limit, and
# the hold device removes the charge that leaves rst_n at the limit over its factor.
DETECT_MARGIN = DETECT_TOLERANCE
RAMP_MARGIN = TOLERANCE

# a candidate whose equations fail reads this on every constraint
FAILED = 10.0
MOST_OFFSET = 12
STARTUP = 20


class SearchError(RuntimeError):
    pass


# the search space

@dataclass
class Space:
    path: Path
    base: dict
    base_path: str
    seed: int
    trials: int
    batch: int
    counts: dict
    lengths: dict

    def lengths_between(self, key, table_lengths):
        low, high = self.lengths[key]
        return [float(length) for length in table_lengths if low - 1e-9 <= length <= high + 1e-9]


def read_space(path=SPACE):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no search space {path}")
    try:
        with path.open("rb") as file:
            content = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path} cannot be read: {error}") from None
    for key, kind in (("base", str), ("seed", int), ("trials", int), ("batch", int)):
        if not isinstance(content.get(key), kind) or isinstance(content.get(key), bool):
            raise SearchError(f"{path}: {key} is missing or not a {kind.__name__}")
    if content["trials"] < 1 or content["batch"] < 1:
        raise SearchError(f"{path}: trials and batch must be 1 or more")
    try:
        base = read_sizing(content["base"])
    except SizingError as error:
        raise SearchError(f"{path}: the base sizing: {error}") from None
    ranges = {}
    for part in ("counts", "lengths"):
        ranges[part] = {}
        for section, entries in content.get(part, {}).items():
            if not isinstance(entries, dict):
                raise SearchError(f"{path}: [{part}.{section}] is not a table")
            for key, bounds in entries.items():
                where = f"{path}: {part}.{section}.{key}"
                if not (isinstance(bounds, list) and len(bounds) == 2
                        and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bounds)
                        and bounds[0] <= bounds[1]):
                    raise SearchError(f"{where} is not a pair of numbers, low then high")
                if part == "counts" and not all(isinstance(value, int) and value >= 1 for value in bounds):
                    raise SearchError(f"{where} is not a pair of whole numbers of units from 1")
                if part == "lengths" and not bounds[0] > 0:
                    raise SearchError(f"{where} is not a pair of positive lengths")
                if key not in base.get(section, {}):
                    raise SearchError(f"{where}: the base sizing has no [{section}] {key}")
                ranges[part][section, key] = tuple(bounds)
    if ("ladder", "offset") in ranges["counts"]:
        raise SearchError(f"{path}: counts.ladder.offset is set by centring the trips, and is not sampled")
    # odewear choose sweeps the candidates in one netlist that takes [supply] from the first of them
    drawn = [f"{part}.supply.{key}" for part in ranges for section, key in ranges[part] if section == "supply"]
    if drawn:
        raise SearchError(f"{path}: {', '.join(drawn)} is not sampled, since every candidate carries the base's [supply]")
    return Space(path, base, content["base"], content["seed"], content["trials"], content["batch"], ranges["counts"],
                 ranges["lengths"])


# the budgets

@dataclass(frozen=True)
class Budgets:
    fall: tuple
    hyst: tuple
    quiescent_ua: float
    sigma_limit_mv: float
    dip: float
    detect: float
    ramp_low: float
    charge: float


def binding_row(rows, figure, path, statistic=None):
    found = [row for row in rows if row.get("figure") == figure and not row.get("stretch")
             and row.get("statistic") == statistic]
    if len(found) != 1:
        raise SearchError(f"{path} has {len(found)} binding rows of {figure}" + (f" ({statistic})" if statistic else "")
                          + ", not one")
    return found[0]


def bound(row, key, path):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SearchError(f"{path}: the row {row.get('name')!r} has no {key}")
    return float(value)


def read_budgets(limits, stimuli):
    """The binding rows that the equations hold, from the specification, with the plan's budgets applied."""
    limits = Path(limits)
    if not limits.is_file():
        raise SearchError(f"no specification {limits}")
    try:
        with limits.open("rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{limits} cannot be read: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise SearchError(f"{limits} has no [[spec]] rows")
    fall = binding_row(rows, "trip.fall_v", limits)
    hyst = binding_row(rows, "trip.hyst_mv", limits)
    quiescent = binding_row(rows, "iq.idd_ua", limits)
    sigma = binding_row(rows, "trip.fall_v", limits, "sigma")
    if sigma.get("unit") != "V":
        raise SearchError(f"{limits}: the sigma row is in {sigma.get('unit')!r}, not V")
    return Budgets(fall=(bound(fall, "min", limits) + TRIP_MARGIN, bound(fall, "max", limits) - TRIP_MARGIN),
                   hyst=(bound(hyst, "min", limits), bound(hyst, "max", limits)),
                   quiescent_ua=bound(quiescent, "max", limits) - QUIESCENT_MARGIN_UA,
                   sigma_limit_mv=1000 * bound(sigma, "max", limits),
                   dip=stimuli.dip, detect=stimuli.detect, ramp_low=stimuli.ramp_low,
                   charge=stimuli.charge(RAMP_MARGIN))


# candidates

def centre(budgets):
    return (budgets.fall[0] + budgets.fall[1]) / 2


def sizing_of(space, values):
    """The base sizing, its [supply] whole, with the sampled counts and lengths; the ladder's offset is set by
    centred()."""
    sizing = copy.deepcopy(space.base)
    for (section, key), value in values.items():
        sizing[section][key] = value
    return sizing


def falling(engine, sizings, corners):
    """The equations' falling trip of each sizing at each corner, nan where they fail."""
    rows = [fast.Row(sizing, engine.corners[name]) for sizing in sizings for name in corners]
    solved = fast.Rows(engine, rows)
    trips = solved.trip(np.ones(len(rows), bool))
    return np.where(solved.failed, np.nan, trips).reshape(len(sizings), len(corners))


def with_offset(sizing, offset):
    moved = copy.deepcopy(sizing)
    moved["ladder"]["offset"] = offset
    return moved


def centred(engine, sizings, corners, budgets):
    """Each sizing with the ladder's offset, the units between the taps, set so that the falling trips sit inside the
    window with the most margin over the corners.

    A larger offset lowers tap_n and raises tap_p, so both cells trip at a higher vdd. The bottom alone would move
    the two cells' trips apart, and their sum can peak below the window. The middle of the trips over the corners
    is solved at the offset and one above it, a secant step gives a first count, and that count and its two
    neighbours are solved.
    """
    target = centre(budgets)
    pairs = [(sizing, with_offset(sizing, sizing["ladder"]["offset"] + 1)) for sizing in sizings]
    found = falling(engine, [item for pair in pairs for item in pair], corners).reshape(len(sizings), 2, len(corners))
    tried = []
    for owner, ((sizing, _), trips) in enumerate(zip(pairs, found)):
        first = sizing["ladder"]["offset"]
        middles = (trips.max(axis=1) + trips.min(axis=1)) / 2
        if np.all(np.isfinite(trips)) and abs(middles[1] - middles[0]) > 1e-6:
            first = round(first + (target - middles[0]) / (middles[1] - middles[0]))
        for offset in sorted({min(max(first + shift, 1), MOST_OFFSET) for shift in (-1, 0, 1)}):
            tried.append((owner, with_offset(sizing, offset)))
    low, high = budgets.fall
    best = [(-math.inf, copy.deepcopy(sizing)) for sizing in sizings]
    for (owner, moved), trips in zip(tried, falling(engine, [moved for _, moved in tried], corners)):
        margin = float(np.min(np.minimum(trips - low, high - trips))) if np.all(np.isfinite(trips)) else -math.inf
        if margin > best[owner][0]:
            best[owner] = (margin, moved)
    return [sizing for _, sizing in best]


def three_sigma(figures):
    """Three times the equations' sigma of the falling trip at one corner, scaled, in volts."""
    return 3 * SIGMA_SCALE * figures.sigma_mv / 1000


def worst(values):
    values = [value for value in values if value is not None]
    if not values or not all(math.isfinite(value) for value in values):
        return FAILED
    return max(values)


def violations(figures, sizing, budgets, unit_sigma):
    """Each constraint of one candidate as a relative excess over its bound, the worst over the corners: 0 or less
    is met. A figure that the equations could not give reads FAILED."""
    found = list(figures.values())
    if any(item.failures for item in found):
        return {name: FAILED for name in NAMES}
    low, high = budgets.fall
    spreads = [three_sigma(item) for item in found]
    falls = [(item.fall_v, spread) for item, spread in zip(found, spreads)] \
        + [(item.fall_restored_v, spread) for item, spread in zip(found, spreads)]
    hyst_low, hyst_high = budgets.hyst
    found_sigma = figures[SIGMA_CORNER].sigma_mv if SIGMA_CORNER in figures else math.nan
    timing = {key: np.array([item.timing.get(key, math.nan) for item in found]) for key in
              ("fall", "detect", "peak", "threshold", "charge")}
    ladder = sizing["ladder"]
    counts = {key: ladder[key] for key in ("bottom", "offset", "group", "top")}
    result = {
        "fall_low": worst([(low - (fall - spread)) / low for fall, spread in falls]),
        "fall_high": worst([(fall + spread - high) / high for fall, spread in falls]),
        "hyst_low": worst([(hyst_low - item.hyst_mv) / hyst_low for item in found]),
        "hyst_high": worst([(item.hyst_mv - hyst_high) / hyst_high for item in found]),
        "quiescent": worst([(max(item.idd_ua, item.idd_restored_ua) - budgets.quiescent_ua) / budgets.quiescent_ua
                            for item in found]),
        "ladder": worst([max((item.parts_ua["ladder"] - LADDER_UA) / LADDER_UA,
                             (item.parts_restored_ua["ladder"] - LADDER_RESTORED_UA) / LADDER_RESTORED_UA)
                         for item in found]),
        "ratio": (ratio_sigma(unit_sigma, counts) - RATIO_SIGMA) / RATIO_SIGMA,
        "sigma": worst([(SIGMA_SCALE * found_sigma - budgets.sigma_limit_mv) / budgets.sigma_limit_mv]),
        "delay_fast": worst([(DELAY_MARGIN * budgets.dip - timing["fall"].min()) / budgets.dip]),
        "delay_slow": worst([(DETECT_MARGIN * timing["detect"].max() - budgets.detect) / budgets.detect]),
        "peak": worst(list((timing["peak"] - timing["threshold"] + PEAK_MARGIN) / PEAK_MARGIN)),
        "charge": worst(list((budgets.charge - timing["charge"]) / budgets.charge)),
    }
    return {name: float(value) for name, value in result.items()}


NAMES = ("fall_low", "fall_high", "hyst_low", "hyst_high", "quiescent", "ladder", "ratio", "sigma", "delay_fast",
         "delay_slow", "peak", "charge")


@dataclass
class Scored:
    sizing: dict
    area_um2: float
    violations: dict
    figures: dict = field(default_factory=dict)



def score(engine, sizings, corners, budgets, footprints, unit_sigma):
    """The area and the constraints of each sizing, its ladder centred first, solved together."""
    sizings = centred(engine, sizings, corners, budgets)
    found = fast.evaluate(engine, sizings, corners)
    return [Scored(sizing, area(sizing, footprints).estimate, violations(figures, sizing, budgets, unit_sigma), figures)
            for sizing, figures in zip(sizings, found)]


# the study

def open_study(storage, seed, resume=False):
    import optuna

    storage = Path(storage)
    if resume and not storage.is_file():
        raise SearchError(f"no search storage {storage} to resume")
    if storage.exists():
        try:
            with sqlite3.connect(f"file:{storage}?mode=ro", uri=True) as connection:
                tables = {row[0] for row in connection.execute("select name from sqlite_master where type='table'")}
        except sqlite3.DatabaseError as error:
            raise SearchError(f"{storage} is not a search storage: {error}") from None
        if "studies" not in tables or "trials" not in tables:
            raise SearchError(f"{storage} is not a search storage: it holds no Optuna study")
    storage.parent.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        study = optuna.create_study(study_name=STUDY, storage=f"sqlite:///{storage}", direction="minimize",
                                    load_if_exists=True, sampler=sampler(seed, 0))
    except Exception as error:
        raise SearchError(f"{storage} cannot be opened as a search storage: {error}") from None
    recorded = study.user_attrs.get("seed")
    if recorded is None:
        study.set_user_attr("seed", seed)
    elif recorded != seed:
        raise SearchError(f"{storage} holds a search of seed {recorded}, not {seed}: remove it to start again")
    return study


def sampler(seed, start):
    """TPE with its own seed for each batch, the search's seed and the batch's first trial, so that a resumed search
    draws what an unbroken one would have."""
    import optuna

    return optuna.samplers.TPESampler(seed=seed * 100003 + start, multivariate=True, constant_liar=True,
                                      n_startup_trials=STARTUP)


def suggest(trial, space, table_lengths):
    values = {}
    for (section, key), (low, high) in space.counts.items():
        values[section, key] = trial.suggest_int(f"{section}.{key}", int(low), int(high))
    for (section, key), _ in space.lengths.items():
        kind = "pfet" if (section, key) in PFET_LENGTHS else "nfet"
        choices = space.lengths_between((section, key), table_lengths[kind])
        if not choices:
            raise SearchError(f"{space.path}: no length of the tables lies within lengths.{section}.{key}")
        values[section, key] = trial.suggest_categorical(f"{section}.{key}", choices)
    return values


# lengths drawn by pfet units; the rest are nfet units or shared, and both kinds' tables hold the same lengths
PFET_LENGTHS = {("pcell", "length"), ("output", "cap_length")}


def values_of(params):
    found = {}
    for name, value in params.items():
        section, key = name.split(".", 1)
        found[section, key] = value
    return found


def record(trial, scored):
    for name in NAMES:
        trial.set_constraint(name, scored.violations[name])
    trial.set_user_attr("violations", scored.violations)
    trial.set_user_attr("area_um2", scored.area_um2)
    trial.set_user_attr("ladder", {"offset": scored.sizing["ladder"]["offset"]})


def base_values(space, table_lengths):
    """The base sizing as the search's parameters, for its first trial."""
    found = {}
    for (section, key), (low, high) in space.counts.items():
        value = space.base[section][key]
        if not low <= value <= high:
            raise SearchError(f"{space.path}: the base sizing's {section}.{key} = {value} is outside {low} to {high}")
        found[f"{section}.{key}"] = value
    for (section, key) in space.lengths:
        kind = "pfet" if (section, key) in PFET_LENGTHS else "nfet"
        value = float(space.base[section][key])
        if value not in space.lengths_between((section, key), table_lengths[kind]):
            raise SearchError(f"{space.path}: the base sizing's {section}.{key} = {value:g} is not a length of the "
                              "tables within its range")
        found[f"{section}.{key}"] = value
    return found


_worker = {}


def start_worker(tables, limits, space_path):
    engine = fast.Engine(tables, limits)
    space = read_space(space_path)
    _worker.update(engine=engine, space=space, budgets=read_budgets(limits, engine.stimuli()),
                   footprints=footprint_table(),
                   unit_sigma=engine.unit(engine.corners[SIGMA_CORNER], space.base["resistor"])[0].sigma())


def score_in_worker(params, corners):
    found = _worker
    sizings = [sizing_of(found["space"], values_of(item)) for item in params]
    return score(found["engine"], sizings, corners, found["budgets"], found["footprints"], found["unit_sigma"])


def search(space, engine, budgets, storage=STORAGE, trials=None, corners=None, resume=False, progress=None,
           footprints=None, workers=1, tables="build/lut", limits="signoff/por.limits.toml"):
    """Runs the search until the storage holds `trials` finished trials, first finishing any that a killed run left
    running, and returns the study. With more than one worker, each batch is split among worker processes, each
    with the tables of its own."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    import optuna

    trials = space.trials if trials is None else trials
    corners = list(engine.corners) if corners is None else list(corners)
    footprints = footprints or footprint_table()
    lengths = {kind: engine.tables.data(corners[0])[f"{kind}_lengths"] for kind in ("nfet", "pfet")}
    unit_sigma = engine.unit(engine.corners[SIGMA_CORNER], space.base["resistor"])[0].sigma()
    study = open_study(storage, space.seed, resume)
    names = {f"{section}.{key}" for section, key in (*space.counts, *space.lengths)}
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"), initializer=start_worker,
                                   initargs=(str(tables), str(limits), str(space.path)))

    def finish(asked):
        params = [trial.params for trial in asked]
        if pool is None:
            scored = score(engine, [sizing_of(space, values_of(item)) for item in params], corners, budgets,
                           footprints, unit_sigma)
        else:
            size = math.ceil(len(params) / workers)
            parts = [pool.submit(score_in_worker, params[start:start + size], corners)
                     for start in range(0, len(params), size)]
            scored = [item for part in parts for item in part.result()]
        for trial, found in zip(asked, scored):
            record(trial, found)
            study.tell(trial, found.area_um2)
            if progress:
                progress(study)

    try:
        # Trials that a killed run left running are solved again from their stored values. A kill while a batch
        # was drawn leaves some with only part of their values, and then the whole batch is marked failed and drawn
        # again, which the batch's own seed repeats.
        left = [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.RUNNING]
        if any(set(trial.params) != names for trial in left):
            for trial in left:
                study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
        elif left:
            finish([optuna.trial.Trial(study, trial._trial_id) for trial in left])
        states = {trial.state for trial in study.get_trials(deepcopy=False)}
        if not states & {optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.WAITING}:
            study.enqueue_trial(base_values(space, lengths))
        while True:
            done = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))
            if done >= trials:
                return study
            study.sampler = sampler(space.seed, done)
            asked = [study.ask() for _ in range(min(space.batch, trials - done))]
            for trial in asked:
                suggest(trial, space, lengths)
            finish(asked)
    finally:
        if pool is not None:
            pool.shutdown(cancel_futures=True)


def feasible(study):
    import optuna

    found = [trial for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
             if all(value <= 0 for value in trial.user_attrs["violations"].values())]
    return sorted(found, key=lambda trial: (trial.value, trial.number))


def sizing_of_trial(space, trial):
    sizing = sizing_of(space, values_of(trial.params))
    sizing["ladder"].update(trial.user_attrs["ladder"])
    return sizing


def main(argv=None):
    import argparse
    import sys

    from tqdm import tqdm

    parser = argparse.ArgumentParser(prog="odewear search", description="least-area search of the block's sizing")
    parser.add_argument("--space", default=SPACE)
    parser.add_argument("--storage", default=STORAGE)
    parser.add_argument("--trials", type=int)
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable), for trials of the search")
    parser.add_argument("--resume", action="store_true", help="fail unless the storage already holds the search")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("JOBS", 1)),
                        help="processes that solve the equations of a batch, each with its own tables")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        space = read_space(arguments.space)
        engine = fast.Engine(arguments.tables, arguments.limits)
        budgets = read_budgets(arguments.limits, engine.stimuli())
        total = space.trials if arguments.trials is None else arguments.trials
        with tqdm(total=total, unit="trial", desc="search") as bar:
            def progress(study):
                good = feasible(study)
                bar.n = len([trial for trial in study.get_trials(deepcopy=False) if trial.value is not None])
                bar.set_postfix_str(f"feasible {len(good)}, best {good[0].value:.0f} um2" if good else "feasible 0")
                bar.refresh()
            study = search(space, engine, budgets, arguments.storage, total, arguments.corner, arguments.resume,
                           progress, workers=arguments.workers, tables=arguments.tables, limits=arguments.limits)
    except (SearchError, EquationError, FootprintError, SizingError, TableError, OSError) as error:
        print(f"odewear search: {error}", file=sys.stderr)
        return 1
    import optuna

    good = feasible(study)
    count = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))
    failed = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.FAIL,)))
    print(f"{count} trials, {len(good)} feasible, seed {space.seed}, {time.monotonic() - started:.0f} s"
          + (f"; {failed} left part-drawn by a killed run and drawn again" if failed else ""))
    if not good:
        print("no feasible trial")
        return 1
    print(f"best area {good[0].value:.1f} um2, trial {good[0].number}")
    return 0

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from ..kit import read_corners
from ..model.fast import Engine, equation_trips, evaluate, largest
from ..model.ladder import EquationError
from ..netlist import parameters, render
from ..search.least_area import (SPACE, STORAGE, STUDY, PFET_LENGTHS, SearchError, centred, read_budgets, read_space,
                                 sizing_of, values_of)
from ..sizing import SizingError, read_sizing, sizing_text
from ..spice import window
from ..spice.log import SpiceError
from ..tables import TableError

LIST = "tests/cases/proof.toml"
COUNT = 5
LIMIT_MV = 20.0
# the far sizings are the farthest of this many drawn from the search space
DRAWN = 20000
PLAUSIBLE = (2.2, 3.4)
EDGES = ("fall", "rise")


class ProofError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# the five sizings

def read_list(path=LIST):
    """The sizings of the proof as (name, path, sizing), five of them, each read through the equations' checks."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no list of sizings {path}")
    try:
        with path.open("rb") as file:
            entries = tomllib.load(file).get("sizing")
    except tomllib.TOMLDecodeError as error:
        raise ProofError(f"{path} cannot be read: {error}") from None
    if not isinstance(entries, list) or len(entries) != COUNT:
        raise ProofError(f"{path} holds {len(entries) if isinstance(entries, list) else 'no'} [[sizing]], not {COUNT}")
    found, names = [], set()
    for number, entry in enumerate(entries):
        if not (isinstance(entry, dict) and isinstance(entry.get("name"), str) and isinstance(entry.get("path"), str)):
            raise ProofError(f"{path}, sizing {number}: a name and a path are needed")
        if entry["name"] in names:
            raise ProofError(f"{path}: the name {entry['name']} is given twice")
        names.add(entry["name"])
        try:
            sizing = read_sizing(entry["path"])
        except SizingError as error:
            raise ProofError(f"sizing {entry['name']}: {error}") from None
        found.append((entry["name"], entry["path"], sizing))

    # The low-supply reset takes no part in the trips, and its tap names a node, which no parameter can sweep, so
    # every sizing of the proof takes the first one's.
    for _, _, sizing in found[1:]:
        sizing["supply"] = dict(found[0][2]["supply"])
    return found


def swept_keys(sizings):
    """Every count and length on which the sizings differ, counts with their largest value and lengths with None."""
    keys = {}
    for section, entries in sizings[0].items():
        if not isinstance(entries, dict):
            continue
        for key, value in entries.items():
            values = [sizing[section][key] for sizing in sizings]
            if len(set(values)) < 2:
                continue
            if all(isinstance(item, int) and not isinstance(item, bool) for item in values):
                keys[section, key] = max(values)
            elif all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in values):
                keys[section, key] = None
            else:
                raise ProofError(f"[{section}] {key} differs between the sizings and is not a number")
    return keys


# the comparison

def differences(keys, predicted, simulated):
    """Equations less ngspice in mV, by (name, corner, edge), for every key that both sides give."""
    found = {}
    for key in keys:
        ours, theirs = predicted.get(key), simulated.get(key)
        if ours is None or theirs is None:
            continue
        for edge, mine, other in zip(EDGES, ours, theirs):
            if math.isfinite(mine) and math.isfinite(other):
                found[(*key, edge)] = 1000 * (mine - other)
    return found


def judge(keys, predicted, simulated, limit_mv=LIMIT_MV):
    """The largest difference as ((name, corner, edge), mV) and the misses: every key that either side did not
    give, and every difference past the limit."""
    found = differences(keys, predicted, simulated)
    misses = [f"{name} at {corner} {edge}: no trip from {side}"
              for name, corner in keys for index, edge in enumerate(EDGES)
              for side, source in (("the equations", predicted), ("ngspice", simulated))
              if not math.isfinite(source.get((name, corner), (math.nan, math.nan))[index])]
    misses += [f"{name} at {corner} {edge}: {value:+.2f} mV, past {limit_mv:g} mV"
               for (name, corner, edge), value in found.items() if abs(value) > limit_mv]
    try:
        worst = largest(found)
    except EquationError as error:
        raise ProofError(str(error)) from None
    return worst, misses


def table(keys, predicted, simulated):
    lines = [f"{'sizing':10s} {'corner':8s} {'edge':5s} {'predicted':>10s} {'simulated':>10s} {'difference':>11s}"]
    for name, corner in keys:
        ours = predicted.get((name, corner), (math.nan, math.nan))
        theirs = simulated.get((name, corner), (math.nan, math.nan))
        for edge, mine, other in zip(EDGES, ours, theirs):
            lines.append(f"{name:10s} {corner:8s} {edge:5s} {mine:10.4f} {other:10.4f} "
                         f"{1000 * (mine - other):+8.2f} mV")
    return "\n".join(lines)


def prove(list_path=LIST, tables="build/lut", limits="signoff/por.limits.toml", workers=2, folder="build/proof"):
    entries = read_list(list_path)
    names = [name for name, _, _ in entries]
    sizings = [sizing for _, _, sizing in entries]
    corners = read_corners(limits)
    keys = [(name, corner.name) for name in names for corner in corners]

    # equations
    nodes, reasons = {}, {}
    found, _ = equation_trips(sizings, corners, workers, tables, reasons, nodes)
    predicted = {(names[index], corner): value for (index, corner), value in found.items()}

    # ngspice, one netlist that every sizing sets by its parameters
    swept = swept_keys(sizings)
    netlist = render(sizings[0], Path(list_path).as_posix(), swept)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "proof_swept.spice").write_text(netlist)
    settings = [parameters(sizing, swept) for sizing in sizings]
    simulated, failures, _ = window.spice_trips(netlist, settings, found, corners, workers, folder / "ngspice", nodes=nodes)
    simulated = {(names[index], corner): value for (index, corner), value in simulated.items()}

    print(table(keys, predicted, simulated))
    worst, misses = judge(keys, predicted, simulated)
    for (index, corner), reason in sorted({**reasons, **failures}.items()):
        misses.append(f"{names[index]} at {corner}: {reason}")
    return worst, misses


# drawing the sizings

def normalised(space, lengths, values):
    """A point of the search space as numbers from 0 to 1: counts by their range, lengths by their place."""
    point = []
    for (section, key), (low, high) in space.counts.items():
        point.append((values[section, key] - low) / max(high - low, 1))
    for key in space.lengths:
        choices = lengths[key]
        point.append(choices.index(values[key]) / max(len(choices) - 1, 1))
    return np.array(point)


def corners_of_space(space, lengths, pick):
    values = {key: (low if pick == "low" else high) for key, (low, high) in space.counts.items()}
    values |= {key: (choices[0] if pick == "low" else choices[-1]) for key, choices in lengths.items()}
    return values


def plausible(engine, sizing, corners):
    figures = evaluate(engine, [sizing], corners, sigma=False, hold=False, timing=False)[0]
    low, high = PLAUSIBLE
    return all(math.isfinite(figure.fall_v) and math.isfinite(figure.rise_v) and low <= figure.fall_v <= high
               and low <= figure.rise_v <= high and not figure.failures for figure in figures.values())


def draw(space_path=SPACE, storage=STORAGE, tables="build/lut", limits="signoff/por.limits.toml", seed=1,
         folder="tests/cases", chosen="sizing/por.toml"):
    import optuna

    space = read_space(space_path)
    engine = Engine(tables, limits)
    budgets = read_budgets(limits, engine.stimuli())
    corners = list(engine.corners)
    table_lengths = {kind: engine.tables.data(corners[0])[f"{kind}_lengths"] for kind in ("nfet", "pfet")}
    lengths = {key: space.lengths_between(key, table_lengths["pfet" if key in PFET_LENGTHS else "nfet"])
               for key in space.lengths}

    # the search's record
    if not Path(storage).is_file():
        raise ProofError(f"no search storage {storage}")
    study = optuna.load_study(study_name=STUDY, storage=f"sqlite:///{storage}")
    record = [values_of(trial.params) for trial in
              study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))]
    if not record:
        raise ProofError(f"{storage} holds no finished trial")
    taken = [normalised(space, lengths, values) for values in record]

    # fewest and most units, then the two drawn points farthest from the record
    picked = {name: corners_of_space(space, lengths, pick) for name, pick in (("fewest", "low"), ("most", "high"))}
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(DRAWN):
        values = {key: int(generator.integers(low, high + 1)) for key, (low, high) in space.counts.items()}
        values |= {key: float(choices[generator.integers(len(choices))]) for key, choices in lengths.items()}
        drawn.append(values)
    points = np.array([normalised(space, lengths, values) for values in drawn])
    taken = np.array(taken)
    nearest = np.concatenate([np.min(np.linalg.norm(chunk[:, None, :] - taken[None, :, :], axis=2), axis=1)
                              for chunk in np.array_split(points, math.ceil(len(points) / 500))])
    distances = {}
    for name in ("far_1", "far_2"):
        for index in np.argsort(-nearest, kind="stable"):
            sizing = centred(engine, [sizing_of(space, drawn[index])], corners, budgets)[0]
            if plausible(engine, sizing, corners):
                break
        else:
            raise ProofError("no drawn sizing gives plausible trips at every corner")
        picked[name] = drawn[index]
        distances[name] = float(nearest[index])
        nearest = np.minimum(nearest, np.linalg.norm(points - points[index], axis=1))

    # written with their offsets centred as the search centres them
    folder = Path(folder)
    command = f"odewear proof draw --seed {seed}"
    entries = [("chosen", chosen)]
    for name, values in picked.items():
        sizing = centred(engine, [sizing_of(space, values)], corners, budgets)[0]
        if not plausible(engine, sizing, corners):
            raise ProofError(f"the {name} sizing gives no plausible trip at some corner")
        note = (f"# the drawn point farthest from the {len(record)} finished trials of {storage}, at "
                f"{distances[name]:.3f} in the search space scaled to 1 a parameter" if name in distances else
                f"# every count and length of {space_path} at its {'lowest' if name == 'fewest' else 'highest'}")
        path = folder / f"proof_{name}.toml"
        path.write_text(f"# generated by {command} from {space_path}\n{note}\n" + sizing_text(sizing))
        entries.append((name, path.as_posix()))
    lines = [f"# generated by {command}"]
    for name, path in entries:
        lines += ["", "[[sizing]]", f'name = "{name}"', f'path = "{path}"']
    (folder / "proof.toml").write_text("\n".join(lines) + "\n")
    return entries


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    drawing = argv[:1] == ["draw"]
    if drawing:
        parser = argparse.ArgumentParser(prog="odewear proof draw",
                                         description="the four sizings of the proof besides the chosen one, drawn "
                                                     "from the search's space and storage")
        parser.add_argument("--seed", type=int, default=1)
    else:
        parser = argparse.ArgumentParser(prog="odewear proof",
                                         description="the equations' trips against ngspice's on five sizings",
                                         epilog="odewear proof draw writes the four sizings besides the chosen one")
        parser.add_argument("--list", default=LIST)
        parser.add_argument("--workers", type=int, default=int(os.environ.get("JOBS", 2)))
        parser.add_argument("--folder", default="build/proof")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    arguments = parser.parse_args(argv[1:] if drawing else argv)
    try:
        if drawing:
            for name, path in draw(tables=arguments.tables, limits=arguments.limits, seed=arguments.seed):
                print(f"{name:8s} {path}")
            return 0
        worst, misses = prove(arguments.list, arguments.tables, arguments.limits, arguments.workers, arguments.folder)
    except (ProofError, SearchError, EquationError, SizingError, TableError, SpiceError, ValueError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    if worst is not None:
        (name, corner, edge), value = worst
        print(f"largest difference, equations less ngspice: {value:+.2f} mV, {name} at {corner}, {edge}")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"proof on {COUNT} sizings: {'FAIL' if misses or worst is None else 'PASS'}")
    return 1 if misses or worst is None else 0

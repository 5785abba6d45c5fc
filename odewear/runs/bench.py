import argparse
import copy
import json
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from ..kit import Kit, read_corners, spiceinit
from ..model.fast import equation_trips, largest
from ..model.ladder import EquationError
from ..netlist import parameter_name, parameters, render
from ..sizing import SizingError, read_sizing, sizing_text, toml_value
from ..spice import window
from ..spice.log import SpiceError, values
from ..spice.runner import Request, Session, batch
from ..tables import LENGTHS, read_units

SIZING = "sizing/por.toml"
PLAUSIBLE = (2.2, 3.4)
# counts are drawn within this many units of the committed sizing's
SPREADS = {
    ("ladder", "bottom"): 4, ("ladder", "offset"): 1, ("ladder", "group"): 1, ("ladder", "top"): 4,
    ("ncell", "units"): 2, ("ncell", "ratio"): 3, ("ncell", "degeneration"): 3, ("ncell", "common"): 4,
    ("pcell", "units"): 1, ("pcell", "ratio"): 3, ("pcell", "degeneration"): 3, ("pcell", "common"): 4,
}
# lengths are drawn from the tables' lengths within this many places of the committed sizing's
LENGTH_GROUPS = (("ncell", "length"), ("pcell", "length"), ("mirror", "length"), ("gain", "length"), ("switch", "length"))
LENGTH_PLACES = 2
SWEPT = (*SPREADS, *LENGTH_GROUPS)
NAMES = {parameter_name(section, key): (section, key) for section, key in SWEPT}
DRAWS = 10


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# candidates

def draw(base, generator):
    candidate = copy.deepcopy(base)
    for (section, key), spread in SPREADS.items():
        value = base[section][key]
        candidate[section][key] = int(generator.integers(max(1, value - spread), value + spread + 1))
    for section, key in LENGTH_GROUPS:
        value = base[section][key]
        places = [place for place, length in enumerate(LENGTHS) if math.isclose(length, value)]
        if not places:
            raise BenchError(f"[{section}] {key} = {value!r} is not one of the tables' lengths")
        choices = LENGTHS[max(0, places[0] - LENGTH_PLACES):places[0] + LENGTH_PLACES + 1]
        candidate[section][key] = float(choices[generator.integers(len(choices))])
    return candidate


def plausible(trips, corners):
    low, high = PLAUSIBLE
    return all(all(math.isfinite(value) and low <= value <= high for value in trips.get(corner.name, (math.nan,) * 2))
               for corner in corners)


def drawn(base, count, seed, corners, workers, tables, reasons=None, nodes=None):
    """count candidates round base, the first of them base itself, each with its equations' trips at every corner,
    and their nodes at the trips in nodes.

    A candidate whose equations fail or put a trip outside PLAUSIBLE is drawn again from the same generator. The
    committed sizing is never drawn again, so a failure of its equations stays a failed candidate-corner.
    """
    generator = np.random.default_rng(seed)
    accepted, trips, seconds, evaluated, redrawn = [], {}, 0.0, 0, 0
    pending = [base]
    while len(accepted) < count:
        if redrawn > DRAWS * count:
            raise BenchError(f"{redrawn} candidates drawn again and still {count - len(accepted)} short")
        pending += [draw(base, generator) for _ in range(count - len(accepted) - len(pending))]
        found_reasons, found_nodes = {}, {}
        found, elapsed = equation_trips(pending, corners, workers, tables, found_reasons, found_nodes)
        seconds += elapsed
        evaluated += len(pending) * len(corners)
        say(f"equations of {len(pending)} candidates at {len(corners)} corners in {elapsed:.1f} core s")
        for index, candidate in enumerate(pending):
            mine = {corner.name: found[index, corner.name] for corner in corners}
            if accepted and not plausible(mine, corners):
                redrawn += 1
                failing = next(corner.name for corner in corners if not plausible(mine, [corner]))
                fall, rise = mine[failing]
                say(f"drawn again, at {failing}: {found_reasons.get((index, failing)) or f'trips {fall:.4f} V and {rise:.4f} V'}")
                continue
            number = len(accepted)
            accepted.append(candidate)
            for corner in corners:
                trips[number, corner.name] = mine[corner.name]
                if reasons is not None and (index, corner.name) in found_reasons:
                    reasons[number, corner.name] = found_reasons[index, corner.name]
                if nodes is not None and (index, corner.name) in found_nodes:
                    nodes[number, corner.name] = found_nodes[index, corner.name]
        pending = []
    return accepted, trips, seconds, evaluated, redrawn


def write_candidates(path, candidates, base_path, seed, redrawn, command):
    lines = [f"# written by {command}", f"sizing = {json.dumps(str(base_path))}", f"seed = {seed}",
             f"redrawn = {redrawn}"]
    for candidate in candidates:
        lines += ["", "[[candidate]]", *(f"{name} = {toml_value(value)}" for name, value in parameters(candidate, SWEPT).items())]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_candidates(path):
    """The base sizing's path and the candidates of a candidates file, each a whole sizing."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no candidates file {path}")
    try:
        with path.open("rb") as file:
            content = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    base_path, entries = content.get("sizing"), content.get("candidate")
    if not isinstance(base_path, str) or not isinstance(entries, list) or not entries:
        raise BenchError(f"{path} names no sizing or holds no [[candidate]]")
    base = read_base(base_path)
    candidates = []
    for number, entry in enumerate(entries):
        if not isinstance(entry, dict) or set(entry) != set(NAMES):
            known = set(entry) if isinstance(entry, dict) else set()
            raise BenchError(f"{path}, candidate {number}: missing {', '.join(sorted(set(NAMES) - known)) or 'nothing'}, "
                             f"unknown {', '.join(sorted(known - set(NAMES))) or 'nothing'}")
        candidate = copy.deepcopy(base)
        for name, value in entry.items():
            section, key = NAMES[name]
            candidate[section][key] = value
        candidates.append(candidate)
    return base_path, candidates


def read_base(path):
    try:
        return read_sizing(path)
    except SizingError as error:
        raise BenchError(str(error)) from None


def checked(candidates, folder):
    """Each candidate written as a sizing file of its own and read back through the equations' checks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for number, candidate in enumerate(candidates):
        path = folder / f"candidate-{number:02d}.toml"
        path.write_text(sizing_text(candidate))
        try:
            found.append(read_sizing(path))
        except SizingError as error:
            raise BenchError(f"candidate {number}: {error}") from None
    return found


# comparison

def compare(keys, equations, spice):
    """The falling and rising trip differences, equations less ngspice, in mV, and the keys where either side failed."""
    falls, rises, failed = {}, {}, []
    for key in keys:
        ours, theirs = equations.get(key), spice.get(key)
        if ours is None or theirs is None or not all(math.isfinite(value) for value in (*ours, *theirs)):
            failed.append(key)
            continue
        falls[key] = 1000 * (ours[0] - theirs[0])
        rises[key] = 1000 * (ours[1] - theirs[1])
    return largest(falls), largest(rises), failed


def write_trips(path, keys, equations, spice):
    lines = [f"{'candidate':>9s} {'corner':8s} {'fall_v':>9s} {'ngspice':>9s} {'rise_v':>9s} {'ngspice':>9s}"]
    for key in keys:
        ours, theirs = equations.get(key, (math.nan,) * 2), spice.get(key, (math.nan,) * 2)
        lines.append(f"{key[0]:9d} {key[1]:8s} {ours[0]:9.6f} {theirs[0]:9.6f} {ours[1]:9.6f} {theirs[1]:9.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def where(found):
    if found is None:
        return "none, every candidate-corner failed"
    (index, corner), value = found
    return f"{value:+.2f} mV at candidate {index}, {corner}"


def trip(argv=None):
    parser = argparse.ArgumentParser(prog="odewear bench",
                                     description="the equations against ngspice's windowed trip sweep in batch sessions",
                                     epilog="odewear bench op compares the operating point of one batch session with "
                                            "one ngspice process a candidate")
    parser.add_argument("--count", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--candidates", help="a candidates file written by an earlier run, instead of drawing")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--step", type=float, default=window.STEP, help="step of the trip windows, V")
    parser.add_argument("--folder", default="build/bench")
    arguments = parser.parse_args(argv)
    if arguments.count < 1 or arguments.workers < 1 or not arguments.step > 0:
        parser.error("--count and --workers take 1 or more, --step a positive voltage")

    folder = Path(arguments.folder)
    corners = read_corners(arguments.limits)
    reasons, nodes = {}, {}
    if arguments.candidates:
        base_path, candidates = read_candidates(arguments.candidates)
        candidates = checked(candidates, folder / "sizings")
        redrawn = 0
        equations, seconds = equation_trips(candidates, corners, arguments.workers, arguments.tables, reasons, nodes)
        evaluated = len(candidates) * len(corners)
    else:
        base_path = arguments.sizing
        base = checked([read_base(base_path)], folder / "sizings")[0]
        candidates, equations, seconds, evaluated, redrawn = drawn(base, arguments.count, arguments.seed, corners,
                                                                   arguments.workers, arguments.tables, reasons,
                                                                   nodes)
        candidates = checked(candidates, folder / "sizings")
        command = f"odewear bench --count {arguments.count} --seed {arguments.seed} --sizing {base_path}"
        write_candidates(folder / "candidates.toml", candidates, base_path, arguments.seed, redrawn, command)

    # one netlist for every candidate, each count up to its largest among them
    swept = {(section, key): (None if (section, key) in LENGTH_GROUPS else
                              max(candidate[section][key] for candidate in candidates)) for section, key in SWEPT}
    netlist = render(candidates[0], Path(arguments.candidates or folder / "candidates.toml").as_posix(), swept)
    (folder / "por_swept.spice").write_text(netlist)
    settings = [parameters(candidate, SWEPT) for candidate in candidates]
    start = time.perf_counter()
    spice, failures, clock = window.spice_trips(netlist, settings, equations, corners, arguments.workers, folder / "ngspice",
                                         arguments.step, nodes)
    wall = time.perf_counter() - start

    keys = [(index, corner.name) for index in range(len(candidates)) for corner in corners]
    fall, rise, failed = compare(keys, equations, spice)
    write_trips(folder / "trips.txt", keys, equations, spice)
    count = len(keys)
    equation_each = seconds / evaluated
    loaded_each = (clock["loading"] + clock["solving"]) / count
    solved_each = clock["solving"] / count

    print(f"{len(candidates)} candidates x {len(corners)} corners round {base_path}, seed {arguments.seed}, "
          f"{redrawn} drawn again; {arguments.workers} workers; windows of {2000 * window.HALF_WIDTH:g} mV "
          f"in steps of {1000 * arguments.step:g} mV")
    print(f"{'':28s} {'seconds':>8s} {'candidate-corners':>18s} {'core s each':>12s}")
    print(f"{'equations, every figure':28s} {seconds:8.1f} {evaluated:18d} {equation_each:12.3f}")
    print(f"{'ngspice with the model loads':28s} {wall:8.1f} {count:18d} {loaded_each:12.3f}")
    print(f"{'ngspice without the loads':28s} {'':8s} {count:18d} {solved_each:12.3f}")
    print(f"{clock['loads']} model loads, {clock['loading']:.1f} core s; {clock.get('widened', 0)} candidate-corners "
          f"swept again in windows of {2000 * window.WIDE_HALF_WIDTH:g} mV")
    print(f"equations: {seconds * len(corners) / evaluated:.2f} core s a candidate at {len(corners)} corners, "
          f"{evaluated // len(corners)} candidates solved together")
    print(f"ratio of the equations' time to ngspice's: {equation_each / loaded_each:.2f} with the loads, "
          f"{equation_each / solved_each:.2f} without")
    print(f"largest falling trip difference, equations less ngspice: {where(fall)}")
    print(f"largest rising trip difference, equations less ngspice: {where(rise)}")
    for key in failed:
        sides = [f"{side}: {found[key]}" for side, found in (("equations", reasons), ("ngspice", failures)) if key in found]
        print(f"failed: candidate {key[0]} at {key[1]}, {'; '.join(sides) or 'no trip on either side'}")
    print(f"failed candidate-corners: {len(failed)}")
    return 1 if failed else 0


# the operating-point comparison of one batch session against one ngspice process a candidate

OPERATING_BODY = """
.param nlength=10 plength=10
vdd vdd 0 {{vdd}}
xr vdd a 0 {resistor} w={resistor_width:g} l={resistor_length:g}
xn1 a a 0 0 {nfet} w={nfet_width:g} l={{nlength}}
xn2 b a 0 0 {nfet} w={nfet_width:g} l={{nlength}}
xp1 b b vdd vdd {pfet} w={pfet_width:g} l={{plength}}
xp2 c b vdd vdd {pfet} w={pfet_width:g} l={{plength}}
xn3 c c 0 0 {nfet} w={nfet_width:g} l={{nlength}}
"""
OPERATING_VECTORS = ("v(a)", "v(b)", "v(c)", "i(vdd)")


def circuit(units):
    return OPERATING_BODY.format(resistor=units.resistor, resistor_width=units.resistor_width,
                                 resistor_length=units.resistor_length, nfet=units.models["nfet"],
                                 nfet_width=units.widths["nfet"][0], pfet=units.models["pfet"],
                                 pfet_width=units.widths["pfet"][0])


def length_pairs(count, seed):
    pairs = [(n, p) for n in LENGTHS for p in LENGTHS]
    chosen = np.random.default_rng(seed).choice(len(pairs), size=count, replace=count > len(pairs))
    return [{"nlength": pairs[index][0], "plength": pairs[index][1]} for index in chosen]


def one_process(kit, corner, body, sizes, folder, number):
    """A complete deck for one candidate, run by its own ngspice -b."""
    text = body
    for name, value in sizes.items():
        text = re.sub(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value!r}", text)
    deck = "\n".join([f"* odewear benchmark candidate {number}", kit.header(corner).rstrip(), text.strip(), ".control",
                      "op", f"print {' '.join(OPERATING_VECTORS)}", ".endc", ".end"]) + "\n"
    return values(batch(deck, folder / f"candidate-{number:03d}"), OPERATING_VECTORS)


def operating_point(argv=None):
    parser = argparse.ArgumentParser(prog="odewear bench op",
                                     description="the operating point of one batch session against one ngspice "
                                                 "process a candidate")
    parser.add_argument("--count", type=int, default=50)
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default="build/bench/op")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--units", default="sizing/units.toml")
    arguments = parser.parse_args(argv)

    kit = Kit()
    corner = {corner.name: corner for corner in read_corners(arguments.limits)}[arguments.corner]
    body = circuit(read_units(arguments.units))
    sizes = length_pairs(arguments.count, arguments.seed)
    folder = spiceinit(Path(arguments.folder).resolve())

    # one process a candidate
    start = time.perf_counter()
    separate = [one_process(kit, corner, body, candidate, folder, number) for number, candidate in enumerate(sizes)]
    separate_time = time.perf_counter() - start

    # one batch session
    start = time.perf_counter()
    session = Session(corner, body + ".op\n", folder=folder / "session", kit=kit, title="odewear benchmark")
    load_time = time.perf_counter() - start
    start = time.perf_counter()
    results = [session.run(Request(parameters=candidate, vectors=OPERATING_VECTORS)) for candidate in sizes]
    batch_time = time.perf_counter() - start
    session.stop()

    failed = [result for result in results if not result.ok]
    if failed:
        print(f"{len(failed)} failed candidates in the batch session, first: {failed[0].reason} ({failed[0].log})")
        return 1
    difference = max(abs(result.values[name] - printed[name]) / max(abs(printed[name]), 1e-15)
                     for result, printed in zip(results, separate) for name in OPERATING_VECTORS)

    count = len(sizes)
    print(f"{count} candidates at {corner.name}: operating point of two mirrors, five transistor units and a resistor unit")
    print(f"one ngspice -b a candidate  {separate_time:8.2f} s  ({1e3 * separate_time / count:.1f} ms a candidate)")
    print(f"batch session, model load   {load_time:8.2f} s")
    print(f"batch session, candidates   {batch_time:8.2f} s  ({1e3 * batch_time / count:.1f} ms a candidate)")
    print(f"ratio without the load      {separate_time / batch_time:8.1f}")
    print(f"ratio with the load         {separate_time / (batch_time + load_time):8.1f}")
    print(f"largest relative difference between the two  {difference:.1e}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    run = "op" if argv[:1] == ["op"] else "trip"
    try:
        return operating_point(argv[1:]) if run == "op" else trip(argv[1:] if argv[:1] == ["trip"] else argv)
    except (BenchError, EquationError, SizingError, SpiceError, OSError) as error:
        print(f"odewear bench{' op' if run == 'op' else ''}: {error}", file=sys.stderr)
        return 1

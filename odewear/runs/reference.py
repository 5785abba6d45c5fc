import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..model.ladder import EquationError
from ..netlist import render
from ..sizing import read_sizing
from ..spice.log import SpiceError, values
from ..spice.runner import batch

LADDER = ("rl", "ro", "rg", "rt", "mh")
NCELL = ("mna", "mnb", "rnd", "rnc", "mpl", "mpm")
PCELL = ("mpa", "mpb", "rpd", "rpc", "mnl", "mnm")
GAIN = ("mgn", "mgp")
COPIES = ("xfall", "xrise")
TIMEOUT = 900
FINE = 5e-5
# the threshold cells' resistor nodes, which start every point of a block sweep from the equations' voltages
GUESSED = ("en", "xn", "ep", "xp")
# each copy's coarse window round its expected trip, and the width of the sweep again when it holds no crossing
HALF_WIDTH = 0.006
WIDE_HALF_WIDTH = 0.035
MISSED = re.compile(r"(?i)meas dc (fall|rise)_coarse .* failed")


class NoCrossing(EquationError):
    """A coarse window of a block sweep in which a copy's gain node never crosses vdd / 2."""


def block(sizing_path):
    """The block's netlist as `odewear netlist` writes it."""
    return render(read_sizing(sizing_path), Path(sizing_path).as_posix())


def part(netlist, prefixes, ports):
    """A subcircuit `part` of the block's instances whose names start with x and one of the prefixes."""
    pattern = re.compile(rf"^x(?:{'|'.join(prefixes)})\d+\s", re.I)
    lines = [line for line in netlist.splitlines() if pattern.match(line)]
    found = {re.match(r"x(\w+?)\d+\s", line, re.I)[1] for line in lines}
    if found != set(prefixes):
        raise EquationError(f"the block's netlist has no instance of {', '.join(sorted(set(prefixes) - found))}")
    return "\n".join([f".subckt part {' '.join(ports)}", *lines, ".ends"]) + "\n"


def run(deck, folder):
    """Runs a deck in ngspice batch mode and returns its log; a failed run is an error, never a figure."""
    return batch(deck, folder, TIMEOUT)


def read_columns(path, count):
    if not Path(path).is_file():
        raise EquationError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * count:
        raise EquationError(f"{path} has {data.shape[1]} columns, not {2 * count}")
    return [data[:, 2 * column + 1] for column in range(count)], data[:, 0]


def crossing(x, y):
    """Where y changes sign between samples, found by linear interpolation; exactly one change is expected."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    changes = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if changes.size != 1:
        raise EquationError(f"the swept current changes sign {changes.size} times between {x[0]:g} and {x[-1]:g}")
    index = changes[0]
    return float(x[index] + y[index] / (y[index] - y[index + 1]) * (x[index + 1] - x[index]))


# decks

def instances(netlist, subcircuit):
    """The model of each instance of one subcircuit of a netlist, by lower-case instance name."""
    found, inside = {}, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found[keyword] = [word for word in words[1:] if "=" not in word][-1].lower()
    return found


def altered(netlist, subcircuit, copies, shifts):
    """Control lines that add each shift to the kit's delvto of an instance in each copy and print the change.

    The kit writes its corner's own shift into delvto, so the value is read back and added to, never replaced, and
    the change is printed so that the run can show it took.
    """
    known = instances(netlist, subcircuit)
    for (instance, model), shift in shifts.items():
        if known.get(instance.lower()) != model.lower():
            raise EquationError(f"{subcircuit} has no instance {instance} of {model} to shift")
        if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift):
            raise EquationError(f"the shift of {instance} is {shift!r}, not a finite number")
    lines = []
    for copy in copies:
        for number, ((instance, model), shift) in enumerate(shifts.items()):
            path = f"@m.{copy}.{instance}.m{model}[delvto]".lower()
            base, change = f"base_{copy}_{number}", f"applied_{copy}_{number}"
            lines += [f"let {base} = {path}", f"alter {path} = {base} + {float(shift)!r}",
                      f"let {change} = {path} - {base}", f"print {change}"]
    return lines


def applied(log, copies, shifts):
    """Checks that each copy's printed delvto change is the shift asked for."""
    names = [f"applied_{copy}_{number}" for copy in copies for number in range(len(shifts))]
    try:
        found = values(log, names)
    except SpiceError as error:
        raise EquationError(str(error)) from None
    for copy in copies:
        for number, ((instance, _), shift) in enumerate(shifts.items()):
            change = found[f"applied_{copy}_{number}"]
            if not math.isclose(change, shift, rel_tol=1e-6, abs_tol=1e-12):
                raise EquationError(f"the delvto of {instance} in {copy} moved by {change:g}, not {shift:g}")


def ladder_deck(header, netlist, vdd):
    return "\n".join([
        "* ladder operating point with rst_n high and low", header.rstrip(),
        part(netlist, LADDER, ("vdd", "vss", "rst_n", "tap_n", "tap_p")).rstrip(),
        f"vsup vdd 0 {vdd:g}", "erst high 0 vdd 0 1",
        "xclosed vdd 0 high closed_n closed_p part", "xopen vdd 0 0 open_n open_p part",
        ".control", "op",
        "print v(closed_n) v(closed_p) v(open_n) v(open_p) i(vsup)",
        "let closed_n = v(closed_n)", "let closed_p = v(closed_p)", "let open_n = v(open_n)", "let open_p = v(open_p)",
        "print closed_n closed_p open_n open_p", ".endc", ".end"]) + "\n"


def cell_deck(header, netlist, side, vdds, cmp, low, high, step, shifts=None):
    """DC sweeps of one cell alone, its gate swept as a magnitude from its rail, cmp held, at each supply.

    shifts adds to the delvto of instances of the cell, by instance name and transistor model.
    """
    prefixes, tap = (NCELL, "tap_n") if side == "n" else (PCELL, "tap_p")
    # the pmos cell's gate sits the swept magnitude below vdd
    gate = ["vgate tap 0 0"] if side == "n" else ["vgate magnitude 0 0", "egate tap vdd magnitude 0 -1"]
    cell = part(netlist, prefixes, ("vdd", "vss", tap, "cmp"))
    lines = ["* threshold cell alone: gate swept from its rail, cmp held", header.rstrip(), cell.rstrip(),
             f"vsup vdd 0 {vdds[0]:g}", *gate, f"vcmp cmp 0 {cmp:g}", "xcell vdd 0 tap cmp part", ".control",
             *altered(cell, "part", ("xcell",), shifts or {})]
    for number, vdd in enumerate(vdds):
        lines += [f"alter vsup dc = {vdd:g}", f"dc vgate {low:g} {high:g} {step:g}", f"wrdata sweep{number}.txt i(vcmp)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def block_deck(header, netlist, low, high, step, fine=None, shifts=None, nodes=None):
    """DC sweep of the whole block with rst_n forced high (falling trip) and low (rising trip).

    low and high bound one coarse sweep of both copies, or are (falling, rising) pairs that give each copy a coarse
    sweep of its own. shifts adds to the delvto of instances of the block, by instance name and transistor model, in
    both copies. nodes holds the equations' node voltages at each trip, by "fall" and "rise", and every point of the
    sweeps starts from them.
    """
    if isinstance(low, tuple) != isinstance(high, tuple):
        raise EquationError("low and high are both numbers or both (falling, rising) pairs")
    fine = fine or FINE
    windows = list(zip(low, high)) if isinstance(low, tuple) else [(low, high)]
    coarse = []
    for number, (start, stop) in enumerate(windows):
        measured = ("fall", "rise")[number:number + 1] if len(windows) == 2 else ("fall", "rise")
        coarse.append(f"dc vsup {start:g} {stop:g} {step:g}")
        coarse += [f"meas dc {name}_coarse find v(vdd) when v({name}_half)=0 cross=1" for name in measured]
        # A second sweep of each copy round its coarse crossing, fine enough that interpolation adds under 0.05 mV.
        # It takes the fine points of a window that starts a coarse step below the coarse crossing, but only those
        # between the coarse points either side of the crossing and one more at each end, because points near a
        # crossing take the longest to solve. The crossing is found between the same two fine points as in the
        # whole window. A measure is a vector of its sweep's plot, so the bounds are taken before the next sweep.
        for name in measured:
            below, origin = f"{name}_below", f"{name}_origin"
            coarse += [f"let {below} = {start:g} + {step:g} * floor(({name}_coarse - {start:g}) / {step:g})",
                       f"let {origin} = {name}_coarse - {step:g}",
                       f"let {name}_low = {origin} + {fine:g} * (floor(({below} - {origin}) / {fine:g}) - 1)",
                       f"let {name}_high = {origin} + {fine:g} * (ceil(({below} + {step:g} - {origin}) / {fine:g}) + 1)",
                       f"set {name}_low = $&{name}_low", f"set {name}_high = $&{name}_high"]
    return "\n".join([
        "* whole block, dc sweep of vdd with rst_n forced", header.rstrip(), netlist.rstrip(),
        "vsup vdd 0 3.3", "erst high 0 vdd 0 1",
        "xfall vdd 0 high por", "xrise vdd 0 0 por",
        "bfall fall_half 0 v=v(xfall.gain)-v(vdd)/2", "brise rise_half 0 v=v(xrise.gain)-v(vdd)/2",
        *nodesets(nodes),
        ".control", *altered(netlist, "por", COPIES, shifts or {}), *coarse,
        *[line for name in ("fall", "rise") for line in (
            f"dc vsup ${name}_low ${name}_high {fine:g}",
            f"meas dc {name}_v find v(vdd) when v({name}_half)=0 cross=1")],
        ".endc", ".end"]) + "\n"


def nodesets(nodes):
    """A .nodeset line that starts each copy's threshold cells at the equations' node voltages at its trip.

    In ngspice's HSPICE-compatible mode a DC sweep solves every point afresh from its initial junction voltages, and
    from there the block needs gmin stepping at most points. From these voltages a coarse window took under half the
    time.
    """
    settings = [f"v({copy}.{name})={nodes[which][name]:.6f}" for copy, which in (("xfall", "fall"), ("xrise", "rise"))
                for name in GUESSED if name in (nodes or {}).get(which, {})]
    return [".nodeset " + " ".join(settings)] if settings else []


def quiescent_deck(header, netlist, vdd):
    """The whole block at rest, released.

    Solved from nothing, the operating point of the block can land on a spurious solution (2.7 mA into vdd was
    seen at tt_27), so the nodes of the output chain are set to the released state first.
    """
    return "\n".join([
        "* whole block at rest", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 {vdd:g}", "xq vdd 0 rst por",
        f".nodeset v(xq.cmp)={vdd:g} v(xq.gain)=0 v(xq.slow)={vdd:g} v(xq.hold)=0 v(rst)={vdd:g}",
        ".control", "op", "let supply = v(vdd)", "let idd_ua = -1e6 * i(vsup)", "let rst_v = v(rst)",
        "print supply idd_ua rst_v", ".endc", ".end"]) + "\n"


def hold_deck(header, netlist, vdd):
    """The whole block at a low supply."""
    return "\n".join([
        "* whole block at a low supply", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 {vdd:g}", "xq vdd 0 rst por",
        f".nodeset v(xq.cmp)=0 v(xq.gain)={vdd:g} v(xq.slow)=0 v(xq.hold)={vdd:g} v(rst)=0",
        ".control", "op", "let gate = v(xq.hold)", "let rst_v = v(rst)", "print gate rst_v", ".endc", ".end"]) + "\n"


def unit_deck(header, model, width, length, vds):
    """A sweep of one unit of the hold device at a small drain voltage."""
    return "\n".join([
        "* one hold unit swept", header.rstrip(),
        "vgate unit_gate 0 0", f"vdrain unit_drain 0 {vds:g}",
        f"xunit unit_drain unit_gate 0 0 {model} w={width:g} l={length:g}",
        ".control", "dc vgate 0.2 2.5 0.005", "wrdata unit.txt -i(vdrain)", ".endc", ".end"]) + "\n"


# runs

def ladder(kit, corner, netlist, vdd, folder):
    return values(run(ladder_deck(kit.header(corner), netlist, vdd), folder), ("closed_n", "closed_p", "open_n", "open_p"))


def cell(kit, corner, netlist, side, vdds, cmp, folder, low=0.6, high=2.0, step=0.002, shifts=None):
    """The cell's balance point (gate magnitude from its rail) at each supply."""
    log = run(cell_deck(kit.header(corner), netlist, side, vdds, cmp, low, high, step, shifts), folder)
    applied(log, ("xcell",), shifts or {})
    found = []
    for number in range(len(vdds)):
        (current,), gate = read_columns(Path(folder) / f"sweep{number}.txt", 1)
        found.append(crossing(gate, current))
    return found


def block_trip(kit, corner, netlist, folder, low=2.2, high=3.4, step=0.001, shifts=None, fine=None, nodes=None):
    try:
        log = run(block_deck(kit.header(corner), netlist, low, high, step, fine, shifts, nodes), folder)
    except (EquationError, SpiceError) as error:
        written = Path(folder) / "run.log"
        if written.is_file() and MISSED.search(written.read_text()):
            raise NoCrossing(str(error)) from None
        raise
    applied(log, COPIES, shifts or {})
    return values(log, ("fall_v", "rise_v"))


def centred_trip(kit, corner, netlist, folder, fall, rise, nodes=None, step=0.001, fine=None, shifts=None,
                 half_width=HALF_WIDTH):
    """The block's DC trips from a window of each copy round its expected trip, and from wider windows when one
    holds no crossing."""
    try:
        return block_trip(kit, corner, netlist, folder, (fall - half_width, rise - half_width),
                          (fall + half_width, rise + half_width), step, shifts, fine, nodes)
    except NoCrossing:
        width = max(half_width, WIDE_HALF_WIDTH)
        return block_trip(kit, corner, netlist, Path(folder) / "wide", (fall - width, rise - width),
                          (fall + width, rise + width), step, shifts, fine, nodes)


def quiescent(kit, corner, netlist, folder, vdd=3.3):
    found = values(run(quiescent_deck(kit.header(corner), netlist, vdd), folder), ("supply", "idd_ua", "rst_v"))
    if not math.isclose(found["supply"], vdd, abs_tol=1e-6):
        raise EquationError(f"the quiescent sweep ended at {found['supply']:g} V, not {vdd:g} V")
    return found


def hold(kit, corner, netlist, sizing, folder, vdd=1.0, vds=0.05):
    """Gate of the hold device and rst_n at a low supply, and the hold unit's threshold by the largest-slope
    extrapolation of a sweep, as the equations take it from the tables."""
    kind = sizing["nfet"]
    found = values(run(hold_deck(kit.header(corner), netlist, vdd), Path(folder) / "block"), ("gate", "rst_v"))

    # The unit is swept in a deck of its own. ngspice solves every point of a DC sweep afresh, the whole circuit
    # with it, and beside the block the sweep took forty times as long.
    run(unit_deck(kit.header(corner), kind["model"], kind["width"], sizing["output"]["length"], vds), Path(folder) / "unit")
    (current,), gate = read_columns(Path(folder) / "unit" / "unit.txt", 1)
    slopes = np.gradient(current, gate)
    best = int(np.argmax(slopes))
    found["threshold"] = float(gate[best] - current[best] / slopes[best] - vds / 2)
    return found


def trips(kit, corners, netlist, folder, workers=2, windows=None):
    """The block's DC trips at each corner, two ngspice runs at a time; windows gives (low, high) by corner."""
    windows = windows or {}

    def work(corner):
        low, high = windows.get(corner.name, (2.2, 3.4))
        try:
            return corner.name, block_trip(kit, corner, netlist, Path(folder) / corner.name, low, high)
        except (EquationError, SpiceError) as error:
            return corner.name, error

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(work, corners))


def sampled_trips(kit, corner, netlist, seeds, folder, low=2.3, high=3.2, step=0.004, fine=5e-4, workers=2):
    """The block's DC trips for mismatch samples of the corner's _mm section, one fixed seed each."""
    def work(seed):
        header = kit.header(corner, seed=seed)
        try:
            return seed, values(run(block_deck(header, netlist, low, high, step, fine), Path(folder) / f"seed{seed}"),
                                ("fall_v", "rise_v"))
        except (EquationError, SpiceError) as error:
            return seed, error

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(work, seeds))


def simulate(sizing_path, predictions, folder="build/predict", limits="signoff/por.limits.toml", workers=2, kit=None):
    """ngspice's DC trips and quiescent current of the block at each predicted corner, two runs at a time."""
    from ..kit import Kit, read_corners

    kit = kit or Kit()
    corners = {corner.name: corner for corner in read_corners(limits)}
    netlist = block(sizing_path)

    def work(found):
        place = Path(folder) / found.corner
        try:
            trip = block_trip(kit, corners[found.corner], netlist, place / "trip", found.fall_v - 0.06, found.rise_v + 0.06,
                              nodes=getattr(found, "nodes", None))
            return found.corner, {**trip, **quiescent(kit, corners[found.corner], netlist, place / "iq")}
        except (EquationError, SpiceError) as error:
            return found.corner, error

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(work, predictions))


def comparison(predictions, simulated):
    """Predicted against simulated figures, one row a corner, and the largest differences; a failed run is a row."""
    lines = [f"{'corner':8s} {'fall_v':>7s} {'ngspice':>7s} {'mV':>6s}  {'rise_v':>7s} {'ngspice':>7s} {'mV':>6s}  "
             f"{'hyst_mv':>7s} {'ngspice':>7s} {'mV':>6s}  {'idd_ua':>7s} {'ngspice':>7s} {'%':>6s}"]
    worst = {"fall": 0.0, "rise": 0.0, "hyst": 0.0, "idd": 0.0}
    failed = []
    for found in predictions:
        other = simulated.get(found.corner)
        if not isinstance(other, dict):
            failed.append(found.corner)
            lines.append(f"{found.corner:8s} ngspice failed: {other}")
            continue
        hysteresis = 1000 * (other["rise_v"] - other["fall_v"])
        differences = {"fall": 1000 * (found.fall_v - other["fall_v"]), "rise": 1000 * (found.rise_v - other["rise_v"]),
                       "hyst": found.hyst_mv - hysteresis, "idd": 100 * (found.idd_ua / other["idd_ua"] - 1)}
        for key, value in differences.items():
            worst[key] = max(worst[key], abs(value))
        lines.append(f"{found.corner:8s} {found.fall_v:7.4f} {other['fall_v']:7.4f} {differences['fall']:+6.2f}  "
                     f"{found.rise_v:7.4f} {other['rise_v']:7.4f} {differences['rise']:+6.2f}  "
                     f"{found.hyst_mv:7.1f} {hysteresis:7.1f} {differences['hyst']:+6.2f}  "
                     f"{found.idd_ua:7.3f} {other['idd_ua']:7.3f} {differences['idd']:+6.2f}")
    lines.append(f"largest differences: fall {worst['fall']:.2f} mV, rise {worst['rise']:.2f} mV, hysteresis "
                 f"{worst['hyst']:.2f} mV, idd {worst['idd']:.2f} %" + (f"; ngspice failed at {', '.join(failed)}" if failed else ""))
    return "\n".join(lines), worst, failed

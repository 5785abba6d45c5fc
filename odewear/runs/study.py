import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..kit import RESISTOR, Kit, KitError, read_corners
from ..model.ladder import EquationError
from ..sizing import SizingError, read_sizing
from ..spice.deck import body_coefficients, length_scale, restore
from ..spice.log import SpiceError, values
from ..spice.runner import batch

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
TARGET = 2.70
LOW_SUPPLY = 2.55
TAP_OFFSET = 0.01


class StudyError(RuntimeError):
    pass


# candidates

def chain(prefix, first, last, count, length):
    nodes = [first] + [f"{prefix}{unit}" for unit in range(1, count)] + [last]
    return [f"x{prefix}{unit + 1} {nodes[unit]} {nodes[unit + 1]} 0 {RESISTOR} w=0.35 l={length}" for unit in range(count)]


def fet(name, model, drain, gate, source, body, length):
    return f"x{name} {drain} {gate} {source} {body} {model} w=2 l={length}"


def bias_branch(units):
    """Self-biased branch whose current is one nmos gate-source voltage across units of xhigh_po, mirrored to top."""
    lines = [fet("pb", PFET, "pb", "pb", "vdd", "vdd", 8), fet("pd", PFET, "d1", "pb", "vdd", "vdd", 8),
             fet("pr", PFET, "top", "pb", "vdd", "vdd", 8), fet("nf", NFET, "pb", "d1", "g", "0", 8),
             fet("nb", NFET, "d1", "g", "0", "0", 8)]
    return lines + chain("rb", "g", "0", units, 20)


def nmos_reference():
    lines = bias_branch(14)
    lines += [fet("nr1", NFET, "top", "top", "s1", "0", 20), fet("nr2", NFET, "s1", "top", "0", "0", 20)]
    return lines + ["vref ref top 0"]


def combined_reference():
    lines = bias_branch(14)
    lines += [fet("nr", NFET, "mid", "mid", "0", "0", 8), fet("pr2", PFET, "mid", "mid", "top", "top", 8)]
    return lines + chain("rd", "mid", "ref", 15, 20) + chain("ru", "ref", "top", 12, 20)


def nmos_cell(cell, mirror, tap, out):
    lines = [fet(f"mna{unit + 1}", NFET, "dn", tap, "en", "0", cell["length"]) for unit in range(cell["units"])]
    lines += [fet(f"mnb{unit + 1}", NFET, out, tap, "xn", "0", cell["length"]) for unit in range(cell["units"] * cell["ratio"])]
    lines += chain("rnd", "xn", "en", cell["degeneration"], 20) + chain("rnc", "en", "0", cell["common"], 20)
    return lines + [fet("mpl", PFET, "dn", "dn", "vdd", "vdd", mirror["length"]),
                    fet("mpm", PFET, out, "dn", "vdd", "vdd", mirror["length"])]


def pmos_cell(cell, mirror, tap, out):
    lines = [fet(f"mpa{unit + 1}", PFET, out, tap, "ep", "vdd", cell["length"]) for unit in range(cell["units"])]
    lines += [fet(f"mpb{unit + 1}", PFET, "dp", tap, "xp", "vdd", cell["length"]) for unit in range(cell["units"] * cell["ratio"])]
    lines += chain("rpd", "xp", "ep", cell["degeneration"], 20) + chain("rpc", "ep", "vdd", cell["common"], 20)
    return lines + [fet("mnl", NFET, "dp", "dp", "0", "0", mirror["length"]),
                    fet("mnm", NFET, out, "dp", "0", "0", mirror["length"])]


@dataclass
class Candidate:
    name: str
    kind: str
    about: str
    lines: list
    devices: list
    tap: float = 0.45
    fixed_tap: bool = False
    tap_p: float = 0.5


def candidates(sizing):
    cells = {"ncell": sizing["ncell"], "pcell": sizing["pcell"], "mirror": sizing["mirror"]}
    ladder = sizing["ladder"]
    total = ladder["bottom"] + ladder["offset"] + ladder["top"]
    single = nmos_cell(cells["ncell"], cells["mirror"], "tap_n", "cmp")
    both = single + pmos_cell(cells["pcell"], cells["mirror"], "tap_p", "cmp")
    nmos_devices = ["mna1", "mnb1", "mpl", "mpm"]
    return [
        Candidate("nmos_vgs", "reference", "nmos gate-source voltage, two L = 20 um units at a mirrored self-biased current",
                  nmos_reference(), ["pr"], tap=0.48),
        Candidate("combined", "reference", "nmos gate-source voltage plus 15/27 of a pmos source-gate voltage, same bias",
                  combined_reference(), ["pr"], tap=0.65),
        Candidate("nmos_cell", "cell", "nmos threshold cell of the sizing alone, fed from one tap",
                  single, nmos_devices, tap=0.43),
        Candidate("complementary", "cell", "both threshold cells at the sizing's falling-trip taps, currents summed (chosen)",
                  both, nmos_devices + ["mpa1", "mpb1", "mnl", "mnm"], tap=ladder["bottom"] / total, fixed_tap=True,
                  tap_p=(ladder["bottom"] + ladder["offset"]) / total),
    ]


def margin_lines(devices):
    lines = []
    for name in devices:
        model = PFET if name.startswith("p") or name in ("mpl", "mpm", "mpa1", "mpb1") else NFET
        path = f"@m.x{name}.m{model}"
        lines += [f"let margin_{name} = abs({path}[vds]) - abs({path}[vdsat])", f"print margin_{name}"]
    return lines


def deck(candidate, header, tap):
    lines = ["* threshold study", header.rstrip(), "vsup vdd 0 3.3"]
    if candidate.kind == "reference":
        lines += candidate.lines
        lines += [".nodeset v(g)=1.0 v(d1)=1.0 v(pb)=2.0", ".control", "dc vsup 3.4 2.0 -0.002", "wrdata sweep.txt v(ref)",
                  f"alter vsup dc = {LOW_SUPPLY}", "op", *margin_lines(candidate.devices), ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [f"etap_n tap_raw 0 vdd 0 {tap:.6f}", "voffset tap_n tap_raw dc 0", f"etap_p tap_p 0 vdd 0 {candidate.tap_p:.6f}",
              "ehalf half 0 vdd 0 0.5", "vout half cmp 0"]
    lines += candidate.lines
    lines += [".control", "dc vsup 2.0 3.4 0.001", "let out = i(vout)", "meas dc trip when out=0",
              f"alter voffset dc = {TAP_OFFSET}", "dc vsup 2.0 3.4 0.001", "let out = i(vout)", "meas dc trip_offset when out=0",
              "alter voffset dc = 0", f"alter vsup dc = {LOW_SUPPLY}", "op", *margin_lines(candidate.devices), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def crossing(vdd, ref, tap):
    """The supply at which tap * vdd meets the reference on a sweep, and dVref/dvdd there."""
    vdd, ref = np.asarray(vdd, float), np.asarray(ref, float)
    if vdd.size < 2 or vdd.size != ref.size or not np.all(np.isfinite(ref)):
        raise StudyError("the sweep is empty or garbled")
    order = np.argsort(vdd)
    vdd, ref = vdd[order], ref[order]
    difference = tap * vdd - ref
    signs = np.nonzero(np.diff(np.sign(difference)))[0]
    if signs.size == 0:
        raise StudyError(f"tap {tap:.4f} x vdd never meets the reference between {vdd[0]:.2f} V and {vdd[-1]:.2f} V")
    index = signs[-1]
    share = difference[index] / (difference[index] - difference[index + 1])
    trip = vdd[index] + share * (vdd[index + 1] - vdd[index])
    slope = np.gradient(ref, vdd)
    return trip, float(np.interp(trip, vdd, slope))


def read_sweep(path):
    if not Path(path).is_file():
        raise StudyError(f"ngspice wrote no sweep {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StudyError(f"the sweep {path} is garbled: {error}") from None
    if data.shape[1] < 2:
        raise StudyError(f"the sweep {path} has no second column")
    return data[:, 0], data[:, 1]


@dataclass
class Point:
    corner: str
    restored: bool
    trip: float = math.nan
    slope: float = math.nan
    gain: float = math.nan
    margin: float = math.nan
    reason: str = ""


def measure(candidate, header, tap, folder, scale=None):
    text = deck(candidate, header, tap)
    log = batch(text if scale is None else restore(text, scale), folder)
    found = values(log)
    margins = [value for name, value in found.items() if name.startswith("margin_")]
    if len(margins) != len(candidate.devices):
        raise StudyError(f"{folder}: {len(margins)} of {len(candidate.devices)} saturation margins were printed")
    if candidate.kind == "reference":
        vdd, ref = read_sweep(Path(folder) / "sweep.txt")
        trip, slope = crossing(vdd, ref, tap)
        return trip, slope, 1 / (tap - slope), min(margins)
    if "trip" not in found or "trip_offset" not in found:
        raise StudyError(f"{folder}: the output current never crossed zero")
    gain = (found["trip_offset"] - found["trip"]) / TAP_OFFSET
    return found["trip"], math.nan, gain, min(margins)


def calibrate(candidate, header, folder):
    """The tap that puts the candidate's trip at TARGET at the typical corner, unless the sizing fixes it."""
    if candidate.fixed_tap:
        return candidate.tap
    tap = candidate.tap
    for attempt in range(4):
        trip = measure(candidate, header, tap, Path(folder) / f"calibrate{attempt}")[0]
        if abs(trip - TARGET) < 2e-4:
            break
        tap *= trip / TARGET
    return tap


def study(root=".", folder="build/study", workers=2, names=None):
    root = Path(root)
    kit = Kit()
    corners = read_corners(root / "signoff/por.limits.toml")
    sizing = read_sizing(root / "sizing/por.toml")
    coefficients = body_coefficients(kit)
    chosen = [candidate for candidate in candidates(sizing) if not names or candidate.name in names]
    typical = next(corner for corner in corners if corner.name == "tt_27")
    results = {}
    for candidate in chosen:
        header = kit.header(typical)
        tap = calibrate(candidate, header, Path(folder) / candidate.name)
        jobs = [(corner, restored) for corner in corners for restored in (False, True)]

        def work(job):
            corner, restored = job
            point = Point(corner.name, restored)
            place = Path(folder) / candidate.name / (corner.name + ("_restored" if restored else ""))
            try:
                scale = length_scale(corner, coefficients) if restored else None
                point.trip, point.slope, point.gain, point.margin = measure(candidate, kit.header(corner), tap, place, scale)
            except (StudyError, SpiceError) as error:
                point.reason = str(error)
            return point

        with ThreadPoolExecutor(workers) as pool:
            results[candidate.name] = (candidate, tap, list(pool.map(work, jobs)))
    return results


def spread(trips):
    """Greatest minus least of the trips; a missing trip makes the spread unknown."""
    trips = list(trips)
    if not trips or any(not math.isfinite(trip) for trip in trips):
        return math.nan
    return max(trips) - min(trips)


def report(results):
    lines = []
    for name, (candidate, tap, points) in results.items():
        plain = [point for point in points if not point.restored]
        restored = [point for point in points if point.restored]
        lines.append(f"{name}: {candidate.about}; tap {tap:.4f}")
        lines.append(f"  {'corner':8s} {'trip V':>8s} {'restored':>9s} {'dVref/dvdd':>10s} {'tap gain':>9s} {'margin V':>9s}")
        for one, other in zip(plain, restored):
            lines.append(f"  {one.corner:8s} {one.trip:8.3f} {other.trip:9.3f} {one.slope:10.3f} {one.gain:9.2f} {one.margin:9.3f}"
                         + (f"  {one.reason or other.reason}" if one.reason or other.reason else ""))
        lines.append(f"  spread {1000 * spread(point.trip for point in plain):.0f} mV, restored "
                     f"{1000 * spread(point.trip for point in restored):.0f} mV")
    return "\n".join(lines)


# hand estimate of the chosen topology from unit device tables

GATE = np.round(np.arange(0.0, 2.5001, 0.005), 4)
BODY = np.round(np.arange(0.0, 1.2001, 0.1), 4)


def table_deck(header, sizing):
    n, p = sizing["ncell"]["length"], sizing["pcell"]["length"]
    return "\n".join([
        "* unit device tables", header.rstrip(),
        "vg g 0 0", "vb b 0 0", "eg gp 0 g 0 -1", "eb bp 0 b 0 -1",
        "vdn dn 0 1.0", "vdp dp 0 -1.0",
        fet("tn", NFET, "dn", "g", "0", "bp", n), fet("tp", PFET, "dp", "gp", "0", "b", p),
        "vr r 0 0.1", f"xru r 0 0 {RESISTOR} w=0.35 l=20",
        ".control", "op", "let unit = 0.1 / abs(i(vr))", "print unit",
        f"dc vg {GATE[0]} {GATE[-1]} 0.005 vb {BODY[0]} {BODY[-1]} 0.1",
        "let nfet = abs(i(vdn))", "let pfet = abs(i(vdp))", "wrdata table.txt nfet pfet", ".endc", ".end"]) + "\n"


class Tables:
    def __init__(self, folder, unit):
        data = np.loadtxt(Path(folder) / "table.txt", ndmin=2)
        if data.shape != (GATE.size * BODY.size, 4):
            raise StudyError(f"the device table in {folder} has shape {data.shape}, not {(GATE.size * BODY.size, 4)}")
        from scipy.interpolate import RegularGridInterpolator
        self.unit = unit
        self.fets = {}
        for column, kind in ((1, "n"), (3, "p")):
            current = data[:, column].reshape(BODY.size, GATE.size).T
            self.fets[kind] = RegularGridInterpolator((GATE, BODY), np.log(np.maximum(current, 1e-18)), bounds_error=False, fill_value=None)

    def current(self, kind, gate, body):
        return float(np.exp(self.fets[kind]([[min(max(gate, 0.0), GATE[-1]), min(max(body, 0.0), BODY[-1])]])[0]))


def cell_current(tables, kind, cell, voltage):
    """I1 - I2 of a threshold cell whose input is voltage above its rail (the tap for nmos, vdd less the tap for pmos)."""
    units, ratio = cell["units"], cell["ratio"]
    degeneration, common = cell["degeneration"] * tables.unit, cell["common"] * tables.unit

    def second(emitter):
        def error(current):
            node = emitter + current * degeneration
            return current - units * ratio * tables.current(kind, voltage - node, node)
        top = max(voltage - emitter, 1e-9) / degeneration
        return brentq(error, 0.0, top, xtol=1e-15) if error(top) > 0 else top

    def balance(emitter):
        return emitter - (units * tables.current(kind, voltage - emitter, emitter) + second(emitter)) * common

    emitter = brentq(balance, 0.0, voltage, xtol=1e-9)
    return units * tables.current(kind, voltage - emitter, emitter) - second(emitter)


def hand_trip(tables, sizing, rising=False):
    ladder = sizing["ladder"]
    below = ladder["bottom"]
    above = ladder["top"]
    middle = ladder["offset"] + (ladder["group"] if rising else 0)
    total = below + middle + above

    def net(vdd):
        return (cell_current(tables, "n", sizing["ncell"], vdd * below / total)
                + cell_current(tables, "p", sizing["pcell"], vdd * above / total))

    if net(2.0) * net(3.4) > 0:
        raise StudyError("the hand equations find no trip between 2.0 V and 3.4 V")
    return brentq(net, 2.0, 3.4, xtol=1e-5)


def hand(root=".", folder="build/hand", workers=2):
    root, kit = Path(root), Kit()
    corners = read_corners(root / "signoff/por.limits.toml")
    sizing = read_sizing(root / "sizing/por.toml")

    def work(corner):
        place = Path(folder) / corner.name
        found = values(batch(table_deck(kit.header(corner), sizing), place))
        if "unit" not in found:
            raise StudyError(f"{place}: the unit resistance was not printed")
        tables = Tables(place, found["unit"])
        return corner.name, hand_trip(tables, sizing), hand_trip(tables, sizing, rising=True), found["unit"]

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(work, corners))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear study", description="threshold study of the candidate topologies")
    parser.add_argument("--folder", default="build/study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--hand", action="store_true", help="the chosen topology's hand estimate at every corner")
    arguments = parser.parse_args(argv)
    if arguments.hand:
        try:
            rows = hand(folder=arguments.folder, workers=arguments.workers)
        except (StudyError, SpiceError, EquationError, SizingError, KitError, FileNotFoundError, KeyError, ValueError) as error:
            print(f"odewear study: {error}", file=sys.stderr)
            return 1
        print(f"{'corner':8s} {'fall V':>7s} {'rise V':>7s} {'unit kohm':>9s}")
        for name, fall, rise, unit in rows:
            print(f"{name:8s} {fall:7.3f} {rise:7.3f} {unit / 1000:9.1f}")
        return 0
    try:
        results = study(folder=arguments.folder, workers=arguments.workers, names=arguments.only)
    except (StudyError, SpiceError, EquationError, SizingError, KitError, FileNotFoundError, KeyError) as error:
        print(f"odewear study: {error}", file=sys.stderr)
        return 1
    text = report(results)
    print(text)
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    (Path(arguments.folder) / "study.txt").write_text(text + "\n")
    failed = [point for _, _, points in results.values() for point in points if point.reason]
    return 1 if failed else 0

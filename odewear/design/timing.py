import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import Kit, KitError, read_corners
from ..tables import TableError, Tables
from .equations import HOLD_CORNERS, HOLD_SUPPLY, block_at, read_sizing
from .ladder import EquationError, Expressions, corner_parameters, subcircuit
from .reference import run, values

PERMITTIVITY = 8.8541878128e-12
SQUARE_MICRON = 1e-12
PARTS = {
    "nfet": {"model": "name", "width": "size"},
    "pfet": {"model": "name", "width": "size"},
    "logic": {"length": "size"},
    "filter": {"length": "size", "nfets": "count", "pfets": "count", "cap_length": "size", "caps": "count"},
    "output": {"length": "size", "nfets": "count", "pfets": "count", "hold_pfets": "count", "cap_length": "size",
               "hold_caps": "count"},
}
LIMITS = {"detect": "brownout_detect", "ramp_low": "ramp_10us_low"}
UNITS = {"us": 1e-6, "ns": 1e-9, "V": 1.0}
NODES = 4
EDGE_STEPS = 100
RAMP_STEPS = 30
BISECTIONS = 32
# below half the hold supply no device of the output stage conducts at any corner, so rst_n follows vdd there
RAMP_START = 0.5
TOLERANCE = 1.5
GLITCH_CORNER = "ff_27"
RAMP_CORNER = "fs_m40"
NETLIST = "cells/por.spice"


# stimuli and limits

@dataclass(frozen=True)
class Stimuli:
    supply: float
    dip_supply: float
    dip: float
    edge: float
    brownout_edge: float
    ramp_supply: float
    rise: float
    load: float
    detect: float
    ramp_low: float

    @property
    def coupled(self):
        """Current that the load to vdd couples into rst_n on the ramp."""
        return self.load * self.ramp_supply / self.rise


def deck_parameters(path):
    """The .param values of a bench deck, evaluated."""
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no bench deck {path}")
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"\s*\.param\s", line, re.I):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line.split(None, 1)[1]):
                found[name.lower()] = text
    expressions = Expressions(found)
    try:
        return {name: float(expressions.value(name)) for name in found}
    except EquationError as error:
        raise EquationError(f"{path}: {error}") from None


def supply_load(path):
    """The capacitor from rst_n to vdd of a bench deck."""
    path = Path(path)
    loads = [words for words in map(str.split, path.read_text().splitlines())
             if len(words) == 4 and words[0].lower().startswith("c") and "vdd" in (words[1].lower(), words[2].lower())]
    if len(loads) != 1:
        raise EquationError(f"{path} has {len(loads)} capacitors to vdd, not one")
    return float(Expressions({}).evaluate(loads[0][3]))


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no limits file {path}")
    try:
        with path.open("rb") as file:
            rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise EquationError(f"{path} cannot be read: {error}") from None
    found = {}
    for key, name in LIMITS.items():
        row = rows.get(name)
        if row is None or "max" not in row:
            raise EquationError(f"{path} has no {name} row with a max")
        if row.get("unit") not in UNITS:
            raise EquationError(f"{path}: {name} is in {row.get('unit')!r}, not one of {', '.join(UNITS)}")
        found[key] = float(row["max"]) * UNITS[row["unit"]]
    return found


def read_stimuli(benches="benches", limits="signoff/por.limits.toml"):
    benches = Path(benches)
    glitch, brownout, ramp = (deck_parameters(benches / f"{name}.sp") for name in ("glitch", "brownout", "ramp_10us"))

    def pick(table, name, deck):
        if name not in table:
            raise EquationError(f"{benches / deck} sets no {name}")
        return table[name]

    # the benches run at each corner's supply, which signoff sets
    try:
        supplies = {corner.vdd for corner in read_corners(limits)}
    except KitError as error:
        raise EquationError(str(error)) from None
    if len(supplies) != 1:
        raise EquationError(f"{limits} gives the corners {len(supplies)} supplies, and the stimuli take one")
    supply = supplies.pop()
    return Stimuli(supply=supply, dip_supply=pick(glitch, "low", "glitch.sp"),
                   dip=pick(glitch, "dip", "glitch.sp"), edge=pick(glitch, "edge", "glitch.sp"),
                   brownout_edge=pick(brownout, "edge", "brownout.sp"), ramp_supply=supply,
                   rise=pick(ramp, "rise", "ramp_10us.sp"), load=supply_load(benches / "ramp_10us.sp"),
                   **read_limits(limits))


# sizing and gate capacitance

def check_sizing(sizing):
    """The parts of a sizing that the timing equations read; counts and sizes may be arrays over candidates."""
    for section, keys in PARTS.items():
        entry = sizing.get(section)
        if not isinstance(entry, dict):
            raise EquationError(f"the sizing has no [{section}]")
        for key, kind in keys.items():
            if key not in entry:
                raise EquationError(f"the sizing's [{section}] has no {key}")
            value = entry[key]
            if kind == "name":
                if not (isinstance(value, str) and value):
                    raise EquationError(f"[{section}] {key} = {value!r} is not a model name")
                continue
            try:
                number = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise EquationError(f"[{section}] {key} = {value!r} is not a number") from None
            if isinstance(value, bool) or number.dtype == bool or not np.all(np.isfinite(number)):
                raise EquationError(f"[{section}] {key} = {value!r} is not a number")
            if kind == "size" and not np.all(number > 0):
                raise EquationError(f"[{section}] {key} = {value!r} is not a positive size")
            if kind == "count" and not (np.all(number >= 0) and np.all(number == np.round(number))):
                raise EquationError(f"[{section}] {key} = {value!r} is not a whole number of units")
    return sizing


def oxide(kit, corner, model):
    """Gate capacitance per area, epsrox times the vacuum permittivity over toxe, from every bin of the kit's model.

    The bins of one model must agree, since a unit's capacitance is then one number whatever bin its size selects.
    """
    circuit = subcircuit(kit, corner, model)
    if not circuit.models:
        raise EquationError(f"{model} in {circuit.path.name} has no model cards")
    expressions = Expressions(corner_parameters(kit, corner))
    found = {}
    for name, card in circuit.models.items():
        thickness = card.get("toxe", card.get("tox"))
        if thickness is None or "epsrox" not in card:
            raise EquationError(f"model {name} of {model} in {circuit.path.name} gives no toxe or epsrox")
        found[name] = float(expressions.evaluate(card["epsrox"])) * PERMITTIVITY / float(expressions.evaluate(thickness))
    spread = max(found.values()) / min(found.values()) - 1
    if not all(value > 0 for value in found.values()) or spread > 1e-9:
        raise EquationError(f"the bins of {model} in {circuit.path.name} give gate capacitances from "
                            f"{min(found.values()):.4g} to {max(found.values()):.4g} F/m2")
    return next(iter(found.values()))


def loads(sizing, oxides):
    """Gate capacitances of the output chain from the drawn gate areas, in farads.

    Overlap and fringe terms (2 % to 4 % of a capacitor unit's gate, a third of a short output unit's), the junctions
    of the drains, and the shorter effective length of the kit's models are left out.
    """
    def area(kind, length, count):
        return (np.asarray(oxides[kind], float) * np.asarray(sizing[kind]["width"], float) * np.asarray(length, float)
                * np.asarray(count, float) * SQUARE_MICRON)

    slow, output = sizing["filter"], sizing["output"]
    return {
        "slow": area("nfet", slow["cap_length"], slow["caps"]) + area("nfet", sizing["logic"]["length"], 1)
        + area("pfet", output["length"], output["hold_pfets"]),
        "stack": area("pfet", slow["length"], slow["pfets"]),
        "hold_inverter": area("pfet", output["length"], output["hold_pfets"]),
        "hold": area("pfet", output["cap_length"], output["hold_caps"]) + area("pfet", output["length"], output["pfets"]),
        "hold_ground": area("nfet", output["length"], output["nfets"]),
    }


# solvers

def batch(*arrays):
    """Every argument broadcast to their common shape, as float arrays."""
    return np.broadcast_arrays(*(np.asarray(array, dtype=float) for array in arrays))


def bisect(function, low, high, iterations=BISECTIONS, tolerance=1e-9):
    """Root of an increasing function between low and high, elementwise; the nearer bound where there is none.

    The bracket closes by the Illinois form of false position, which needs a few steps where halving needs thirty,
    and halves where false position stalls.
    """
    low, high = batch(low, high)
    low, high = low.copy(), high.copy()
    at_low, at_high = function(low), function(high)
    result = np.where(at_low > 0, low, high)
    inside = (at_low <= 0) & (at_high >= 0)
    side = np.zeros(low.shape)
    for _ in range(iterations):
        if not np.any(inside & (high - low > tolerance)):
            break
        span = at_high - at_low
        point = np.where(span > 0, low - at_low * (high - low) / np.where(span > 0, span, 1.0), (low + high) / 2)
        point = np.where((point <= low) | (point >= high) | (np.abs(side) > 2), (low + high) / 2, point)
        value = function(point)
        above = value > 0
        # the end that stays is halved when the other moved the step before too
        at_low, at_high = (np.where(above, np.where(side < 0, at_low / 2, at_low), value),
                           np.where(above, value, np.where(side > 0, at_high / 2, at_high)))
        low, high = np.where(above, low, point), np.where(above, point, high)
        side = np.where(above, np.minimum(side, 0) - 1, np.maximum(side, 0) + 1)
    ends = np.where(inside, np.where(np.abs(at_low) < np.abs(at_high), low, high), result)
    return np.where(inside & (high - low <= tolerance), (low + high) / 2, ends)


# equations

def switching_point(devices, vdd, low="mo1n", high="mo1p"):
    """Input of an inverter at which its output equals its input."""
    vdd, = batch(vdd)
    return bisect(lambda vin: devices.fet(low, vin, vin) - devices.fet(high, vdd - vin, vdd - vin), 0 * vdd, vdd)


def slow_fall(devices, sizing, oxides, vdd, switching, threshold, nodes=NODES):
    """Delay of the slow node from the supply to the hold inverter's switching point, once the gain stage has switched.

    The gain stage is taken to switch at once. The pmos stack's channel charge, its gate capacitance times its drive
    beyond threshold, then goes half to each end, so the slow node starts above the supply. The integral of C dV / I
    over the stacks' net current is taken by Gauss-Legendre quadrature.
    """
    load = loads(sizing, oxides)
    vdd, switching, threshold, slow, stack = batch(vdd, switching, threshold, load["slow"], load["stack"])
    start = vdd + stack / 2 * np.maximum(vdd - threshold, 0.0) / slow
    points, weights = np.polynomial.legendre.leggauss(nodes)
    half = (start - switching) / 2
    total = 0 * vdd
    for point, weight in zip(points, weights):
        node = switching + half * (point + 1)
        net = devices.stack("msn", vdd, node) - devices.stack("msp", 0 * vdd, np.maximum(vdd - node, 0.0))
        total = total + weight / np.where(net > 0, net, np.nan)
    return slow * half * total


def hold_peak(devices, sizing, oxides, low, high, edge, slow, steps=EDGE_STEPS):
    """Highest voltage of the hold gate when vdd steps from low to high in `edge` seconds, from the released state.

    The hold capacitors couple C dV/dt into the gate against the hold inverter's nmos, and its pmos conducts while the
    slow node, `slow` volts when the edge starts, lags vdd. The slow node follows vdd through the pmos's gate and is
    charged by its stack, whose current at the edge's end is taken to grow linearly over the edge. The gate is
    integrated by Heun's method over twice the edge, since the pmos can lift it after the edge has ended.
    """
    load = loads(sizing, oxides)
    low, high, edge, slow, hold, ground, coupling, node = batch(low, high, edge, slow, load["hold"], load["hold_ground"],
                                                                load["hold_inverter"], load["slow"])
    rate = (high - low) / edge
    charging = devices.stack("msp", high, np.maximum(high - slow, 0.0))
    step = 2 * edge / steps

    def slope(moment, gate, rising):
        vdd = low + rate * np.minimum(moment, edge)
        charge = charging * np.where(moment < edge, moment ** 2 / (2 * edge), moment - edge / 2)
        lagging = slow + coupling / node * (vdd - low) + charge / node
        pull = (devices.fet("mo1p", np.maximum(vdd - lagging, 0.0), np.maximum(vdd - gate, 0.0))
                - devices.fet("mo1n", lagging, np.maximum(gate, 0.0)))
        return (hold * (rate if rising else 0.0) + pull) / (hold + ground)

    # the first half of the steps is the edge, so no step straddles its end
    gate = 0 * slow
    peak = gate
    for number in range(steps):
        moment, rising = number * step, number < steps // 2
        first = slope(moment, gate, rising)
        second = slope(moment + step, np.maximum(gate + step * first, 0.0), rising)
        gate = np.maximum(gate + step * (first + second) / 2, 0.0)
        peak = np.maximum(peak, gate)
    return peak


def slow_after_dip(devices, sizing, oxides, low, high, dip, points=4, steps=60):
    """The slow node when vdd starts back after `dip` seconds at `low`, from the released state at `high`.

    The pmos stack, its gate on the gain node at vss, conducts backwards from the slow node into the dipped vdd. Its
    current is sampled at a few voltages between the supplies and taken as linear between them. The tables hold no
    forward body bias and no junction, so the stack's bodies are taken on the slow node and the forward current of
    its drain junction is left out. Both make the node end higher than it does.
    """
    load = loads(sizing, oxides)
    low, high, dip, slow = batch(low, high, dip, load["slow"])
    fractions = np.linspace(0.0, 1.0, points)
    currents = np.stack([devices.stack("msp", low + (high - low) * fraction, (high - low) * fraction)
                         for fraction in fractions])

    def current(node):
        place = np.clip((node - low) / (high - low), 0.0, 1.0) * (points - 1)
        below = np.minimum(np.floor(place).astype(int), points - 2)
        share = place - below
        lower = np.take_along_axis(currents, below[None], axis=0)[0]
        upper = np.take_along_axis(currents, below[None] + 1, axis=0)[0]
        return lower + share * (upper - lower)

    node = high.copy()
    step = dip / steps
    for _ in range(steps):
        first = current(node)
        second = current(np.maximum(node - step * first / slow, low))
        node = np.maximum(node - step * (first + second) / (2 * slow), low)
    return node


def ramp_hold(devices, sizing, oxides, supply, rise, load, end=HOLD_SUPPLY, start=RAMP_START, steps=RAMP_STEPS):
    """The hold gate and rst_n when a ramp of vdd from 0 V to `supply` in `rise` seconds reaches `end`.

    The gate follows vdd through the hold capacitors, against the hold device's own gate to vss, and the hold
    inverter's pmos pulls it up. The slow node on that pmos's gate follows vdd through the same gate, since the gain
    node sits midway between the rails at this supply and drives neither stack. rst_n follows vdd through the load
    until the hold device sinks what the load couples. Both nodes take trapezoidal steps, each solved by bisection.
    The hold capacitors are taken at their oxide capacitance, which near zero bias the kit's model halves.
    """
    capacitance = loads(sizing, oxides)
    supply, rise, load, end, up, down, coupling, node = batch(
        supply, rise, load, end, capacitance["hold"], capacitance["hold_ground"], capacitance["hold_inverter"],
        capacitance["slow"])
    rate = supply / rise
    step = (end - start) / steps
    gate = start * up / (up + down)
    rst = start + 0 * gate

    def lift(vdd, hold):
        slow = vdd * coupling / node
        return devices.fet("mo1p", vdd - slow, vdd - hold) - devices.fet("mo1n", slow, hold)

    for number in range(1, steps + 1):
        before, vdd = start + (number - 1) * step, start + number * step
        held, previous = gate, rst
        pulled = lift(before, held)
        gate = bisect(lambda hold: (up + down) * (hold - held) - up * step
                      - step / rate * (lift(vdd, hold) + pulled) / 2, 0 * vdd, vdd)
        sunk = sink(devices, before, held, previous)
        rst = bisect(lambda output: load * (output - previous - step)
                     + step / rate * (sink(devices, vdd, gate, output) + sunk) / 2, 0 * vdd, vdd)
    return gate, rst


def sink(devices, vdd, gate, rst):
    """Current that the output stage takes from rst_n: the hold device's less the output pmos's."""
    vdd, gate, rst = batch(vdd, gate, rst)
    return (devices.fet("mo2n", gate, rst)
            - devices.fet("mo2p", np.maximum(vdd - gate, 0.0), np.maximum(vdd - rst, 0.0)))


def sink_level(devices, vdd, gate, current):
    """rst_n at which the output stage sinks `current`; vdd where it cannot."""
    vdd, gate, current = batch(vdd, gate, current)
    return bisect(lambda rst: sink(devices, vdd, gate, rst) - current, 0 * vdd, vdd)


# the scalar equations behind the interface

class Blocks:
    """fet and stack of scalar equations.Block objects, one a row, with inputs broadcast against the rows."""

    def __init__(self, blocks):
        self.blocks = np.empty(len(blocks), dtype=object)
        self.blocks[:] = list(blocks)

    def fet(self, name, vgs, vds, vsb=0.0):
        call = np.vectorize(lambda block, gate, drain, body: block.fet(name, gate, drain, body), otypes=[float])
        return call(self.blocks, vgs, vds, vsb)

    def stack(self, name, vg, vd):
        call = np.vectorize(lambda block, gate, drain: block.stack(name, gate, drain), otypes=[float])
        return call(self.blocks, vg, vd)


# figures at every corner

FIGURES = (("switching", "switch_v", "8.3f", 1), ("fall", "fall_ns", "8.0f", 1e9), ("dip_slow", "slow_v", "7.3f", 1),
           ("peak", "peak_v", "7.3f", 1), ("bound", "bound_v", "7.3f", 1), ("threshold", "vth_v", "7.3f", 1),
           ("ramp_gate", "gate_v", "7.4f", 1), ("ramp_rst", "rst_v", "7.3f", 1), ("sink", "sink_ua", "8.2f", 1e6),
           ("level", "level_mv", "8.1f", 1e3))


def figures_of(devices, sizing, oxides, stack_threshold, hold_threshold, stimuli):
    """The timing and charge figures of each row of devices, from the rows' sizing, gate capacitances per area and
    the thresholds of the slow node's pmos stack and of the hold device.

    The hold gate's peak is taken after the glitch's dip, and as a bound with the slow node at the dip's supply when
    vdd returns, the most that any dip shorter than the detection gives, since the slow node cannot fall below vdd
    while the gain stage is low.
    """
    low, high = stimuli.dip_supply, stimuli.supply
    switching = switching_point(devices, low + 0 * stack_threshold)
    gate, rst = ramp_hold(devices, sizing, oxides, stimuli.ramp_supply, stimuli.rise, stimuli.load)
    dip_slow = slow_after_dip(devices, sizing, oxides, low, high, stimuli.dip)
    return {
        "switching": switching,
        "fall": slow_fall(devices, sizing, oxides, low, switching, stack_threshold),
        "dip_slow": dip_slow,
        "peak": hold_peak(devices, sizing, oxides, low, high, stimuli.edge, dip_slow),
        "bound": hold_peak(devices, sizing, oxides, low, high, stimuli.edge, low),
        "threshold": np.asarray(hold_threshold, float),
        "ramp_gate": gate,
        "ramp_rst": rst,
        "sink": sink(devices, HOLD_SUPPLY, gate, stimuli.ramp_low),
        "level": sink_level(devices, HOLD_SUPPLY, gate, stimuli.coupled),
    }


def predict(sizing_path, tables="build/lut", limits="signoff/por.limits.toml", benches="benches", corners=None,
            engine=None):
    """The figures at every corner of the corner list, from the fast equations, as arrays in the corners' order."""
    from . import fast

    sizing = read_sizing(sizing_path)
    check_sizing(sizing)
    engine = engine or fast.Engine(tables, limits, benches=benches)
    names = list(engine.corners) if corners is None else list(corners)
    unknown = [name for name in names if name not in engine.corners]
    if unknown:
        raise EquationError(f"no corner {', '.join(unknown)} in {limits}")
    missing = [name for name in names if name not in engine.tables.corners]
    if missing:
        raise EquationError(f"no device table for corner {', '.join(missing)} in {tables}: run make tables")
    found = fast.evaluate(engine, [sizing], names, sigma=False, hold=False)[0]
    failed = [f"{name}: {figures.failures[0]}" for name, figures in found.items() if figures.failures]
    if failed:
        raise EquationError(f"the equations failed at {'; '.join(failed)}")
    keys = next(iter(found.values())).timing
    return {"corner": names, **{key: np.array([found[name].timing[key] for name in names]) for key in keys}}


def least(values):
    """Index of the least value; a missing figure (NaN) is picked first, so that it fails."""
    values = np.asarray(values, float)
    missing = np.flatnonzero(~np.isfinite(values))
    return int(missing[0]) if missing.size else int(np.argmin(values))


def greatest(values):
    values = np.asarray(values, float)
    missing = np.flatnonzero(~np.isfinite(values))
    return int(missing[0]) if missing.size else int(np.argmax(values))


def verdicts(found, stimuli, hold_corners=HOLD_CORNERS):
    """Each check as (what, corner, value, bound, met); a missing figure is never met."""
    names = found["corner"]
    rows = []
    fastest, slowest = least(found["fall"]), greatest(found["fall"])
    rows.append(("slow node delay at the fastest corner against the glitch's dip", names[fastest],
                 found["fall"][fastest], stimuli.dip, found["fall"][fastest] > stimuli.dip))
    rows.append(("slow node delay at the slowest corner against the detection limit", names[slowest],
                 found["fall"][slowest], stimuli.detect, found["fall"][slowest] < stimuli.detect))
    margins = np.asarray(found["threshold"], float) - np.asarray(found["peak"], float)
    worst = least(margins)
    rows.append(("hold gate's peak on the return edge against the hold device's threshold", names[worst],
                 found["peak"][worst], found["threshold"][worst], bool(margins[worst] > 0)))
    held = [number for number, name in enumerate(names) if name in hold_corners]
    if not held:
        raise EquationError(f"none of the hold corners {', '.join(hold_corners)} was evaluated")
    highest = held[greatest([found["ramp_rst"][number] for number in held])]
    rows.append(("rst_n at the hold supply on the 10 us ramp against its limit", names[highest],
                 found["ramp_rst"][highest], stimuli.ramp_low, found["ramp_rst"][highest] <= stimuli.ramp_low))
    return rows


def report(found, rows):
    lines = [f"{'corner':8s} " + " ".join(f"{title:>{int(form.split('.')[0])}s}" for _, title, form, _ in FIGURES)]
    for number, corner in enumerate(found["corner"]):
        lines.append(f"{corner:8s} " + " ".join(f"{found[key][number] * scale:{form}}" for key, _, form, scale in FIGURES))
    for what, corner, value, bound, met in rows:
        lines.append(f"{'met' if met else 'MISSED'}: {what}, {corner}: {value:.4g} against {bound:.4g}")
    return "\n".join(lines)


# bench points on the committed block

def block_netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no netlist {path}")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+por\s", text):
        raise EquationError(f"{path} defines no subcircuit por")
    return text


RELEASED = ".nodeset v(xq.cmp)={vdd:g} v(xq.gain)=0 v(xq.slow)={vdd:g} v(xq.hold)=0 v(rst)={vdd:g}"


def dip_deck(header, netlist, stimuli, switching, begin=1e-6):
    """A brown-out whose low supply lasts as long as the detection limit, from the released state; the slow node's
    delay from the gain node's rise through vdd / 2 to its own fall through `switching`, and from the gain node's
    rise through 0.9 vdd, where it has nearly switched."""
    low_at, end = begin + stimuli.brownout_edge, begin + stimuli.brownout_edge + stimuli.detect
    return "\n".join([
        "* slow node delay on a brown-out", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 {stimuli.supply:g} {begin:g} {stimuli.supply:g} {low_at:g} {stimuli.dip_supply:g} "
        f"{end:g} {stimuli.dip_supply:g})",
        "xq vdd 0 rst por", f"cl rst 0 {stimuli.load:g}", RELEASED.format(vdd=stimuli.supply),
        "bhalf gain_half 0 v=v(xq.gain)-v(vdd)/2", "bnine gain_nine 0 v=v(xq.gain)-0.9*v(vdd)",
        f".tran 10n {end:g} 0 10n", ".control", "run",
        f"meas tran switched when v(gain_half)=0 rise=1 from={low_at:g}",
        f"meas tran settled when v(gain_nine)=0 rise=1 from={low_at:g}",
        f"meas tran crossed when v(xq.slow)={switching:.6f} fall=1 from={low_at:g}",
        "meas tran highest max v(xq.slow) from=switched to=crossed",
        "let delay_ns = 1e9 * (crossed - switched)", "let from_gain_high_ns = 1e9 * (crossed - settled)",
        "let slow_top_v = highest",
        "print delay_ns from_gain_high_ns slow_top_v", ".endc", ".end"]) + "\n"


def glitch_deck(header, netlist, stimuli, begin=0.2e-6):
    """The glitch from the released state, with the load to vdd; the slow node when vdd starts back and the hold
    gate's highest voltage in the three edges' time that follows."""
    back = begin + stimuli.edge + stimuli.dip
    end = back + 3 * stimuli.edge
    return "\n".join([
        "* hold gate on the glitch's return edge", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 {stimuli.supply:g} {begin:g} {stimuli.supply:g} {begin + stimuli.edge:g} {stimuli.dip_supply:g} "
        f"{back:g} {stimuli.dip_supply:g} {back + stimuli.edge:g} {stimuli.supply:g})",
        "xq vdd 0 rst por", f"ch rst vdd {stimuli.load:g}", RELEASED.format(vdd=stimuli.supply),
        f".tran {stimuli.edge / 40:g} {end:g} 0 {stimuli.edge / 40:g}", ".control", "run",
        f"meas tran slow_v find v(xq.slow) at={back:g}",
        f"meas tran peak_v max v(xq.hold) from={back:g} to={end:g}",
        "print slow_v peak_v", ".endc", ".end"]) + "\n"


def ramp_deck(header, netlist, stimuli, end=HOLD_SUPPLY):
    """The 10 us ramp with the load to vdd, up to a little past `end`; rst_n and the hold gate at vdd = end."""
    stop = 1.1 * end / stimuli.ramp_supply * stimuli.rise
    return "\n".join([
        "* hold device on the 10 us ramp", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 0 {stimuli.rise:g} {stimuli.ramp_supply:g})",
        "xq vdd 0 rst por", f"ch rst vdd {stimuli.load:g}",
        f".tran 2n {stop:g} 0 2n", ".control", "run",
        f"meas tran rst_v find v(rst) when v(vdd)={end:g} rise=1",
        f"meas tran gate_v find v(xq.hold) when v(vdd)={end:g} rise=1",
        "print rst_v gate_v", ".endc", ".end"]) + "\n"


@dataclass
class Point:
    name: str
    corner: str
    equation: float
    bench: float
    unit: str

    @property
    def ratio(self):
        return self.equation / self.bench if self.bench else math.nan

    @property
    def agrees(self):
        return bool(1 / TOLERANCE <= self.ratio <= TOLERANCE)


def single(sizing, tables, corner, kit):
    return Blocks([block_at(sizing, tables, corner, kit)]), {
        kind: np.array([oxide(kit, corner, sizing[kind]["model"])]) for kind in ("nfet", "pfet")}


def slow_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides = single(sizing, tables, corner, kit)
    threshold = np.array([devices.blocks[0].threshold("msp")])
    switching = switching_point(devices, stimuli.dip_supply + 0 * threshold)
    equation = slow_fall(devices, sizing, oxides, stimuli.dip_supply, switching, threshold)
    found = values(run(dip_deck(kit.header(corner), netlist, stimuli, float(switching[0])), folder),
                   ("delay_ns", "from_gain_high_ns", "slow_top_v"))
    return Point("slow node delay", corner.name, 1e9 * float(equation[0]), found["delay_ns"], "ns"), found


def glitch_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides = single(sizing, tables, corner, kit)
    found = values(run(glitch_deck(kit.header(corner), netlist, stimuli), folder), ("slow_v", "peak_v"))
    slow = slow_after_dip(devices, sizing, oxides, stimuli.dip_supply, stimuli.supply, stimuli.dip)
    equation = hold_peak(devices, sizing, oxides, stimuli.dip_supply, stimuli.supply, stimuli.edge, slow)
    found["equation_slow_v"] = float(slow[0])
    return Point("hold gate peak", corner.name, float(equation[0]), found["peak_v"], "V"), found


def ramp_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides = single(sizing, tables, corner, kit)
    gate, rst = ramp_hold(devices, sizing, oxides, stimuli.ramp_supply, stimuli.rise, stimuli.load)
    found = values(run(ramp_deck(kit.header(corner), netlist, stimuli), folder), ("rst_v", "gate_v"))
    found["equation_gate_v"] = float(gate[0])
    found["level_v"] = float(sink_level(devices, HOLD_SUPPLY, gate, stimuli.coupled)[0])
    return Point("rst_n at vdd = 1.0 V on the ramp", corner.name, float(rst[0]), found["rst_v"], "V"), found


def compare(sizing_path, fastest, tables="build/lut", limits="signoff/por.limits.toml", benches="benches",
            netlist=NETLIST, folder="build/timing", workers=2):
    """The bench points on the committed block, two ngspice runs at a time: the slow node at the fastest corner, the
    hold gate at the glitch corner, and the ramp at each hold corner, of which the ramp corner is the one held."""
    sizing = read_sizing(sizing_path)
    check_sizing(sizing)
    stimuli = read_stimuli(benches, limits)
    text = block_netlist(netlist)
    kit, tables = Kit(), Tables(tables)
    corners = {corner.name: corner for corner in read_corners(limits)}
    for name in (fastest, GLITCH_CORNER, *HOLD_CORNERS):
        if name not in corners:
            raise EquationError(f"no corner {name} in {limits}")
    folder = Path(folder)
    jobs = [(slow_point, fastest, "slow"), (glitch_point, GLITCH_CORNER, "glitch")]
    jobs += [(ramp_point, name, "ramp") for name in sorted(HOLD_CORNERS, key=lambda name: name != RAMP_CORNER)]

    def work(job):
        point, name, kind = job
        return point(sizing, tables, corners[name], kit, stimuli, text, folder / f"{kind}_{name}")

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(work, jobs))


def comparison_report(points):
    lines = [f"{'point':34s} {'corner':8s} {'equation':>9s} {'bench':>9s} {'ratio':>6s}"]
    for point, found in points:
        scale = 1000 if point.unit == "V" else 1
        unit = "mV" if point.unit == "V" else point.unit
        lines.append(f"{point.name:34s} {point.corner:8s} {point.equation * scale:9.1f} {point.bench * scale:9.1f} "
                     f"{point.ratio:6.2f} {unit}{'' if point.agrees else '  outside a factor of ' + str(TOLERANCE)}")
        extra = ", ".join(f"{key} {value:.4g}" for key, value in found.items()
                          if key not in ("delay_ns", "peak_v", "rst_v"))
        if extra:
            lines.append(f"{'':34s} {extra}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odewear.design.timing",
                                     description="timing and charge figures of the slow node and the output stage")
    parser.add_argument("sizing")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--compare", action="store_true",
                        help="also run the bench points on the committed netlist and print both")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", default="build/timing")
    arguments = parser.parse_args(argv)
    try:
        started = time.perf_counter()
        found = predict(arguments.sizing, arguments.tables, arguments.limits, arguments.benches, arguments.corner)
        rows = verdicts(found, read_stimuli(arguments.benches, arguments.limits))
        print(report(found, rows))
        print(f"equations: {time.perf_counter() - started:.1f} s for {len(found['corner'])} corners")
        failed = not all(row[-1] for row in rows)
        if arguments.compare:
            started = time.perf_counter()
            fastest = found["corner"][least(found["fall"])]
            points = compare(arguments.sizing, fastest, arguments.tables, arguments.limits, arguments.benches,
                             arguments.netlist, arguments.folder, arguments.workers)
            print(comparison_report(points))
            print(f"benches: {time.perf_counter() - started:.1f} s")
            failed = failed or not all(point.agrees for point, _ in points)
    except (EquationError, TableError, KitError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

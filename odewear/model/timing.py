import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..kit import KitError, read_corners
from .equations import HOLD_SUPPLY
from .ladder import EquationError, Expressions, corner_parameters, subcircuit

PERMITTIVITY = 8.8541878128e-12
SQUARE_MICRON = 1e-12
PARTS = {
    "nfet": {"model": "name", "width": "size"},
    "pfet": {"model": "name", "width": "size"},
    "logic": {"length": "size"},
    "gain": {"length": "size", "cap_length": "size", "caps": "count"},
    "filter": {"length": "size", "nfets": "count", "pfets": "count", "cap_length": "size", "caps": "count"},
    "output": {"length": "size", "nfets": "count", "pfets": "count", "hold_pfets": "count", "cap_length": "size",
               "hold_caps": "count"},
}
LIMITS = {"detect": "brownout_detect", "ramp_low": "ramp_10us_low", "window": "trip_fall"}
UNITS = {"us": 1e-6, "ns": 1e-9, "V": 1.0}
NODES = 4
EDGE_STEPS = 100
RAMP_STEPS = 30
# Where the kill device holds the slow node at vss, the hold gate crosses the hold device's threshold in the ramp's
# last steps and the hold device empties rst_n within a fraction of a step, past which one trapezoidal step
# overshoots to vss. Four steps of rst_n to each of the gate's read within 1 % of ten times as many of both.
RST_STEPS = 4
BISECTIONS = 32
# below half the hold supply no device of the output stage conducts at any corner, so rst_n follows vdd there
RAMP_START = 0.5
TOLERANCE = 1.5
# the brownout bench is held within this factor of the detection, and the search takes it as its margin
DETECT_TOLERANCE = 1.25
# gates taken at their capacitance at bias: unit kind, and the section and keys of their length and count
CAPACITORS = {"hold": ("pfet", "output", "cap_length", "hold_caps"), "gain": ("nfet", "gain", "cap_length", "caps"),
              "slow": ("nfet", "filter", "cap_length", "caps"), "hold_ground": ("nfet", "output", "length", "nfets")}
SLEW_POINTS = 80
SLEW_CURRENTS = 9
# the gain stage has switched when its output is this fraction of vdd, as the dip deck reads it
SWITCHED = 0.9
GLITCH_CORNER = "ff_27"
NETLIST = "cells/por.spice"


# stimuli and limits

@dataclass(frozen=True)
class Stimuli:
    supply: float
    dip_supply: float
    dip: float
    edge: float
    brownout_edge: float
    brownout_supply: float
    ramp_supply: float
    rise: float
    load: float
    detect: float
    ramp_low: float
    window: float

    def charge(self, tolerance=1.0):
        """Charge that the hold device must remove from rst_n on the ramp for rst_n to be at its limit over
        `tolerance` when vdd reaches the hold supply, against what the load to vdd brings."""
        return self.load * (HOLD_SUPPLY - self.ramp_low / tolerance)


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
                   brownout_edge=pick(brownout, "edge", "brownout.sp"),
                   brownout_supply=pick(brownout, "low", "brownout.sp"), ramp_supply=supply,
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
    def read(name, card, expressions):
        thickness = card.get("toxe", card.get("tox"))
        if thickness is None or "epsrox" not in card:
            raise EquationError(f"model {name} of {model} gives no toxe or epsrox")
        value = float(expressions.evaluate(card["epsrox"])) * PERMITTIVITY / float(expressions.evaluate(thickness))
        if not value > 0:
            raise EquationError(f"model {name} of {model} gives a gate capacitance of {value:.4g} F/m2")
        return value

    return every_bin(kit, corner, model, read, "gate capacitances", "F/m2")


@lru_cache(maxsize=None)
def overlap(kit, corner, model, sides=("cgso", "cgdo")):
    """Gate overlap capacitance per width of the source and drain sides, from every bin of the kit's model, which must
    agree.

    The bias-dependent cgsl and cgdl terms are left out, a sixth of the overlap for the nfet and a twentieth for the
    pfet at most.
    """
    def read(name, card, expressions):
        if not all(side in card for side in sides):
            raise EquationError(f"model {name} of {model} gives no {' or '.join(sides)}")
        return sum(float(expressions.evaluate(card[side])) for side in sides)

    return every_bin(kit, corner, model, read, "overlaps", "F/m")


def every_bin(kit, corner, model, read, what, unit):
    """One value that read(name, card, expressions) gives alike for every bin of the kit's model at a corner."""
    circuit = subcircuit(kit, corner, model)
    if not circuit.models:
        raise EquationError(f"{model} in {circuit.path.name} has no model cards")
    expressions = Expressions(corner_parameters(kit, corner))
    try:
        found = {name: read(name, card, expressions) for name, card in circuit.models.items()}
    except EquationError as error:
        raise EquationError(f"{error} in {circuit.path.name}") from None
    if max(found.values()) - min(found.values()) > 1e-9 * max(abs(value) for value in found.values()):
        raise EquationError(f"the bins of {model} in {circuit.path.name} give {what} from "
                            f"{min(found.values()):.4g} to {max(found.values()):.4g} {unit}")
    return next(iter(found.values()))


def loads(sizing, oxides):
    """Gate capacitances of the output chain from the drawn gate areas, in farads.

    slow_gates is the slow node's gates other than its capacitors, hold_gates the output pmos's gates on the hold
    gate, cmp the gain stage's gates and gain the slow stacks' gates. Overlap and fringe terms (2 % to 4 % of a capacitor unit's gate, a third of a short output
    unit's), the junctions of the drains, and the shorter effective length of the kit's models are left out.
    """
    def area(kind, length, count):
        return (np.asarray(oxides[kind], float) * np.asarray(sizing[kind]["width"], float) * np.asarray(length, float)
                * np.asarray(count, float) * SQUARE_MICRON)

    slow, output, gain = sizing["filter"], sizing["output"], sizing["gain"]
    slow_gates = area("nfet", sizing["logic"]["length"], 1) + area("pfet", output["length"], output["hold_pfets"])
    hold_gates = area("pfet", output["length"], output["pfets"])
    return {
        "slow": area("nfet", slow["cap_length"], slow["caps"]) + slow_gates,
        "slow_gates": slow_gates,
        "stack": area("pfet", slow["length"], slow["pfets"]),
        "gain": area("nfet", slow["length"], slow["nfets"]) + area("pfet", slow["length"], slow["pfets"]),
        "cmp": area("nfet", gain["length"], 1) + area("pfet", gain["length"], 1),
        "hold_inverter": area("pfet", output["length"], output["hold_pfets"]),
        "hold": area("pfet", output["cap_length"], output["hold_caps"]) + hold_gates,
        "hold_gates": hold_gates,
        "hold_ground": area("nfet", output["length"], output["nfets"]),
    }


class Gates:
    """Gate capacitance of one capacitor unit against the voltage across it, one curve a row, and its charge from
    0 V. The capacitance is linear between the points, the charge its exact integral, and past the ends both go on
    at the nearer end's capacitance."""

    def __init__(self, voltages, capacitance):
        self.voltages = np.asarray(voltages, float)
        self.capacitance = np.asarray(capacitance, float)
        areas = (self.capacitance[..., 1:] + self.capacitance[..., :-1]) / 2 * np.diff(self.voltages)
        self.charges = np.concatenate([np.zeros(self.capacitance.shape[:-1] + (1,)), np.cumsum(areas, axis=-1)],
                                      axis=-1)

    @classmethod
    def flat(cls, capacitance):
        capacitance = np.asarray(capacitance, float)[..., None]
        return cls([0.0, 1.0], np.concatenate([capacitance, capacitance], axis=-1))

    def at(self, voltage):
        """The capacitance and the charge from 0 V at each voltage; the rows are the voltages' last axis."""
        voltage = np.asarray(voltage, float)
        shape = np.broadcast_shapes(voltage.shape, self.capacitance.shape[:-1])
        voltage = np.broadcast_to(voltage, shape)
        inside = np.clip(voltage, self.voltages[0], self.voltages[-1])
        index = np.clip(np.searchsorted(self.voltages, inside, side="right") - 1, 0, len(self.voltages) - 2)

        def pick(table, offset):
            table = np.broadcast_to(table, shape + self.voltages.shape)
            return np.take_along_axis(table, (index + offset)[..., None], axis=-1)[..., 0]

        low, span = self.voltages[index], np.diff(self.voltages)[index]
        first = pick(self.capacitance, 0)
        slope = (pick(self.capacitance, 1) - first) / span
        offset = inside - low
        capacitance = first + slope * offset
        charge = pick(self.charges, 0) + first * offset + slope * offset ** 2 / 2 + capacitance * (voltage - inside)
        return capacitance, charge


def capacitors(sizing, oxides, gates=None):
    """The count and the unit's Gates of each group of gate capacitors; at the oxide's capacitance without gates."""
    found = {}
    for name, (kind, section, length, count) in CAPACITORS.items():
        unit = gates[name] if gates is not None else Gates.flat(
            np.asarray(oxides[kind], float) * np.asarray(sizing[kind]["width"], float)
            * np.asarray(sizing[section][length], float) * SQUARE_MICRON)
        found[name] = (np.asarray(sizing[section][count], float), unit)
    return found


def unit_gates(tables, kit, rows):
    """The Gates of each group taken at bias for rows of (corner, sizing): the device tables' intrinsic capacitance
    of the unit with its drain, source and body tied, and its overlap from the kit's cards. drains is the hold
    inverter's drain overlap on the hold gate, in farads."""
    def side(corner, sizing, kind, sides=("cgso", "cgdo")):
        return overlap(kit, corner, sizing[kind]["model"], sides) * sizing[kind]["width"] * 1e-6

    found = {}
    for name, (kind, section, length, _) in CAPACITORS.items():
        curves = [tables.gate(corner.name, kind, sizing[kind]["width"], sizing[section][length])
                  + side(corner, sizing, kind) for corner, sizing in rows]
        found[name] = Gates(tables.data(rows[0][0].name)["vgs"], np.array(curves))
    found["drains"] = np.array([side(corner, sizing, "nfet", ("cgdo",))
                                + sizing["output"]["hold_pfets"] * side(corner, sizing, "pfet", ("cgdo",))
                                for corner, sizing in rows])
    return found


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


def slow_fall(devices, sizing, oxides, vdd, switching, threshold, nodes=NODES, gates=None):
    """Delay of the slow node from the supply to the hold inverter's switching point, once the gain stage has switched.

    The pmos stack's channel charge, its gate capacitance times its drive beyond threshold, goes half to each end
    as the gain stage switches, so the slow node starts above the supply. The integral of C dV / I over the stacks'
    net current, with the slow node's capacitors at their capacitance at bias, is taken by Gauss-Legendre quadrature.
    """
    load = loads(sizing, oxides)
    count, unit = capacitors(sizing, oxides, gates)["slow"]
    vdd, switching, threshold, other, stack = batch(vdd, switching, threshold, load["slow_gates"], load["stack"])

    def capacitance(node):
        return count * unit.at(node)[0] + other

    start = vdd + stack / 2 * np.maximum(vdd - threshold, 0.0) / capacitance(vdd)
    points, weights = np.polynomial.legendre.leggauss(nodes)
    half = (start - switching) / 2
    total = 0 * vdd
    for point, weight in zip(points, weights):
        node = switching + half * (point + 1)
        net = devices.stack("msn", vdd, node) - devices.stack("msp", 0 * vdd, np.maximum(vdd - node, 0.0))
        total = total + weight * capacitance(node) / np.where(net > 0, net, np.nan)
    return half * total


def comparator_slew(devices, sizing, oxides, low, gates=None, points=SLEW_POINTS, currents=SLEW_CURRENTS):
    """Time that cmp takes from the low supply of a brown-out down to where the gain stage has switched.

    cmp is taken to start at the low supply, which it follows down the edge. The cells' net current, with rst_n
    still high, then discharges the gain capacitors at their capacitance at bias and the gain stage's gates. Below
    the gain stage's switching point its pmos charges the slow stacks' gates, and the gain stage has switched when
    that charge has brought them to SWITCHED of vdd. cmp steps down from the supply to 0 V on a grid, and the cells
    are solved at a few of its points and taken as linear between them. A row whose cells never switch the gain
    stage reads nan.
    """
    load = loads(sizing, oxides)
    count, unit = capacitors(sizing, oxides, gates)["gain"]
    low, fixed, gain = batch(low, load["cmp"], load["gain"])
    fractions = np.linspace(1.0, 0.0, points + 1)
    grid = low[..., None] * fractions

    # cells at a few points
    taps = devices.taps(low, True)
    sampled = np.linspace(1.0, 0.0, currents)
    into = np.stack([devices.cell("n", taps.tap_n, low, low * fraction).output
                     + devices.cell("p", low - taps.tap_p, low, low * fraction).output for fraction in sampled], axis=-1)
    weights = np.stack([np.interp(fractions[::-1], sampled[::-1], column[::-1])[::-1]
                        for column in np.eye(currents)])
    into = into @ weights

    # time and the gain node's charge down the grid
    capacitance = count[..., None] * unit.at(grid.T)[0].T + fixed[..., None]
    half = low[..., None] / 2 + 0 * grid
    charging = np.maximum(devices.fet("mgp", low[..., None] - grid, half) - devices.fet("mgn", grid, half), 0.0)
    pace = np.where(into < 0, capacitance / np.where(into < 0, -into, 1.0), np.inf)
    gaining = charging * np.where(charging > 0, pace, 0.0)
    step = low[..., None] * (fractions[:-1] - fractions[1:])

    def cumulative(rate):
        return np.concatenate([0 * low[..., None], np.cumsum((rate[..., 1:] + rate[..., :-1]) / 2 * step, axis=-1)],
                              axis=-1)

    times, gathered = cumulative(pace), cumulative(gaining)
    needed = SWITCHED * gain * low
    reached = gathered >= needed[..., None]
    after = np.argmax(reached, axis=-1)[..., None]
    before = np.maximum(after - 1, 0)

    def at(values, place):
        return np.take_along_axis(values, place, axis=-1)[..., 0]

    span = at(gathered, after) - at(gathered, before)
    share = np.clip((needed - at(gathered, before)) / np.where(span > 0, span, 1.0), 0.0, 1.0)
    start, stop = at(times, before), at(times, after)
    finite = np.isfinite(start) & np.isfinite(stop)
    start, stop = np.where(finite, start, 0.0), np.where(finite, stop, 0.0)
    return np.where(np.any(reached, axis=-1) & finite, start + share * (stop - start), np.nan)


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


def ramp_hold(devices, sizing, oxides, supply, rise, load, end=HOLD_SUPPLY, start=RAMP_START, steps=RAMP_STEPS,
              gates=None):
    """The hold gate and rst_n when a ramp of vdd from 0 V to `supply` in `rise` seconds reaches `end`.

    The gate follows vdd through the hold capacitors, against the hold device's own gate to vss, and the hold
    inverter's pmos pulls it up. The slow node on that pmos's gate follows vdd through the same gate, since the gain
    node sits midway between the rails at this supply and drives neither stack, until the kill device sinks what
    that gate couples (ramp_slow). The hold capacitors and the hold
    device's gate take their capacitance at bias, and each step balances the gate's charge. Near zero bias both
    are about half the oxide's, so the gate's lag rests on both. The drain overlaps of the hold device and of the
    hold inverter count to vss, where rst_n ends and near which the slow node stays. rst_n follows vdd through the
    load until the hold device sinks what the load couples. Both nodes take trapezoidal steps, each solved by
    bisection, rst_n RST_STEPS of its own to each of the gate's.
    """
    capacitance = loads(sizing, oxides)
    units = capacitors(sizing, oxides, gates)
    (caps, unit), (count, ground) = units["hold"], units["hold_ground"]
    drains = 0.0 if gates is None else gates["drains"]
    supply, rise, load, end, other, coupling, node = batch(
        supply, rise, load, end, capacitance["hold_gates"], capacitance["hold_inverter"], capacitance["slow"])

    def coupled(across):
        return caps * unit.at(across)[1] + other * across

    def grounded(gate):
        return count * ground.at(gate)[1] + drains * gate

    def lift(vdd, hold, slow):
        return devices.fet("mo1p", vdd - slow, vdd - hold) - devices.fet("mo1n", slow, hold)

    rate = supply / rise
    step = (end - start) / steps
    first = start + 0 * step
    gate = bisect(lambda hold: grounded(hold) - coupled(first - hold), 0 * first, first)
    rst = first
    slow = ramp_slow(devices, first, rate, coupling, node)
    for number in range(1, steps + 1):
        before, vdd = start + (number - 1) * step, start + number * step
        held, previous, lagging = gate, rst, slow
        slow = ramp_slow(devices, vdd, rate, coupling, node)
        pulled, stored = lift(before, held, lagging), grounded(held) - coupled(before - held)
        gate = bisect(lambda hold: grounded(hold) - coupled(vdd - hold) - stored
                      - step / rate * (lift(vdd, hold, slow) + pulled) / 2, 0 * vdd, vdd)

        # rst_n in shorter steps, vdd and the gate linear between the gate's steps
        short = step / RST_STEPS
        for part in range(1, RST_STEPS + 1):
            previous = rst
            sunk = sink(devices, before + (part - 1) * short, held + (gate - held) * (part - 1) / RST_STEPS, previous)
            supply_at, gate_at = before + part * short, held + (gate - held) * part / RST_STEPS
            rst = bisect(lambda output: load * (output - previous - short)
                         + short / rate * (sink(devices, supply_at, gate_at, output) + sunk) / 2, 0 * vdd, vdd)
    return gate, rst


def ramp_slow(devices, vdd, rate, coupling, node):
    """The slow node on the ramp: where the kill device sinks what the hold inverter's gate couples from vdd, or the
    coupled share of vdd where the kill device cannot sink that much.

    The flag is taken at vdd, since the sense device's gate on the ladder stays below its threshold up to the hold
    supply and the flag's chain charges the kill device's gate within a few tens of nanoseconds. At 125 C the sense
    device already conducts at 1 V and holds the flag up to 170 mV lower (sf_125), which moves the slow node by
    under 0.2 mV. The node settles within a few tenths of a microsecond, so it is taken at rest at each step.
    """
    vdd, rate, coupling, node = batch(vdd, rate, coupling, node)
    return bisect(lambda slow: devices.fet("mfk", vdd, slow) - coupling * rate, 0 * vdd, vdd * coupling / node)


def sink(devices, vdd, gate, rst):
    """Current that the output stage takes from rst_n: the hold device's less the output pmos's."""
    vdd, gate, rst = batch(vdd, gate, rst)
    return (devices.fet("mo2n", gate, rst)
            - devices.fet("mo2p", np.maximum(vdd - gate, 0.0), np.maximum(vdd - rst, 0.0)))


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

FIGURES = (("switching", "switch_v", "8.3f", 1), ("fall", "fall_ns", "8.0f", 1e9), ("slew", "slew_us", "8.2f", 1e6),
           ("detect", "detect_us", "9.2f", 1e6), ("dip_slow", "slow_v", "7.3f", 1), ("peak", "peak_v", "7.3f", 1),
           ("bound", "bound_v", "7.3f", 1), ("threshold", "vth_v", "7.3f", 1), ("ramp_gate", "gate_v", "7.4f", 1),
           ("ramp_rst", "rst_v", "7.3f", 1), ("charge", "charge_pc", "9.3f", 1e12))


def figures_of(devices, sizing, oxides, stack_threshold, hold_threshold, stimuli, gates=None):
    """The timing and charge figures of each row of devices, from the rows' sizing, gate capacitances per area, the
    thresholds of the slow node's pmos stack and of the hold device, and the capacitor units' Gates.

    The hold gate's peak is taken after the glitch's dip, and as a bound with the slow node at the dip's supply when
    vdd returns, the most that any dip shorter than the detection gives, since the slow node cannot fall below vdd
    while the gain stage is low. The detection is counted from vdd falling through the window's top, as the
    brownout bench counts it: the rest of the edge, cmp's slew and the slow node's fall. The charge is what the hold
    device removes from rst_n on the 10 us ramp, the load times vdd less rst_n at the hold supply.
    """
    low, high, brownout = stimuli.dip_supply, stimuli.supply, stimuli.brownout_supply
    switching = switching_point(devices, low + 0 * stack_threshold)
    fall = slow_fall(devices, sizing, oxides, low, switching, stack_threshold, gates=gates)
    falling = fall if brownout == low else slow_fall(
        devices, sizing, oxides, brownout, switching_point(devices, brownout + 0 * stack_threshold), stack_threshold,
        gates=gates)
    slew = comparator_slew(devices, sizing, oxides, brownout + 0 * stack_threshold, gates)
    edge = stimuli.brownout_edge * (stimuli.window - brownout) / (high - brownout)
    gate, rst = ramp_hold(devices, sizing, oxides, stimuli.ramp_supply, stimuli.rise, stimuli.load, gates=gates)
    dip_slow = slow_after_dip(devices, sizing, oxides, low, high, stimuli.dip)
    return {
        "switching": switching,
        "fall": fall,
        "slew": slew,
        "detect": edge + slew + falling,
        "dip_slow": dip_slow,
        "peak": hold_peak(devices, sizing, oxides, low, high, stimuli.edge, dip_slow),
        "bound": hold_peak(devices, sizing, oxides, low, high, stimuli.edge, low),
        "threshold": np.asarray(hold_threshold, float),
        "ramp_gate": gate,
        "ramp_rst": rst,
        "charge": stimuli.load * (HOLD_SUPPLY - rst),
    }


def least(values):
    """Index of the least value; a missing figure (NaN) is picked first, so that it fails."""
    values = np.asarray(values, float)
    missing = np.flatnonzero(~np.isfinite(values))
    return int(missing[0]) if missing.size else int(np.argmin(values))


def greatest(values):
    values = np.asarray(values, float)
    missing = np.flatnonzero(~np.isfinite(values))
    return int(missing[0]) if missing.size else int(np.argmax(values))


def verdicts(found, stimuli):
    """Each check as (what, corner, value, bound, met), at the equations' face value; a missing figure is never met."""
    names = found["corner"]
    rows = []
    fastest, slowest = least(found["fall"]), greatest(found["detect"])
    rows.append(("slow node delay at the fastest corner against the glitch's dip", names[fastest],
                 found["fall"][fastest], stimuli.dip, found["fall"][fastest] > stimuli.dip))
    rows.append(("detection at the slowest corner against its limit", names[slowest],
                 found["detect"][slowest], stimuli.detect, found["detect"][slowest] < stimuli.detect))
    margins = np.asarray(found["threshold"], float) - np.asarray(found["peak"], float)
    worst = least(margins)
    rows.append(("hold gate's peak on the return edge against the hold device's threshold", names[worst],
                 found["peak"][worst], found["threshold"][worst], bool(margins[worst] > 0)))
    lowest = least(found["charge"])
    rows.append(("charge removed from rst_n on the 10 us ramp against what the load brings", names[lowest],
                 found["charge"][lowest], stimuli.charge(), found["charge"][lowest] >= stimuli.charge()))
    return rows


def report(found, rows):
    lines = [f"{'corner':8s} " + " ".join(f"{title:>{int(form.split('.')[0])}s}" for _, title, form, _ in FIGURES)]
    for number, corner in enumerate(found["corner"]):
        lines.append(f"{corner:8s} " + " ".join(f"{found[key][number] * scale:{form}}" for key, _, form, scale in FIGURES))
    for what, corner, value, bound, met in rows:
        lines.append(f"{'met' if met else 'MISSED'}: {what}, {corner}: {value:.4g} against {bound:.4g}")
    return "\n".join(lines)

import functools
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, root

from ..kit import Kit, read_corners
from ..sizing import OPTIONAL, read_sizing
from ..tables import TableError, Tables
from .ladder import EquationError, Expressions, corner_parameters, local_values, read_unit, subcircuit, taps
from .ladder import chain as series

HOLD_SUPPLY = 1.0
QUIESCENT_SUPPLY = 3.3
HOLD_CORNERS = ("ss_m40", "fs_m40")
SIGMA_CORNER = "tt_27"
SEARCH = (2.0, 3.6)
VDD_STEP = 1e-3
THRESHOLD_VDS = 0.05
OFF_GATE = 0.4
LINEAR_DRAIN = 1e-3


# devices of the block

def devices(sizing):
    """Each transistor group of the template: kind, length and units in parallel (or in series for the stacks)."""
    cells, mirror = (sizing["ncell"], sizing["pcell"]), sizing["mirror"]["length"]
    mirrored = sizing["mirror"].get("units", 1)
    # the template draws the sense and kill devices only with the flag's chain, so without it they have no units
    supply = sizing.get("supply", {})
    flagged = 1 if supply.get("resistors", 0) else 0
    return {
        "mh": ("nfet", sizing["switch"]["length"], sizing["switch"]["units"]),
        "mna": ("nfet", cells[0]["length"], cells[0]["units"]),
        "mnb": ("nfet", cells[0]["length"], cells[0]["units"] * cells[0]["ratio"]),
        "mpl": ("pfet", mirror, mirrored), "mpm": ("pfet", mirror, mirrored),
        "mpa": ("pfet", cells[1]["length"], cells[1]["units"]),
        "mpb": ("pfet", cells[1]["length"], cells[1]["units"] * cells[1]["ratio"]),
        "mnl": ("nfet", mirror, mirrored), "mnm": ("nfet", mirror, mirrored),
        "mgn": ("nfet", sizing["gain"]["length"], 1), "mgp": ("pfet", sizing["gain"]["length"], 1),
        "msn": ("nfet", sizing["filter"]["length"], sizing["filter"]["nfets"]),
        "msp": ("pfet", sizing["filter"]["length"], sizing["filter"]["pfets"]),
        "mo1n": ("nfet", sizing["logic"]["length"], 1),
        "mo1p": ("pfet", sizing["output"]["length"], sizing["output"]["hold_pfets"]),
        "mo2n": ("nfet", sizing["output"]["length"], sizing["output"]["nfets"]),
        "mo2p": ("pfet", sizing["output"]["length"], sizing["output"]["pfets"]),
        "mfs": ("nfet", supply.get("length", OPTIONAL["supply", "length"]), flagged),
        "mfk": ("nfet", supply.get("kill_length", OPTIONAL["supply", "kill_length"]), flagged),
    }


STACKS = ("msn", "msp")
CHAINS = {"rl": ("ladder", "bottom"), "ro": ("ladder", "offset"), "rg": ("ladder", "group"), "rt": ("ladder", "top"),
          "rnd": ("ncell", "degeneration"), "rnc": ("ncell", "common"), "rpd": ("pcell", "degeneration"),
          "rpc": ("pcell", "common"), "rh": ("output", "pullup"), "rf": ("supply", "resistors")}
# the groups and chains whose mismatch moves the trip
TRIP = ("mh", "mna", "mnb", "mpl", "mpm", "mpa", "mpb", "mnl", "mnm", "mgn", "mgp", "rl", "ro", "rg", "rt", "rnd", "rnc",
        "rpd", "rpc")
# the cells as magnitudes from their own rail: single unit, ratio units, mirror diode, mirror output, chains
SIDES = {"n": ("mna", "mnb", "mpl", "mpm", "rnd", "rnc"), "p": ("mpa", "mpb", "mnl", "mnm", "rpd", "rpc")}


@dataclass
class Cell:
    side: str
    gate: float
    vdd: float
    cmp: float
    output: float
    single: float
    ratio: float
    mirrored: float
    source: float
    degenerated: float
    diode: float


class Block:
    """The block's hand equations at one corner, from the device tables and the kit's resistor model.

    shifts holds mismatch: a threshold shift in volts for a transistor group (by its template prefix) and a
    relative change for a resistor chain.
    """

    def __init__(self, sizing, tables, corner, unit, restored=False, shifts=None):
        self.sizing, self.tables, self.corner, self.unit = sizing, tables, corner, unit
        self.restored = restored
        self.shifts = dict(shifts or {})
        self.devices = devices(sizing)
        unknown = set(self.shifts) - set(self.devices) - set(CHAINS)
        if unknown:
            raise EquationError(f"no device or chain {', '.join(sorted(unknown))} to shift")
        self._last = {}
        if corner.name not in tables.corners:
            raise EquationError(f"no device table for corner {corner.name} in {tables.folder}: run make tables")

    def shifted(self, **shifts):
        block = Block(self.sizing, self.tables, self.corner, self.unit, self.restored, {**self.shifts, **shifts})
        block._last = dict(self._last)
        return block

    def laddered(self, counts):
        """The block with other unit counts of the ladder, its cells solved first from this block's last solutions."""
        sizing = dict(self.sizing, ladder=dict(self.sizing["ladder"], **counts))
        block = Block(sizing, self.tables, self.corner, self.unit, self.restored, self.shifts)
        block._last = dict(self._last)
        return block

    # transistors

    def fet(self, name, vgs, vds, vsb=0.0, terminal="drain"):
        """Current of a group of units in parallel, from its magnitudes of vgs, vds and vsb.

        A gate below its source is clipped to zero, where the tables end and the unit is off, and a drain below its
        source to zero, since no group here conducts backwards at a solution.
        """
        kind, length, units = self.devices[name]
        vgs = max(vgs - self.shifts.get(name, 0.0), 0.0)
        width = self.sizing[kind]["width"]
        return units * self.tables.current(self.corner.name, kind, width, length, vgs, max(vds, 0.0), vsb, terminal)

    def diode(self, name, current):
        """Gate-source voltage of a diode-connected group carrying the current."""
        # a margin below the tables' top leaves room for a mismatch shift
        top = float(self.tables.data(self.corner.name)["vgs"][-1]) - 0.1
        error = lambda voltage: math.log(self.fet(name, voltage, voltage)) - math.log(current)
        if error(1e-3) > 0 or error(top) < 0:
            raise EquationError(f"{name} at {self.corner.name} cannot carry {current:g} A as a diode within the tables")
        return brentq(error, 1e-3, top, xtol=1e-9)

    def inverter(self, low, high, vin, vdd, pullup=None, kill=None):
        """Output of an inverter from its nmos and pmos groups, where their currents are equal, and that current.

        pullup names a chain from vdd to the output, whose current adds to the pmos group's. kill is the gate of the
        kill device, whose current adds to the nmos group's, or None where the block has none.
        """
        def sink(vout):
            extra = self.fet("mfk", kill, vout) if kill is not None else 0.0
            if low in STACKS:
                return self.stack(low, vin, vout) + extra
            return self.fet(low, vin, vout) + extra

        def source(vout):
            extra = self.chain(pullup, vdd, vout) if pullup and self.count(pullup) else 0.0
            if high in STACKS:
                return self.stack(high, vdd - vin, vdd - vout) + extra
            return self.fet(high, vdd - vin, vdd - vout) + extra

        vout = brentq(lambda out: sink(out) - source(out), 0.0, vdd, xtol=1e-9)
        return vout, sink(vout)

    def stack(self, name, vg, vd):
        """Current of units in series with one gate.

        A stack whose gate is well below threshold leaves its upper units with their gates below their sources,
        where the tables end, so its leakage is bounded by the bottom unit's alone at the whole drain voltage.
        """
        kind, length, units = self.devices[name]
        if vd <= 0:
            return 0.0
        if units == 1:
            return self.fet(name, vg, vd)
        if vd < LINEAR_DRAIN:
            # far below the thermal voltage the stack is a conductance, and the tables' stack search cannot start
            return self.stack(name, vg, LINEAR_DRAIN) * vd / LINEAR_DRAIN
        try:
            return self.tables.series_current(self.corner.name, kind, self.sizing[kind]["width"], length, units,
                                              max(vg, 0.0), vd)
        except TableError:
            if vg > OFF_GATE:
                raise
            return self.tables.current(self.corner.name, kind, self.sizing[kind]["width"], length, max(vg, 0.0), vd)

    # resistors

    def count(self, name):
        section, key = CHAINS[name]
        return self.sizing.get(section, {}).get(key, 0)

    def chain(self, name, first, last):
        # one step of the fixed point: a cell's chain spans a few hundred millivolts, over which the substrate
        # term changes each unit by less than 1e-4
        return series(self.unit, self.count(name), first, last, self.restored, 1 + self.shifts.get(name, 0.0), 1)[0]

    # ladder

    def taps(self, vdd, closed):
        """The taps, with the switch's gate at vdd while rst_n is high and at vss while it is low."""
        switch = (lambda low, high: self.fet("mh", vdd - low, high - low, low)) if closed else None
        scales = {key: 1 + self.shifts.get(name, 0.0) for name, (section, key) in CHAINS.items() if section == "ladder"}
        return taps(self.unit, self.sizing["ladder"], vdd, switch, self.restored, scales)

    # low-supply reset

    def flag(self, ladder):
        """The flag and the current of its chain from vdd, where that current equals the sense device's, with the
        sense device's gate `tap` units above tap_p on the ladder's top section; None and zero without the chain."""
        if not self.count("rf"):
            return None, 0.0
        vdd = ladder.vdd
        top = series(self.unit, self.count("rt"), ladder.tap_p, vdd, self.restored, 1 + self.shifts.get("rt", 0.0))[1]
        gate = float(top[self.sizing["supply"]["tap"]])

        # The chain spans the whole supply, so it takes the ladder's three steps of the fixed point.
        def flowing(flag):
            return series(self.unit, self.count("rf"), vdd, flag, self.restored, 1 + self.shifts.get("rf", 0.0), 3)[0]

        flag = brentq(lambda flag: flowing(flag) - self.fet("mfs", gate, flag), 0.0, vdd, xtol=1e-9)
        return flag, flowing(flag)

    # threshold cells

    def cell(self, side, gate, vdd, cmp):
        """Current a threshold cell puts into cmp, with its gate `gate` volts from its rail.

        The nmos cell's single units feed its pmos mirror and its ratio units sink from cmp; the pmos cell's single
        units source into cmp and its ratio units feed the nmos mirror. Voltages are magnitudes from the cell's rail,
        so the bodies (on the rails) see the sources' magnitudes as vsb. Drain currents stand for the currents in
        the resistors, since the source current holds ngspice's junction gmin, which changes sign at zero gate drive.
        """
        single, ratio, diode, output, degeneration, common = SIDES[side]
        absolute = (lambda value: value) if side == "n" else (lambda value: vdd - value)
        other = cmp if side == "n" else vdd - cmp

        def currents(source, degenerated, diode_voltage):
            drain = vdd - diode_voltage
            drains = (drain, other) if side == "n" else (other, drain)
            return (self.fet(single, gate - source, drains[0] - source, source),
                    self.fet(ratio, gate - degenerated, drains[1] - degenerated, degenerated))

        def residuals(point):
            source, degenerated, diode_voltage = point
            if not 0 < source < degenerated < gate or not 0 < diode_voltage < vdd:
                return np.full(3, 1e3)
            first, second = currents(source, degenerated, diode_voltage)
            through = abs(self.chain(common, absolute(source), absolute(0.0)))
            across = abs(self.chain(degeneration, absolute(degenerated), absolute(source)))
            mirrored = first if side == "n" else second
            carried = self.fet(diode, diode_voltage, diode_voltage)
            if min(first, second, through, across, carried) <= 0:
                return np.full(3, 1e3)
            return np.array([math.log((first + second) / through), math.log(second / across), math.log(carried / mirrored)])

        key = (side, self.restored)
        solution = None
        if key in self._last:
            found = root(residuals, self._last[key], method="hybr", options={"xtol": 1e-11})
            if found.success and np.max(np.abs(residuals(found.x))) < 1e-7:
                solution = found.x
        if solution is None:
            solution = self.bracketed(side, gate, vdd, currents, absolute)
        self._last[key] = solution
        source, degenerated, diode_voltage = solution

        first, second = currents(source, degenerated, diode_voltage)
        copy = self.fet(output, diode_voltage, vdd - cmp if side == "n" else cmp)
        out = copy - second if side == "n" else first - copy
        return Cell(side, gate, vdd, cmp, out, first, second, copy, absolute(source), absolute(degenerated), diode_voltage)

    def bracketed(self, side, gate, vdd, currents, absolute):
        """The cell's sources and mirror diode by nested bracketing: slow, but it cannot leave the cell's ranges."""
        _, _, diode, _, degeneration, common = SIDES[side]
        diode_voltage = min(1.2, vdd / 2)
        for _ in range(20):
            def branches(source):
                def error(degenerated):
                    return currents(source, degenerated, diode_voltage)[1] - abs(
                        self.chain(degeneration, absolute(degenerated), absolute(source)))

                degenerated = brentq(error, source, gate, xtol=1e-11) if source < gate else gate
                return currents(source, degenerated, diode_voltage), degenerated

            def balance(source):
                (first, second), _ = branches(source)
                return first + second - abs(self.chain(common, absolute(source), absolute(0.0)))

            source = brentq(balance, 0.0, gate, xtol=1e-11)
            (first, second), degenerated = branches(source)
            updated = self.diode(diode, first if side == "n" else second)
            if abs(updated - diode_voltage) < 1e-8:
                return np.array([source, degenerated, updated])
            diode_voltage = updated
        raise EquationError(f"the {side}mos cell's mirror did not settle at {self.corner.name}")

    def gain_threshold(self, vdd):
        """The gain stage's switching point, where its input equals its output; cmp sits there at a trip."""
        return brentq(lambda vin: self.fet("mgn", vin, vin) - self.fet("mgp", vdd - vin, vdd - vin), 0.0, vdd, xtol=1e-10)

    def summed(self, vdd, closed, cmp=None):
        """Current into cmp from both cells, with the taps of the ladder at this supply."""
        ladder = self.taps(vdd, closed)
        cmp = self.gain_threshold(vdd) if cmp is None else cmp
        ncell = self.cell("n", ladder.tap_n, vdd, cmp)
        pcell = self.cell("p", vdd - ladder.tap_p, vdd, cmp)
        return ncell.output + pcell.output, ladder, ncell, pcell

    # figures

    def trip(self, closed, guess=2.7):
        """The supply at which the current into cmp changes sign, rising with vdd, with rst_n high (closed) or low."""
        error = lambda vdd: self.summed(vdd, closed)[0]
        low, high = SEARCH
        start = min(max(guess, low), high)
        value = error(start)
        step = 0.05 if value < 0 else -0.05
        edge = start
        while True:
            following = edge + step
            if following < low - 1e-9 or following > high + 1e-9:
                raise EquationError(f"the current into cmp does not change sign between {low:g} V and {high:g} V at "
                                    f"{self.corner.name} (rst_n {'high' if closed else 'low'})")
            after = error(following)
            if (after > 0) != (value > 0):
                break
            edge, value = following, after
        return brentq(error, min(edge, following), max(edge, following), xtol=1e-7)

    def balance(self, side, vdd, cmp=None):
        """The gate voltage from the cell's rail at which its current into cmp changes sign."""
        cmp = self.gain_threshold(vdd) if cmp is None else cmp
        error = lambda gate: self.cell(side, gate, vdd, cmp).output
        top = vdd - 0.05
        if error(0.3) > 0 or error(top) < 0:
            raise EquationError(f"the {side}mos cell's current does not change sign at vdd {vdd:g} V at {self.corner.name}")
        return brentq(error, 0.3, top, xtol=1e-9)

    def balance_slope(self, side, vdd, step=0.02, cmp=None):
        """The cell's balance point and its supply sensitivity dVref/dvdd, with cmp following the gain stage."""
        above = self.balance(side, vdd + step, cmp)
        below = self.balance(side, vdd - step, cmp)
        return self.balance(side, vdd, cmp), (above - below) / (2 * step)

    def settle(self, ladder):
        """The voltage of cmp where the cells' currents into it cancel; it falls as cmp rises, so there is one."""
        vdd = ladder.vdd

        def error(cmp):
            return self.cell("n", ladder.tap_n, vdd, cmp).output + self.cell("p", vdd - ladder.tap_p, vdd, cmp).output

        low, high = 1e-6, vdd - 1e-6
        if error(high) >= 0:
            return high
        if error(low) <= 0:
            return low
        return brentq(error, low, high, xtol=1e-7)

    def quiescent(self, vdd=QUIESCENT_SUPPLY):
        """Supply current at rest above the trip, by part, in amperes."""
        ladder = self.taps(vdd, True)
        cmp = self.settle(ladder)
        ncell, pcell = self.cell("n", ladder.tap_n, vdd, cmp), self.cell("p", vdd - ladder.tap_p, vdd, cmp)
        flag, flag_current = self.flag(ladder)
        gain, gain_current = self.inverter("mgn", "mgp", cmp, vdd)
        slow, slow_current = self.inverter("msn", "msp", gain, vdd, kill=flag)
        hold, hold_current = self.inverter("mo1n", "mo1p", slow, vdd, "rh")
        rst, rst_current = self.inverter("mo2n", "mo2p", hold, vdd)
        parts = {"ladder": ladder.current, "ncell": ncell.single + self.fet("mpm", ncell.diode, vdd - cmp),
                 "pcell": pcell.single + pcell.ratio, "gain": gain_current,
                 "output": slow_current + hold_current + rst_current, "supply": flag_current}
        nodes = {"cmp": cmp, "gain": gain, "slow": slow, "hold": hold, "rst_n": rst}
        return parts, nodes | ({"flag": flag} if flag is not None else {})

    def threshold(self, name, vds=THRESHOLD_VDS):
        """Threshold of a group by the largest-slope extrapolation of its current at a small drain voltage."""
        gates = np.linspace(0.2, 2.5, 461)
        currents = np.array([self.fet(name, gate, vds) for gate in gates])
        slopes = np.gradient(currents, gates)
        best = int(np.argmax(slopes))
        return gates[best] - currents[best] / slopes[best] - vds / 2

    def hold(self, vdd=HOLD_SUPPLY):
        """The hold device's gate drive at a low supply, with rst_n low and so the switch open, against its threshold."""
        ladder = self.taps(vdd, False)
        cmp = self.settle(ladder)
        flag = self.flag(ladder)[0]
        gain = self.inverter("mgn", "mgp", cmp, vdd)[0]
        slow = self.inverter("msn", "msp", gain, vdd, kill=flag)[0]
        hold = self.inverter("mo1n", "mo1p", slow, vdd, "rh")[0]
        rst = self.inverter("mo2n", "mo2p", hold, vdd)[0]
        threshold = self.threshold("mo2n")
        found = {"vdd": vdd, "cmp": cmp, "gain": gain, "slow": slow, "gate": hold, "threshold": threshold,
                 "margin": hold - threshold, "rst_n": rst}
        return found | ({"flag": flag} if flag is not None else {})


# mismatch from the kit

@dataclass
class Mismatch:
    """One-sigma threshold shift of a unit transistor and relative change of a resistor unit, from the _mm sections."""

    nfet: dict = field(default_factory=dict)
    pfet: dict = field(default_factory=dict)
    resistor: float = 0.0


def threshold_sigma(kit, corner, model, width, length):
    """The one-sigma delvto of one unit, from the AGAUSS term of the kit's subcircuit as its _mm section switches it on."""
    circuit, expression, plain, shifted = delvto(kit, corner, model)
    instance = {"w": width, "l": length, "mult": 1.0}
    return float(shifted.evaluate(expression, local_values(shifted, circuit, instance))
                 - plain.evaluate(expression, local_values(plain, circuit, instance)))


# Every length of a model at a corner reads the same subcircuit and parameters, and reading them took most of the
# fast equations' start once the sigma was needed at every corner.
@functools.lru_cache(maxsize=64)
def delvto(kit, corner, model):
    """The subcircuit of a model, its delvto expression, and the corner's parameters without and with the mismatch
    drawn at one sigma."""
    circuit = subcircuit(kit, corner, model)
    cards = [values for name, (words, values) in circuit.instances.items() if name.startswith("m") and "delvto" in values]
    if len(cards) != 1:
        raise EquationError(f"{model} in {circuit.path.name} has {len(cards)} transistors with a delvto, not one")
    expression = cards[0]["delvto"]
    if "agauss" not in expression.lower():
        raise EquationError(f"{model} in {circuit.path.name}: delvto has no mismatch term")
    plain = Expressions(corner_parameters(kit, corner, mismatch=True))
    return circuit, expression, plain, plain.drawn(1.0)


def read_mismatch(kit, corner, sizing, unit):
    found = Mismatch(resistor=unit.sigma())
    for name, (kind, length, _) in devices(sizing).items():
        table = getattr(found, kind)
        if length not in table:
            table[length] = threshold_sigma(kit, corner, sizing[kind]["model"], sizing[kind]["width"], length)
    return found


def sigmas(sizing, mismatch):
    """One-sigma shift of every group and chain: units in parallel or in series average their draws."""
    found = {}
    for name, (kind, length, units) in devices(sizing).items():
        if name in TRIP:
            found[name] = getattr(mismatch, kind)[length] / math.sqrt(units)
    for name, (section, key) in CHAINS.items():
        if name in TRIP:
            found[name] = mismatch.resistor / math.sqrt(sizing[section][key])
    return found


def trip_sigma(block, trip, sources):
    """Sensitivity of the falling trip to each source at one sigma, and their root sum of squares.

    The trip moves by minus the change of the current into cmp over its slope with vdd, both taken as
    central differences at the trip.
    """
    slope = (block.summed(trip + VDD_STEP, True)[0] - block.summed(trip - VDD_STEP, True)[0]) / (2 * VDD_STEP)
    if not slope > 0:
        raise EquationError(f"the current into cmp does not rise with vdd at the trip at {block.corner.name}")
    parts = {}
    for name, sigma in sources.items():
        up = block.shifted(**{name: sigma / 2}).summed(trip, True)[0]
        down = block.shifted(**{name: -sigma / 2}).summed(trip, True)[0]
        parts[name] = -(up - down) / slope
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


# all corners

@dataclass
class Prediction:
    corner: str
    fall_v: float
    rise_v: float
    hyst_mv: float
    idd_ua: float
    idd_restored_ua: float
    fall_restored_v: float
    ratio_closed: float
    ratio_restored_ppm: float
    ratio_open: tuple
    switch_ohm: float
    head_share: float
    vref_n: float
    slope_n: float
    vref_p: float
    slope_p: float
    tap_gain: float
    parts_ua: dict
    sigma_mv: float = math.nan
    sigma_parts_mv: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)


def setting(kit=None, tables="build/lut", limits="signoff/por.limits.toml"):
    kit = kit or Kit()
    tables = tables if isinstance(tables, Tables) else Tables(tables)
    return kit, tables, {corner.name: corner for corner in read_corners(limits)}


def block_at(sizing, tables, corner, kit, restored=False):
    unit = read_unit(kit, corner, sizing["resistor"]["width"], sizing["resistor"]["length"], sizing["resistor"]["model"])
    return Block(sizing, tables, corner, unit, restored)


def predict_corner(sizing, tables, corner, kit, sigma=False, hold=False):
    block = block_at(sizing, tables, corner, kit)
    restored = block_at(sizing, tables, corner, kit, restored=True)
    fall = block.trip(True)
    rise = block.trip(False, guess=fall + 0.1)
    parts = block.quiescent()[0]
    restored_parts = restored.quiescent()[0]
    fall_restored = restored.trip(True, guess=fall)
    closed, opened = block.taps(fall, True), block.taps(rise, False)
    moved = restored.taps(fall, True).ratio_n / closed.ratio_n - 1
    vref_n, slope_n = block.balance_slope("n", fall)
    vref_p, slope_p = block.balance_slope("p", fall)
    derivative = (block.taps(fall + VDD_STEP, True).tap_n - block.taps(fall - VDD_STEP, True).tap_n) / (2 * VDD_STEP)
    found = Prediction(corner.name, fall, rise, 1000 * (rise - fall), 1e6 * sum(parts.values()),
                       1e6 * sum(restored_parts.values()), fall_restored, closed.ratio_n, 1e6 * moved,
                       (opened.ratio_n, opened.ratio_p),
                       closed.switch_resistance, closed.head_share, vref_n, slope_n, vref_p, slope_p,
                       1 / (derivative - slope_n), {key: 1e6 * value for key, value in parts.items()})
    if sigma:
        mismatch = read_mismatch(kit, corner, sizing, block.unit)
        found.sigma_mv, parts = trip_sigma(block, fall, sigmas(sizing, mismatch))
        found.sigma_mv *= 1000
        found.sigma_parts_mv = {key: 1000 * value for key, value in parts.items()}
    if hold:
        found.hold = block.hold()
    return found


def predict(sizing_path, tables="build/lut", limits="signoff/por.limits.toml", corners=None, workers=2):
    """The predicted figures at each corner, in the order of the corner list, one process a corner at a time."""
    read_sizing(sizing_path)
    _, found, known = setting(None, tables, limits)
    names = list(known) if corners is None else list(corners)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise EquationError(f"no corner {', '.join(unknown)} in {limits}")
    missing = [name for name in names if name not in found.corners]
    if missing:
        raise EquationError(f"no device table for corner {', '.join(missing)} in {found.folder}: run make tables")
    jobs = [(str(sizing_path), str(found.folder), str(limits), name) for name in names]
    if workers <= 1 or len(jobs) == 1:
        return [predict_job(job) for job in jobs]
    with ProcessPoolExecutor(min(workers, len(jobs)), mp_context=multiprocessing.get_context("spawn")) as pool:
        return list(pool.map(predict_job, jobs))


def predict_job(job):
    sizing_path, tables, limits, name = job
    sizing = read_sizing(sizing_path)
    kit, tables, known = setting(None, tables, limits)
    try:
        return predict_corner(sizing, tables, known[name], kit, sigma=name == SIGMA_CORNER, hold=name in HOLD_CORNERS)
    except (EquationError, TableError, ValueError) as error:
        raise EquationError(f"at {name}: {error}") from None


def report(predictions):
    """The predicted figures as a table, one row a corner, then the sigma and the low-supply hold.

    The restored columns put back the resistor body's temperature coefficient, which ngspice drops; ratio_ppm is
    the change it makes to the closed ladder's tap_n ratio.
    """
    columns = (("corner", "8s", "corner"), ("fall_v", "7.4f", "fall_v"), ("rise_v", "7.4f", "rise_v"),
               ("hyst_mv", "7.1f", "hyst_mv"), ("idd_ua", "7.3f", "idd_ua"), ("fall_rst", "8.4f", "fall_restored_v"),
               ("idd_rst", "7.3f", "idd_restored_ua"), ("ratio_ppm", "9.1f", "ratio_restored_ppm"),
               ("vref_n", "7.4f", "vref_n"), ("dvref_n", "7.4f", "slope_n"), ("vref_p", "7.4f", "vref_p"),
               ("dvref_p", "7.4f", "slope_p"), ("gain_n", "6.2f", "tap_gain"), ("ratio_n", "7.5f", "ratio_closed"),
               ("switch_k", "8.1f", "switch_kohm"), ("heads_pc", "8.3f", "heads_percent"))
    lines = [" ".join(f"{title:>{int(form.split('.')[0].rstrip('sf'))}s}" if title != "corner" else f"{title:8s}"
                      for title, form, _ in columns)]
    for found in predictions:
        values = dict(found.__dict__, switch_kohm=found.switch_ohm / 1e3, heads_percent=100 * found.head_share)
        lines.append(" ".join(f"{values[name]:{form}}" for _, form, name in columns))
    return "\n".join(lines + sigma_and_hold(predictions))


def sigma_and_hold(predictions):
    """The lines of a report that give the sigma and the low-supply hold, where they were found."""
    lines = []
    for found in predictions:
        if found.sigma_parts_mv:
            largest = sorted(found.sigma_parts_mv.items(), key=lambda item: -abs(item[1]))[:6]
            lines.append(f"sigma of fall_v at {found.corner}: {found.sigma_mv:.1f} mV; largest parts (mV per sigma): "
                         + ", ".join(f"{name} {value:+.1f}" for name, value in largest))
    for found in predictions:
        if found.hold:
            hold = found.hold
            lines.append(f"hold at {found.corner}, vdd {hold['vdd']:g} V: gate {hold['gate']:.3f} V, threshold "
                         f"{hold['threshold']:.3f} V, margin {1000 * hold['margin']:.0f} mV, rst_n {hold['rst_n']:.3f} V")
    return lines

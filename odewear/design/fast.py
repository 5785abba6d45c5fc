import copy
import math
from dataclasses import dataclass, field

import numpy as np

from ..tables import Surfaces, TableError
from .equations import (CHAINS, HOLD_CORNERS, HOLD_SUPPLY, LINEAR_DRAIN, OFF_GATE, QUIESCENT_SUPPLY, SEARCH, SIDES,
                        STACKS, THRESHOLD_VDS, VDD_STEP, Mismatch, devices, read_mismatch, setting, sigma_and_hold,
                        sigmas, threshold_sigma)
from .ladder import EquationError, read_unit

NEWTON_STEP = 0.1
DIFFERENCE = 1e-7
ITERATIONS = 60
WARM_ITERATIONS = 12
# inverter outputs to a tenth of a microvolt move the supply current by under 0.1 nA and the hold margin by under 0.1 uV
INVERTER_TOLERANCE = 1e-7
TRIP_STEP = 0.05
TRIP_GUESS = 2.7
STACK_THRESHOLD = 0.9
THERMAL_GUESS = 0.026
THRESHOLD_GATES = np.linspace(0.2, 2.5, 461)
# the mismatch sources that move the ladder's taps
LADDER_SOURCES = {"rl", "ro", "rg", "rt", "mh"}


class Rows:
    """The block's hand equations for many rows at once, a row being one sizing at one corner, plain or with the
    resistor's temperature coefficient restored, with its own mismatch shifts.

    These are the equations of equations.Block, solved by vectorised Newton and bracketing steps in place of its
    nested scalar root finding. Every array has the rows on its first axis.
    """

    def __init__(self, engine, rows):
        self.engine = engine
        self.rows = list(rows)
        self.count = len(self.rows)
        if not self.count:
            raise EquationError("no rows to solve")
        sizings = [row.sizing for row in self.rows]
        groups = [devices(sizing) for sizing in sizings]
        self.tables, self.units, self.shifts, self.kinds = {}, {}, {}, {}
        for name in groups[0]:
            kinds = {group[name][0] for group in groups}
            if len(kinds) != 1:
                raise EquationError(f"group {name} is of more than one kind across the rows")
            self.kinds[name] = kinds.pop()
            self.tables[name] = np.array([engine.table(row.corner, self.kinds[name], group[name][1])
                                          for row, group in zip(self.rows, groups)])
            self.units[name] = np.array([float(group[name][2]) for group in groups])
            self.shifts[name] = np.array([float(row.shifts.get(name, 0.0)) for row in self.rows])
        self.chains = {name: np.array([sizing[section][key] for sizing in sizings], dtype=int)
                       for name, (section, key) in CHAINS.items()}
        self.scales = {name: np.array([1.0 + row.shifts.get(name, 0.0) for row in self.rows]) for name in CHAINS}
        self.places = {}
        for name, count in self.chains.items():
            places = np.arange(1, max(int(count.max()), 1) + 1)[None, :]
            counted = np.maximum(count, 1)[:, None]
            self.places[name] = (np.minimum(places / counted, 1.0), places <= count[:, None], np.maximum(count, 1))
        unit = engine.resistors(self.rows)
        scale = unit["rbody"] * unit["restore"] / unit["substrate"]
        self.terms = {key: value[:, None] for key, value in {
            "flat": scale * (1 - unit["bp2"]), "bowed": scale * unit["bp2"], "drop": unit["bq2"] * unit["share"] * unit["efac"],
            "sub1": unit["sub1"], "sub2": unit["sub2"], "sub3": unit["sub3"], "sub4": unit["sub4"],
            "offset": unit["sub3"] * unit["sub5"], "heads": unit["heads"]}.items()}
        self.outside = np.zeros(self.count, dtype=bool)
        self.failed = np.zeros(self.count, dtype=bool)
        self.last = {}
        self.reasons = [""] * self.count

    def fail(self, rows, text):
        for number in np.nonzero(np.asarray(rows, bool) & ~self.failed)[0]:
            self.reasons[number] = text
        self.failed |= np.asarray(rows, bool)

    def subset(self, chosen):
        """The same equations for some rows only, whose failures and table excursions are the parent's.

        A solve that most rows finish early goes on with the rows that have not, so that they do not carry the
        whole batch through their extra steps.
        """
        chosen = np.asarray(chosen, bool)
        part = copy.copy(self)
        part.count = int(chosen.sum())
        part.rows = [row for row, keep in zip(self.rows, chosen) if keep]
        for name in ("tables", "units", "shifts", "chains", "scales"):
            setattr(part, name, {key: value[chosen] for key, value in getattr(self, name).items()})
        part.places = {key: tuple(item[chosen] for item in value) for key, value in self.places.items()}
        part.terms = {key: value[chosen] for key, value in self.terms.items()}
        part.outside = np.zeros(part.count, bool)
        part.failed = self.failed[chosen].copy()
        part.reasons = [text for text, keep in zip(self.reasons, chosen) if keep]
        part.last = {}
        part.parent = (self, np.nonzero(chosen)[0])
        return part

    def merge(self):
        """Hands a subset's failures and table excursions back to its parent."""
        parent, places = self.parent
        parent.outside[places] |= self.outside
        for place, failed, text in zip(places, self.failed, self.reasons):
            if failed and not parent.failed[place]:
                parent.failed[place], parent.reasons[place] = True, text

    # transistors

    def fet(self, name, vgs, vds, vsb=0.0, source=False):
        """Current of a group of units in parallel, from its magnitudes of vgs, vds and vsb, as Block.fet."""
        if np.ndim(vgs) == 1 and np.ndim(vds) <= 1 and np.ndim(vsb) <= 1:
            return self.row_fet(name, vgs, vds, vsb, source)
        if np.ndim(vgs) == 2 and np.ndim(vds) in (0, 2) and np.ndim(vsb) in (0, 2):
            return self.row_fet(name, vgs, vds, vsb, source)
        shape = np.broadcast_shapes(np.shape(vgs), np.shape(vds), np.shape(vsb))
        tables = self.expand(self.tables[name], shape)
        gate = np.maximum(np.asarray(vgs, float) - self.expand(self.shifts[name], shape), 0.0)
        drain = np.maximum(np.asarray(vds, float), 0.0)
        body = np.asarray(vsb, float)
        top = self.engine.surfaces.top
        outside = (gate > top[0] + 1e-12) | (drain > top[1] + 1e-12) | (body < 0) | (body > top[2] + 1e-12)
        if np.any(outside):
            self.outside |= np.broadcast_to(outside, shape).reshape(self.count, -1).any(axis=1)
        gate, drain, body = np.minimum(gate, top[0]), np.minimum(drain, top[1]), np.clip(body, 0.0, top[2])
        current = self.engine.surfaces.current(tables, gate, drain, body, source)
        return self.expand(self.units[name], shape) * current

    def row_fet(self, name, vgs, vds, vsb, source):
        """fet for points that have the rows on their first axis and at most one more axis, with fewer steps."""
        surfaces = self.engine.surfaces
        top = surfaces.top
        shape = np.shape(vgs)
        columns = shape[1] if len(shape) == 2 else 1
        points = np.empty((self.count, columns, 4))
        np.subtract(np.reshape(vgs, (self.count, columns)), self.shifts[name][:, None], out=points[:, :, 0])
        points[:, :, 1] = np.reshape(vds, (self.count, columns)) if np.ndim(vds) else vds
        points[:, :, 2] = np.reshape(vsb, (self.count, columns)) if np.ndim(vsb) else vsb
        np.maximum(points[:, :, :2], 0.0, out=points[:, :, :2])
        if points[:, :, 0].max() > top[0] + 1e-12 or points[:, :, 1].max() > top[1] + 1e-12 \
                or points[:, :, 2].min() < 0 or points[:, :, 2].max() > top[2] + 1e-12:
            self.outside |= ((points[:, :, 0] > top[0] + 1e-12) | (points[:, :, 1] > top[1] + 1e-12)
                             | (points[:, :, 2] < 0) | (points[:, :, 2] > top[2] + 1e-12)).any(axis=1)
            np.minimum(points[:, :, :3], top, out=points[:, :, :3])
            np.maximum(points[:, :, 2], 0.0, out=points[:, :, 2])
        tables = self.tables[name]
        points[:, :, 3] = (tables + 0.5)[:, None]
        flat = points.reshape(-1, 4)
        found = np.exp(surfaces.channel(flat)) * -np.expm1(-flat[:, 1] / np.repeat(surfaces.thermal[tables], columns))
        if source:
            found = found - surfaces.bulk(flat)
        return (np.repeat(self.units[name], columns) * found).reshape(shape)

    def expand(self, values, shape):
        values = np.asarray(values)
        if not shape:
            return values
        return values.reshape((self.count,) + (1,) * (len(shape) - 1)) if len(shape) > 1 else values

    def stack(self, name, vg, vd):
        """Current of units in series with one gate, as Block.stack, with the internal nodes solved by Newton steps.

        Rows of fewer units than the most are padded at the bottom with units held shorted. A stack whose gate is
        below OFF_GATE, where Block.stack falls back to the bottom unit alone, is taken as the bottom unit at the
        whole drain voltage, which bounds its leakage.
        """
        vg = np.broadcast_to(np.asarray(vg, float), (self.count,))
        vd = np.broadcast_to(np.asarray(vd, float), (self.count,))
        units = self.units[name].astype(int)
        most = int(units.max())
        single = self.single(name, vg, np.maximum(vd, 0.0))
        if most == 1:
            return single
        drain = np.maximum(vd, LINEAR_DRAIN)
        padded = np.arange(1, most)[None, :] <= (most - units)[:, None]

        def currents(nodes):
            full = np.concatenate([np.zeros((self.count, 1)), nodes, drain[:, None]], axis=1)
            below, above = full[:, :-1], full[:, 1:]
            into = self.single(name, vg[:, None] - below, above - below, below)
            out = self.single(name, vg[:, None] - below, above - below, below, source=True)
            return into, out

        def residuals(nodes):
            into, out = currents(nodes)
            kirchhoff = np.log(np.maximum(into[:, :-1], 1e-30)) - np.log(np.maximum(out[:, 1:], 1e-30))
            return np.where(padded, 1e3 * nodes, kirchhoff)

        def bounded(nodes):
            return np.where(padded, 0.0, np.clip(nodes, 1e-9, drain[:, None] - 1e-9))

        places = np.arange(1, most)[None, :] - (most - units)[:, None]
        profile = channel_profile(vg, drain, np.clip(places / units[:, None], 0.0, 1.0))
        start = self.last.get(name)
        if start is None or start.shape != (self.count, most - 1):
            start = profile
        else:
            start = drain[:, None] * start
        active = vg > OFF_GATE
        nodes, failed = newton(residuals, start, bounded, active=active)
        if failed.any():
            # a start kept from another drain voltage can leave the top unit cut off, so those rows start again
            # from the potential along one long channel
            retried = failed
            again, failed = newton(residuals, profile, bounded, active=retried)
            nodes = np.where((retried & ~failed)[:, None], again, nodes)
        self.fail(failed, f"the {name} stack's nodes did not converge")
        self.last[name] = np.where(active[:, None], nodes, start) / drain[:, None]
        into, _ = currents(nodes)
        found = into[:, -1]
        found = np.where(vd < LINEAR_DRAIN, found * np.maximum(vd, 0.0) / LINEAR_DRAIN, found)
        found = np.where(vd <= 0, 0.0, found)
        return np.where(active, found, single)

    def single(self, name, vgs, vds, vsb=0.0, source=False):
        """One unit of a stack's group, whose units count is its length in series."""
        units, self.units[name] = self.units[name], np.ones(self.count)
        try:
            return self.fet(name, vgs, vds, vsb, source)
        finally:
            self.units[name] = units

    # resistors

    def resistance(self, upper, drop):
        """One resistor unit of each row with its r1 end `upper` above the substrate and `drop` across it.

        The kit's body expression is taken apart into per-row numbers once, and the rows sit on the first axis.
        """
        terms = self.terms
        if np.ndim(upper) < 2 and np.ndim(drop) < 2:
            terms = {key: value[:, 0] for key, value in terms.items()}
        voltage = terms["flat"] + terms["bowed"] * np.sqrt(1 + (terms["drop"] * np.abs(drop)) ** 2)
        substrate = terms["sub1"] + terms["sub2"] * np.tanh(terms["sub3"] * np.minimum(-2 * np.asarray(upper), terms["sub4"])
                                                            + terms["offset"])
        return voltage * substrate + terms["heads"]

    def flow(self, name, first, last):
        """chain(name, first, last)[0] with one step of the fixed point, in fewer steps: every unit of a row sees the
        same drop, so the chain is its count of heads and the drop's factor times the sum of the substrate factors."""
        fractions, used, count = self.places[name]
        terms = self.terms
        span = last - first
        upper = first[:, None] + span[:, None] * fractions
        substrate = terms["sub1"] + terms["sub2"] * np.tanh(terms["sub3"] * np.minimum(-2 * upper, terms["sub4"])
                                                            + terms["offset"])
        voltage = terms["flat"][:, 0] + terms["bowed"][:, 0] * np.sqrt(1 + (terms["drop"][:, 0] * np.abs(span) / count) ** 2)
        total = (voltage * np.sum(substrate * used, axis=1) + count * terms["heads"][:, 0]) * self.scales[name]
        return (first - last) / total

    def chain(self, name, first, last, steps=1, scale=None, count=None):
        """Current from the chain's first node to its last through its units, and its node voltages, as ladder.chain.

        The units of a row past its own count are padded with zeros, so that rows of different counts solve together.
        """
        count = self.chains[name] if count is None else count
        if np.any(count < 1):
            raise EquationError(f"a chain {name} of fewer than one unit")
        first, last = np.broadcast_to(np.asarray(first, float), (self.count,)), np.broadcast_to(np.asarray(last, float), (self.count,))
        most = int(count.max())
        places = np.arange(1, most + 1)[None, :]
        used = places <= count[:, None]
        scale = self.scales[name][:, None] if scale is None else scale
        span = (last - first)[:, None]
        nodes = first[:, None] + span * np.minimum(places / count[:, None], 1.0)
        nodes = np.concatenate([first[:, None], nodes], axis=1)
        for _ in range(steps):
            resistances = np.where(used, self.resistance(nodes[:, 1:], np.diff(nodes, axis=1)) * scale, 0.0)
            total = resistances.sum(axis=1)
            nodes = first[:, None] + span * np.concatenate([np.zeros((self.count, 1)),
                                                            np.cumsum(resistances, axis=1) / total[:, None]], axis=1)
        return (first - last) / total, nodes

    # ladder

    def taps(self, vdd, closed, start=None):
        """The taps, with the switch's gate at vdd while rst_n is high (closed) and at vss while it is low."""
        vdd = np.broadcast_to(np.asarray(vdd, float), (self.count,))
        closed = np.broadcast_to(np.asarray(closed, bool), (self.count,))
        counts = {key: self.chains[name] for name, (section, key) in CHAINS.items() if section == "ladder"}
        scales = {key: self.scales[name] for name, (section, key) in CHAINS.items() if section == "ladder"}
        lower = counts["bottom"] + counts["offset"]
        most = int(lower.max())
        places = np.arange(most)[None, :]
        per_unit = np.where(places < counts["bottom"][:, None], scales["bottom"][:, None], scales["offset"][:, None])

        def below(node):
            current, nodes = self.chain("rl", 0.0, node, 3, per_unit, lower)
            return -current, nodes

        def flows(point):
            node, tap_p = point[:, 0], point[:, 1]
            current = below(node)[0]
            top = -self.chain("rt", tap_p, vdd, 3)[0]
            through = -self.chain("rg", node, tap_p, 3)[0]
            switch = np.where(closed, self.fet("mh", vdd - node, tap_p - node, node), 0.0)
            return current, top, through + switch

        def residuals(point):
            current, top, through = flows(point)
            return np.stack([np.log(top / current), np.log(through / current)], axis=1)

        total = lower + counts["group"] + counts["top"]
        if start is None:
            shunted = np.where(closed, total - counts["group"], total)
            node = vdd * lower / shunted
            tap_p = np.where(closed, node + 1e-3, vdd * (lower + counts["group"]) / total)
            start = np.stack([node, tap_p], axis=1)
        point, failed = newton(residuals, start, lambda point: np.stack(
            [np.clip(point[:, 0], 1e-6 * vdd, vdd - 2e-6), np.clip(point[:, 1], point[:, 0] + 1e-9, vdd - 1e-6)], axis=1))
        self.fail(failed, "the ladder's taps did not converge")
        current, nodes = below(point[:, 0])
        tap_n = nodes[np.arange(self.count), counts["bottom"]]
        switch = np.where(closed, self.fet("mh", vdd - point[:, 0], point[:, 1] - point[:, 0], point[:, 0]), 0.0)
        return Taps(vdd, closed, tap_n, point[:, 0], point[:, 1], current, switch, point)

    # threshold cells

    def cell(self, side, gate, vdd, cmp, start=None):
        """A threshold cell's branch currents and its current into cmp, as Block.cell, by Newton steps on its
        source, its degenerated source and its mirror's diode voltage, all magnitudes from the cell's rail."""
        single, ratio, diode, output, degeneration, common = SIDES[side]
        gate, vdd, cmp = (np.broadcast_to(np.asarray(value, float), (self.count,)) for value in (gate, vdd, cmp))
        other = cmp if side == "n" else vdd - cmp
        absolute = (lambda value: value) if side == "n" else (lambda value: vdd - value)

        def currents(point):
            source, degenerated, diode_voltage = point[:, 0], point[:, 1], point[:, 2]
            drain = vdd - diode_voltage
            drains = (drain, other) if side == "n" else (other, drain)
            first = self.fet(single, gate - source, drains[0] - source, source)
            second = self.fet(ratio, gate - degenerated, drains[1] - degenerated, degenerated)
            return first, second

        def residuals(point):
            source, degenerated, diode_voltage = point[:, 0], point[:, 1], point[:, 2]
            first, second = currents(point)
            through = np.abs(self.flow(common, absolute(source), absolute(np.zeros(self.count))))
            across = np.abs(self.flow(degeneration, absolute(degenerated), absolute(source)))
            mirrored = first if side == "n" else second
            carried = self.fet(diode, diode_voltage, diode_voltage)
            # a ratio side cut off at its drain carries nothing, so its degeneration closes on its source
            carrying = np.where(second > 0, balance(second, across), 1e3 * (degenerated - source))
            return np.stack([balance(first + second, through), carrying, balance(carried, mirrored)], axis=1)

        def bounded(point):
            source = np.clip(point[:, 0], 1e-9, gate - 2e-9)
            degenerated = np.clip(point[:, 1], source, gate - 1e-9)
            return np.stack([source, degenerated, np.clip(point[:, 2], 1e-6, vdd - 1e-6)], axis=1)

        # a cell carried over from another bias may sit where a branch is cut off, so it starts again from bisection
        start = self.last.get(side) if start is None else start
        failed = np.ones(self.count, bool)
        if start is not None:
            point, failed = newton(residuals, start, bounded, iterations=WARM_ITERATIONS,
                                   memory=self.last.setdefault(side + " jacobian", {}))
        if start is None:
            point, still = newton(residuals, self.cell_start(side, gate, vdd, currents), bounded)
            self.fail(still, f"the {side}mos cell did not converge")
        elif np.any(failed):
            part = self.subset(failed)
            point = point.copy()
            point[failed] = part.cell(side, gate[failed], vdd[failed], cmp[failed], None).point
            part.merge()
        self.last[side] = point
        first, second = currents(point)
        copy = self.fet(output, point[:, 2], vdd - cmp if side == "n" else cmp)
        out = copy - second if side == "n" else first - copy
        return Cell(out, first, second, copy, absolute(point[:, 0]), absolute(point[:, 1]), point[:, 2], point)

    def cell_start(self, side, gate, vdd, currents):
        """A first point for the cell's Newton steps: its source by bisection with the degeneration ignored, its
        degenerated source by bisection at that source, and the mirror's diode at the single side's current."""
        _, _, diode, _, degeneration, common = SIDES[side]
        absolute = (lambda value: value) if side == "n" else (lambda value: vdd - value)
        diode_voltage = np.minimum(1.2, vdd / 2)

        def excess(source):
            first, second = currents(np.stack([source, source + 1e-9, diode_voltage], axis=1))
            through = np.abs(self.flow(common, absolute(source), absolute(np.zeros(self.count))))
            return first + second - through

        source = bisect(excess, np.zeros(self.count), gate - 1e-6, falling=True, iterations=18)

        def carried(degenerated):
            second = currents(np.stack([source, degenerated, diode_voltage], axis=1))[1]
            return second - np.abs(self.flow(degeneration, absolute(degenerated), absolute(source)))

        degenerated = bisect(carried, source + 1e-9, gate - 1e-9, falling=True, iterations=18)
        # a ratio side whose drain is below its source carries nothing, and the degeneration none
        degenerated = np.where(currents(np.stack([source, source, diode_voltage], axis=1))[1] > 0, degenerated, source)
        first, second = currents(np.stack([source, degenerated, diode_voltage], axis=1))
        mirrored = first if side == "n" else second
        diode_voltage = bisect(lambda value: self.fet(diode, value, value) - mirrored, np.full(self.count, 1e-3),
                               vdd - 1e-3, falling=False, iterations=18)
        return np.stack([source, degenerated, diode_voltage], axis=1)

    def gain_threshold(self, vdd):
        """The gain stage's switching point, where its input equals its output; cmp sits there at a trip."""
        vdd = np.broadcast_to(np.asarray(vdd, float), (self.count,))
        return root(lambda vin: np.log(self.fet("mgn", vin, vin)) - np.log(self.fet("mgp", vdd - vin, vdd - vin)),
                    np.full(self.count, 1e-4), vdd - 1e-4, 1e-10, self.fail)

    def summed(self, vdd, closed, memory=None):
        """Current into cmp from both cells at the gain stage's switching point, with the ladder's taps at vdd."""
        memory = {} if memory is None else memory
        ladder = self.taps(vdd, closed, memory.get("taps"))
        cmp = self.gain_threshold(vdd)
        ncell = self.cell("n", ladder.tap_n, vdd, cmp, memory.get("n"))
        pcell = self.cell("p", vdd - ladder.tap_p, vdd, cmp, memory.get("p"))
        memory.update(taps=ladder.point, n=ncell.point, p=pcell.point)
        return ncell.output + pcell.output, ladder, ncell, pcell

    def nodes(self, vdd, closed):
        """The ladder's and the cells' node voltages from vss, with cmp at the gain stage's switching point, as at
        a trip."""
        _, ladder, ncell, pcell = self.summed(vdd, closed)
        cmp = self.gain_threshold(ladder.vdd)
        return {"tap_n": ladder.tap_n, "group": ladder.group, "tap_p": ladder.tap_p, "en": ncell.source,
                "xn": ncell.degenerated, "dn": ladder.vdd - ncell.diode, "ep": pcell.source, "xp": pcell.degenerated,
                "dp": pcell.diode, "cmp": cmp}

    # figures

    def trip(self, closed, guess=TRIP_GUESS):
        """The supply at which the current into cmp changes sign, rising with vdd, with rst_n high (closed) or low.

        Steps go from the guess towards the sign change, 50 mV first and doubling while the sign holds, since rows
        of far-apart candidates would otherwise all wait for the farthest. The bracket then closes by bracketed
        steps. The current rises with vdd, so this is the root that Block.trip's even steps find.
        """
        closed = np.broadcast_to(np.asarray(closed, bool), (self.count,))
        low, high = SEARCH
        memory = {}
        edge = np.clip(np.broadcast_to(np.asarray(guess, float), (self.count,)), low, high).copy()
        value = self.summed(edge, closed, memory)[0]
        step = np.where(value < 0, TRIP_STEP, -TRIP_STEP)
        found = np.zeros(self.count, dtype=bool)
        following = edge.copy()
        while not found.all():
            trial = np.clip(edge + step, low, high)
            missing = ~found & (trial == edge)
            if np.any(missing):
                self.fail(missing, f"the current into cmp does not change sign between {low:g} V and {high:g} V")
                found |= missing
            trial = np.where(found, following, trial)
            result = self.summed(trial, closed, memory)[0]
            changed = ~found & ((result > 0) != (value > 0))
            moving = ~found & ~changed
            following = np.where(found, following, trial)
            edge = np.where(moving, trial, edge)
            value = np.where(moving, result, value)
            step = np.where(moving, 2 * step, step)
            found |= changed
        lower, upper = np.minimum(edge, following), np.maximum(edge, following)
        return np.where(self.failed, np.nan, root(lambda vdd: self.summed(vdd, closed, memory)[0], lower, upper, 1e-7,
                                                  self.fail, active=~self.failed))

    def settle(self, ladder, tolerance=1e-7):
        """The voltage of cmp where the cells' currents into it cancel; it falls as cmp rises, so there is one."""
        vdd = ladder.vdd
        seen = []

        # each cell starts from the state solved at the nearest cmp so far, which is most often in the same regime
        def error(cmp):
            starts = {}
            if seen:
                places = np.stack([place for place, _, _ in seen])
                nearest = np.argmin(np.abs(places - cmp[None, :]), axis=0)
                rows = np.arange(self.count)
                starts = {side: np.stack([state[side] for _, state, _ in seen])[nearest, rows] for side in "np"}
            ncell = self.cell("n", ladder.tap_n, vdd, cmp, starts.get("n"))
            pcell = self.cell("p", vdd - ladder.tap_p, vdd, cmp, starts.get("p"))
            seen.append((cmp.copy(), {"n": ncell.point, "p": pcell.point}, None))
            return ncell.output + pcell.output

        low, high = np.full(self.count, 1e-6), vdd - 1e-6
        at_high, at_low = error(high), error(low)
        inside = (at_high < 0) & (at_low > 0)
        found = np.where(at_high >= 0, high, low)
        if np.any(inside):
            found = np.where(inside, root(error, low, high, tolerance, self.fail, active=inside, halvings=8), found)
        return found

    def inverter(self, low, high, vin, vdd):
        """Output of an inverter from its nmos and pmos groups, where their currents are equal, and that current."""
        vin, vdd = np.broadcast_to(np.asarray(vin, float), (self.count,)), np.broadcast_to(np.asarray(vdd, float), (self.count,))

        def sink(vout):
            return self.stack(low, vin, vout) if low in STACKS else self.fet(low, vin, vout)

        def source(vout):
            return self.stack(high, vdd - vin, vdd - vout) if high in STACKS else self.fet(high, vdd - vin, vdd - vout)

        tiny = 1e-30
        vout = root(lambda out: np.log(np.maximum(sink(out), tiny)) - np.log(np.maximum(source(out), tiny)),
                    np.full(self.count, 1e-12), vdd - 1e-12, INVERTER_TOLERANCE, self.fail)
        return vout, sink(vout)

    def rest(self, vdd, closed):
        """The block at rest at each row's supply, the switch closed above the trip and open below it: supply
        current by part, in amperes, and the nodes of the output chain, as Block.quiescent and Block.hold."""
        if np.any(self.chains["rh"] > 0):
            raise EquationError("the fast equations have no pull-up chain on the hold gate")
        vdd = np.broadcast_to(np.asarray(vdd, float), (self.count,))
        ladder = self.taps(vdd, closed)
        cmp = self.settle(ladder)
        ncell, pcell = self.cell("n", ladder.tap_n, vdd, cmp), self.cell("p", vdd - ladder.tap_p, vdd, cmp)
        gain, gain_current = self.inverter("mgn", "mgp", cmp, vdd)
        slow, slow_current = self.inverter("msn", "msp", gain, vdd)
        hold, hold_current = self.inverter("mo1n", "mo1p", slow, vdd)
        rst, rst_current = self.inverter("mo2n", "mo2p", hold, vdd)
        parts = {"ladder": ladder.current, "ncell": ncell.single + self.fet("mpm", ncell.diode, vdd - cmp),
                 "pcell": pcell.single + pcell.ratio, "gain": gain_current,
                 "output": slow_current + hold_current + rst_current}
        return parts, {"vdd": vdd, "cmp": cmp, "gain": gain, "slow": slow, "hold": hold, "rst_n": rst}

    def quiescent(self, vdd=QUIESCENT_SUPPLY):
        """Supply current at rest above the trip, by part, in amperes, as Block.quiescent."""
        return self.rest(vdd, True)

    def threshold(self, name, vds=THRESHOLD_VDS):
        """Threshold of a group by the largest-slope extrapolation of its current at a small drain voltage."""
        gates = np.broadcast_to(THRESHOLD_GATES[None, :], (self.count, len(THRESHOLD_GATES)))
        currents = self.fet(name, gates, vds)
        slopes = np.gradient(currents, THRESHOLD_GATES, axis=1)
        best = np.argmax(slopes, axis=1)
        rows = np.arange(self.count)
        return THRESHOLD_GATES[best] - currents[rows, best] / slopes[rows, best] - vds / 2

    def hold(self, vdd=HOLD_SUPPLY):
        """The hold device's gate drive at a low supply, with rst_n low and so the switch open, against its threshold."""
        return held(self.rest(vdd, False)[1], self.threshold("mo2n"))


def held(nodes, threshold):
    return {"vdd": nodes["vdd"], "cmp": nodes["cmp"], "gain": nodes["gain"], "slow": nodes["slow"], "gate": nodes["hold"],
            "threshold": threshold, "margin": nodes["hold"] - threshold, "rst_n": nodes["rst_n"]}


@dataclass
class Taps:
    vdd: np.ndarray
    closed: np.ndarray
    tap_n: np.ndarray
    group: np.ndarray
    tap_p: np.ndarray
    current: np.ndarray
    switch_current: np.ndarray
    point: np.ndarray


@dataclass
class Cell:
    output: np.ndarray
    single: np.ndarray
    ratio: np.ndarray
    mirrored: np.ndarray
    source: np.ndarray
    degenerated: np.ndarray
    diode: np.ndarray
    point: np.ndarray


@dataclass
class Row:
    sizing: dict
    corner: object
    restored: bool = False
    shifts: dict = field(default_factory=dict)


# solvers

def balance(one, other):
    """Twice the difference of two currents over their sum: near balance the logarithm of their ratio, and zero
    where both vanish, as a branch that is cut off at a rail does."""
    return 2 * (one - other) / (one + other + 1e-30)


def channel_profile(gate, drain, fractions, threshold=STACK_THRESHOLD):
    """Node voltages of a stack of equal units as the potential at those fractions along one long channel of their
    total length, in strong inversion: Vgt V - V^2 / 2 grows in proportion to the distance from the source, and the
    top unit takes whatever the drain has above Vgt."""
    overdrive = np.maximum(np.asarray(gate, float) - threshold, 2 * THERMAL_GUESS)[:, None]
    reached = np.minimum(np.asarray(drain, float)[:, None], overdrive)
    charge = fractions * (overdrive * reached - reached ** 2 / 2)
    return overdrive - np.sqrt(np.maximum(overdrive ** 2 - 2 * charge, 0.0))


def newton(residuals, start, bounded, tolerance=1e-11, iterations=ITERATIONS, active=None, memory=None):
    """Newton steps on many small systems at once, one a row, and the rows that have not converged.

    The Jacobian comes from forward differences and is kept while it still cuts a row's residual tenfold each step, so
    that most steps cost one evaluation. A step is cut to NEWTON_STEP volts in its largest component, kept inside
    the rows' bounds and, with a fresh Jacobian, halved while it does not lower the residual, since a branch near
    its cut-off bends the residual sharply. Rows that are not active keep their start. A memory dict carries the
    Jacobian from one call to the next, for systems solved again at a nearby bias.
    """
    point = bounded(np.array(start, float))
    rows, size = point.shape
    active = np.ones(rows, bool) if active is None else np.asarray(active, bool)
    value = residuals(point)
    jacobian, usable, stale = None, None, True
    if memory is not None and memory.get("jacobian") is not None and memory["jacobian"].shape == (rows, size, size):
        jacobian, usable, stale = memory["jacobian"], memory["usable"], False
    for _ in range(iterations):
        norm = np.sum(np.where(np.isfinite(value), value, 1e30) ** 2, axis=1)
        done = np.all(np.abs(value) < tolerance, axis=1) | ~active
        if done.all():
            if memory is not None:
                memory.update(jacobian=jacobian, usable=usable)
            return point, np.zeros(rows, bool)
        fresh = stale
        if fresh:
            jacobian = np.empty((rows, size, size))
            for column in range(size):
                moved = point.copy()
                moved[:, column] += DIFFERENCE
                jacobian[:, :, column] = (residuals(moved) - value) / DIFFERENCE
            usable = np.isfinite(jacobian).all(axis=(1, 2)) & np.isfinite(value).all(axis=1)
            usable &= np.abs(np.linalg.det(np.where(usable[:, None, None], jacobian, np.eye(size)))) > 1e-300
            jacobian[~usable] = np.eye(size)
            stale = False
        step = np.linalg.solve(jacobian, -np.where(usable[:, None] & np.isfinite(value), value, 0.0)[:, :, None])[:, :, 0]
        largest = np.max(np.abs(step), axis=1, keepdims=True)
        step = np.where(largest > NEWTON_STEP, step * NEWTON_STEP / np.maximum(largest, 1e-300), step)
        step[done | ~usable] = 0.0

        scale = np.ones((rows, 1))
        for _ in range(12 if fresh else 1):
            trial = bounded(point + scale * step)
            found = residuals(trial)
            lowered = np.sum(np.where(np.isfinite(found), found, 1e30) ** 2, axis=1)
            accepted = lowered < (norm if fresh else norm / 100)
            if np.all(accepted | done | ~usable):
                break
            scale = np.where((accepted | done)[:, None], scale, scale / 2)
        if not fresh:
            # a kept Jacobian that no longer contracts a row is refreshed before that row moves
            keep = accepted | done
            stale = not np.all(keep | ~usable)
            point = np.where(keep[:, None], trial, point)
            value = np.where(keep[:, None], found, value)
            continue
        point = np.where(done[:, None], point, trial)
        value = np.where(done[:, None], value, found)
    if memory is not None:
        memory.update(jacobian=None, usable=None)
    return point, active & ~np.all(np.abs(value) < 1e3 * tolerance, axis=1)


def root(function, low, high, tolerance, fail, iterations=200, active=None, halvings=0):
    """The root of each row's function between its bounds, by the Illinois form of false position after a number
    of plain halvings, which suit a function that is flat over most of its bracket.

    A row whose bounds do not bracket a sign change, or that has not converged, is handed to fail. Rows that are
    not active are left at their high bound.
    """
    other, latest = np.array(low, float), np.array(high, float)
    active = np.ones(other.shape, bool) if active is None else np.asarray(active, bool)
    at_other, at_latest = function(other), function(latest)
    wrong = active & ~(((at_other <= 0) & (at_latest >= 0)) | ((at_other >= 0) & (at_latest <= 0)))
    if np.any(wrong):
        fail(wrong, "the bounds do not bracket a sign change")
    done = ~active | wrong | (at_latest == 0) | (at_other == 0)
    latest = np.where(at_other == 0, other, latest)
    for count in range(iterations):
        done |= np.abs(latest - other) < tolerance
        if done.all():
            return latest
        span = at_latest - at_other
        point = latest - at_latest * (latest - other) / np.where(span != 0, span, 1.0)
        middle = (other + latest) / 2
        # a false position at or past an end of the bracket falls back to the middle
        outside = (point <= np.minimum(other, latest)) | (point >= np.maximum(other, latest)) | ~np.isfinite(point) | (span == 0)
        point = np.where(outside | (count < halvings), middle, point)
        point = np.where(done, latest, point)
        value = function(point)
        crossed = np.sign(value) != np.sign(at_latest)
        other = np.where(done, other, np.where(crossed, latest, other))
        at_other = np.where(done, at_other, np.where(crossed, at_latest, np.where(count < halvings, at_other, at_other / 2)))
        latest = np.where(done, latest, point)
        at_latest = np.where(done, at_latest, value)
        done |= value == 0
    fail(~done, "bracketed steps did not converge")
    return latest


def bisect(function, low, high, falling, iterations):
    low, high = np.array(low, float), np.array(high, float)
    for _ in range(iterations):
        middle = (low + high) / 2
        above = function(middle) > 0
        if falling:
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        else:
            low, high = np.where(above, low, middle), np.where(above, middle, high)
    return (low + high) / 2


# rows at corners

class Engine:
    """The device tables of every corner and length as one pair of splines, and the kit's resistor units and
    mismatch coefficients, read once for many rows."""

    def __init__(self, tables="build/lut", limits="signoff/por.limits.toml", kit=None, width_of=None, benches="benches",
                 units="sizing/units.toml"):
        self.kit, self.tables, self.corners = setting(kit, tables, limits)
        self.limits, self.benches = limits, benches
        width_of = width_of or {"nfet": 2.0, "pfet": 2.0}
        self.width_of = width_of
        entries = []
        for corner in self.tables.corners:
            data = self.tables.data(corner)
            for kind in ("nfet", "pfet"):
                entries += [(corner, kind, float(length)) for length in data[f"{kind}_lengths"]]
        self.surfaces = Surfaces(self.tables, entries, width_of)
        self._units, self._mismatch, self._oxides, self._stimuli = {}, {}, {}, None
        if units is not None:
            self.read_kit(units)

    def read_kit(self, path):
        """Reads once what every candidate of the unit list needs from the kit: the resistor unit at every corner,
        the gate capacitance of both kinds, and the mismatch of every length at every corner."""
        from ..tables import read_units

        listed = read_units(path)
        resistor = {"model": listed.resistor, "width": listed.resistor_width, "length": listed.resistor_length}
        for corner in self.corners.values():
            if corner.name in self.tables.corners:
                self.unit(corner, resistor)
                for kind in ("nfet", "pfet"):
                    self.oxide(corner, listed.models[kind])

        # The threshold's mismatch depends on the corner's model section alone, which the three temperatures of a
        # process share, so it is read once a section.
        found, sections = {}, {}
        for corner in self.corners.values():
            if corner.name not in self.tables.corners:
                continue
            section = (tuple(self.kit.models(corner)), tuple(self.kit.models(corner, True)))
            if section not in sections:
                sections[section] = {kind: {float(length): threshold_sigma(self.kit, corner, listed.models[kind],
                                                                           listed.widths[kind][0], float(length))
                                            for length in self.tables.data(corner.name)[f"{kind}_lengths"]}
                                     for kind in ("nfet", "pfet")}
            read = sections[section]
            found[corner.name] = Mismatch(nfet=dict(read["nfet"]), pfet=dict(read["pfet"]),
                                          resistor=self.unit(corner, resistor)[0].sigma())
        self._listed = (listed, found)
        self.stimuli()

    def table(self, corner, kind, length):
        key = (corner.name, kind, float(length))
        if key not in self.surfaces.index:
            if corner.name not in self.tables.corners:
                raise EquationError(f"no device table for corner {corner.name} in {self.tables.folder}: run make tables")
            raise TableError(f"{kind} length {length:g} is not in the tables")
        return self.surfaces.index[key]

    def unit(self, corner, resistor):
        key = (corner.name, resistor["model"], float(resistor["width"]), float(resistor["length"]))
        if key not in self._units:
            unit = read_unit(self.kit, corner, resistor["width"], resistor["length"], resistor["model"])
            self._units[key] = (unit, closed_form(unit))
        return self._units[key]

    def resistors(self, rows):
        found = {}
        for row in rows:
            unit, values = self.unit(row.corner, row.sizing["resistor"])
            values = dict(values, restore=unit.temperature_factor("body", row.corner.temp) if row.restored else 1.0)
            for key, value in values.items():
                found.setdefault(key, []).append(value)
        return {key: np.array(value) for key, value in found.items()}

    def oxide(self, corner, model):
        from .timing import oxide

        if (corner.name, model) not in self._oxides:
            self._oxides[corner.name, model] = oxide(self.kit, corner, model)
        return self._oxides[corner.name, model]

    def stimuli(self):
        from .timing import read_stimuli

        if self._stimuli is None:
            self._stimuli = read_stimuli(self.benches, self.limits)
        return self._stimuli

    def sources(self, sizing, corner):
        """One-sigma mismatch of every group and chain of a sizing at a corner, from the kit's _mm sections."""
        unit = self.unit(corner, sizing["resistor"])[0]
        listed = getattr(self, "_listed", None)
        if listed and corner.name in listed[1] and all(
                sizing[kind]["model"] == listed[0].models[kind] and sizing[kind]["width"] == listed[0].widths[kind][0]
                for kind in ("nfet", "pfet")) and sizing["resistor"]["model"] == listed[0].resistor \
                and (sizing["resistor"]["width"], sizing["resistor"]["length"]) == (listed[0].resistor_width,
                                                                                   listed[0].resistor_length):
            return sigmas(sizing, listed[1][corner.name])
        key = (corner.name, tuple((kind, sizing[kind]["model"], length) for kind, length, _ in devices(sizing).values()))
        if key not in self._mismatch:
            self._mismatch[key] = read_mismatch(self.kit, corner, sizing, unit)
        return sigmas(sizing, self._mismatch[key])


def closed_form(unit):
    """The numbers of the kit's body expression for one unit, checked against the expression itself."""
    terms, drops = unit.substrate_terms, unit.drop_coefficients
    values = {"rbody": unit.body, "share": unit.body / (unit.body + 2 * unit.head),
              "heads": 2 * unit.head * unit.temperature_factor("head", unit.corner.temp),
              "bp2": drops["bp2"], "bq2": drops["bq2"], "efac": drops["efac"], **terms,
              "substrate": terms["sub1"] + terms["sub2"] * math.tanh(terms["sub3"] * (min(0.0, terms["sub4"]) + terms["sub5"]))}
    upper, drop = np.array([0.0, 0.7, 2.9, 3.5, -0.3]), np.array([0.0, 0.05, 0.3, 1.2, 0.01])
    voltage = values["rbody"] * (1 - values["bp2"] + values["bp2"] * np.sqrt(
        1 + (values["bq2"] * drop * values["share"] * values["efac"]) ** 2))
    substrate = values["sub1"] + values["sub2"] * np.tanh(values["sub3"] * (np.minimum(-2 * upper, values["sub4"]) + values["sub5"]))
    found = voltage * substrate / values["substrate"] + values["heads"]
    expected = np.asarray(unit.resistance(upper, drop), float)
    if not np.allclose(found, expected, rtol=1e-10, atol=0):
        raise EquationError(f"the closed form of {unit.corner.name}'s resistor unit departs from the kit's expression "
                            f"by {np.max(np.abs(found / expected - 1)):.2g}")
    return values


# figures

@dataclass
class Figures:
    corner: str
    fall_v: float = math.nan
    rise_v: float = math.nan
    hyst_mv: float = math.nan
    idd_ua: float = math.nan
    idd_restored_ua: float = math.nan
    fall_restored_v: float = math.nan
    parts_ua: dict = field(default_factory=dict)
    parts_restored_ua: dict = field(default_factory=dict)
    sigma_mv: float = math.nan
    sigma_parts_mv: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)


def evaluate(engine, sizings, corners=None, sigma=True, hold=True, timing=True):
    """Every figure of the hand equations for each sizing at each corner, solved together: one list a sizing of
    one Figures a corner. A row that fails leaves its figures at nan and its reason in failures."""
    names = list(engine.corners) if corners is None else list(corners)
    unknown = [name for name in names if name not in engine.corners]
    if unknown:
        raise EquationError(f"no corner {', '.join(unknown)} in the corner list")
    chosen = [engine.corners[name] for name in names]
    found = [{corner.name: Figures(corner.name) for corner in chosen} for _ in sizings]

    def note(rows, keys, what):
        for row, (number, name) in zip(range(rows.count), keys):
            if rows.failed[row]:
                found[number][name].failures.append(f"{what}: {rows.reasons[row]}")
            elif rows.outside[row]:
                found[number][name].failures.append(f"{what}: a device left its table")

    # trips, falling and rising, and falling with the coefficient restored
    keys, rows, closed = [], [], []
    for number, sizing in enumerate(sizings):
        for corner in chosen:
            for shut, restored in ((True, False), (False, False), (True, True)):
                keys.append((number, corner.name))
                rows.append(Row(sizing, corner, restored))
                closed.append(shut)
    solved = Rows(engine, rows)
    trips = solved.trip(np.array(closed)).reshape(-1, 3)
    note(solved, keys, "trip")
    solved_trips, keys_trips = solved, keys
    for (number, name), (fall, rise, restored) in zip(keys[::3], trips):
        figures = found[number][name]
        figures.fall_v, figures.rise_v, figures.fall_restored_v = float(fall), float(rise), float(restored)
        figures.hyst_mv = 1000 * (figures.rise_v - figures.fall_v)

    # the nodes at each plain trip, the initial guesses of ngspice's windowed sweeps
    plain = np.array([index % 3 != 2 for index in range(len(keys))])
    tripped = plain & np.isfinite(trips.reshape(-1)) & ~solved.failed
    if np.any(tripped):
        part = solved.subset(tripped)
        nodes = part.nodes(trips.reshape(-1)[tripped], np.array(closed)[tripped])
        for row, index in enumerate(np.nonzero(tripped)[0]):
            if part.failed[row]:
                continue
            number, name = keys[index]
            found[number][name].nodes["fall" if index % 3 == 0 else "rise"] = {
                key: float(value[row]) for key, value in nodes.items()}

    # quiescent current, plain and restored, and the hold at a low supply, solved together
    keys, rows = [], []
    for number, sizing in enumerate(sizings):
        for corner in chosen:
            for restored in (False, True):
                keys.append((number, corner.name))
                rows.append(Row(sizing, corner, restored))
    resting = len(rows)
    if hold:
        for number, sizing in enumerate(sizings):
            for name in HOLD_CORNERS:
                if name in names:
                    keys.append((number, name))
                    rows.append(Row(sizing, engine.corners[name]))
    solved = Rows(engine, rows)
    low = np.arange(solved.count) >= resting
    parts, nodes = solved.rest(np.where(low, HOLD_SUPPLY, QUIESCENT_SUPPLY), ~low)
    note(solved, keys, "hold and quiescent")
    totals = sum(value[:resting] for value in parts.values()).reshape(-1, 2)
    for row, ((number, name), (plain, restored)) in enumerate(zip(keys[:resting:2], totals)):
        figures = found[number][name]
        figures.idd_ua, figures.idd_restored_ua = 1e6 * float(plain), 1e6 * float(restored)
        figures.parts_ua = {key: 1e6 * float(value[2 * row]) for key, value in parts.items()}
        figures.parts_restored_ua = {key: 1e6 * float(value[2 * row + 1]) for key, value in parts.items()}
    if hold and resting < solved.count:
        threshold = solved.threshold("mo2n")
        holding = held(nodes, threshold)
        for row in range(resting, solved.count):
            number, name = keys[row]
            found[number][name].hold = {key: float(value[row]) for key, value in holding.items()}

    if sigma:
        trip_sigmas(engine, sizings, found, solved_trips, keys_trips)
    if timing:
        timing_figures(engine, sizings, chosen, found, note)
    return found


def timing_figures(engine, sizings, chosen, found, note):
    """The slow node's delay, the detection on a brown-out, the hold gate's peak on the glitch's return edge and the
    hold on the 10 us ramp, from the timing equations, for each sizing at each corner."""
    from . import timing

    keys = [(number, corner.name) for number in range(len(sizings)) for corner in chosen]
    rows = [Row(sizings[number], engine.corners[name]) for number, name in keys]
    for row in rows:
        timing.check_sizing(row.sizing)
    solved = Rows(engine, rows)
    sizing = row_sizing([row.sizing for row in rows])
    oxides = {kind: np.array([engine.oxide(row.corner, row.sizing[kind]["model"]) for row in rows]) for kind in ("nfet", "pfet")}
    gates = timing.unit_gates(engine.tables, engine.kit, [(row.corner, row.sizing) for row in rows])
    figures = timing.figures_of(solved, sizing, oxides, solved.threshold("msp"), solved.threshold("mo2n"), engine.stimuli(),
                                gates)
    note(solved, keys, "timing")
    for row, (number, name) in enumerate(keys):
        found[number][name].timing = {key: float(value[row]) for key, value in figures.items()}


def row_sizing(sizings):
    """One sizing whose numbers are arrays with one value a row, for equations written over arrays."""
    merged = {}
    for section, entry in sizings[0].items():
        if not isinstance(entry, dict):
            merged[section] = entry
            continue
        merged[section] = {}
        for key, value in entry.items():
            values = [sizing[section][key] for sizing in sizings]
            numeric = all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in values)
            merged[section][key] = np.array(values, float) if numeric else value
    return merged


def trip_sigmas(engine, sizings, found, tripped, keys):
    """The falling trip's sigma at every corner of found, as equations.trip_sigma: the change of the current into
    cmp for each source at plus and minus half its sigma, over the current's slope with vdd, all rows of every
    sizing and corner solved together.

    The cells start from their states at the solved trips of `tripped`, whose rows `keys` names, the falling trip
    first of each sizing and corner.
    """
    falling = {}
    for index, key in enumerate(keys):
        falling.setdefault(key, index)
    rows, trips, layout, origins = [], [], [], []
    for number, sizing in enumerate(sizings):
        for name, figures in found[number].items():
            if not math.isfinite(figures.fall_v):
                continue
            corner = engine.corners[name]
            sources = engine.sources(sizing, corner)
            start = len(rows)
            origins += [falling[number, name]] * (2 + 2 * len(sources))
            rows += [Row(sizing, corner), Row(sizing, corner)]
            trips += [figures.fall_v + VDD_STEP, figures.fall_v - VDD_STEP]
            for source, value in sources.items():
                rows += [Row(sizing, corner, shifts={source: value / 2}), Row(sizing, corner, shifts={source: -value / 2})]
                trips += [figures.fall_v, figures.fall_v]
            layout.append((figures, start, list(sources)))
    if not rows:
        return

    solved = Rows(engine, rows)
    solved.last = {side: tripped.last[side][origins] for side in "np" if side in tripped.last}
    vdd = np.array(trips)

    # The current into cmp as Rows.summed gives it, but the taps took most of the batch's time there, so only the
    # rows whose taps move solve them, from the unshifted taps at the trip, and the rest take those.
    sizes = [2 + 2 * len(names) for _, _, names in layout]
    centre = Rows(engine, [rows[start] for _, start, _ in layout])
    unshifted = centre.taps(np.array([figures.fall_v for figures, _, _ in layout]), True)
    solved.fail(np.repeat(centre.failed, sizes), "the ladder's taps did not converge")
    solved.outside |= np.repeat(centre.outside, sizes)
    moving = np.array([not row.shifts or bool(set(row.shifts) & LADDER_SOURCES) for row in rows])
    part = solved.subset(moving)
    moved = part.taps(vdd[moving], True, np.repeat(unshifted.point, sizes, axis=0)[moving])
    part.merge()
    tap_n, tap_p = np.repeat(unshifted.tap_n, sizes), np.repeat(unshifted.tap_p, sizes)
    tap_n[moving], tap_p[moving] = moved.tap_n, moved.tap_p

    cmp = solved.gain_threshold(vdd)
    current = solved.cell("n", tap_n, vdd, cmp).output + solved.cell("p", vdd - tap_p, vdd, cmp).output
    for figures, start, names in layout:
        span = slice(start, start + 2 + 2 * len(names))
        if np.any(solved.failed[span]) or np.any(solved.outside[span]):
            figures.failures.append("sigma: " + (next((text for text in solved.reasons[span] if text), "")
                                                 or "a device left its table"))
            continue
        slope = (current[start] - current[start + 1]) / (2 * VDD_STEP)
        if not slope > 0:
            figures.failures.append("sigma: the current into cmp does not rise with vdd at the trip")
            continue
        parts = {name: -(current[start + 2 + 2 * place] - current[start + 3 + 2 * place]) / slope
                 for place, name in enumerate(names)}
        figures.sigma_mv = 1000 * math.sqrt(sum(value ** 2 for value in parts.values()))
        figures.sigma_parts_mv = {name: 1000 * float(value) for name, value in parts.items()}


# reports

KEPT = ("fall_v", "rise_v", "hyst_mv", "idd_ua", "idd_restored_ua", "fall_restored_v")
HELD = ("gate", "threshold", "margin")


def case_text(predictions, command):
    """The figures that the fast equations are held to, as TOML at full precision, first line naming the command."""
    lines = [f"# generated by {command}"]
    for found in predictions:
        lines += ["", f"[{found.corner}]"] + [f"{name} = {float(getattr(found, name))!r}" for name in KEPT]
        if math.isfinite(found.sigma_mv):
            lines.append(f"sigma_mv = {float(found.sigma_mv)!r}")
        for name in HELD:
            if name in found.hold:
                lines.append(f"hold_{name} = {float(found.hold[name])!r}")
    return "\n".join(lines) + "\n"


def report(figures):
    """The figures as a table, one row a corner, then the sigma and the low-supply hold."""
    lines = [f"{'corner':8s} {'fall_v':>7s} {'rise_v':>7s} {'hyst_mv':>7s} {'idd_ua':>7s} {'fall_rst':>8s} {'idd_rst':>7s}"]
    for found in figures:
        lines.append(f"{found.corner:8s} {found.fall_v:7.4f} {found.rise_v:7.4f} {found.hyst_mv:7.1f} {found.idd_ua:7.3f} "
                     f"{found.fall_restored_v:8.4f} {found.idd_restored_ua:7.3f}")
    return "\n".join(lines + sigma_and_hold(figures))


def predict(sizing_path, tables="build/lut", limits="signoff/por.limits.toml", corners=None, engine=None):
    """The fast equations' figures of one sizing file at each corner, in the order of the corner list."""
    from .equations import read_sizing

    sizing = read_sizing(sizing_path)
    engine = engine or Engine(tables, limits)
    names = list(engine.corners) if corners is None else list(corners)
    missing = [name for name in names if name in engine.corners and name not in engine.tables.corners]
    if missing:
        raise EquationError(f"no device table for corner {', '.join(missing)} in {engine.tables.folder}: run make tables")
    found = evaluate(engine, [sizing], names)[0]
    failed = [f"{name}: {figures.failures[0]}" for name, figures in found.items() if figures.failures]
    if failed:
        raise EquationError(f"the equations failed at {'; '.join(failed)}")
    return list(found.values())


def trip_shift(engine, sizing, corner, name, shift):
    """Change of the falling trip when every unit of one group has its threshold magnitude raised by `shift`.

    Both trips are solved in full. The shift is a magnitude from the group's rail, so it is ngspice's delvto for an
    nfet and minus delvto for a pfet, whose kit model lowers the threshold magnitude as delvto rises.
    """
    if name not in devices(sizing):
        raise EquationError(f"no device group {name} to shift")
    rows = Rows(engine, [Row(sizing, engine.corners[corner]), Row(sizing, engine.corners[corner], shifts={name: shift})])
    plain, shifted = rows.trip(True)
    if rows.failed.any():
        raise EquationError(f"the trip failed at {corner}: {next(text for text in rows.reasons if text)}")
    return float(shifted - plain)

from dataclasses import dataclass

import numpy as np

from ..equations import CHAINS, SEARCH, SIDES
from .devices import DeviceRows
from .solvers import balance, bisect, newton, root

WARM_ITERATIONS = 12
TRIP_STEP = 0.05
TRIP_GUESS = 2.7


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


class Trips(DeviceRows):
    """The ladder's taps, the threshold cells, the current into cmp at the gain stage's switching point, the trips
    where it changes sign, and cmp settled where the cells' currents cancel."""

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

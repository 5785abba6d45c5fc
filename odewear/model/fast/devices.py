import copy
from dataclasses import dataclass, field

import numpy as np

from ..equations import CHAINS, LINEAR_DRAIN, OFF_GATE, devices
from ..ladder import EquationError
from .solvers import channel_profile, newton


@dataclass
class Row:
    sizing: dict
    corner: object
    restored: bool = False
    shifts: dict = field(default_factory=dict)


class DeviceRows:
    """What every figure of Rows shares: the groups' currents from the device tables, the stacks' currents with
    their internal nodes solved, the resistor chains, and each row's failure and table excursion."""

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
        self.chains = {name: np.array([sizing.get(section, {}).get(key, 0) for sizing in sizings], dtype=int)
                       for name, (section, key) in CHAINS.items()}
        # the ladder node of the sense device's gate, in units above tap_p
        self.sense = np.array([sizing.get("supply", {}).get("tap", 1) for sizing in sizings], dtype=int)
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
        part.sense = self.sense[chosen]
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

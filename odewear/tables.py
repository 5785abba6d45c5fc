import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from .kit import Kit, read_corners, temperature_factor
from .spice.runner import Pool, Request

GENERATOR = "odewear tables"
KINDS = ("nfet", "pfet")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0, 15.0, 20.0)
VGS = np.round(np.arange(0, 145) * 0.025, 6)
VSB = np.round(np.arange(0, 31) * 0.1, 6)
VDS = np.array([0.005, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.2, 1.4, 1.6,
                1.8, 2.0, 2.4, 2.8, 3.2, 3.6])
RESISTOR_VOLTAGE = np.round(np.arange(0, 37) * 0.1, 6)
RESISTOR_DROP = np.array([0.05, 0.1, 0.2, 0.5, 1.0])
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
COEFFICIENTS = ("body_tc1", "body_tc2", "body_tnom", "head_tc1", "head_tc2", "head_tnom")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Units:
    models: dict
    widths: dict
    resistor: str
    resistor_width: float
    resistor_length: float


def read_units(path="sizing/units.toml"):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no unit list: {path} is missing")
    try:
        with path.open("rb") as file:
            units = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} cannot be read: {error}") from None

    models, widths = {}, {}
    for kind in KINDS:
        entry = units.get(kind)
        if not isinstance(entry, dict) or "model" not in entry or "widths" not in entry:
            raise TableError(f"{path} needs [{kind}] with model and widths")
        if not isinstance(entry["widths"], list) or not entry["widths"] or not all(map(positive, entry["widths"])):
            raise TableError(f"{path}: [{kind}] widths {entry['widths']!r} are not positive numbers")
        models[kind], widths[kind] = entry["model"], tuple(float(width) for width in entry["widths"])
    resistor = units.get("resistor")
    if not isinstance(resistor, dict) or not {"model", "width", "length"} <= set(resistor):
        raise TableError(f"{path} needs [resistor] with model, width and length")
    if not positive(resistor["width"]) or not positive(resistor["length"]):
        raise TableError(f"{path}: the resistor unit's width and length are not positive numbers")
    return Units(models, widths, resistor["model"], float(resistor["width"]), float(resistor["length"]))


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def sweep(axis):
    step = axis[1] - axis[0]
    return f"{axis[0]:g} {axis[-1]:g} {step:g}"


def devices(units, lengths):
    return [(kind, width, length) for kind in KINDS for width in units.widths[kind] for length in lengths]


def deck(units, lengths, coefficients):
    """The tables' circuit. The sources set the magnitudes of the nfet's vgs, vds and -vsb; the pfets take their negatives."""
    lines = ["vg g 0 0", "vd d 0 0", "vb b 0 0", "eg gp 0 g 0 -1", "ed dp 0 d 0 -1", "eb bp 0 b 0 -1"]
    for number, (kind, width, length) in enumerate(devices(units, lengths)):
        gate, drain, bulk = ("g", "d", "b") if kind == "nfet" else ("gp", "dp", "bp")
        lines += [f"vd{number} {drain} d{number} 0", f"vs{number} s{number} 0 0",
                  f"x{number} d{number} {gate} s{number} {bulk} {units.models[kind]} w={width:g} l={length:g}"]

    lines += ["vr r1 0 0", "vdrop r0 r1 0.1",
              f"xr r0 r1 0 {units.resistor} w={units.resistor_width:g} l={units.resistor_length:g}"]

    # the kit's coefficient expressions, evaluated by ngspice at this corner's parameters
    for name in COEFFICIENTS:
        part, key = name.split("_")
        lines.append(f"v{name} {name} 0 {{{coefficients[part][key]}}}")
    return "\n".join(lines) + "\n"


def gate_vectors(units, lengths):
    # the kit's subcircuits name their transistor after the model, with an m before it
    return tuple(f"@m.x{number}.m{units.models[kind]}[cgg]".lower()
                 for number, (kind, _, _) in enumerate(devices(units, lengths)))


def fet_requests(units, lengths):
    """The current sweeps at each vds, then the gate sweep with drain, source and body at 0 V, where each unit is a
    gate capacitor."""
    count = len(devices(units, lengths))
    vectors = ("v(g)", "v(b)") + tuple(f"v{side}{number}#branch" for number in range(count) for side in "ds")
    analysis = f"dc vg {sweep(VGS)} vb {sweep(-VSB)}"
    currents = [Request(alters={"@vd[dc]": float(vds)}, analyses=(analysis,), vectors=vectors, reset=False,
                        steps=2 * len(VGS) * len(VSB)) for vds in VDS]
    # The gate capacitance is saved from this sweep on. Saved in every current sweep it made a corner 12 % slower.
    gates = Request(alters={"@vd[dc]": 0.0, "@vb[dc]": 0.0}, analyses=(f"dc vg {sweep(VGS)}",),
                    vectors=("v(g)",) + gate_vectors(units, lengths), reset=False, steps=2 * len(VGS),
                    saves=gate_vectors(units, lengths))
    return currents + [gates]


def resistor_requests():
    vectors = ("v(r1)", "v(r0)", "v(xr.t1)", "v(xr.t2)", "vdrop#branch") + tuple(f"v({name})" for name in COEFFICIENTS)
    return [Request(alters={"@vdrop[dc]": float(drop)}, analyses=(f"dc vr {sweep(RESISTOR_VOLTAGE)}",), vectors=vectors,
                    reset=False, steps=2 * len(RESISTOR_VOLTAGE)) for drop in RESISTOR_DROP]


def failed(results, corner):
    for result in results:
        if not result[corner].ok:
            raise TableError(f"table sweep failed at {corner}: {result[corner].reason}; see {result[corner].log}")


def gather(corner, units, lengths, fets, resistors, origin, gates):
    shape = (len(VSB), len(VGS))
    table = {"generator": GENERATOR, "corner": corner.name, "process": corner.process, "temp": corner.temp,
             "vdd": corner.vdd, "res": corner.res, "cap": corner.cap, "vgs": VGS, "vds": VDS, "vsb": VSB}

    for result in fets:
        gate, bulk = result.values["v(g)"], result.values["v(b)"]
        if gate.shape != (shape[0] * shape[1],) or not np.allclose(gate.reshape(shape), VGS[None, :], atol=1e-9) \
                or not np.allclose(-bulk.reshape(shape), VSB[:, None], atol=1e-9):
            raise TableError(f"the dc sweep at {corner.name} did not step the table's axes")

    for kind in KINDS:
        widths, sign = units.widths[kind], 1.0 if kind == "nfet" else -1.0
        drain = np.zeros((len(widths), len(lengths), len(VGS), len(VDS), len(VSB)))
        source = np.zeros_like(drain)
        for number, device in enumerate(devices(units, lengths)):
            if device[0] != kind:
                continue
            place = (widths.index(device[1]), lengths.index(device[2]))
            for column, result in enumerate(fets):
                drain[place][:, column, :] = sign * result.values[f"vd{number}#branch"].reshape(shape).T
                source[place][:, column, :] = sign * result.values[f"vs{number}#branch"].reshape(shape).T
        table |= {f"{kind}_model": units.models[kind], f"{kind}_widths": np.array(widths),
                  f"{kind}_lengths": np.array(lengths), f"{kind}_drain": drain, f"{kind}_source": source}

    # gate capacitance, drain, source and body tied
    if not np.allclose(gates.values["v(g)"], VGS, atol=1e-9):
        raise TableError(f"the gate sweep at {corner.name} did not step the table's gate axis")
    for kind in KINDS:
        widths = units.widths[kind]
        capacitance = np.zeros((len(widths), len(lengths), len(VGS)))
        for device, vector in zip(devices(units, lengths), gate_vectors(units, lengths)):
            if device[0] == kind:
                capacitance[widths.index(device[1]), lengths.index(device[2])] = gates.values[vector]
        table[f"{kind}_gate"] = capacitance

    total, body = np.zeros((len(RESISTOR_DROP), len(RESISTOR_VOLTAGE))), np.zeros((len(RESISTOR_DROP), len(RESISTOR_VOLTAGE)))
    for row, result in enumerate(resistors):
        current = -result.values["vdrop#branch"]
        total[row] = (result.values["v(r0)"] - result.values["v(r1)"]) / current
        body[row] = (result.values["v(xr.t1)"] - result.values["v(xr.t2)"]) / current
    numbers = {name: float(resistors[0].values[f"v({name})"][0]) for name in COEFFICIENTS}
    restored = restore(body, total - body, corner.temp, numbers)
    table |= {"resistor_model": units.resistor, "resistor_width": units.resistor_width,
              "resistor_length": units.resistor_length, "resistor_voltage": RESISTOR_VOLTAGE, "resistor_drop": RESISTOR_DROP,
              "resistor_ngspice": total, "resistor_body": body, "resistor_heads": total - body, "resistor_restored": restored,
              "resistor_coefficients_file": origin}
    table |= {f"resistor_{name}": value for name, value in numbers.items()}
    return table


def restore(body, heads, temp, coefficients):
    """Unit resistance with the body's temperature coefficient put back.

    ngspice drops the coefficient of the kit's behavioural body resistor, so its body value is the one at the model's
    tnom at every temperature. The heads are plain resistors whose coefficient ngspice applies, so they stay as read.
    """
    return np.asarray(body) * body_factor(temp, coefficients) + np.asarray(heads)


def body_factor(temp, coefficients):
    """1 + tc1 dT + tc2 dT^2 of the body, from the model's tnom: the factor on every unit's body, or its length."""
    return temperature_factor(temp, coefficients["body_tc1"], coefficients["body_tc2"], coefficients["body_tnom"])


def build(folder="build/lut", limits="signoff/por.limits.toml", units="sizing/units.toml", *, kit=None, corners=None,
          lengths=LENGTHS, workers=2, progress=None):
    """Sweeps the unit devices at every corner and writes one NumPy file a corner. Returns the files."""
    kit = kit or Kit()
    units = read_units(units)
    every = read_corners(limits)
    chosen = every if corners is None else [corner for corner in every if corner.name in corners]
    if corners is not None and len(chosen) != len(set(corners)):
        raise TableError(f"no corner {', '.join(sorted(set(corners) - {corner.name for corner in every}))} in {limits}")
    lengths = tuple(float(length) for length in lengths)
    coefficients = kit.resistor_temperature(units.resistor)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    requests = fet_requests(units, lengths) + resistor_requests()
    body = deck(units, lengths, coefficients)
    written = []
    with Pool(body, chosen, kit=kit, workers=workers, folder=folder / "runs", title=GENERATOR) as pool:
        results = pool.run(requests, progress=progress)
    for corner in chosen:
        failed(results, corner.name)
        fets = [result[corner.name] for result in results[:len(VDS)]]
        gates = results[len(VDS)][corner.name]
        resistors = [result[corner.name] for result in results[len(VDS) + 1:]]
        source = coefficients["file"].relative_to(kit.folder).as_posix()
        table = gather(corner, units, lengths, fets, resistors, source, gates)
        path = folder / f"{corner.name}.npz"
        # uncompressed, since compressing took 2.3 s a corner in the build's one process and saved a fifth of the size
        np.savez(path, **table)
        written.append(path)
    return written


class Tables:
    """Reads the tables of build/lut. Voltages and currents are magnitudes, so a pfet reads like an nfet."""

    def __init__(self, folder="build/lut"):
        self.folder = Path(folder)
        self.corners = sorted(path.stem for path in self.folder.glob("*.npz"))
        if not self.corners:
            raise TableError(f"no tables in {self.folder}: run make tables")
        self._data, self._splines = {}, {}

    def data(self, corner):
        if corner not in self.corners:
            raise TableError(f"no table for corner {corner} in {self.folder}")
        if corner not in self._data:
            with np.load(self.folder / f"{corner}.npz") as file:
                self._data[corner] = {name: file[name] for name in file.files}
            if str(self._data[corner]["generator"]) != GENERATOR:
                raise TableError(f"{self.folder / corner}.npz was not written by {GENERATOR}")
        return self._data[corner]

    def gate(self, corner, kind, width, length):
        """Gate capacitance of one unit with its drain, source and body tied, in farads, at each vgs of the table.

        It is the kit model's intrinsic capacitance, without the overlap terms. Near zero bias they add 2 % to a
        unit of 20 um and more than the intrinsic part to one of 0.5 um.
        """
        data = self.data(corner)
        place = self._place(data, kind, width, length)
        if f"{kind}_gate" not in data:
            raise TableError(f"{self.folder / corner}.npz holds no gate capacitance: run make tables")
        return data[f"{kind}_gate"][place]

    def _place(self, data, kind, width, length):
        if kind not in KINDS:
            raise TableError(f"no device kind {kind!r}: the tables hold {', '.join(KINDS)}")
        widths, lengths = list(data[f"{kind}_widths"]), list(data[f"{kind}_lengths"])
        matches = [index for index, value in enumerate(widths) if math.isclose(value, width, abs_tol=1e-9)]
        if not matches:
            raise TableError(f"{kind} width {width:g} is not a unit width of the tables ({', '.join(f'{w:g}' for w in widths)})")
        across = [index for index, value in enumerate(lengths) if math.isclose(value, length, abs_tol=1e-9)]
        if not across:
            raise TableError(f"{kind} length {length:g} is not in the tables ({', '.join(f'{v:g}' for v in lengths)})")
        return matches[0], across[0]

    def spline(self, corner, kind, width, length):
        """Cubic splines over vgs, vds and vsb of ln(Id / (1 - exp(-vds / vt))) and of the bulk current Id - Is.

        Dividing by the subthreshold drain factor keeps the function smooth down to vds = 0, so the bottom units of a
        stack, at a few tens of millivolts, interpolate as well as a device in saturation. The bulk current holds
        the junctions' leakage and ngspice's gmin, and changes sign, so it is kept apart and linear.
        """
        key = (corner, kind, width, length)
        if key not in self._splines:
            data = self.data(corner)
            place = self._place(data, kind, width, length)
            drain, source = data[f"{kind}_drain"][place], data[f"{kind}_source"][place]
            if np.any(drain <= 0):
                raise TableError(f"{kind} {width:g}/{length:g} at {corner} has drain currents of zero or the wrong sign")
            thermal = BOLTZMANN_OVER_CHARGE * (float(data["temp"]) + 273.15)
            axes = (data["vgs"], data["vds"], data["vsb"])
            channel = fit(axes, np.log(drain / -np.expm1(-data["vds"] / thermal)[None, :, None]))
            self._splines[key] = (channel, fit(axes, drain - source), thermal, axes)
        return self._splines[key]

    def current(self, corner, kind, width, length, vgs, vds, vsb=0.0, terminal="drain"):
        """Current into the drain, or out of the source, of one unit; interpolated between the table's points."""
        if terminal not in ("drain", "source"):
            raise TableError(f"terminal is drain or source, not {terminal!r}")
        channel, bulk, thermal, axes = self.spline(corner, kind, width, length)
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        for name, value, axis in (("vgs", vgs, axes[0]), ("vds", vds, axes[1]), ("vsb", vsb, axes[2])):
            if np.any(value < 0) or np.any(value > axis[-1] + 1e-12):
                raise TableError(f"{name} outside the table (0 V to {axis[-1]:g} V)")
        points = np.stack([vgs, vds, vsb], axis=-1)
        found = np.exp(channel(points)) * -np.expm1(-vds / thermal)
        if terminal == "source":
            found = found - bulk(points)
        return found if found.ndim else float(found)

    def vgs(self, corner, kind, width, length, current, vds, vsb=0.0):
        """The gate-source voltage at which a unit carries the current."""
        top = float(self.data(corner)["vgs"][-1])

        def error(voltage):
            return math.log(self.current(corner, kind, width, length, voltage, vds, vsb)) - math.log(current)

        if error(0.0) > 0 or error(top) < 0:
            raise TableError(f"{current:g} A is outside the table's range at vds {vds:g} V, vsb {vsb:g} V")
        return brentq(error, 0.0, top, xtol=1e-9)

    def series_current(self, corner, kind, width, length, units, vg, vd):
        """Current into the top drain of a stack of units with one gate, the bottom source and every bulk at 0 V.

        Each unit above the bottom one carries out of its source what the unit below takes into its drain.
        """
        data = self.data(corner)
        top_vds, top_vsb = float(data["vds"][-1]), float(data["vsb"][-1])

        def climb(logarithm):
            source, current, terminal = 0.0, math.exp(logarithm), "drain"
            for _ in range(units):
                vgs, below = vg - source, source
                if vgs < 0 or below > top_vsb:
                    return math.inf, current

                def error(vds):
                    found = self.current(corner, kind, width, length, vgs, vds, below, terminal)
                    return math.log(max(found, 1e-30)) - math.log(current)

                if error(top_vds) < 0:
                    return math.inf, current
                vds = brentq(error, 1e-9, top_vds, xtol=1e-12) if error(1e-9) < 0 else 1e-9
                source, current, terminal = below + vds, self.current(corner, kind, width, length, vgs, vds, below), "source"
            return source, current

        def error(logarithm):
            return min(climb(logarithm)[0], 1e3) - vd

        highest = math.log(self.current(corner, kind, width, length, vg, min(vd, top_vds), 0.0))
        if error(highest - 30) > 0 or error(highest + 1e-9) < 0:
            raise TableError(f"{units} {kind} units in series at vg {vg:g} V, vd {vd:g} V are outside the table's range")
        return climb(brentq(error, highest - 30, highest + 1e-9, xtol=1e-12))[1]

    def series_vgs(self, corner, kind, width, length, units, current, vd=None):
        """Gate voltage of a stack at a current, with the top drain on the gate unless vd is given."""
        top = float(self.data(corner)["vgs"][-1])
        lowest = self.vgs(corner, kind, width, length, current, top if vd is None else vd)
        return brentq(lambda vg: math.log(self.series_current(corner, kind, width, length, units, vg,
                                                              vg if vd is None else vd)) - math.log(current),
                      lowest, top, xtol=1e-9)

    def resistance(self, corner, voltage=0.0, drop=0.1, restored=True):
        """One resistor unit with its low end `voltage` above the substrate and `drop` across it."""
        data = self.data(corner)
        values = data["resistor_restored" if restored else "resistor_ngspice"]
        return float(RegularGridInterpolator((data["resistor_drop"], data["resistor_voltage"]), values)((drop, voltage)))

    def coefficients(self, corner):
        data = self.data(corner)
        return {name: float(data[f"resistor_{name}"]) for name in COEFFICIENTS}


def fit(axes, values):
    """The cubic spline through values on the grid of axes, one axis after the other."""
    knots = []
    for axis, points in enumerate(axes):
        fitted = make_interp_spline(points, np.moveaxis(values, axis, 0), k=3)
        values = np.moveaxis(fitted.c, 0, axis)
        knots.append(fitted.t)
    return NdBSpline(tuple(knots), values, 3)


def unit_resistance(body, heads, temp, coefficients):
    """A unit's resistance at a temperature with the body's coefficient restored, from ngspice's body and heads."""
    return float(restore(body, heads, temp, coefficients))


def collocation(axis):
    """The matrix that takes values on the axis to the coefficients of its not-a-knot cubic spline, and the knots."""
    fitted = make_interp_spline(axis, np.eye(len(axis)), k=3)
    return fitted.c, fitted.t


class Surfaces:
    """The tables of many corners, kinds and lengths as two splines with a fourth, piecewise constant axis that picks
    the table, so that one call evaluates points of different tables.

    The splines are those of Tables.spline, fitted at once by the collocation matrices of the three axes rather
    than one table at a time.
    """

    def __init__(self, tables, entries, width_of):
        self.tables = tables
        self.entries = list(dict.fromkeys(entries))
        self.index = {entry: number for number, entry in enumerate(self.entries)}
        if not self.entries:
            raise TableError("no tables asked for")
        first = tables.data(self.entries[0][0])
        self.axes = (first["vgs"], first["vds"], first["vsb"])
        self.top = tuple(float(axis[-1]) for axis in self.axes)
        matrices, knots = zip(*(collocation(axis) for axis in self.axes))

        channel, bulk, thermal = [], [], []
        for corner, kind, length in self.entries:
            data = tables.data(corner)
            for name, axis in zip(("vgs", "vds", "vsb"), self.axes):
                if not np.array_equal(data[name], axis):
                    raise TableError(f"the table of {corner} has another {name} axis than that of {self.entries[0][0]}")
            place = tables._place(data, kind, width_of[kind], length)
            drain, source = data[f"{kind}_drain"][place], data[f"{kind}_source"][place]
            if np.any(drain <= 0):
                raise TableError(f"{kind} {width_of[kind]:g}/{length:g} at {corner} has drain currents of zero or the wrong sign")
            volts = BOLTZMANN_OVER_CHARGE * (float(data["temp"]) + 273.15)
            channel.append(np.log(drain / -np.expm1(-self.axes[1] / volts)[None, :, None]))
            bulk.append(drain - source)
            thermal.append(volts)
        self.thermal = np.array(thermal)

        def fitted(values):
            stacked = np.stack(values)
            stacked = np.einsum("ai,tijk->tajk", matrices[0], stacked, optimize=True)
            stacked = np.einsum("bj,tajk->tabk", matrices[1], stacked, optimize=True)
            stacked = np.einsum("ck,tabk->tabc", matrices[2], stacked, optimize=True)
            return NdBSpline(tuple(knots) + (np.arange(len(values) + 1.0),), np.moveaxis(stacked, 0, -1), (3, 3, 3, 0))

        self.channel, self.bulk = fitted(channel), fitted(bulk)

    def current(self, table, vgs, vds, vsb, source=False):
        """Drain current, or source current, of one unit of each point's table; arguments broadcast together."""
        table, vgs, vds, vsb = np.broadcast_arrays(table, vgs, vds, vsb)
        points = np.stack([vgs, vds, vsb, table + 0.5], axis=-1).reshape(-1, 4)
        found = np.exp(self.channel(points)).reshape(vgs.shape) * -np.expm1(-vds / self.thermal[table])
        if source:
            found = found - self.bulk(points).reshape(vgs.shape)
        return found

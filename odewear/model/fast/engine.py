import math

import numpy as np

from ...tables import Surfaces, TableError, read_units
from ..equations import Mismatch, devices, read_mismatch, setting, sigmas, threshold_sigma
from ..ladder import EquationError, read_unit
from ..timing import oxide, read_stimuli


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
        if (corner.name, model) not in self._oxides:
            self._oxides[corner.name, model] = oxide(self.kit, corner, model)
        return self._oxides[corner.name, model]

    def stimuli(self):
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

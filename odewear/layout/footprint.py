import functools
from dataclasses import dataclass

from ..kit import RESISTOR
from ..tables import LENGTHS, TableError, read_units
from .cells import ROW_SPACING
from .draw import DBU, new_layout
from .mos import KINDS, mos
from .resistor import resistor
from .rules import rule_nm

LAYOUT_KINDS = {"nfet": "nmos", "pfet": "pmos"}


class FootprintError(RuntimeError):
    pass


# contacts sit inside the layers that land them
CUTS = {"licon1", "mcon"}

# The rows stack as the pair does. hvntm and hvi are drawn over a whole array, and so is the n-well: every PMOS unit
# sits in the one n-well of the block's PMOS rows, so the well sets no pitch between units, and its enclosure and
# spacing at the edge of the rows are paid once for the block, with the rings, inside the routing factor.
MOS_SHARED = {"hvntm", "hvi", "nwell"}

# The resistor array holds every body under one implant, nitride cut and marker, so only the bodies, heads and their
# metals set its pitch.
RESISTOR_SPACING = {"poly": "poly.2", "li1": "li.3", "met1": "m1.2"}
RESISTOR_SHARED = {"psdm", "npc", "urpm"}


@dataclass(frozen=True)
class Footprints:
    """The area in um2 that one unit takes when repeated in a row, by (kind, width, length) in um."""

    areas: dict
    models: dict

    def of(self, kind, width, length, group):
        try:
            return self.areas[kind, width, length]
        except KeyError:
            held = sorted({key[2] for key in self.areas if key[0] == kind and key[1] == width})
            if not held:
                raise FootprintError(f"{group}: no {kind} footprint of width {width} um") from None
            lengths = ", ".join(f"{value:g}" for value in held)
            raise FootprintError(f"{group}: no {kind} footprint of length {length} um; the table holds {lengths} um") \
                from None


# footprints

def pitch(part, spacing, shared):
    """The pitch of a row of this part in x and y, nm: its widest layer plus that layer's spacing."""
    unknown = set(part.extents) - set(spacing) - set(shared) - CUTS
    if unknown:
        raise FootprintError(f"{part.cell.name} draws {', '.join(sorted(unknown))}, which no spacing rule covers")
    missing = set(spacing) - set(part.extents)
    if missing:
        raise FootprintError(f"{part.cell.name} draws no {', '.join(sorted(missing))}")
    across = max(part.extents[name].width() + rule_nm(rule) for name, rule in spacing.items())
    along = max(part.extents[name].height() + rule_nm(rule) for name, rule in spacing.items())
    return across, along


def mos_spacing(kind):
    implant = KINDS[kind]["implant"].split(".")[0]
    spacing = {name: rule for name, rule in ROW_SPACING.items() if name != "nsdm"}
    spacing[implant] = ROW_SPACING["nsdm"]
    return spacing


def footprint(part, spacing, shared):
    across, along = pitch(part, spacing, shared)
    return across * along * DBU * DBU


@functools.lru_cache(maxsize=4)
def footprint_table(units="sizing/units.toml", lengths=LENGTHS):
    """Each unit of the unit list drawn once, at every length of the device tables, and measured."""
    try:
        listed = read_units(units)
    except TableError as error:
        raise FootprintError(str(error)) from None
    layout = new_layout()
    areas, models = {}, {}

    # transistor units
    for kind, layout_kind in LAYOUT_KINDS.items():
        if listed.models[kind] != KINDS[layout_kind]["model"]:
            raise FootprintError(f"{units}: [{kind}] is {listed.models[kind]}, but the layout draws "
                                f"{KINDS[layout_kind]['model']}")
        models[kind] = listed.models[kind]
        for width in listed.widths[kind]:
            for length in lengths:
                try:
                    part = mos(layout_kind, width, length, 1, layout=layout)
                except ValueError as error:
                    raise FootprintError(f"{kind} unit of {width} um by {length} um: {error}") from None
                areas[kind, width, float(length)] = footprint(part, mos_spacing(layout_kind), MOS_SHARED)

    # resistor unit
    if listed.resistor != RESISTOR:
        raise FootprintError(f"{units}: the resistor unit is {listed.resistor}, but the layout draws {RESISTOR}")
    models["resistor"] = listed.resistor
    try:
        part = resistor(listed.resistor_length, listed.resistor_width, layout=layout)
    except ValueError as error:
        raise FootprintError(f"resistor unit: {error}") from None
    areas["resistor", listed.resistor_width, listed.resistor_length] = footprint(part, RESISTOR_SPACING,
                                                                                 RESISTOR_SHARED)
    return Footprints(areas, models)

import dataclasses
import math

import klayout.db as db

from .cells import nm_point, via
from .draw import DBU, STEP, Sketch, ceil_div, new_layout, word
from .footprint import MOS_SHARED, mos_spacing, pitch
from .mos import check, mos
from .ring import WIDTH_RULE, clear_box, ring
from .rules import rule_nm
from .technology import DEFAULT_KIT, layers

RINGS = {"nmos": "substrate", "pmos": "well"}

# The met2 lines over each column, left to right. The gate and ring lines sit between the source and drain lines, so
# that a unit reaches each of its source and drain lines by a stub from its own contact column.
LINES = ("sa", "sb", "g", "b", "db", "da")

# met1 buses that join the columns' lines, nearest the units first
BUSES = {"below": ("g", "sb", "sa"), "above": ("db", "da")}

# the outline's long side, at most this many times its short side
LONGEST = 1.5

# A column of an even count is centred between two units, so both pitches are whole multiples of two grid steps.
HALF = 2 * STEP

# The kit's latch-up rules (LU.2, LU.3) hold every source and drain within 15 um of a tap, and Magic's deck grows
# the tap's contacts by 14.915 um, so the cell keeps them within 14.5 um of its ring, the only tap it has.
TAP_REACH = 14500


@dataclasses.dataclass(frozen=True)
class Arrangement:
    """Unit origins in nm about the centre of both sides, by column, bottom first, each with its side."""

    pitch: tuple
    columns: tuple

    @property
    def xs(self):
        count = len(self.columns)
        return [(2 * n - count + 1) * self.pitch[0] // 2 for n in range(count)]

    def units(self):
        return [(x, y) for x, column in zip(self.xs, self.columns) for y, _ in column]


def check_counts(kind, single, ratio):
    if kind not in RINGS:
        raise ValueError(f"kind must be one of {', '.join(RINGS)}, not {kind!r}")
    for name, value in (("single", single), ("ratio", ratio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or int(value) != value or value < 1:
            raise ValueError(f"{name} must be a whole number of one or more, not {value!r}")
    if single % 2 and ratio == 1:
        raise ValueError(f"ratio 1 leaves no common centroid for an odd single side of {single} units; "
                         "an odd single side needs a ratio of 2 or more")


def lengths(units, columns):
    """Units in each column, mirrored about the middle, the longer columns innermost; None when no such split exists."""
    base, extra = divmod(units, columns)
    if base < 1:
        return None
    found = [base] * columns
    if columns % 2 and extra % 2:
        found[columns // 2] += 1
        extra -= 1
    if extra % 2:
        return None
    for n in range(columns // 2 - extra // 2, columns // 2):
        found[n] += 1
        found[columns - 1 - n] += 1
    return found


def centred(count, centre, step):
    return [centre + (2 * n - count + 1) * step // 2 for n in range(count)]


def single_side(slots, single):
    """The single side's units, in whole groups that mirror onto themselves about the centre, nearest first."""
    present = set(slots)
    chosen = []
    if single % 2:
        if (0, 0) not in present:
            return None
        chosen.append((0, 0))
    groups = []
    for x, y in sorted(present - {(0, 0)}, key=lambda slot: (math.hypot(*slot), abs(slot[1]), slot)):
        group = sorted({(x, y), (-x, y), (x, -y), (-x, -y)})
        if group not in groups:
            groups.append(group)
    for group in groups:
        left = single - len(chosen)
        if not left:
            break
        if not present.issuperset(group) or set(group) & set(chosen):
            continue
        if len(group) <= left:
            chosen.extend(group)
        elif left >= 2:
            # a group of four where two are wanted: one unit and its image through the centre
            chosen.extend([group[0], (-group[0][0], -group[0][1])])
    return chosen if len(chosen) == single else None


def arrangement_of(counts, single, pitch_x, pitch_y):
    """Columns of these unit counts about one centre, or None when the single side cannot sit symmetric in them."""
    count = len(counts)
    units = sum(counts)
    centres = [0] * count
    if single % 2 and counts[count // 2] % 2 == 0:
        # Both sides odd: the middle column holds the single side's centre unit half a pitch above its own centre,
        # and the other columns rise by as much as balances the N side about that unit. The pitch grows by up to
        # 0.2 um to put the rise on the grid; failing that the rise is rounded, which moves the N side's centroid by
        # less than half a grid step.
        if count == 1:
            return None
        middle = counts[count // 2]
        others = units - middle
        pitch_y = next((candidate for candidate in range(pitch_y, pitch_y + 20 * HALF, HALF)
                        if middle * candidate % (2 * others * STEP) == 0), pitch_y)
        centres = [round(middle * pitch_y / (2 * others) / STEP) * STEP] * count
        centres[count // 2] = -pitch_y // 2
    xs = [(2 * n - count + 1) * pitch_x // 2 for n in range(count)]
    slots = [(x, y) for x, n, centre in zip(xs, counts, centres) for y in centred(n, centre, pitch_y)]
    chosen = single_side(slots, single)
    if chosen is None:
        return None

    # a dummy at each end of every column
    columns = []
    for x, n, centre in zip(xs, counts, centres):
        ys = centred(n + 2, centre, pitch_y)
        sides = ["dummy"] + ["a" if (x, y) in chosen else "b" for y in ys[1:-1]] + ["dummy"]
        columns.append(tuple(zip(ys, sides)))
    return Arrangement((pitch_x, pitch_y), tuple(columns))


def joined(arrangement):
    """The nets whose lines lie over more than one column."""
    found = {"g", "b"} if len(arrangement.columns) > 1 else set()
    for side in "ab":
        if sum(any(held == side for _, held in column) for column in arrangement.columns) > 1:
            found |= {"s" + side, "d" + side}
    return found


def line_offsets(unit):
    """The x of each met2 line over a unit, nm from the unit's origin."""
    step = rule_nm("via.1a") + 2 * rule_nm("m2.4") + rule_nm("m2.2")
    source_x = nm_point(unit.pin("s").position)[0]
    drain_x = nm_point(unit.pin("d").position)[0]
    return {"sa": source_x, "sb": source_x + step, "g": source_x + 2 * step,
            "b": drain_x - 2 * step, "db": drain_x - step, "da": drain_x}


def bus_counts(arrangement):
    nets = joined(arrangement)
    return {where: len([net for net in order if net in nets]) for where, order in BUSES.items()}


def inner_box(kind, arrangement, unit):
    """The ring's inner box about the arrangement's centre, nm, as the cell draws it."""
    origins = db.Box()
    for x, y in arrangement.units():
        origins += db.Point(x, y)
    extents = {name: db.Box(box.left + origins.left, box.bottom + origins.bottom,
                            box.right + origins.right, box.top + origins.top) for name, box in unit.extents.items()}
    counts = bus_counts(arrangement)
    if any(counts.values()):
        offsets = line_offsets(unit)
        land = rule_nm("via.1a") // 2 + rule_nm("via.5a")
        rise = rule_nm("via.1a") + 2 * rule_nm("via.4a") + rule_nm("m1.2")
        metal = extents["met1"]
        extents["met1"] = db.Box(min(metal.left, origins.left + offsets["sa"] - land),
                                 metal.bottom - counts["below"] * rise,
                                 max(metal.right, origins.right + offsets["da"] + land),
                                 metal.top + counts["above"] * rise)
    return clear_box(RINGS[kind], extents)


def reach(box, inner):
    """The farthest that any point of box lies from the nearest side of inner, nm."""
    def along(low, high, start, end):
        middle = (start + end) / 2
        nearest = min(max(middle, low), high)
        return min(nearest - start, end - nearest)

    return min(along(box.left, box.right, inner.left, inner.right),
               along(box.bottom, box.top, inner.bottom, inner.top))


def ends(part):
    """The source and drain diffusion of a single-finger unit, either side of its gate."""
    diff, poly = part.extents["diff"], part.extents["poly"]
    return [db.Box(diff.left, diff.bottom, poly.left, diff.top), db.Box(poly.right, diff.bottom, diff.right, diff.top)]


def arrange(kind, single, ratio, unit):
    """Of the arrangements whose sources and drains all lie within TAP_REACH of the ring, the one of least area whose
    outline is at most LONGEST times as long as wide, else the squarest."""
    units = single * (1 + ratio)
    pitch_x, pitch_y = (ceil_div(value, HALF) * HALF for value in pitch(unit, mos_spacing(kind), MOS_SHARED))
    # the ring's tap, and the n-well or thick-oxide marker that it draws around its tap
    margin = rule_nm(WIDTH_RULE) + rule_nm("hvdifftap.19" if kind == "pmos" else "hvdifftap.22")
    found, farthest = [], []
    for count in range(1, units + 1):
        counts = lengths(units, count)
        if counts is None or single % 2 and not count % 2:
            continue
        arrangement = arrangement_of(counts, single, pitch_x, pitch_y)
        if arrangement is None:
            continue
        inner = inner_box(kind, arrangement, unit)
        farthest.append(max(reach(box.moved(x, y), inner) for x, y in arrangement.units() for box in ends(unit)))
        if farthest[-1] <= TAP_REACH:
            width, height = inner.width() + 2 * margin, inner.height() + 2 * margin
            found.append((max(width, height) / min(width, height), width * height, count, arrangement))
    if not farthest:
        raise ValueError(f"ratio {ratio} leaves no arrangement with {single} units symmetric among the other "
                         f"{single * ratio}")
    if not found:
        length = unit.extents["poly"].width() * DBU
        raise ValueError(f"single {single} and ratio {ratio} at length {length:g} um leave a source or drain at least "
                         f"{min(farthest) * DBU:.2f} um from the ring in every arrangement, past the "
                         f"{TAP_REACH * DBU:g} um that the latch-up rules allow; the cell draws no tap inside its ring")
    fitting = [entry for entry in found if entry[0] <= LONGEST]
    if fitting:
        return min(fitting, key=lambda entry: (entry[1], entry[2]))[3]
    return min(found, key=lambda entry: (entry[0], entry[1]))[3]


def threshold_cell(kind, width, length, single, ratio, *, name=None, layout=None, kit=DEFAULT_KIT):
    """A threshold cell: single units against single * ratio units about one centroid, in columns between tied-off
    dummies, inside a closed ring, a p+ ring for nmos and an n+ ring in one n-well for pmos."""
    check_counts(kind, single, ratio)
    check(kind, width, length, 1)
    single, ratio = int(single), int(ratio)
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    unit = mos(kind, width, length, 1, layout=layout, kit=kit)

    # line positions over a unit
    offsets = line_offsets(unit)
    line = rule_nm("via.1a") + 2 * rule_nm("m2.4")
    step = line + rule_nm("m2.2")
    land = rule_nm("via.1a") // 2 + rule_nm("via.5a")
    stub = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    source_x, y_source = nm_point(unit.pin("s").position)
    drain_x = nm_point(unit.pin("d").position)[0]
    y_gate = nm_point(unit.pin("g").position)[1]
    gate = unit.pin("g").box.to_itype(DBU)
    if offsets["b"] - offsets["g"] < step or offsets["g"] - land < gate.left or offsets["b"] + land > gate.right:
        raise ValueError(f"length {length} um is too short for the {len(LINES)} lines that cross each unit")
    arrangement = arrange(kind, single, ratio, unit)

    # place units
    left = arrangement.xs[0]
    bottom = min(y for _, y in arrangement.units())
    placed, sides = [], []
    for x, column in zip(arrangement.xs, arrangement.columns):
        for y, side in column:
            placed.append(sketch.place(unit, x - left, y - bottom))
            sides.append(side)
    if kind == "nmos":
        diffs = sum((part.extents["diff"] for part in placed), db.Box())
        sketch.box("hvntm.drawing", diffs.enlarged(rule_nm("hvntm.3"), rule_nm("hvntm.3")))

    # route each unit to its lines
    vias = {}
    for part, side in zip(placed, sides):
        corner = part.extents["diff"].p1
        source = corner.y + y_source
        nets = {"b": [source, corner.y + y_gate]} if side == "dummy" else {
            "g": [corner.y + y_gate], "s" + side: [source], "d" + side: [source]}
        for net, ys in nets.items():
            for y in ys:
                vias.setdefault((corner.x, net), []).append(via(sketch, corner.x + offsets[net], y))
        if side == "dummy":
            columns = [pin.box.to_itype(DBU) for pin in part.pins_of("s") + part.pins_of("d")]
            sketch.box("met1.drawing", db.Box(min(box.left for box in columns), source - stub,
                                              max(box.right for box in columns), source + stub))
        elif side == "b":
            sketch.box("met1.drawing", db.Box(corner.x + source_x, source - stub,
                                              corner.x + offsets["sb"] + land, source + stub))
            sketch.box("met1.drawing", db.Box(corner.x + offsets["db"] - land, source - stub,
                                              corner.x + drain_x, source + stub))

    # buses
    metal = sum((part.extents["met1"] for part in placed), db.Box())
    height = rule_nm("via.1a") + 2 * rule_nm("via.4a")
    nets = joined(arrangement)
    for where, order in BUSES.items():
        sign = -1 if where == "below" else 1
        edge = metal.bottom if where == "below" else metal.top
        for net in [net for net in order if net in nets]:
            middle = edge + sign * (rule_nm("m1.2") + height // 2)
            edge = middle + sign * height // 2
            xs = [column + offsets[net] for column, held in vias if held == net]
            sketch.box("met1.drawing", db.Box(min(xs) - land, middle - height // 2, max(xs) + land,
                                              middle + height // 2))
            for x in xs:
                vias[x - offsets[net], net].append(via(sketch, x, middle))

    # met2 lines
    lines = {}
    for (column, net), boxes in sorted(vias.items()):
        if net != "b":
            span = sum(boxes, db.Box())
            x = column + offsets[net]
            lines.setdefault(net, []).append(sketch.box("met2.drawing", db.Box(
                x - line // 2, span.bottom - rule_nm("m2.5"), x + line // 2, span.top + rule_nm("m2.5"))))

    # close ring
    inner = clear_box(RINGS[kind], sketch.extents(placed))
    guard = ring(RINGS[kind], inner.width() * DBU, inner.height() * DBU, layout=layout, kit=kit)
    guard = sketch.place(guard, inner.left, inner.bottom)

    # tie dummies to the ring's top and bottom sides
    band = rule_nm(WIDTH_RULE)
    for column in sorted(column for column, net in vias if net == "b"):
        x = column + offsets["b"]
        landings = [via(sketch, x, inner.bottom - band // 2), via(sketch, x, inner.top + band // 2)]
        span = sum(landings + vias[column, "b"], db.Box())
        lines.setdefault("b", []).append(sketch.box("met2.drawing", db.Box(
            x - line // 2, span.bottom - rule_nm("m2.5"), x + line // 2, span.top + rule_nm("m2.5"))))

    # ports
    for net in ("g", "sa", "sb", "da", "db"):
        for box in lines[net]:
            sketch.pin(net, "met2", box)
        sketch.label("met2.label", net, lines[net][0].center())
    for pin in guard.pins_of("b"):
        sketch.pin("b", "met1", pin.box.to_itype(DBU))
    for box in lines["b"]:
        sketch.pin("b", "met2", box)
    edge = min(guard.pins_of("b"), key=lambda pin: pin.box.left)
    sketch.label("met1.label", "b", db.Point(*nm_point(edge.position)))

    prefix = "ncell" if kind == "nmos" else "pcell"
    return sketch.make(layout, name or f"{prefix}_w{word(width)}_l{word(length)}_u{single}_r{ratio}", placed + [guard])

import math

import klayout.db as db

from .cells import via
from .draw import DBU, Sketch, new_layout, snap, word
from .mos import KINDS, mos
from .ring import clear_box, ring
from .rules import rule_nm
from .technology import DEFAULT_KIT, layers

STYLES = ("parallel", "series", "capacitor")
RINGS = {"nmos": "substrate", "pmos": "well"}
PORTS = {"parallel": ("d", "g", "s", "b"), "series": ("d", "g", "s", "b"), "capacitor": ("g", "t", "b")}

# stacking clearance between folded rows, by layer; hvntm and hvi are drawn over the whole group
ROW_SPACING = {"poly": "poly.2", "diff": "hvdifftap.15a", "li1": "li.3", "met1": "m1.2", "met2": "m2.2",
               "npc": "npc.1"}
IMPLANT_SPACING = "n/psd.2"

# twice the reach of the ring's taps that Magic's latch-up rules allow, less the ring's clearance
REACH = 28_000

# a rail wide enough to land a via with via.5a on its long sides
RAIL = rule_nm("via.1a") + 2 * rule_nm("via.5a")


def check(kind, style, width, length, units):
    if style not in STYLES:
        raise ValueError(f"style must be one of {', '.join(STYLES)}, not {style!r}")
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a whole number of one or more, not {units!r}")
    mos(kind, width, length, 1, layout=new_layout())


def box_of(pin):
    return pin.box.to_itype(DBU)



def landing(x, y):
    """The met2 that lands a via centred at x, y, long along x."""
    half = rule_nm("via.1a") // 2
    return db.Box(x - half - rule_nm("m2.5"), y - half - rule_nm("m2.4"), x + half + rule_nm("m2.5"),
                  y + half + rule_nm("m2.4"))


def pitch_of(part, kind):
    spacing = dict(ROW_SPACING)
    spacing[KINDS[kind]["implant"].split(".")[0]] = IMPLANT_SPACING
    return max(part.extents[name].height() + rule_nm(rule) for name, rule in spacing.items() if name in part.extents)


def fingers(kind, style, width, length, units, layout, kit):
    """The fingers of each folded row, chosen so that the group is about as tall as it is wide.

    Magic's latch-up rules (LU.2, LU.3) ask every diffusion within 15 um of a tap of the other type, and the ring is
    the only tap, so no arrangement whose narrower side passes REACH is taken while one within it exists. A stack
    keeps two gates or more on each row, so that most of its inner nodes stay uncontacted.
    """
    one = mos(kind, width, length, 1, series=style == "series", layout=layout, kit=kit)
    two = mos(kind, width, length, 2, series=style == "series", layout=layout, kit=kit)
    step = two.extents["diff"].width() - one.extents["diff"].width()
    ends = one.extents["diff"].width() - step
    height = pitch_of(one, kind) + RAIL + rule_nm("m1.2")

    def sides(count):
        per_row = math.ceil(units / count)
        return ends + per_row * step, count * height

    def skew(count):
        across, along = sides(count)
        return max(across / along, along / across)

    least = 2 if style == "series" and units > 1 else 1
    counts = [count for count in range(1, units + 1) if math.ceil(units / count) >= least]
    within = [count for count in counts if min(sides(count)) <= REACH]
    count = min(within, key=skew) if within else min(counts, key=lambda count: min(sides(count)))
    per_row = math.ceil(units / count)
    return [min(per_row, units - start) for start in range(0, units, per_row)]


def rails(sketch, part, style):
    """A row's own wiring: sources (or every column of a capacitor) down to a met1 rail below the diffusion, drains
    up through vias to a met2 rail across it. Returns the rails by net."""
    found = {}
    columns = [pin for pin in part.pins if pin.net in ("s", "d")]
    if style == "series":
        return found
    lowered = [box_of(pin) for pin in columns if pin.net == "s" or style == "capacitor"]
    top = min(box_of(pin).bottom for pin in columns) - rule_nm("m1.2")
    rail = sketch.box("met1.drawing", db.Box(min(box.left for box in lowered), top - RAIL,
                                             max(box.right for box in lowered), top))
    for box in lowered:
        sketch.box("met1.drawing", db.Box(box.left, rail.bottom, box.right, box.bottom))
    found["t" if style == "capacitor" else "s"] = rail
    if style == "parallel":
        raised = [box_of(pin) for pin in columns if pin.net == "d"]
        y = raised[0].center().y
        for box in raised:
            via(sketch, box.center().x, y)
        first, last = landing(raised[0].center().x, y), landing(raised[-1].center().x, y)
        found["d"] = sketch.box("met2.drawing", first + last)
    return found


def group(kind, style, length, units, *, width=2.0, name=None, layout=None, kit=DEFAULT_KIT):
    """One group of a block's units in folded rows inside its ring: parallel units as fingers on one diffusion, series
    units as gates on one diffusion with contacts only at its ends, or gate capacitors with every column tied.

    Ports on metal: d, g, s and b (the ring), or g, t (the tied columns) and b for capacitors.
    """
    check(kind, style, width, length, units)
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    counts = fingers(kind, style, width, length, units, layout, kit)
    drawn = [mos(kind, width, length, count, series=style == "series", layout=layout, kit=kit) for count in counts]

    # rows, the widest at the bottom
    pitch = max(pitch_of(part, kind) for part in drawn) + RAIL + rule_nm("m1.2")
    placed = [sketch.place(part, 0, number * pitch) for number, part in enumerate(drawn)]
    row_rails = [rails(sketch, part, style) for part in placed]
    if kind == "nmos":
        diffs = sum((part.extents["diff"] for part in placed), db.Box())
        sketch.box("hvntm.drawing", diffs.enlarged(rule_nm("hvntm.3"), rule_nm("hvntm.3")))

    # gates to a met1 spine on the right
    gates = [box_of(part.pin("g")) for part in placed]
    met1 = sketch.extents(placed)["met1"]
    right = met1.right + rule_nm("m1.2")
    for box in gates:
        sketch.box("met1.drawing", db.Box(box.left, box.bottom, right + RAIL, box.top))
    ports = {"g": sketch.box("met1.drawing", db.Box(right, gates[0].bottom, right + RAIL, gates[-1].top))}

    if style == "series":
        # each row's source to the next row's drain over met2, above the row
        for lower, upper in zip(placed, placed[1:]):
            source, drain = box_of(lower.pin("s")), box_of(upper.pin("d"))
            up = source.top - rule_nm("via.1a") // 2 - rule_nm("via.5a")
            down = drain.bottom + rule_nm("via.1a") // 2 + rule_nm("via.5a")
            via(sketch, source.center().x, up)
            via(sketch, drain.center().x, down)
            middle = snap((lower.extents["diff"].top + upper.extents["diff"].bottom) // 2)
            start, end = landing(source.center().x, up), landing(drain.center().x, down)
            sketch.box("met2.drawing", db.Box(start.left, start.bottom, start.right, middle + RAIL // 2))
            sketch.box("met2.drawing", db.Box(end.left, middle - RAIL // 2, start.right, middle + RAIL // 2))
            sketch.box("met2.drawing", db.Box(end.left, middle - RAIL // 2, end.right, end.top))
        ports["d"], ports["s"] = box_of(placed[0].pin("d")), box_of(placed[-1].pin("s"))
    else:
        # rails to a met1 spine on the left, drains to a met2 spine on the right
        low = "t" if style == "capacitor" else "s"
        left = min(row[low].left for row in row_rails) - RAIL
        for row in row_rails:
            sketch.box("met1.drawing", db.Box(left, row[low].bottom, row[low].left, row[low].top))
        ports[low] = sketch.box("met1.drawing", db.Box(left, row_rails[0][low].bottom, left + RAIL,
                                                       row_rails[-1][low].top))
        if style == "parallel":
            edge = max(row["d"].right for row in row_rails)
            for row in row_rails:
                sketch.box("met2.drawing", db.Box(row["d"].left, row["d"].bottom, edge, row["d"].top))
            ports["d"] = sketch.box("met2.drawing", db.Box(edge - RAIL, row_rails[0]["d"].bottom, edge,
                                                           row_rails[-1]["d"].top))

    # ring
    inner = clear_box(RINGS[kind], sketch.extents(placed))
    guard = sketch.place(ring(RINGS[kind], inner.width() * DBU, inner.height() * DBU, layout=layout, kit=kit),
                         inner.left, inner.bottom)
    ports["b"] = min((box_of(pin) for pin in guard.pins_of("b")), key=lambda box: box.left)

    for net in PORTS[style]:
        box = ports[net]
        layer_name = "met2" if net == "d" and style == "parallel" else "met1"
        sketch.label(f"{layer_name}.label", net, box.center())
        sketch.pin(net, layer_name, box)
    cell = name or f"{kind}_{style}_w{word(width)}_l{word(length)}_u{units}"
    return sketch.make(layout, cell, placed + [guard])

from pathlib import Path

import klayout.db as db

from ..sizing import read_sizing
from .draw import DBU, Sketch, new_layout, word
from .mos import KINDS, mos
from .ring import clear_box, ring
from .rules import rule_nm
from .technology import DEFAULT_KIT, layers

# stacking clearance between unit rows, by layer; hvntm and hvi are drawn over the whole array
ROW_SPACING = {"poly": "poly.2", "diff": "hvdifftap.15a", "li1": "li.3", "met1": "m1.2", "npc": "npc.1",
               "nsdm": "n/psd.2"}


def common_centroid(units):
    """The order of the two halves' units in one column: ABBA, repeated."""
    if units < 2 or units % 2:
        raise ValueError(f"units must be an even number of two or more for a common-centroid column, not {units}")
    return list("ABBA" * (units // 2))


def via(sketch, x, y):
    half = rule_nm("via.1a") // 2
    return sketch.box("via.drawing", db.Box(x - half, y - half, x + half, y + half))


def nm_point(point):
    return round(point.x / DBU), round(point.y / DBU)


def pair(width, length, units, *, name=None, layout=None, kit=DEFAULT_KIT):
    """Two halves of units NMOS unit devices each, in a common-centroid column between tied-off dummies, in a p+ ring."""
    order = common_centroid(units)
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    unit = mos("nmos", width, length, 1, layout=layout, kit=kit)
    rows = ["dummy"] + order + ["dummy"]

    # place units
    pitch = max(unit.extents[key].height() + rule_nm(rule_name) for key, rule_name in ROW_SPACING.items())
    placed = [sketch.place(unit, 0, n * pitch) for n in range(len(rows))]
    diffs = sum((part.extents["diff"] for part in placed), db.Box())
    sketch.box("hvntm.drawing", diffs.enlarged(rule_nm("hvntm.3"), rule_nm("hvntm.3")))

    # line positions
    line = rule_nm("via.1a") + 2 * rule_nm("m2.4")
    step = line + rule_nm("m2.2")
    land = rule_nm("via.1a") // 2 + rule_nm("via.5a")
    source_x = nm_point(unit.pin("s").position)[0]
    drain_x = nm_point(unit.pin("d").position)[0]
    gate = unit.pin("g").box
    # both drain lines cross every gate contact row, so that each drain couples alike to both gates
    columns = {"s": source_x, "da": drain_x - step, "db": drain_x - 2 * step}
    columns["ga"] = max(source_x + step, round(gate.left / DBU) + land)
    columns["gb"] = columns["ga"] + step
    if columns["gb"] + land > round(gate.right / DBU) or columns["gb"] + step > columns["db"]:
        raise ValueError(f"a gate of {length} um is too short for the two gate lines and two drain lines above it")

    # route each unit to its lines
    stub = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    vias = []
    for part, row in zip(placed, rows):
        if row == "dummy":
            continue
        half = row.lower()
        y_source = nm_point(part.pin("s").position)[1]
        y_gate = nm_point(part.pin("g").position)[1]
        vias.append(via(sketch, columns["s"], y_source))
        vias.append(via(sketch, columns["g" + half], y_gate))
        vias.append(via(sketch, columns["d" + half], y_source))
        sketch.box("met1.drawing", db.Box(columns["d" + half] - land, y_source - stub, drain_x, y_source + stub))

    # met2 lines
    bottom = min(box.bottom for box in vias) - rule_nm("m2.5")
    top = max(box.top for box in vias) + rule_nm("m2.5")
    lines = {}
    for net, x in columns.items():
        lines[net] = sketch.box("met2.drawing", db.Box(x - line // 2, bottom, x + line // 2, top))
        sketch.pin(net, "met2", lines[net])
        sketch.label("met2.label", net, lines[net].center())

    # close ring
    inner = clear_box("substrate", sketch.extents(placed))
    guard = ring("substrate", inner.width() * DBU, inner.height() * DBU, layout=layout, kit=kit)
    guard = sketch.place(guard, inner.left, inner.bottom)
    left = min(guard.pins_of("b"), key=lambda pin: pin.box.left)
    sketch.label("met1.label", "vss", db.Point(*nm_point(left.position)))
    for pin in guard.pins_of("b"):
        sketch.pin("vss", "met1", pin.box.to_itype(DBU))

    # tie dummies to the ring
    bottom_dummy, top_dummy = placed[0], placed[-1]
    gate = bottom_dummy.pin("g").box.to_itype(DBU)
    sketch.box("met1.drawing", db.Box(inner.left, gate.bottom, gate.right, gate.top))
    for pin in bottom_dummy.pins_of("s") + bottom_dummy.pins_of("d"):
        column = pin.box.to_itype(DBU)
        sketch.box("met1.drawing", db.Box(column.left, inner.bottom, column.right, column.top))
    gate = top_dummy.pin("g").box.to_itype(DBU)
    sketch.box("met1.drawing", db.Box(inner.left, gate.bottom, inner.right, inner.top))
    for pin in top_dummy.pins_of("s") + top_dummy.pins_of("d"):
        column = pin.box.to_itype(DBU)
        sketch.box("met1.drawing", db.Box(column.left, column.bottom, column.right, gate.bottom))

    return sketch.make(layout, name or f"nmos_pair_w{word(width)}_l{word(length)}_u{units}", placed + [guard])


def write_layout(sizing_path, output):
    """Draw the sizing's cell into a GDS file and return its area in um2, that of its bounding box."""
    sizing = read_sizing(sizing_path, cell=None)
    kit = sizing.get("kit", DEFAULT_KIT)
    if sizing["cell"] != "pair":
        raise ValueError(f"no layout generator for the cell {sizing['cell']}")
    try:
        device = sizing["nfet"]
        width, length, units = device["width"], device["length"], device["units"]
    except KeyError as missing:
        raise ValueError(f"{sizing_path} gives no {missing.args[0]} for the pair's nfet") from None
    if device.get("model", KINDS["nmos"]["model"]) != KINDS["nmos"]["model"]:
        raise ValueError(f"the pair is drawn of {KINDS['nmos']['model']}, not {device['model']}")
    layout = new_layout()
    part = pair(width, length, units, name=sizing["cell"], layout=layout, kit=kit)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(part.cell.cell_index())
    layout.write(str(output), options)
    return part.cell.dbbox().area()

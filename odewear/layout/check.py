import re
from pathlib import Path

import klayout.db as db

from ..netlist import ARRAY, PARTS, part_name
from .technology import DEFAULT_KIT, layer

# A matched structure is known by its cell's name, in which "pair", "ladder", "ncell" or "pcell" stands as a whole
# word (pair, nmos_pair_w2_l10_u2, ladder, por_ncell, pcell_w2_l10_u3_r6), or by the name of one of the block's ringed
# parts (por_mh) or the resistor array. A cell of that kind inside another one is a part of it and is not checked alone.
STRUCTURE = re.compile(r"(?:^|_)(pair|ladder|ncell|pcell)(?:_|$)|^(?:" + "|".join(part_name(prefix) for prefix in PARTS)
                       + f"|{ARRAY})$")

SIDES = ("bottom", "top", "left", "right")


class Unreadable(RuntimeError):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    return layout


def structures(layout):
    """The cells of matched structures that no other matched cell holds, by name."""
    named = {cell.cell_index() for cell in layout.each_cell() if STRUCTURE.search(cell.name)}
    outermost = [index for index in named if not named & set(layout.cell(index).caller_cells())]
    return sorted((layout.cell(index) for index in outermost), key=lambda cell: cell.name)


def region(cell, kit, name):
    layout = cell.layout()
    index = layout.find_layer(*layer(kit, name))
    found = db.Region()
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def devices(cell, kit):
    """(kind, polygon) of every diffusion and every resistor's poly in the cell."""
    diffusions = region(cell, kit, "diff.drawing")
    bodies = region(cell, kit, "poly.drawing").interacting(region(cell, kit, "poly.res"))
    found = [("diffusion", polygon) for polygon in diffusions.each()]
    return found + [("resistor", polygon) for polygon in bodies.each()]


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def hole_around(polygons, piece):
    """The hole of one of the polygons that holds all of piece, or None."""
    for polygon in polygons:
        for hole in holes(polygon):
            if (piece - db.Region(hole)).is_empty():
                return hole
    return None


def where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def check_structure(cell, kit=DEFAULT_KIT):
    """The faults of the guard ring around one matched structure, as sentences; none when the ring is whole."""
    dbu = cell.layout().dbu
    tap = region(cell, kit, "tap.drawing")
    if tap.is_empty():
        return ["no guard ring: the cell holds no tap"]
    found = devices(cell, kit)
    if not found:
        return ["holds no device for a guard ring to surround"]
    loops = [polygon for polygon in tap.each() if polygon.holes()]
    if not loops:
        return ["guard ring open: its tap closes no loop"]

    # the guard ring is the loop that holds the most devices
    pieces = [db.Region(polygon) for _, polygon in found]
    held = [{n for n, piece in enumerate(pieces) if hole_around([loop], piece) is not None} for loop in loops]
    best = max(range(len(loops)), key=lambda n: len(held[n]))
    ring, inside = loops[best], [pieces[n] for n in sorted(held[best])]
    problems = [f"{kind} at {where(polygon, dbu)} is outside the guard ring"
                for n, (kind, polygon) in enumerate(found) if n not in held[best]]
    if not inside:
        return problems
    loop = db.Region(ring)

    # implant
    def covers(name):
        return (loop - region(cell, kit, name)).is_empty()

    if not (covers("psdm.drawing") or covers("nsdm.drawing") and covers("nwell.drawing")):
        problems.append("guard ring without its implant: its tap is not all under psdm, nor all under nsdm and nwell")

    # li1 and met1 loops
    li1 = region(cell, kit, "li1.drawing")
    for name, metal in (("li1", li1), ("met1", region(cell, kit, "met1.drawing"))):
        cover = list((metal & loop).merged().each())
        if any(hole_around(cover, piece) is None for piece in inside):
            problems.append(f"guard ring open on {name}: its {name} over the tap closes no loop around the devices")

    # contacts on every side
    outer, inner = ring.bbox(), hole_around([ring], inside[0]).bbox()
    bands = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    licon, mcon = region(cell, kit, "licon1.drawing"), region(cell, kit, "mcon.drawing")
    for side, band in zip(SIDES, bands):
        strip = loop & db.Region(band)
        if (licon & strip).is_empty():
            problems.append(f"guard ring not contacted: no licon on its {side} side")
        if (mcon & strip & li1).is_empty():
            problems.append(f"guard ring not contacted: no mcon on its {side} side")
    return problems


def check_layout(path, kit=DEFAULT_KIT):
    """{cell name: (device count, faults)} of every matched structure in a GDS file."""
    layout = read_layout(path)
    return {cell.name: (len(devices(cell, kit)), check_structure(cell, kit)) for cell in structures(layout)}


def report_rings(paths, kit=DEFAULT_KIT, say=print):
    """Check every layout named; a folder stands for its GDS files that hold a pair or a ladder. True when all pass."""
    passed = True
    for path in map(Path, paths):
        folder = path.is_dir()
        files = sorted(path.glob("*.gds")) if folder else [path]
        checked = 0
        for file in files:
            try:
                found = check_layout(file, kit)
            except Unreadable as error:
                say(f"FAIL {error}")
                passed = False
                continue
            if not found:
                if folder:
                    say(f"     {file}: holds no pair or ladder, not checked")
                else:
                    say(f"FAIL {file}: holds no pair or ladder")
                    passed = False
                continue
            checked += 1
            for cell, (count, problems) in found.items():
                for problem in problems:
                    say(f"FAIL {file}: cell {cell}: {problem}")
                if problems:
                    passed = False
                else:
                    say(f"pass {file}: cell {cell}: closed guard ring around {count} devices")
        if folder and not checked:
            say(f"FAIL {path}: no layout in the folder holds a pair or a ladder")
            passed = False
    return passed

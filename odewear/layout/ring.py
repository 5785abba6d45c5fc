import klayout.db as db

from .draw import Sketch, cuts, new_layout, word
from .rules import nm, rule_nm
from .technology import DEFAULT_KIT, layers

KINDS = {
    "substrate": {"implant": "psdm.drawing", "name": "ptap"},
    "well": {"implant": "nsdm.drawing", "name": "ntap"},
}

# The ring is as wide as a thick-oxide diffusion, which centres a licon with licon.5c on either side.
WIDTH_RULE = "hvdifftap.14"

# clearance from each content layer to the ring's tap, by ring kind, as a sum of rules
CLEARANCES = {
    "substrate": {"diff": ["hvdifftap.15b"], "poly": ["poly.5"], "licon1": ["n/psd.5b", "licon.9"], "li1": ["li.3"],
                  "met1": ["m1.2"], "nsdm": ["n/psd.7"], "hvntm": ["hvntm.6a"]},
    "well": {"diff": ["difftap.3"], "poly": ["poly.5"], "licon1": ["licon.14"], "li1": ["li.3"], "met1": ["m1.2"],
             "psdm": ["n/psd.7"]},
}


def sides(inner, width):
    """The four rectangles of a closed loop of this width around inner: bottom, top, left, right."""
    outer = inner.enlarged(width, width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def cut_rows(sketch, name, inner, width, size, space, corner):
    """Square cuts centred across each side of the loop. corner keeps the ends of the rows clear of the corners."""
    inset = (width - size) // 2
    bottom, top, left, right = sides(inner, width)
    for side in (bottom, top):
        for x in cuts(side.left + corner, side.right - corner, size, space):
            sketch.box(name, db.Box(x, side.bottom + inset, x + size, side.top - inset))
    # the side rows stop a cut space short of the cuts in the top and bottom rows
    clear = space - inset
    for side in (left, right):
        for y in cuts(side.bottom + clear, side.top - clear, size, space):
            sketch.box(name, db.Box(side.left + inset, y, side.right - inset, y + size))


def ring(kind, width, height, *, layout=None, kit=DEFAULT_KIT):
    """A closed tap ring around a clear width x height um, on li1 and met1, with its origin at the inner corner.

    A "substrate" ring is p+ tap. A "well" ring is n+ tap, with an n-well under the ring and all that it holds.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if width <= 0 or height <= 0:
        raise ValueError(f"a ring needs a clear width and height above zero, not {width} x {height} um")
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    inner = db.Box(0, 0, nm(width), nm(height))
    band = rule_nm(WIDTH_RULE)
    outer = inner.enlarged(band, band)

    # tap, li1 and met1 loops
    for side in sides(inner, band):
        sketch.box("tap.drawing", side)
        sketch.box("li1.drawing", side)
        sketch.pin("b", "met1", sketch.box("met1.drawing", side))

    # contacts
    cut_rows(sketch, "licon1.drawing", inner, band, rule_nm("licon.1"), rule_nm("licon.2"), rule_nm("licon.7"))
    cut_rows(sketch, "mcon.drawing", inner, band, rule_nm("ct.1"), rule_nm("ct.2"), (band - rule_nm("ct.1")) // 2)

    # implant, well and thick oxide
    implant = rule_nm("n/psd.5b")
    for side in sides(inner.enlarged(-implant, -implant), band + 2 * implant):
        sketch.box(KINDS[kind]["implant"], side)
    if kind == "well":
        well = sketch.box("nwell.drawing", outer.enlarged(rule_nm("hvdifftap.19"), rule_nm("hvdifftap.19")))
        sketch.box("hvi.drawing", well)
    else:
        sketch.box("hvi.drawing", outer.enlarged(rule_nm("hvdifftap.22"), rule_nm("hvdifftap.22")))

    return sketch.make(layout, f"{KINDS[kind]['name']}_ring_w{word(width)}_h{word(height)}")


def clear_box(kind, extents):
    """The smallest inner box of a ring of this kind around content with these layer extents (nm)."""
    found = db.Box()
    for name, rule_names in CLEARANCES[kind].items():
        if name in extents:
            clearance = sum(rule_nm(rule_name) for rule_name in rule_names)
            found += extents[name].enlarged(clearance, clearance)
    return found

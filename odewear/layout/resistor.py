import klayout.db as db

from .draw import Sketch, ceil_div, ceil_step, cuts, grown, new_layout, word
from .rules import nm, rule_nm
from .technology import DEFAULT_KIT, layers

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"

WIDTH = 0.35

# Magic counts 0.08 um at each end of the body as head (xpolyterm), so a body shorter than 0.51 um reads narrower
# than 0.35 um in its rules, although the kit's device generator offers 0.5 um.
LENGTH_MIN = 0.51


def resistor(length, width=WIDTH, *, layout=None, kit=DEFAULT_KIT):
    """A res_xhigh_po unit along y: a body of length um between two contacted heads, r0 below and r1 above."""
    if width != WIDTH:
        raise ValueError(f"width must be {WIDTH} um, the width of {MODEL}, not {width}")
    if length < LENGTH_MIN:
        raise ValueError(f"length {length} um is below the kit's shortest {MODEL} body of {LENGTH_MIN} um")
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    w, l = nm(width), nm(length)
    slot_width, slot_length = rule_nm("licon.1b"), rule_nm("licon.1c")
    head = slot_length + rule_nm("licon.8a")

    # body and heads
    poly = sketch.box("poly.drawing", db.Box(0, -head, w, l + head))
    sketch.box("poly.res", db.Box(0, 0, w, l))

    # head contacts, each one slotted licon (rpm.1g)
    land = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    centre = w // 2
    for net, bottom in (("r0", -slot_length), ("r1", l)):
        slot = db.Box(centre - slot_width // 2, bottom, centre + slot_width // 2, bottom + slot_length)
        sketch.box("licon1.drawing", slot)
        li = sketch.box("li1.drawing", grown(slot, rule_nm("li.5")))
        mcons = cuts(li.bottom, li.top, rule_nm("ct.1"), rule_nm("ct.2"))
        half = rule_nm("ct.1") // 2
        for y in mcons:
            sketch.box("mcon.drawing", db.Box(centre - half, y, centre + half, y + rule_nm("ct.1")))
        metal = db.Box(centre - land, mcons[0] - rule_nm("m1.5"),
                       centre + land, mcons[-1] + rule_nm("ct.1") + rule_nm("m1.5"))
        sketch.pin(net, "met1", sketch.box("met1.drawing", metal))

    # implant, nitride cut and resistor marker
    sketch.box("psdm.drawing", grown(poly, rule_nm("rpm.4")))
    sketch.box("npc.drawing", grown(poly, rule_nm("rpm.5")))
    marker = grown(poly, rule_nm("urpm.3"))
    if marker.width() < rule_nm("urpm.1a"):
        marker = grown(marker, ceil_step(ceil_div(rule_nm("urpm.1a") - marker.width(), 2)), 0)
    sketch.box("urpm", marker)

    return sketch.make(layout, f"res_xhigh_w{word(width)}_l{word(length)}")

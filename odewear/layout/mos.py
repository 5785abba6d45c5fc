import klayout.db as db

from .draw import Sketch, cuts, grown, new_layout, with_area, word
from .rules import GRID, nm, rule, rule_nm
from .technology import DEFAULT_KIT, layers

KINDS = {
    "nmos": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "implant": "nsdm.drawing"},
    "pmos": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "implant": "psdm.drawing"},
}

# The binned models of both thick-oxide devices in the kit's combined library end at L = 20.2 um; the project
# keeps to 20 um, where the look-up tables end.
LENGTH_MAX = 20.0


def check(kind, width, length, fingers):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if width < rule("difftap.2"):
        raise ValueError(f"width {width} um is below the kit's minimum channel width, {rule('difftap.2')} um (difftap.2)")
    if length < rule("hvpoly.13"):
        raise ValueError(f"length {length} um is below the thick-oxide minimum of {rule('hvpoly.13')} um (hvpoly.13)")
    if length > LENGTH_MAX:
        raise ValueError(f"length {length} um is above {LENGTH_MAX} um, where the {KINDS[kind]['model']} model bins end")
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"fingers must be a whole number of one or more, not {fingers}")
    for name, value in (("width", width), ("length", length)):
        try:
            nm(value)
        except ValueError:
            raise ValueError(f"{name} {value} um is off the {GRID} um manufacturing grid") from None


def contact_column(sketch, x_centre, bottom, top, ceiling, net):
    """Contacts up to a met1 strip wide enough to land a via, over one source or drain, with the met1 below ceiling."""
    half = rule_nm("licon.1") // 2
    licons = cuts(bottom, top, rule_nm("licon.1"), rule_nm("licon.2"))
    if not licons:
        raise ValueError("the diffusion is too narrow for a contact")
    for y in licons:
        sketch.box("licon1.drawing", db.Box(x_centre - half, y, x_centre + half, y + rule_nm("licon.1")))

    li = db.Box(x_centre - half, licons[0] - rule_nm("li.5"),
                x_centre + half, licons[-1] + rule_nm("licon.1") + rule_nm("li.5"))
    li = sketch.box("li1.drawing", with_area(li, rule("li.6")))

    highest = min(li.top - rule_nm("ct.4"), ceiling - rule_nm("m1.5"))
    mcons = cuts(li.bottom + rule_nm("ct.4"), highest, rule_nm("ct.1"), rule_nm("ct.2"))
    if not mcons:
        raise ValueError("the diffusion is too narrow for an mcon below the gate contact")
    for y in mcons:
        sketch.box("mcon.drawing", db.Box(x_centre - half, y, x_centre + half, y + rule_nm("ct.1")))

    land = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    metal = db.Box(x_centre - land, mcons[0] - rule_nm("m1.5"),
                   x_centre + land, mcons[-1] + rule_nm("ct.1") + rule_nm("m1.5"))
    metal = with_area(metal, rule("m1.6"))
    if metal.top > ceiling:
        metal.move(0, ceiling - metal.top)
    sketch.pin(net, "met1", sketch.box("met1.drawing", metal))


def mos(kind, width, length, fingers=1, *, series=False, layout=None, kit=DEFAULT_KIT):
    """A thick-oxide unit device: diffusion along x, gates across it, one gate contact row above the diffusion.

    With series, the gates are units in series, with contacts only at the two ends: the drain at the left and the
    source at the right.
    """
    check(kind, width, length, fingers)
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    w, l, fingers = nm(width), nm(length), int(fingers)
    licon, to_gate = rule_nm("licon.1"), rule_nm("licon.11")

    # diffusion
    end = max(to_gate + licon + rule_nm("licon.5c"), rule_nm("poly.7"))
    between = max(rule_nm("poly.2"), rule_nm("poly.7")) if series else max(2 * to_gate + licon, rule_nm("poly.2"))
    gates = [end + n * (l + between) for n in range(fingers)]
    diff = sketch.box("diff.drawing", db.Box(0, 0, gates[-1] + l + end, w))

    # gate contact row
    gap = rule_nm("licon.14")
    if kind == "pmos":
        gap = max(gap, rule_nm("n/psd.5a") + rule_nm("licon.9"))
    row = db.Box(0, w + gap, 0, w + gap + licon)
    head = []
    for x in gates:
        sketch.box("poly.drawing", db.Box(x, -rule_nm("poly.8"), x + l, row.top + rule_nm("licon.8a")))
        for start in cuts(x + rule_nm("licon.8"), x + l - rule_nm("licon.8"), licon, rule_nm("licon.2")):
            head.append(sketch.box("licon1.drawing", db.Box(start, row.bottom, start + licon, row.top)))
    li = db.Box(head[0].left - rule_nm("li.5"), row.bottom, head[-1].right + rule_nm("li.5"), row.top)
    li = sketch.box("li1.drawing", with_area(li, rule("li.6"), vertical=False))
    mcons = cuts(li.left, li.right, rule_nm("ct.1"), rule_nm("ct.2"))
    for x in mcons:
        sketch.box("mcon.drawing", db.Box(x, row.bottom, x + rule_nm("ct.1"), row.top))
    land = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    middle = row.center().y
    gate = db.Box(mcons[0] - rule_nm("m1.5"), middle - land,
                  mcons[-1] + rule_nm("ct.1") + rule_nm("m1.5"), middle + land)
    gate = sketch.box("met1.drawing", with_area(gate, rule("m1.6"), vertical=False))
    sketch.pin("g", "met1", gate)
    npc = grown(db.Box(head[0].left, row.bottom, head[-1].right, row.top), rule_nm("licon.15"))
    sketch.box("npc.drawing", npc)

    # sources and drains
    for n in (0, fingers) if series else range(fingers + 1):
        if n == 0:
            x_centre = gates[0] - to_gate - licon // 2
        else:
            x_centre = gates[n - 1] + l + to_gate + licon // 2
        net = ("d" if n == 0 else "s") if series else ("s" if n % 2 == 0 else "d")
        contact_column(sketch, x_centre, rule_nm("licon.5c"), w - rule_nm("licon.5c"), gate.bottom - rule_nm("m1.2"), net)

    # implants, well and thick oxide
    sketch.box(KINDS[kind]["implant"], grown(diff, rule_nm("n/psd.5a")))
    if kind == "nmos":
        hvntm = sketch.box("hvntm.drawing", grown(diff, rule_nm("hvntm.3")))
        sketch.box("hvi.drawing", grown(diff, rule_nm("hvdifftap.22")) + hvntm)
    else:
        well = sketch.box("nwell.drawing", grown(diff, rule_nm("hvdifftap.17")))
        sketch.box("hvi.drawing", well)

    shape = "s" if series else "f"
    return sketch.make(layout, f"{kind}_w{word(width)}_l{word(length)}_{shape}{fingers}")

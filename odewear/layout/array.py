import klayout.db as db

from ..netlist import ARRAY, CHAIN_ENDS as ENDS, CHAIN_TAPS, SUPPLY, array_ports, check_taps
from .cells import via
from .draw import DBU, Sketch, new_layout
from .order import interleave
from .resistor import WIDTH, resistor
from .ring import ring
from .rules import nm, rule_nm
from .technology import DEFAULT_KIT, layers

# The bodies stand at the body's width plus 0.21 um, which both decks ask between them: the kit's KLayout deck as
# its poly spacing (poly.2), and Magic's rules as the distance between precision resistors (its poly.2). The heads'
# li1 (0.52 um a body with li.3) and met1 fit within that pitch.
PITCH = nm(WIDTH) + rule_nm("poly.2")

TRACK = rule_nm("via.1a") + 2 * rule_nm("m2.4")
TRACK_PITCH = TRACK + rule_nm("m2.2")
STUB = rule_nm("via.1a") + 2 * rule_nm("via.4a")
# the ring's clearance from the array's poly and its layers (poly.9), and from its heads' metal
RING_CLEARANCE = {"poly": rule_nm("poly.9"), "urpm": rule_nm("poly.9"), "psdm": rule_nm("poly.9"),
                  "npc": rule_nm("poly.9"), "li1": rule_nm("li.3"), "met1": rule_nm("m1.2")}

OTHER = {"top": "bottom", "bottom": "top"}

# The flag's chain sets no ratio, so its units stand side by side after the interleaved ones, where short links keep
# its nodes clear of the other chains' tracks. On a 1 us fall the flag must rise while vdd still drives the hold
# inverter, which the array's coupling on its nodes would delay.
SIDE_BY_SIDE = ("rf",)


def check(counts, taps):
    unknown = sorted(set(counts) - set(ENDS))
    if unknown:
        raise ValueError(f"no resistor chain {', '.join(unknown)} in the block")
    missing = sorted(set(ENDS) - set(counts) - set(SUPPLY))
    if missing:
        raise ValueError(f"the array needs every chain, and {', '.join(missing)} has no count")
    check_taps(counts, taps)


def channels(counts):
    """The side (top or bottom) of each net's pins and the side each chain starts on, vss below. A net whose pins
    fall on both sides is in both."""
    found = {"vss": {"bottom"}}
    starts = {}
    changed = True
    while changed:
        changed = False
        for chain, (first, last) in ENDS.items():
            if chain in starts or chain not in counts:
                continue
            even = counts[chain] % 2 == 0
            if first in found:
                start = min(found[first])
            elif last in found:
                end = min(found[last])
                start = end if even else OTHER[end]
            else:
                continue
            end = start if even else OTHER[start]
            starts[chain] = start
            for net, side in ((first, start), (last, end)):
                if side not in found.setdefault(net, set()):
                    found[net].add(side)
                    changed = True
            changed = True
    for chain in counts:
        if chain not in starts:
            raise ValueError(f"chain {chain} joins no net of the rest")
    return found, starts


def arrange(counts):
    """The array's order: the chains that set a ratio interleaved, then the units of each other chain side by side."""
    matched = {chain: units for chain, units in counts.items() if chain not in SIDE_BY_SIDE}
    return interleave(matched) + [chain for chain in SIDE_BY_SIDE if chain in counts for _ in range(counts[chain])]


def pins(order, counts, taps=None):
    """Each net's pins as (position, side): every chain's units linked in order of position, alternately at the
    top and the bottom heads, its ends on its nets. A tapped link takes the tap's name."""
    _, starts = channels(counts)
    named = {(CHAIN_TAPS[name][0], units): name for name, units in (taps or {}).items()}
    found = {}
    for chain, (first, last) in ENDS.items():
        if chain not in counts:
            continue
        places = [position for position, name in enumerate(order) if name == chain]
        side = starts[chain]
        found.setdefault(first, []).append((places[0], side))
        for number, (one, other) in enumerate(zip(places, places[1:])):
            side = OTHER[side]
            net = named.get((chain, number + 1), f"{chain}.{number + 1}")
            found.setdefault(net, []).extend([(one, side), (other, side)])
        found.setdefault(last, []).append((places[-1], OTHER[side]))
    return found


def tracks(intervals):
    """Tracks of a channel by the left-edge rule: {net: track number}, no two overlapping nets on one track."""
    found, ends = {}, []
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for number, end in enumerate(ends):
            if end + rule_nm("m2.2") <= left:
                ends[number] = right
                found[net] = number
                break
        else:
            found[net] = len(ends)
            ends.append(right)
    return found


def resistor_array(counts, length=20.0, *, taps=None, order=None, name=ARRAY, layout=None, kit=DEFAULT_KIT):
    """Every resistor unit of the block in one row of bodies at PITCH, the chains that set a ratio interleaved so that
    each one's centroid lies at their centre as near as whole positions allow and the flag's chain after them, a
    dummy body at each end tied to the ring, series links on met2 tracks above and below the heads, inside a p+ ring.
    Ports on met2: the chains' end nets and the taps, {name: units from its chain's first end}; the ring is vss."""
    taps = dict(taps or {})
    check(counts, taps)
    port_nets = array_ports(counts, taps)
    order = list(order or arrange(counts))
    layers(kit)
    layout = layout or new_layout()
    sketch = Sketch(kit)
    unit = resistor(length, layout=layout, kit=kit)

    # bodies, a dummy at each end
    placed = [sketch.place(unit, number * PITCH, 0) for number in range(len(order) + 2)]
    heads = {"bottom": [part.pin("r0").box.to_itype(DBU) for part in placed],
             "top": [part.pin("r1").box.to_itype(DBU) for part in placed]}
    centre = [box.center().x for box in heads["top"]]

    # one implant, nitride cut and marker over every body
    units = sketch.extents(placed)
    for layer_name in ("psdm.drawing", "npc.drawing", "urpm"):
        sketch.box(layer_name, units[layer_name.split(".")[0]])

    # nets, with vss reaching the left dummy's lower head
    found = pins(order, counts, taps)
    nets = {net: [(position + 1, side) for position, side in where] for net, where in found.items()}
    nets["vss"].append((0, "bottom"))
    extension = rule_nm("via.1a") // 2 + rule_nm("m2.5")
    ports = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        members = {net: [position for position, held in where if held == side] for net, where in nets.items()}
        members = {net: places for net, places in members.items() if places}
        intervals = {net: (centre[min(places)] - extension, centre[max(places)] + extension)
                     for net, places in members.items()}
        numbers = tracks(intervals)
        edge = max(box.top for box in heads["top"]) if side == "top" else min(box.bottom for box in heads["bottom"])
        for net, places in members.items():
            y = edge + sign * (rule_nm("m1.2") + TRACK // 2 + numbers[net] * TRACK_PITCH)
            left, right = intervals[net]
            track = sketch.box("met2.drawing", db.Box(left, y - TRACK // 2, right, y + TRACK // 2))
            if net in port_nets:
                ports.setdefault(net, track)
            for position in places:
                head = heads[side][position]
                reach = y + sign * (rule_nm("via.1a") // 2 + rule_nm("via.5a"))
                sketch.box("met1.drawing", db.Box(head.left, min(head.bottom, reach), head.right, max(head.top, reach)))
                via(sketch, centre[position], y)

    # ring, tied through the dummies' heads
    content = sketch.extents(placed)
    inner = db.Box()
    for layer_name, grow in RING_CLEARANCE.items():
        inner += content[layer_name].enlarged(grow, grow)
    guard = sketch.place(ring("substrate", inner.width() * DBU, inner.height() * DBU, layout=layout, kit=kit),
                         inner.left, inner.bottom)
    for number, side in ((0, inner.left), (len(placed) - 1, inner.right)):
        for head in (heads["top"][number], heads["bottom"][number]):
            sketch.box("met1.drawing", db.Box(min(side, head.left), head.bottom, max(side, head.right), head.top))

    for net in port_nets:
        if net not in ports:
            raise ValueError(f"the array holds no pin of {net}")
        sketch.label("met2.label", net, ports[net].center())
        sketch.pin(net, "met2", ports[net])
    return sketch.make(layout, name, placed + [guard])

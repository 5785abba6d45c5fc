from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from odewear.layout.array import PITCH, resistor_array
from odewear.layout.check import check_layout
from odewear.layout.draw import DBU, new_layout
from odewear.layout.order import interleave, ratio_error, worst_error
from odewear.layout.technology import layer
from odewear.netlist import ARRAY_PORTS, CHAIN_ENDS, chain_counts
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A"
GRADIENT = 0.01 / 100


@pytest.fixture(scope="module")
def counts():
    return chain_counts(read_sizing(ROOT / "sizing" / "por.toml"))


@pytest.fixture(scope="module")
def drawn(counts, tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "por_resistors.gds"
    part = resistor_array(counts, layout=new_layout())
    options = db.SaveLayoutOptions()
    options.select_cell(part.cell.cell_index())
    part.layout.write(str(path), options)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def region(layout, name):
    found = db.Region()
    index = layout.find_layer(*layer(KIT, name))
    if index is not None:
        found.insert(layout.top_cell().begin_shapes_rec(index))
    return found.merged()


def bodies(layout):
    """Every body of the array with the nets of its two heads, traced through the GDS from the labels on met2."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(name):
        return l2n.make_layer(layout.find_layer(*layer(KIT, name)), name)

    heads = make("poly.drawing") - make("poly.res")
    stack = [heads] + [make(name) for name in ("licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing",
                                              "via.drawing", "met2.drawing")]
    tap = make("tap.drawing")
    for one in stack + [tap]:
        l2n.connect(one)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(tap, stack[1])
    l2n.connect(stack[-1], l2n.make_text_layer(layout.find_layer(*layer(KIT, "met2.label")), "met2.label"))
    l2n.extract_netlist()

    found = []
    for body in region(layout, "poly.res").each():
        box = body.bbox()
        ends = []
        for y in (box.bottom - 5, box.top + 5):
            net = l2n.probe_net(heads, db.DPoint(box.center().x * DBU, y * DBU))
            ends.append(net.expanded_name() if net else None)
        found.append((box.center().x * DBU, tuple(ends)))
    return found


def chains(found):
    """(first port, last port, units, body centres) of every run of bodies joined through unlabelled nets."""
    at = {}
    for number, (_, ends) in enumerate(found):
        for net in ends:
            at.setdefault(net, []).append(number)
    runs, used = [], set()
    for number, (_, ends) in enumerate(found):
        if number in used or not any(net in ARRAY_PORTS for net in ends):
            continue
        start = next(net for net in ends if net in ARRAY_PORTS)
        net, body, members = start, number, []
        while True:
            members.append(body)
            used.add(body)
            first, second = found[body][1]
            net = second if first == net else first
            if net in ARRAY_PORTS:
                break
            following = [other for other in at[net] if other not in used]
            assert len(following) == 1, f"net {net} joins {len(at[net])} bodies"
            body = following[0]
        runs.append((start, net, len(members), [found[member][0] for member in members]))
    return runs


def test_every_chain_holds_the_sizing_s_units_and_the_dummies_are_tied_to_vss(drawn, counts):
    _, layout = drawn
    runs = chains(bodies(layout))
    drawn_counts = Counter()
    for first, last, units, _ in runs:
        if first == last == "vss" and units == 1:
            drawn_counts["dummy"] += 1
            continue
        chain = next(name for name, ends in CHAIN_ENDS.items() if {first, last} == set(ends))
        drawn_counts[chain] += units
    assert drawn_counts == Counter({**counts, "dummy": 2})


def test_every_chain_s_centroid_lies_at_the_centre_of_the_array(drawn):
    _, layout = drawn
    found = bodies(layout)
    xs = [x for x, _ in found]
    centre = (min(xs) + max(xs)) / 2
    for first, last, units, centres in chains(found):
        if first == last == "vss":
            continue
        assert sum(centres) / units == pytest.approx(centre, abs=1e-6), (first, last)


def test_the_dummies_stand_at_both_ends_at_the_rule_s_pitch(drawn, counts):
    _, layout = drawn
    found = sorted(bodies(layout))
    assert len(found) == sum(counts.values()) + 2
    assert found[0][1] == found[-1][1] == ("vss", "vss")
    steps = {round(second[0] - first[0], 3) for first, second in zip(found, found[1:])}
    assert steps == {round(PITCH * DBU, 3)} == {0.56}


def test_the_ports_are_labelled_on_met2(drawn):
    _, layout = drawn
    index = layout.find_layer(*layer(KIT, "met2.label"))
    labels = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == set(ARRAY_PORTS)


def test_the_array_sits_in_a_closed_ring_and_a_body_moved_out_fails(drawn, tmp_path):
    path, layout = drawn
    assert check_layout(path) == {"por_resistors": (len(bodies(layout)), [])}
    moved = db.Layout()
    moved.read(str(path))
    top = moved.top_cell()
    body = max((inst for inst in top.each_inst() if inst.cell.name.startswith("res_")), key=lambda inst: inst.trans.disp.x)
    body.transform(db.Trans(0, 60000))
    moved.write(str(tmp_path / "moved.gds"))
    (count, problems), = check_layout(tmp_path / "moved.gds").values()
    assert len(problems) == 1 and problems[0].startswith("resistor at") and "outside the guard ring" in problems[0]


def test_the_drawn_order_cancels_a_gradient_that_a_segregated_one_shows(counts):
    order = interleave(counts)
    segregated = [chain for chain, units in counts.items() for _ in range(units)]
    assert abs(worst_error(order, GRADIENT, PITCH * DBU)[1]) < 1e-9
    assert abs(worst_error(segregated, GRADIENT, PITCH * DBU)[1]) > 5e-4
    assert ratio_error(segregated, (("rl",), ("rl", "ro", "rt")), GRADIENT, PITCH * DBU) < 0


@pytest.mark.parametrize("change, says", [({"rq": 3}, "no resistor chain rq"), ({"rl": None}, "rl has no count")])
def test_an_unknown_or_missing_chain_is_refused(counts, change, says):
    asked = {chain: units for chain, units in {**counts, **change}.items() if units is not None}
    with pytest.raises(ValueError, match=says):
        resistor_array(asked)


@pytest.mark.parametrize("units", [0, 2.5, True])
def test_a_garbled_count_is_refused_by_chain(counts, units):
    with pytest.raises(ValueError, match=f"chain rg has {units!r} units"):
        resistor_array({**counts, "rg": units})

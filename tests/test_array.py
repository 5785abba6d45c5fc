from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from odewear.layout.array import PITCH, SIDE_BY_SIDE, arrange, resistor_array
from odewear.layout.check import check_layout
from odewear.layout.draw import DBU, new_layout
from odewear.layout.order import interleave, least_offset, ratio_error, worst_error
from odewear.layout.technology import layer
from odewear.netlist import ARRAY_PORTS, CHAIN_ENDS, CHAIN_TAPS, array_ports, chain_counts, chain_taps, render_array
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A"
GRADIENT = 0.01 / 100


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(ROOT / "sizing" / "por.toml")


@pytest.fixture(scope="module")
def counts(sizing):
    return chain_counts(sizing)


@pytest.fixture(scope="module")
def taps(sizing):
    return chain_taps(sizing)


@pytest.fixture(scope="module")
def older():
    """The chains of a sizing without the low-supply reset."""
    return chain_counts(read_sizing(ROOT / "tests" / "cases" / "por_trial794.toml"))


def draw(path, counts, taps=None):
    part = resistor_array(counts, layout=new_layout(), taps=taps)
    options = db.SaveLayoutOptions()
    options.select_cell(part.cell.cell_index())
    part.layout.write(str(path), options)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


@pytest.fixture(scope="module")
def drawn(counts, taps, tmp_path_factory):
    return draw(tmp_path_factory.mktemp("array") / "por_resistors.gds", counts, taps)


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


def chains(found, ports):
    """(first port, last port, units, body centres) of every run of bodies joined through unlabelled nets."""
    at = {}
    for number, (_, ends) in enumerate(found):
        for net in ends:
            at.setdefault(net, []).append(number)
    runs, used = [], set()
    for number, (_, ends) in enumerate(found):
        if number in used or not any(net in ports for net in ends):
            continue
        start = next(net for net in ends if net in ports)
        net, body, members = start, number, []
        while True:
            members.append(body)
            used.add(body)
            first, second = found[body][1]
            net = second if first == net else first
            if net in ports:
                break
            following = [other for other in at[net] if other not in used]
            assert len(following) == 1, f"net {net} joins {len(at[net])} bodies"
            body = following[0]
        runs.append((start, net, len(members), [found[member][0] for member in members]))
    return runs


def chain_of(first, last):
    """The chain that a run of bodies between two ports belongs to; a tap's port lies inside its chain."""
    for name, (chain, _) in CHAIN_TAPS.items():
        if name in (first, last):
            return chain
    return next(chain for chain, ends in CHAIN_ENDS.items() if {first, last} == set(ends))


def drawn_chains(layout, ports):
    """{chain: body centres} of every chain traced through the GDS, and the runs between a tap and a chain's first
    end as {tap: units}."""
    found, taps = {}, {}
    for first, last, units, centres in chains(bodies(layout), ports):
        if first == last == "vss" and units == 1:
            found.setdefault("dummy", []).extend(centres)
            continue
        chain = chain_of(first, last)
        found.setdefault(chain, []).extend(centres)
        for name, (tapped, _) in CHAIN_TAPS.items():
            if {first, last} == {name, CHAIN_ENDS[tapped][0]}:
                taps[name] = units
    return found, taps


def test_every_chain_holds_the_sizing_s_units_and_the_dummies_are_tied_to_vss(drawn, counts, taps):
    _, layout = drawn
    found, _ = drawn_chains(layout, array_ports(counts, taps))
    assert Counter({chain: len(centres) for chain, centres in found.items()}) == Counter({**counts, "dummy": 2})
    assert "rf" in counts


def test_the_sense_port_lies_the_sizing_s_tap_from_tap_p(drawn, counts, taps, sizing):
    _, layout = drawn
    _, drawn_taps = drawn_chains(layout, array_ports(counts, taps))
    assert drawn_taps == taps == {"sense": sizing["supply"]["tap"]}


def test_the_schematic_names_the_tapped_node_sense(sizing):
    tap = sizing["supply"]["tap"]
    lines = render_array(sizing, "sizing/por.toml").splitlines()
    assert lines[1] == ".subckt por_resistors " + " ".join(ARRAY_PORTS) + " flag sense"
    units = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("x")}
    assert units[f"xrt{tap}"] == [f"rt_{tap - 1}", "sense"]
    assert units[f"xrt{tap + 1}"] == ["sense", f"rt_{tap + 1}"]
    assert f"rt_{tap}" not in " ".join(lines)
    assert units["xrf1"] == ["vdd", "rf_1"]
    assert units[f"xrf{sizing['supply']['resistors']}"][1] == "flag"


def test_every_ratio_chain_s_centroid_lies_at_the_centre_of_the_interleaved_bodies(drawn, counts, taps):
    _, layout = drawn
    found, _ = drawn_chains(layout, array_ports(counts, taps))
    xs = [x for chain, centres in found.items() if chain not in (*SIDE_BY_SIDE, "dummy") for x in centres]
    centre = (min(xs) + max(xs)) / 2
    assert sum(units for chain, units in counts.items() if chain not in SIDE_BY_SIDE) % 2 == 1
    for chain, centres in found.items():
        if chain not in (*SIDE_BY_SIDE, "dummy"):
            assert sum(centres) / len(centres) == pytest.approx(centre, abs=1e-6), chain


def test_the_flag_s_units_stand_side_by_side_after_the_interleaved_ones(drawn, counts, taps):
    _, layout = drawn
    found, _ = drawn_chains(layout, array_ports(counts, taps))
    flag = sorted(found["rf"])
    steps = {round(second - first, 3) for first, second in zip(flag, flag[1:])}
    assert steps == {round(PITCH * DBU, 3)}
    others = [x for chain, centres in found.items() if chain not in ("rf", "dummy") for x in centres]
    assert min(flag) > max(others) and max(flag) < max(found["dummy"])


def test_the_order_is_the_interleaved_one_without_the_low_supply_reset(counts, older):
    assert arrange(older) == interleave(older)
    assert arrange(counts)[:-counts["rf"]] == interleave({chain: units for chain, units in counts.items()
                                                          if chain != "rf"})
    assert arrange(counts)[-counts["rf"]:] == ["rf"] * counts["rf"]


def test_an_even_row_leaves_each_odd_chain_half_a_position_over_its_units_off_centre(counts):
    even = dict(counts, rf=counts["rf"] + 1)
    order = interleave(even)
    total = len(order)
    assert total % 2 == 0
    for chain, places in ((chain, [number for number, name in enumerate(order) if name == chain]) for chain in even):
        offset = sum(places) / len(places) - (total - 1) / 2
        assert abs(offset) == pytest.approx(least_offset(len(places), total), abs=1e-9), chain
    assert abs(worst_error(order, GRADIENT, PITCH * DBU)[1]) < 1e-5


def test_without_the_low_supply_reset_every_centroid_lies_at_the_centre(older, tmp_path):
    _, layout = draw(tmp_path / "older.gds", older)
    found, taps = drawn_chains(layout, ARRAY_PORTS)
    assert taps == {} and "rf" not in found
    xs = [x for centres in found.values() for x in centres]
    centre = (min(xs) + max(xs)) / 2
    for chain, centres in found.items():
        assert sum(centres) / len(centres) == pytest.approx(centre, abs=1e-6), chain
    index = layout.find_layer(*layer(KIT, "met2.label"))
    labels = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == set(ARRAY_PORTS)


def test_the_dummies_stand_at_both_ends_at_the_rule_s_pitch(drawn, counts):
    _, layout = drawn
    found = sorted(bodies(layout))
    assert len(found) == sum(counts.values()) + 2
    assert found[0][1] == found[-1][1] == ("vss", "vss")
    steps = {round(second[0] - first[0], 3) for first, second in zip(found, found[1:])}
    assert steps == {round(PITCH * DBU, 3)} == {0.56}


def test_the_ports_are_labelled_on_met2(drawn, counts, taps):
    _, layout = drawn
    index = layout.find_layer(*layer(KIT, "met2.label"))
    labels = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == set(array_ports(counts, taps)) == set(ARRAY_PORTS) | {"flag", "sense"}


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


def test_the_drawn_order_cancels_a_gradient_that_a_segregated_one_shows(counts, older):
    order = arrange(counts)
    segregated = [chain for chain, units in counts.items() for _ in range(units)]
    assert abs(worst_error(order, GRADIENT, PITCH * DBU)[1]) < 1e-9
    assert abs(worst_error(segregated, GRADIENT, PITCH * DBU)[1]) > 5e-4
    assert ratio_error(segregated, (("rl",), ("rl", "ro", "rt")), GRADIENT, PITCH * DBU) < 0
    assert abs(worst_error(interleave(older), GRADIENT, PITCH * DBU)[1]) < 1e-9


@pytest.mark.parametrize("change, says", [({"rq": 3}, "no resistor chain rq"), ({"rl": None}, "rl has no count")])
def test_an_unknown_or_missing_chain_is_refused(counts, change, says):
    asked = {chain: units for chain, units in {**counts, **change}.items() if units is not None}
    with pytest.raises(ValueError, match=says):
        resistor_array(asked)


@pytest.mark.parametrize("units", [0, 2.5, True])
def test_a_garbled_count_is_refused_by_chain(counts, units):
    with pytest.raises(ValueError, match=f"chain rg has {units!r} units"):
        resistor_array({**counts, "rg": units})


@pytest.mark.parametrize("node", ["first", "last"])
def test_a_tap_on_the_first_or_last_inner_node_of_rt_is_drawn(counts, tmp_path, node):
    units = {"first": 1, "last": counts["rt"] - 1}[node]
    _, layout = draw(tmp_path / "tapped.gds", counts, {"sense": units})
    _, taps = drawn_chains(layout, array_ports(counts, {"sense": units}))
    assert taps == {"sense": units}


@pytest.mark.parametrize("node", ["tap_p", "vdd", "below"])
def test_a_tap_just_outside_the_rt_chain_is_refused(counts, node):
    units = {"tap_p": 0, "vdd": counts["rt"], "below": -1}[node]
    with pytest.raises(ValueError, match=f"tap sense at {units} units lies outside chain rt, whose inner nodes are 1 "
                                         f"to {counts['rt'] - 1} units from tap_p"):
        resistor_array(counts, taps={"sense": units})


@pytest.mark.parametrize("taps, says", [({"sense": 2.5}, "tap sense at 2.5 units"),
                                        ({"sense": True}, "tap sense at True"), ({"sense": "4"}, "tap sense at '4'"),
                                        ({"probe": 4}, "no tap probe")])
def test_a_garbled_or_unknown_tap_is_refused(counts, taps, says):
    with pytest.raises(ValueError, match=says):
        resistor_array(counts, taps=taps)

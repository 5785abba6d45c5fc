import klayout.db as db
import pytest

from odewear.layout.draw import Sketch, new_layout
from odewear.layout.router import PITCH, Placement, Router, RoutingError, connections
from odewear.layout.router.bench import synthetic
from odewear.layout.router.cells import CELLS, build, schematic
from odewear.layout.router.grid import METALS, NAMES, VIAS
from odewear.layout.rules import rule_nm

HALF = PITCH // 2 - 10


def pin_box(i, j):
    """A pin a little under a pitch square round the track cell i, j."""
    return db.Box(i * PITCH - HALF, j * PITCH - HALF, i * PITCH + HALF, j * PITCH + HALF)


def part(layout, name, pins=(), walls=()):
    sketch = Sketch()
    for port, metal, box in pins:
        sketch.box(f"{metal}.drawing", box)
        sketch.pin(port, metal, box)
    for metal, box in walls:
        sketch.box(f"{metal}.drawing", box)
    return sketch.make(layout, name)


def wall(metals, left, bottom, right, top):
    return [(metal, db.Box(left * PITCH, bottom * PITCH, right * PITCH, top * PITCH)) for metal in metals]


def routed(nets, parts):
    """The routing of {net: [(instance, port)]} between parts {instance: (part)}, and the router."""
    router = Router([Placement(name, drawn) for name, drawn in parts.items()], nets)
    return router.route(), router


def check(routing, router):
    """Every pin reached, no cell of two nets, every wire on its metal's grid."""
    grid = routing.grid
    owner = {}
    for net, found in routing.routes.items():
        for cell in found.cells:
            assert owner.setdefault(cell, net) == net, f"{cell} is taken by {owner[cell]} and {net}"
        for cells in router.terminal_cells[net]:
            assert found.cells & set(cells), f"a pin of {net} is not reached"
        for first, second in found.links:
            k = first[0]
            assert second[0] == k
            assert grid.on_layer(*first) and grid.on_layer(*second)
            steps = sorted((abs(second[1] - first[1]), abs(second[2] - first[2])))
            assert steps == [0, METALS[k].step]
        for k, i, j in found.vias:
            assert grid.on_layer(k, i, j) and grid.on_layer(k + 1, i, j)


def layers_of(found):
    return {NAMES[k] for k, _, _ in found.cells}


# small cases

def test_two_pins_in_a_line_are_joined_straight_on_their_metal():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "met1", pin_box(0, 0))]),
             "b": part(layout, "b", [("p", "met1", pin_box(12, 0))])}
    routing, router = routed({"n": [("a", "p"), ("b", "p")]}, parts)
    check(routing, router)
    found = routing.routes["n"]
    assert layers_of(found) == {"met1"} and not found.vias
    assert found.length == pytest.approx(12 * PITCH / 1000)


def test_two_pins_round_an_obstacle_go_round_it():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "met1", pin_box(0, 0))]),
             "b": part(layout, "b", [("p", "met1", pin_box(12, 0))]),
             "w": part(layout, "w", walls=wall(NAMES, 5, -6, 7, 6))}
    routing, router = routed({"n": [("a", "p"), ("b", "p")]}, parts)
    check(routing, router)
    found = routing.routes["n"]
    x0, y0 = routing.grid.x0, routing.grid.y0
    for k, i, j in found.cells:
        x, y = x0 + i * PITCH, y0 + j * PITCH
        assert not (5 * PITCH - PITCH < x < 7 * PITCH + PITCH and -6 * PITCH - PITCH < y < 6 * PITCH + PITCH)
    assert found.length > 12 * PITCH / 1000 + 2 * 6 * PITCH / 1000


def test_three_pins_of_one_net_are_all_reached():
    layout = new_layout()
    parts = {name: part(layout, name, [("p", "met1", pin_box(i, j))])
             for name, i, j in (("a", 0, 0), ("b", 14, 3), ("c", 5, 12))}
    routing, router = routed({"n": [("a", "p"), ("b", "p"), ("c", "p")]}, parts)
    check(routing, router)


def test_two_nets_that_cross_change_layer():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "met1", pin_box(0, 0)), ("q", "met1", pin_box(6, -8))]),
             "b": part(layout, "b", [("p", "met1", pin_box(12, 0)), ("q", "met1", pin_box(6, 8))]),
             "w": part(layout, "w", walls=wall(["met1", "met2", "met3"], -4, -20, -2, 20)
                       + wall(["met1", "met2", "met3"], 14, -20, 16, 20)
                       + wall(["met1", "met2", "met3"], -4, 10, 16, 12)
                       + wall(["met1", "met2", "met3"], -4, -12, 16, -10))}
    routing, router = routed({"h": [("a", "p"), ("b", "p")], "v": [("a", "q"), ("b", "q")]}, parts)
    check(routing, router)
    assert routing.routes["h"].vias or routing.routes["v"].vias
    assert layers_of(routing.routes["h"]) | layers_of(routing.routes["v"]) >= {"met1", "met2"}


def test_a_net_walled_off_on_met1_and_met2_climbs_to_met3():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "met2", pin_box(0, 0))]),
             "b": part(layout, "b", [("p", "met2", pin_box(16, 0))]),
             "w": part(layout, "w", walls=wall(["met1", "met2"], 7, -40, 9, 40))}
    routing, router = routed({"n": [("a", "p"), ("b", "p")]}, parts)
    check(routing, router)
    assert "met3" in layers_of(routing.routes["n"]) and len(routing.routes["n"].vias) == 2


def test_a_net_boxed_in_fails_naming_the_net_and_its_pins():
    layout = new_layout()
    sides = (wall(NAMES, -4, -4, 4, -2) + wall(NAMES, -4, 2, 4, 4) + wall(NAMES, -4, -2, -2, 2)
             + wall(NAMES, 2, -2, 4, 2))
    shut = part(layout, "shut", walls=sides)
    parts = {"a": part(layout, "a", [("p", "met1", pin_box(0, 0))]),
             "b": part(layout, "b", [("p", "met1", pin_box(12, 0))]),
             "w": shut}
    with pytest.raises(RoutingError, match=r"the net boxed cannot be routed.*pins a\.p, b\.p") as failure:
        routed({"boxed": [("a", "p"), ("b", "p")]}, parts)
    assert failure.value.net == "boxed" and failure.value.pins == ["a.p", "b.p"]


def test_one_input_gives_one_layout():
    placements, text = synthetic(seed=5)
    nets = connections(text, "synthetic")
    first = Router(placements, nets).route()
    second = Router(placements, nets).route()
    assert {net: (found.cells, found.links, found.vias) for net, found in first.routes.items()} == \
           {net: (found.cells, found.links, found.vias) for net, found in second.routes.items()}


def test_a_synthetic_block_the_size_of_por_routes_on_the_grid():
    placements, text = synthetic()
    router = Router(placements, connections(text, "synthetic"))
    routing = router.route()
    check(routing, router)
    assert len(routing.routes) == 40


# refusals

def test_a_pin_off_the_grid_is_refused():
    layout = new_layout()
    off = db.Box(100, 100, 200, 200)
    parts = {"a": part(layout, "a", [("p", "met1", off)]), "b": part(layout, "b", [("p", "met1", pin_box(8, 0))])}
    with pytest.raises(ValueError, match=r"the pin a\.p of the net n at .* is off the met1 track grid"):
        routed({"n": [("a", "p"), ("b", "p")]}, parts)


def test_a_pin_on_no_routed_layer_is_refused():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "li1", pin_box(0, 0))]),
             "b": part(layout, "b", [("p", "met1", pin_box(8, 0))])}
    with pytest.raises(ValueError, match=r"the pin a\.p of the net n is on li1, which is not routed"):
        routed({"n": [("a", "p"), ("b", "p")]}, parts)


def test_a_net_of_one_pin_is_refused():
    layout = new_layout()
    parts = {"a": part(layout, "a", [("p", "met1", pin_box(0, 0))])}
    with pytest.raises(ValueError, match=r"the net n has one pin, a\.p"):
        routed({"n": [("a", "p")]}, parts)


# netlist and grid

def test_nets_come_from_the_subcircuit_s_instances():
    text = """.subckt inv a y vdd vss
.ends
.subckt top in out vdd vss
x1 in mid vdd vss inv
x2 mid out
+ vdd vss inv
.ends
"""
    assert connections(text, "top") == {"in": [("x1", "a")], "mid": [("x1", "y"), ("x2", "a")],
                                        "out": [("x2", "y")], "vdd": [("x1", "vdd"), ("x2", "vdd")],
                                        "vss": [("x1", "vss"), ("x2", "vss")]}


def test_the_pitch_holds_a_pad_beside_a_wire():
    across = rule_nm("via.1a") // 2 + rule_nm("via.4a")
    assert PITCH == across + rule_nm("m1.2") + rule_nm("m1.1") // 2 == 340
    assert METALS[2].step * PITCH >= VIAS[1].pads[1][0] + rule_nm("m3.2") + rule_nm("m3.1") // 2
    for via in VIAS:
        for number, (across, along) in enumerate(via.pads):
            assert 4 * across * along >= METALS[via.below + number].area * 1e6


# test cells

@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_each_test_cell_routes_every_net_of_its_schematic(cell):
    layout, top, text, routing = build(cell)
    assert set(routing.routes) == set(connections(text, cell.name))
    assert text.count(f".subckt {cell.name} {' '.join(cell.ports)}") == 1
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(70, 5)).each()}
    assert labels == set(cell.ports)


def test_the_schematic_holds_each_group_once():
    text = schematic(CELLS[1])
    assert text.count(".subckt router_dense_n d g s b") == 1 and text.count("router_dense_n\n") == 3

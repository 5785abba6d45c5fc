from pathlib import Path

import klayout.db as db
import pytest

from odewear import cli
from odewear.sizing import read_sizing
from odewear.layout.cells import common_centroid, pair, write_layout
from odewear.layout.check import check_layout, report_rings
from odewear.layout.draw import DBU, new_layout
from odewear.layout.mos import mos
from odewear.layout.parts import draw_part
from odewear.layout.resistor import resistor
from odewear.layout.ring import ring
from odewear.layout.rules import rule
from odewear.layout.technology import KitError, layer
from odewear.netlist import parts, render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "sizing" / "pair.toml"
KIT = "sky130A"


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*layer(KIT, name))
    found = db.Region()
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def um2(value):
    return value * 1e-6


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "pair.gds"
    area = write_layout(SIZING, path)
    layout = db.Layout()
    layout.read(str(path))
    return area, layout


# refusals

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_just_below_kit_minimum_is_refused(kind):
    mos(kind, 0.42, 1, 1)
    with pytest.raises(ValueError, match="width"):
        mos(kind, 0.415, 1, 1)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_just_above_model_bins_is_refused(kind):
    mos(kind, 2, 20, 1)
    with pytest.raises(ValueError, match="length"):
        mos(kind, 2, 20.005, 1)


def test_fingers_below_one_are_refused():
    mos("nmos", 2, 10, 1)
    with pytest.raises(ValueError, match="fingers"):
        mos("nmos", 2, 10, 0)
    with pytest.raises(ValueError, match="fingers"):
        mos("nmos", 2, 10, 1.5)


def test_size_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="grid"):
        mos("nmos", 2.001, 10, 1)


def test_odd_unit_count_is_refused():
    assert common_centroid(2) == list("ABBA")
    assert common_centroid(4) == list("ABBAABBA")
    for units in (0, 1, 3):
        with pytest.raises(ValueError, match="units"):
            common_centroid(units)


# kit

def test_missing_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        mos("nmos", 2, 10, 1)


def test_unknown_kit_fails_clearly(tmp_path):
    with pytest.raises(KitError, match="no kit nokit"):
        mos("nmos", 2, 10, 1, kit="nokit")
    with pytest.raises(KitError, match="no kit nokit"):
        write_layout(CASES / "pair_nokit.toml", tmp_path / "pair.gds")


def test_sizing_without_units_or_with_another_model_is_refused(tmp_path):
    text = (CASES / "pair_nokit.toml").read_text().replace('kit = "nokit"', 'kit = "sky130A"')
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("units = 2\n", ""))
    with pytest.raises(ValueError, match="units"):
        write_layout(missing, tmp_path / "pair.gds")
    other = tmp_path / "other.toml"
    other.write_text(text.replace("nfet_g5v0d10v5", "pfet_g5v0d10v5"))
    with pytest.raises(ValueError, match="pfet_g5v0d10v5"):
        write_layout(other, tmp_path / "pair.gds")


def test_cli_reports_unknown_kit(tmp_path, capsys):
    assert cli.main(["layout", str(CASES / "pair_nokit.toml"), "-o", str(tmp_path / "pair.gds")]) == 1
    assert "no kit nokit" in capsys.readouterr().err
    assert not (tmp_path / "pair.gds").exists()


# one unit device against a hand calculation

def test_nmos_unit_diffusion_and_poly_by_hand():
    width, length = 2.0, 10.0
    part = mos("nmos", width, length, 1)
    cell = part.cell

    source_drain = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    diffusion_x = source_drain + length + source_drain
    poly_y = rule("poly.8") + width + rule("licon.14") + rule("licon.1") + rule("licon.8a")

    diff = region(cell, "diff.drawing").bbox().to_dtype(0.001)
    poly = region(cell, "poly.drawing").bbox().to_dtype(0.001)
    assert (diff.width(), diff.height()) == pytest.approx((10.57, 2.0))
    assert (diff.width(), diff.height()) == pytest.approx((diffusion_x, width))
    assert (poly.width(), poly.height()) == pytest.approx((10.0, 2.57))
    assert (poly.width(), poly.height()) == pytest.approx((length, poly_y))
    gates = region(cell, "poly.drawing") & region(cell, "diff.drawing")
    assert um2(gates.area()) == pytest.approx(width * length)


def test_pmos_fingers_diffusion_and_poly_by_hand():
    width, length, fingers = 0.5, 1.0, 3
    part = mos("pmos", width, length, fingers)
    cell = part.cell

    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    between = rule("licon.11") + rule("licon.1") + rule("licon.11")
    diffusion_x = 2 * end + fingers * length + (fingers - 1) * between
    head = max(rule("licon.14"), rule("n/psd.5a") + rule("licon.9"))
    poly_y = rule("poly.8") + width + head + rule("licon.1") + rule("licon.8a")

    diff = region(cell, "diff.drawing").bbox().to_dtype(0.001)
    assert (diff.width(), diff.height()) == pytest.approx((4.13, 0.5))
    assert (diff.width(), diff.height()) == pytest.approx((diffusion_x, width))
    polys = list(region(cell, "poly.drawing").each())
    assert len(polys) == fingers
    for poly in polys:
        box = poly.bbox().to_dtype(0.001)
        assert (box.width(), box.height()) == pytest.approx((1.0, 1.115))
        assert (box.width(), box.height()) == pytest.approx((length, poly_y))
    gates = region(cell, "poly.drawing") & region(cell, "diff.drawing")
    assert um2(gates.area()) == pytest.approx(fingers * width * length)


def test_same_parameters_give_one_cell():
    layout = new_layout()
    first = mos("nmos", 2, 10, 2, layout=layout)
    second = mos("nmos", 2, 10, 2, layout=layout)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.cell.name == "nmos_w2_l10_f2"
    assert [pin.net for pin in first.pins] == ["g", "s", "d", "s"]
    assert {pin.layer for pin in first.pins} == {"met1"}


# the pair

def test_pair_area_is_its_bounding_box(drawn_pair):
    area, layout = drawn_pair
    top = layout.cell("pair")
    assert top is not None and layout.top_cells() == [top]
    assert area == pytest.approx(top.dbbox().area(), rel=1e-9)
    assert area > 0


def gate_nets(layout):
    """{net: [gate polygons]} of the top cell, traced from poly through contacts and metals to the labels."""
    top = layout.cell("pair")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(name):
        return l2n.make_layer(layout.find_layer(*layer(KIT, name)), name)

    poly, diff = make("poly.drawing"), make("diff.drawing")
    stack = [poly, make("licon1.drawing"), make("li1.drawing"), make("mcon.drawing"), make("met1.drawing"),
             make("via.drawing"), make("met2.drawing")]
    gates = poly & diff
    tap = make("tap.drawing")
    for one in stack + [gates, tap]:
        l2n.connect(one)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(gates, poly)
    l2n.connect(tap, stack[1])
    l2n.connect(stack[4], l2n.make_text_layer(layout.find_layer(*layer(KIT, "met1.label")), "met1_label"))
    l2n.connect(stack[6], l2n.make_text_layer(layout.find_layer(*layer(KIT, "met2.label")), "met2_label"))
    l2n.extract_netlist()

    found = {}
    for polygon in gates.each():
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        net = l2n.probe_net(gates, centre)
        found.setdefault(net.expanded_name() if net else None, []).append(polygon)
    return found


def test_pair_halves_have_equal_gate_area_and_one_centroid(drawn_pair):
    _, layout = drawn_pair
    sizing = read_sizing(SIZING, cell="pair")["nfet"]
    found = gate_nets(layout)
    assert set(found) == {"ga", "gb", "vss"}
    assert len(found["vss"]) == 2

    areas, centroids = {}, {}
    for net in ("ga", "gb"):
        polygons = found[net]
        assert len(polygons) == sizing["units"]
        areas[net] = sum(polygon.area() for polygon in polygons)
        centroids[net] = (sum(polygon.bbox().center().x * polygon.area() for polygon in polygons) / areas[net],
                          sum(polygon.bbox().center().y * polygon.area() for polygon in polygons) / areas[net])
    assert areas["ga"] == areas["gb"]
    assert um2(areas["ga"]) == pytest.approx(sizing["units"] * sizing["width"] * sizing["length"])
    assert centroids["ga"] == pytest.approx(centroids["gb"], abs=1)


def test_pair_sits_in_one_closed_ring(drawn_pair):
    _, layout = drawn_pair
    top = layout.cell("pair")
    taps = list(region(top, "tap.drawing").each())
    assert len(taps) == 1 and taps[0].holes() == 1
    hole = db.Region(db.Polygon(list(taps[0].each_point_hole(0))))
    assert (region(top, "diff.drawing") - hole).is_empty()


def test_pair_ports_are_labelled_on_metal(drawn_pair):
    _, layout = drawn_pair
    top = layout.cell("pair")
    labels = {}
    for name in ("met1", "met2"):
        index = layout.find_layer(*layer(KIT, f"{name}.label"))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            metal = region(top, f"{name}.drawing")
            assert metal.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))).count() == 1
            labels[shape.text_string] = name
    assert labels == {"da": "met2", "db": "met2", "ga": "met2", "gb": "met2", "s": "met2", "vss": "met1"}


def test_pair_wider_unit_count_keeps_one_centroid():
    layout = new_layout()
    part = pair(2, 4, 4, name="pair", layout=layout)
    found = gate_nets(layout)
    assert len(found["ga"]) == len(found["gb"]) == 4
    assert part.cell.name == "pair"
    centre = {net: sum(polygon.bbox().center().y for polygon in found[net]) / 4 for net in ("ga", "gb")}
    assert centre["ga"] == centre["gb"]


def test_short_gate_is_refused_for_the_pair():
    with pytest.raises(ValueError, match="too short"):
        pair(2, 0.5, 2)


# the schematic

def test_committed_schematic_is_rendered_from_the_sizing():
    sizing = read_sizing(SIZING, cell="pair")
    text = (ROOT / "cells" / "pair.spice").read_text()
    assert text == render(sizing, "sizing/pair.toml")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 2 * sizing["nfet"]["units"]
    assert all("m=" not in line.split() and "sky130_fd_pr__nfet_g5v0d10v5" in line for line in instances)
    assert ".subckt pair da db ga gb s vss" in text


# the resistor unit

def test_resistor_refuses_other_widths_and_short_bodies():
    resistor(0.51)
    with pytest.raises(ValueError, match="length"):
        resistor(0.505)
    with pytest.raises(ValueError, match="width"):
        resistor(20, 0.69)


def test_resistor_body_heads_and_markers_by_hand():
    length = 20.0
    part = resistor(length)
    cell = part.cell

    width = 0.35
    head = rule("licon.1c") + rule("licon.8a")
    poly_y = head + length + head
    marker_x = max(rule("urpm.1a"), width + 2 * rule("urpm.3"))

    poly = region(cell, "poly.drawing").bbox().to_dtype(0.001)
    body = region(cell, "poly.res").bbox().to_dtype(0.001)
    marker = region(cell, "urpm").bbox().to_dtype(0.001)
    assert (poly.width(), poly.height()) == pytest.approx((0.35, 24.16))
    assert (poly.width(), poly.height()) == pytest.approx((width, poly_y))
    assert (body.width(), body.height()) == pytest.approx((width, length))
    assert (marker.width(), marker.height()) == pytest.approx((marker_x, poly_y + 2 * rule("urpm.3")))
    for name, enclosure in (("psdm.drawing", rule("rpm.4")), ("npc.drawing", rule("rpm.5"))):
        box = region(cell, name).bbox().to_dtype(0.001)
        assert (box.width(), box.height()) == pytest.approx((width + 2 * enclosure, poly_y + 2 * enclosure))

    slots = list(region(cell, "licon1.drawing").each())
    assert len(slots) == 2
    for slot in slots:
        box = slot.bbox().to_dtype(0.001)
        assert (box.width(), box.height()) == pytest.approx((rule("licon.1b"), rule("licon.1c")))
    assert (region(cell, "licon1.drawing") & region(cell, "poly.res")).is_empty()
    assert [pin.net for pin in part.pins] == ["r0", "r1"]


# the guard ring check

def built_pair(tmp_path):
    path = tmp_path / "built.gds"
    write_layout(SIZING, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("pair")


def ring_of(layout):
    found = [cell for cell in layout.each_cell() if cell.name.startswith("ptap_ring")]
    assert len(found) == 1
    return found[0]


def hole(cell):
    """The bounding box of the hole in the cell's tap, in the cell's coordinates."""
    taps = list(region(cell, "tap.drawing").each())
    assert len(taps) == 1 and taps[0].holes() == 1
    return db.Polygon(list(taps[0].each_point_hole(0))).bbox()


def cut(cell, names, box):
    for name in names:
        shapes = cell.shapes(cell.layout().find_layer(*layer(KIT, name)))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def ring_faults(layout, tmp_path, cell="pair"):
    path = tmp_path / "changed.gds"
    layout.write(str(path))
    found = check_layout(path)
    assert cell in found
    return found[cell][1]


def units(top):
    """The unit instances of the pair, bottom row first."""
    found = [inst for inst in top.each_inst() if inst.cell.name.startswith("nmos_")]
    return sorted(found, key=lambda inst: inst.trans.disp.y)


RING_LAYERS = ["tap.drawing", "psdm.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing"]


def test_built_pair_sits_in_a_closed_ring(tmp_path, capsys):
    layout, _ = built_pair(tmp_path)
    assert ring_faults(layout, tmp_path) == []
    assert check_layout(tmp_path / "built.gds") == {"pair": (6, [])}
    assert cli.main(["check-rings", str(tmp_path / "built.gds")]) == 0
    assert "pass" in capsys.readouterr().out


@pytest.mark.parametrize("names, says", [
    (RING_LAYERS, "guard ring open: its tap closes no loop"),
    (["tap.drawing"], "guard ring open: its tap closes no loop"),
    (["li1.drawing"], "guard ring open on li1"),
    (["met1.drawing"], "guard ring open on met1"),
])
def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path, names, says):
    layout, _ = built_pair(tmp_path)
    ring = ring_of(layout)
    inner = hole(ring)
    middle = inner.center().y
    cut(ring, names, db.Box(inner.right - 100, middle, inner.right + 1000, middle + 5))
    faults = ring_faults(layout, tmp_path)
    assert any(says in fault for fault in faults), faults


def test_gap_in_the_bottom_side_fails_too(tmp_path):
    layout, _ = built_pair(tmp_path)
    ring = ring_of(layout)
    inner = hole(ring)
    cut(ring, RING_LAYERS, db.Box(inner.center().x, inner.bottom - 1000, inner.center().x + 5, inner.bottom + 100))
    assert ring_faults(layout, tmp_path) == ["guard ring open: its tap closes no loop"]


def test_deleted_ring_fails(tmp_path, capsys):
    layout, top = built_pair(tmp_path)
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("ptap_ring"):
            inst.delete()
    assert ring_faults(layout, tmp_path) == ["no guard ring: the cell holds no tap"]
    assert cli.main(["check-rings", str(tmp_path / "changed.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("row", [0, 2, -1])
def test_device_moved_outside_the_ring_fails(tmp_path, row):
    layout, top = built_pair(tmp_path)
    inner = hole(top)
    unit = units(top)[row]
    unit.transform(db.Trans(0, inner.height() + 2000))
    faults = ring_faults(layout, tmp_path)
    assert len(faults) == 1 and "diffusion at" in faults[0] and "outside the guard ring" in faults[0]


def test_device_crossing_the_inner_edge_by_one_grid_step_fails(tmp_path):
    layout, top = built_pair(tmp_path)
    inner = hole(top)
    unit = units(top)[3]
    diff = region(top, "diff.drawing").bbox()
    to_edge = diff.left - inner.left

    unit.transform(db.Trans(-to_edge, 0))
    assert ring_faults(layout, tmp_path) == []
    unit.transform(db.Trans(-5, 0))
    faults = ring_faults(layout, tmp_path)
    assert len(faults) == 1 and "outside the guard ring" in faults[0]


@pytest.mark.parametrize("below", [True, False])
def test_device_in_a_second_ring_of_its_own_fails(tmp_path, below):
    layout, top = built_pair(tmp_path)
    inner = hole(top)
    unit = units(top)[0 if below else -1]
    unit.transform(db.Trans(0, (-1 if below else 1) * (inner.height() + 4000)))
    extra = ring("substrate", 12, 4, layout=layout)
    diff = unit.cell.dbbox_per_layer(layout.find_layer(*layer(KIT, "diff.drawing"))).transformed(unit.dcplx_trans)
    corner = db.Trans(round(diff.left / DBU) - 700, round(diff.bottom / DBU) - 1000)
    top.insert(db.CellInstArray(extra.cell.cell_index(), corner))
    assert len(list(region(top, "tap.drawing").each())) == 2
    faults = ring_faults(layout, tmp_path)
    assert len(faults) == 1 and "outside the guard ring" in faults[0], faults


def test_ring_without_its_implant_fails(tmp_path):
    layout, _ = built_pair(tmp_path)
    ring = ring_of(layout)
    cut(ring, ["psdm.drawing"], ring.bbox().enlarged(10, 10))
    faults = ring_faults(layout, tmp_path)
    assert faults == ["guard ring without its implant: its tap is not all under psdm, nor all under nsdm and nwell"]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_without_contacts_on_one_side_fails(tmp_path, side):
    layout, _ = built_pair(tmp_path)
    ring = ring_of(layout)
    inner, outer = hole(ring), ring.bbox()
    band = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}[side]
    cut(ring, ["licon1.drawing", "mcon.drawing"], band)
    assert ring_faults(layout, tmp_path) == [f"guard ring not contacted: no licon on its {side} side",
                                             f"guard ring not contacted: no mcon on its {side} side"]


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_ringless_pair_among_two_is_named(tmp_path, bad_first, capsys):
    layout = new_layout()
    names = ["pair_b", "pair_a"] if bad_first else ["pair_a", "pair_b"]
    for name in names:
        pair(2, 10, 2, name=name, layout=layout)
    bad = layout.cell("pair_b")
    for inst in list(bad.each_inst()):
        if inst.cell.name.startswith("ptap_ring"):
            inst.delete()
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert check_layout(path) == {"pair_a": (6, []),
                                  "pair_b": (6, ["no guard ring: the cell holds no tap"])}
    assert cli.main(["check-rings", str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "cell pair_b: no guard ring" in out and "pass" in out and "cell pair_a:" in out


def test_pair_inside_a_top_cell_is_found_and_checked(tmp_path):
    layout, top = built_pair(tmp_path)
    block = layout.create_cell("por")
    block.insert(db.CellInstArray(top.cell_index(), db.Trans(1000, 2000)))
    assert ring_faults(layout, tmp_path) == []
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("ptap_ring"):
            inst.delete()
    assert ring_faults(layout, tmp_path) == ["no guard ring: the cell holds no tap"]


def resistor_row(layout, count=3):
    """A ladder-like cell drawn here, count resistor units in a ring, for the check's resistor path."""
    unit = resistor(20, layout=layout)
    cell = layout.create_cell("ladder")
    for n in range(count):
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(n * 2000, 0)))
    guard = ring("substrate", (count - 1) * 2 + 3, 28, layout=layout)
    cell.insert(db.CellInstArray(guard.cell.cell_index(), db.Trans(-1300, -4000)))
    return cell


def test_resistor_units_in_a_ring_pass_and_one_moved_out_fails(tmp_path):
    layout = new_layout()
    cell = resistor_row(layout)
    assert ring_faults(layout, tmp_path, "ladder") == []
    assert check_layout(tmp_path / "changed.gds")["ladder"][0] == 3

    bodies = [inst for inst in cell.each_inst() if inst.cell.name.startswith("res_")]
    max(bodies, key=lambda inst: inst.trans.disp.x).transform(db.Trans(0, 40000))
    faults = ring_faults(layout, tmp_path, "ladder")
    assert len(faults) == 1 and faults[0].startswith("resistor at") and "outside the guard ring" in faults[0]


def test_pair_and_ladder_in_one_block_are_each_checked(tmp_path):
    layout, top = built_pair(tmp_path)
    ladder = resistor_row(layout)
    block = layout.create_cell("por")
    block.insert(db.CellInstArray(top.cell_index(), db.Trans(0, 0)))
    block.insert(db.CellInstArray(ladder.cell_index(), db.Trans(30000, 0)))
    path = tmp_path / "por.gds"
    layout.write(str(path))
    assert check_layout(path) == {"ladder": (3, []), "pair": (6, [])}


def test_pmos_unit_in_a_well_ring_passes_and_fails_without_its_well(tmp_path):
    layout = new_layout()
    unit = mos("pmos", 2, 10, 1, layout=layout)
    cell = layout.create_cell("pair")
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(0, 0)))
    guard = ring("well", 12, 4, layout=layout)
    cell.insert(db.CellInstArray(guard.cell.cell_index(), db.Trans(-700, -1000)))
    assert ring_faults(layout, tmp_path) == []

    cut(guard.cell, ["nwell.drawing"], guard.cell.bbox().enlarged(10, 10))
    assert ring_faults(layout, tmp_path) == [
        "guard ring without its implant: its tap is not all under psdm, nor all under nsdm and nwell"]


@pytest.mark.parametrize("name", ["por_mfs", "por_mfk"])
def test_the_low_supply_reset_s_parts_are_checked_by_name_and_fail_without_their_ring(tmp_path, name):
    sizing = read_sizing(ROOT / "sizing" / "por.toml")
    part, = (part for part in parts(sizing) if part.name == name)
    drawn = draw_part(sizing, part)
    drawn.layout.write(str(tmp_path / "changed.gds"))
    assert check_layout(tmp_path / "changed.gds") == {name: (1, [])}

    ring_of(drawn.layout).clear()
    assert ring_faults(drawn.layout, tmp_path, name) == ["no guard ring: the cell holds no tap"]


def test_missing_garbled_and_cut_short_layouts_fail(tmp_path):
    built_pair(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    short = tmp_path / "short.gds"
    short.write_bytes((tmp_path / "built.gds").read_bytes()[:3000])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    lines = []
    for path, says in ((tmp_path / "missing.gds", "no such layout"), (garbled, "cannot be read as GDS"),
                       (short, "cannot be read as GDS"), (empty, "cannot be read as GDS")):
        lines.clear()
        assert report_rings([path], say=lines.append) is False
        assert len(lines) == 1 and lines[0].startswith(f"FAIL {path}: {says}"), lines


def test_layout_without_a_pair_or_ladder_fails_alone_and_is_skipped_in_a_folder(tmp_path):
    layout = new_layout()
    mos("nmos", 2, 10, 1, layout=layout)
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write(str(folder / "unit.gds"))
    lines = []
    assert report_rings([folder / "unit.gds"], say=lines.append) is False
    assert lines == [f"FAIL {folder / 'unit.gds'}: holds no pair or ladder"]

    lines.clear()
    assert report_rings([folder], say=lines.append) is False
    assert lines[-1] == f"FAIL {folder}: no layout in the folder holds a pair or a ladder"

    write_layout(SIZING, folder / "pair.gds")
    lines.clear()
    assert report_rings([folder], say=lines.append) is True
    assert any("holds no pair or ladder, not checked" in line for line in lines)


def test_empty_or_missing_folder_fails(tmp_path):
    lines = []
    assert report_rings([tmp_path], say=lines.append) is False
    assert lines == [f"FAIL {tmp_path}: no layout in the folder holds a pair or a ladder"]
    assert cli.main(["check-rings", str(tmp_path / "nothing")]) == 1

from pathlib import Path

import klayout.db as db
import pytest

from odewear.layout.check import STRUCTURE, check_layout
from odewear.layout.draw import new_layout
from odewear.layout.technology import layer
from odewear.layout.threshold import LONGEST, threshold_cell
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "por.toml"
KIT = "sky130A"

# the grid step, nm
STEP = 5

PORTS = {"g": "met2", "sa": "met2", "sb": "met2", "da": "met2", "db": "met2", "b": "met1"}


def committed():
    """(name, kind, width, length, single, ratio) of both cells as sizing/por.toml sizes them."""
    sizing = read_sizing(SIZING)
    return [(f"por_{cell}", kind, sizing[device]["width"], sizing[cell]["length"], sizing[cell]["units"],
             sizing[cell]["ratio"]) for cell, kind, device in (("ncell", "nmos", "nfet"), ("pcell", "pmos", "pfet"))]


COMMITTED = committed()
OTHERS = [("ncell_3_7", "nmos", 2.0, 8.0, 3, 7), ("pcell_3_7", "pmos", 2.0, 10.0, 3, 7),
          ("ncell_4_5", "nmos", 2.0, 4.0, 4, 5)]


def write(folder, name, kind, width, length, single, ratio):
    layout = new_layout()
    part = threshold_cell(kind, width, length, single, ratio, name=name, layout=layout)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(part.cell.cell_index())
    layout.write(str(path), options)
    return path, part


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """{name: (GDS path, part, sizes)} of the committed cells and the other counts."""
    folder = tmp_path_factory.mktemp("threshold")
    return {case[0]: (*write(folder, *case), case) for case in COMMITTED + OTHERS}


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*layer(KIT, name))
    found = db.Region()
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def sides(layout, name):
    """{"a", "b" or "dummy": [gate polygons]} of a cell, each unit told by the labelled nets of its source and drain."""
    top = layout.cell(name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(purpose):
        return l2n.make_layer(layout.find_layer(*layer(KIT, purpose)), purpose)

    poly, diff, tap = make("poly.drawing"), make("diff.drawing"), make("tap.drawing")
    gates = poly & diff
    ends = diff - poly
    stack = [make(purpose) for purpose in ("licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing",
                                           "via.drawing", "met2.drawing")]
    for one in stack + [poly, gates, ends, tap]:
        l2n.connect(one)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for one in (poly, ends, tap):
        l2n.connect(one, stack[0])
    for metal, text in ((stack[3], "met1.label"), (stack[5], "met2.label")):
        l2n.connect(metal, l2n.make_text_layer(layout.find_layer(*layer(KIT, text)), text))
    l2n.extract_netlist()

    found = {}
    flat_ends = region(top, "diff.drawing") - region(top, "poly.drawing")
    for gate in (region(top, "poly.drawing") & region(top, "diff.drawing")).each():
        nets = set()
        for piece in flat_ends.interacting(db.Region(gate.bbox().enlarged(1, 1))).each():
            net = l2n.probe_net(ends, piece.bbox().center().to_dtype(layout.dbu))
            nets.add(net.expanded_name() if net else None)
        side = {frozenset({"sa", "da"}): "a", frozenset({"sb", "db"}): "b", frozenset({"b"}): "dummy"}[frozenset(nets)]
        found.setdefault(side, []).append(gate)
    return found


def centroid(polygons):
    area = sum(polygon.area() for polygon in polygons)
    return (sum(polygon.bbox().center().x * polygon.area() for polygon in polygons) / area,
            sum(polygon.bbox().center().y * polygon.area() for polygon in polygons) / area)


# the arrangement

@pytest.mark.parametrize("case", COMMITTED + OTHERS, ids=lambda case: case[0])
def test_both_sides_share_one_centroid(drawn, case):
    name, _, _, _, single, ratio = case
    found = sides(read(drawn[name][0]), name)
    assert len(found["a"]) == single and len(found["b"]) == single * ratio
    single_x, single_y = centroid(found["a"])
    many_x, many_y = centroid(found["b"])
    assert abs(single_x - many_x) <= STEP and abs(single_y - many_y) <= STEP


@pytest.mark.parametrize("case", COMMITTED + OTHERS, ids=lambda case: case[0])
def test_every_gate_has_the_asked_width_and_length(drawn, case):
    name, _, width, length, _, _ = case
    found = sides(read(drawn[name][0]), name)
    for polygon in sum(found.values(), []):
        box = polygon.bbox()
        assert polygon.is_box()
        assert (box.width(), box.height()) == (round(length * 1000), round(width * 1000))


@pytest.mark.parametrize("case", COMMITTED + OTHERS, ids=lambda case: case[0])
def test_each_column_ends_in_a_dummy_at_both_ends(drawn, case):
    name = case[0]
    found = sides(read(drawn[name][0]), name)
    columns = {}
    for side, polygons in found.items():
        for polygon in polygons:
            columns.setdefault(polygon.bbox().left, []).append((polygon.bbox().bottom, side))
    for column in columns.values():
        order = [side for _, side in sorted(column)]
        assert order[0] == order[-1] == "dummy"
        assert "dummy" not in order[1:-1]


@pytest.mark.parametrize("case", COMMITTED, ids=lambda case: case[0])
def test_committed_cells_are_not_much_longer_than_wide(drawn, case):
    box = drawn[case[0]][1].cell.dbbox()
    assert max(box.width(), box.height()) <= LONGEST * min(box.width(), box.height())


# ports

@pytest.mark.parametrize("case", COMMITTED + OTHERS, ids=lambda case: case[0])
def test_ports_are_labelled_on_metal(drawn, case):
    name = case[0]
    layout = read(drawn[name][0])
    top = layout.cell(name)
    labels = {}
    for metal in ("met1", "met2"):
        shapes = region(top, f"{metal}.drawing")
        for text in top.shapes(layout.find_layer(*layer(KIT, f"{metal}.label"))).each(db.Shapes.STexts):
            assert shapes.interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1))).count() == 1
            labels[text.text_string] = metal
    assert labels == PORTS
    part = drawn[name][1]
    assert all(part.pins_of(net) for net in PORTS)


# refusals

@pytest.mark.parametrize("arguments, says", [
    (("nmos", 2, 8, 0, 10), "single"),
    (("nmos", 2, 8, 1.5, 10), "single"),
    (("pmos", 2, 10, 3, 0), "ratio"),
    (("pmos", 2, 10, 3, True), "ratio"),
    (("nfet", 2, 8, 2, 10), "kind"),
    (("nmos", 0.415, 8, 2, 10), "width"),
    (("pmos", 2, 20.005, 3, 6), "length"),
    (("nmos", 2, 8.001, 2, 10), "grid"),
    (("nmos", 2, 1.5, 2, 10), "length 1.5 um is too short"),
    (("nmos", 2, 8, 3, 1), "ratio 1"),
    (("pmos", 2, 20, 7, 7), "latch-up"),
])
def test_counts_and_sizes_out_of_range_are_refused(arguments, says):
    with pytest.raises(ValueError, match=says):
        threshold_cell(*arguments)


def test_counts_just_inside_the_range_are_drawn():
    threshold_cell("nmos", 2, 2, 1, 2)
    threshold_cell("pmos", 2, 2, 2, 1)


# the ring check

def test_ring_check_finds_threshold_cells_by_name():
    for name in ("pair", "nmos_pair_w2_l10_u2", "ladder", "ncell", "pcell", "por_ncell", "por_pcell",
                 "ncell_w2_l8_u2_r10", "por_mfs", "por_mfk"):
        assert STRUCTURE.search(name), name
    for name in ("ncells", "myncell", "pcellx", "por", "nmos_w2_l8_f1", "por_mf", "por_mfsx"):
        assert not STRUCTURE.search(name), name


@pytest.mark.parametrize("case", COMMITTED, ids=lambda case: case[0])
def test_committed_cells_pass_the_ring_check(drawn, case):
    name, _, _, _, single, ratio = case
    found = sides(read(drawn[name][0]), name)
    count = sum(len(polygons) for polygons in found.values())
    assert count == single * (1 + ratio) + len(found["dummy"])
    assert check_layout(drawn[name][0]) == {name: (count, [])}


def test_both_cells_in_one_block_are_each_checked(drawn, tmp_path):
    layout = new_layout()
    block = layout.create_cell("por")
    for n, case in enumerate(COMMITTED):
        part = threshold_cell(*case[1:], name=case[0], layout=layout)
        block.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(n * 60000, 0)))
    path = tmp_path / "por.gds"
    layout.write(str(path))
    found = check_layout(path)
    assert set(found) == {case[0] for case in COMMITTED}
    assert all(faults == [] for _, faults in found.values())


def hole(cell):
    taps = list(region(cell, "tap.drawing").each())
    assert len(taps) == 1 and taps[0].holes() == 1
    return db.Polygon(list(taps[0].each_point_hole(0))).bbox()


@pytest.mark.parametrize("case", COMMITTED, ids=lambda case: case[0])
@pytest.mark.parametrize("which", [0, "middle", -1])
def test_unit_moved_out_of_its_ring_fails_by_name(drawn, tmp_path, case, which):
    name, kind = case[0], case[1]
    layout = read(drawn[name][0])
    top = layout.cell(name)
    units = sorted((inst for inst in top.each_inst() if inst.cell.name.startswith(f"{kind}_")),
                   key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))
    unit = units[len(units) // 2 if which == "middle" else which]
    unit.transform(db.Trans(0, hole(top).height() + 2000))
    diff = unit.cell.dbbox_per_layer(layout.find_layer(*layer(KIT, "diff.drawing"))).transformed(unit.dcplx_trans)
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    faults = check_layout(path)[name][1]
    assert faults == [f"diffusion at ({diff.center().x:.3f}, {diff.center().y:.3f}) um is outside the guard ring"]

from pathlib import Path

import klayout.db as db
import pytest

from odewear.cli import main
from odewear.layout import check
from odewear.layout.draw import new_layout
from odewear.layout.parts import draw_part, write_part_layouts
from odewear.layout.row import group
from odewear.layout.rules import rule
from odewear.layout.technology import layer
from odewear.model.area import template_groups
from odewear.netlist import TEMPLATES, Part, parts, render_array, render_part
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "por.toml"
# a sizing from before the low-supply reset
OLDER = ROOT / "tests" / "cases" / "por_trial794.toml"
KIT = "sky130A"


def region(cell, name):
    return check.region(cell, KIT, name)


def gates(cell):
    return [polygon.bbox().to_dtype(0.001) for polygon in (region(cell, "poly.drawing")
                                                           & region(cell, "diff.drawing")).each()]


def labels(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*layer(KIT, name))
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()} if index is not None else set()


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZING)


# refused sizes

@pytest.mark.parametrize("arguments, says", [
    (("nmos", "parallel", 1.0, 0), "units must be a whole number of one or more, not 0"),
    (("nmos", "parallel", 1.0, 2.5), "units must be a whole number of one or more, not 2.5"),
    (("nmos", "parallel", 1.0, True), "units must be a whole number of one or more, not True"),
    (("nmos", "ladder", 1.0, 2), "style must be one of parallel, series, capacitor, not 'ladder'"),
    (("cmos", "parallel", 1.0, 2), "kind must be one of nmos, pmos, not 'cmos'"),
    (("pmos", "series", 0.495, 2), "length 0.495 um is below the thick-oxide minimum of 0.5 um"),
    (("pmos", "capacitor", 20.005, 2), "length 20.005 um is above 20.0 um"),
])
def test_a_count_or_length_out_of_range_is_refused_by_name(arguments, says):
    with pytest.raises(ValueError, match=says.replace("(", r"\(").replace(")", r"\)")):
        group(*arguments)


def test_the_least_and_greatest_lengths_are_drawn():
    for length in (0.5, 20.0):
        part = group("nmos", "parallel", length, 1)
        assert [box.width() for box in gates(part.cell)] == pytest.approx([length])


# one row by hand

def end_and_between(series):
    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    if series:
        return end, max(rule("poly.2"), rule("poly.7"))
    return end, rule("licon.11") + rule("licon.1") + rule("licon.11")


@pytest.mark.parametrize("kind, style, length, units", [("nmos", "parallel", 1.0, 3), ("pmos", "series", 1.0, 3),
                                                        ("nmos", "capacitor", 1.0, 2)])
def test_one_row_s_diffusion_and_poly_match_the_rules(kind, style, length, units):
    part = group(kind, style, length, units)
    end, between = end_and_between(style == "series")
    diffs = [polygon.bbox().to_dtype(0.001) for polygon in region(part.cell, "diff.drawing").each()]
    assert len(diffs) == 1
    assert (diffs[0].width(), diffs[0].height()) == pytest.approx((2 * end + units * length + (units - 1) * between, 2.0))
    head = rule("licon.14") if kind == "nmos" else max(rule("licon.14"), rule("n/psd.5a") + rule("licon.9"))
    polys = [polygon.bbox().to_dtype(0.001) for polygon in region(part.cell, "poly.drawing").each()]
    assert len(polys) == units
    for box in polys:
        assert (box.width(), box.height()) == pytest.approx(
            (length, rule("poly.8") + 2.0 + head + rule("licon.1") + rule("licon.8a")))


@pytest.mark.parametrize("style", ["parallel", "series", "capacitor"])
def test_every_finger_has_the_one_finger_row_s_gate(style):
    one = group("pmos", style, 4.0, 1)
    many = group("pmos", style, 4.0, 7)
    (unit,) = gates(one.cell)
    found = gates(many.cell)
    assert len(found) == 7
    for box in found:
        assert (box.width(), box.height()) == pytest.approx((unit.width(), unit.height()))
    assert (unit.width(), unit.height()) == pytest.approx((4.0, 2.0))


def test_a_long_group_folds_into_rows_about_as_tall_as_wide():
    part = group("pmos", "capacitor", 8.0, 26)
    diffs = list(region(part.cell, "diff.drawing").each())
    assert len(diffs) > 1
    box = part.cell.dbbox()
    assert max(box.width() / box.height(), box.height() / box.width()) < 1.5


@pytest.mark.parametrize("style, ports", [("parallel", {"d", "g", "s", "b"}), ("series", {"d", "g", "s", "b"}),
                                          ("capacitor", {"g", "t", "b"})])
def test_ports_are_labelled_on_metal(style, ports):
    part = group("nmos", style, 1.0, 4)
    assert labels(part.cell, "met1.label") | labels(part.cell, "met2.label") == ports
    assert {pin.net for pin in part.pins} == ports


# the block's parts

@pytest.mark.parametrize("path", [SIZING, OLDER], ids=["committed", "older"])
def test_the_parts_hold_every_transistor_group_of_the_template(path):
    sizing = read_sizing(path)
    drawn = {}
    for part in parts(sizing):
        kind = part.device
        if part.style == "threshold":
            side = part.name.removeprefix("por_")[0]
            drawn[f"m{side}a"] = (kind, part.length, part.units)
            drawn[f"m{side}b"] = (kind, part.length, part.units * part.ratio)
        else:
            drawn[part.name.removeprefix("por_")] = (kind, part.length, part.units)
    template = {prefix: (kind, length(sizing), count(sizing))
                for prefix, kind, length, count in template_groups(TEMPLATES / "por.spice.j2")
                if kind != "resistor" and count(sizing)}
    assert drawn == template


def test_the_low_supply_reset_s_parts_are_drawn_only_with_its_resistors(sizing):
    found = {part.name: part for part in parts(sizing)}
    assert found["por_mfs"] == Part("por_mfs", "nfet", "parallel", sizing["supply"]["length"], 1)
    assert found["por_mfk"] == Part("por_mfk", "nfet", "parallel", sizing["supply"]["kill_length"], 1)
    older = [part.name for part in parts(read_sizing(OLDER))]
    assert older == [name for name in found if name not in ("por_mfs", "por_mfk")]
    assert len(older) == 18


def test_each_part_s_schematic_holds_its_units(sizing):
    for part in parts(sizing):
        text = render_part(sizing, part, "sizing/por.toml")
        assert text.startswith("* generated by odewear parts from sizing/por.toml")
        units = [line for line in text.splitlines() if line.startswith("x")]
        assert len(units) == part.units * (1 + part.ratio if part.style == "threshold" else 1), part.name
        assert all(f"l={part.length}" in line for line in units)


def test_the_committed_part_schematics_are_the_sizing_s(sizing):
    for part in parts(sizing):
        assert (ROOT / "cells" / f"{part.name}.spice").read_text() == render_part(sizing, part, "sizing/por.toml")
    assert (ROOT / "cells" / "por_resistors.spice").read_text() == render_array(sizing, "sizing/por.toml")


def test_parts_of_another_cell_are_refused():
    with pytest.raises(ValueError, match="only the por cell has parts"):
        parts(read_sizing(ROOT / "sizing" / "pair.toml", cell=None))


def test_each_drawn_part_is_a_cell_of_its_name(sizing, tmp_path):
    layout = new_layout()
    for part in parts(sizing):
        if part.style != "threshold":
            assert draw_part(sizing, part, layout).cell.name == part.name


def test_the_command_writes_every_part(tmp_path, capsys):
    assert main(["parts", str(SIZING), "--schematics", str(tmp_path / "cells"), "--layouts", str(tmp_path / "gds")]) == 0
    names = {part.name for part in parts(read_sizing(SIZING))} | {"por_resistors"}
    assert {path.stem for path in (tmp_path / "cells").glob("*.spice")} == names
    assert {path.stem for path in (tmp_path / "gds").glob("*.gds")} == names
    assert main(["parts", str(SIZING)]) == 1
    assert "give --schematics, --layouts or both" in capsys.readouterr().err

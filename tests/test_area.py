import copy
import re
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from odewear.cli import main
from odewear.layout.cells import write_layout
from odewear.layout.footprint import FootprintError, footprint_table, pitch
from odewear.layout.parts import write_part_layouts
from odewear.layout.rules import rule
from odewear.layout.technology import layer
from odewear.model.area import area, template_groups
from odewear.model.ladder import EquationError
from odewear.netlist import render
from odewear.sizing import read_sizing
from odewear.tables import LENGTHS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "sizing" / "por.toml"
# a sizing from before the low-supply reset
OLDER = CASES / "por_trial794.toml"
PAIR = ROOT / "sizing" / "pair.toml"
UNITS = ROOT / "sizing" / "units.toml"
KIT = "sky130A"


@pytest.fixture(scope="module")
def table():
    return footprint_table(str(UNITS))


@pytest.fixture
def sizing():
    return read_sizing(SIZING)


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "pair.gds"
    write_layout(PAIR, path)
    layout = db.Layout()
    layout.read(str(path))
    units = [inst for inst in layout.cell("pair").each_inst() if inst.cell.name.startswith("nmos_")]
    return layout, units


# the pair by hand

def test_pair_units_take_their_footprints_by_hand(drawn_pair, table):
    """By hand, the pair without its ring and met2 lines is its column of unit devices. Each unit takes one row
    pitch, the offset between neighbouring units in the drawn cell, by its n+ implant's width plus the implant
    spacing to a neighbouring column (n/psd.2), the widest of the row rules across a unit."""
    layout, units = drawn_pair
    nfet = read_sizing(PAIR, cell="pair")["nfet"]
    assert len(units) == 2 * nfet["units"] + 2

    rows = sorted(inst.dcplx_trans.disp.y for inst in units)
    steps = {round(upper - lower, 3) for lower, upper in zip(rows, rows[1:])}
    assert len(steps) == 1
    implant = db.Region(units[0].cell.begin_shapes_rec(layout.find_layer(*layer(KIT, "nsdm.drawing")))).bbox()
    column = implant.width() * layout.dbu + rule("n/psd.2")
    by_hand = len(units) * steps.pop() * column

    assert len(units) * table.of("nfet", nfet["width"], nfet["length"], "pair") == pytest.approx(by_hand, rel=0.01)


# footprints

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_longer_unit_has_the_larger_footprint(table, kind):
    for short, long in zip(LENGTHS, LENGTHS[1:]):
        assert table.of(kind, 2.0, short, kind) < table.of(kind, 2.0, long, kind)


@pytest.mark.parametrize("first, second", [(4.0, 8.0), (8.0, 4.0)])
def test_longer_group_has_the_larger_area(sizing, table, first, second):
    found = []
    for length in (first, second):
        sizing["ncell"]["length"] = length
        found.append(area(sizing, table).groups["mna"].area)
    assert (found[0] < found[1]) == (first < second)
    assert found[0] != found[1]


def test_pitch_takes_the_widest_layer_in_each_direction():
    spacing = {"poly": "poly.2", "diff": "hvdifftap.15a"}
    for poly, diff, expected in (((1000, 500), (900, 700), (1210, 1000)), ((900, 700), (1000, 500), (1300, 910))):
        part = SimpleNamespace(cell=SimpleNamespace(name="stand-in"),
                               extents={"poly": db.Box(0, 0, *poly), "diff": db.Box(0, 0, *diff)})
        assert pitch(part, spacing, set()) == expected


def test_a_layer_without_a_spacing_rule_fails():
    part = SimpleNamespace(cell=SimpleNamespace(name="stand-in"),
                           extents={"poly": db.Box(0, 0, 10, 10), "met2": db.Box(0, 0, 10, 10)})
    with pytest.raises(FootprintError, match="met2"):
        pitch(part, {"poly": "poly.2"}, set())


@pytest.mark.parametrize("path, says", [(CASES / "missing.toml", "no unit list"), (CASES / "units_garbled.toml",
                                                                                      "cannot be read")])
def test_missing_or_garbled_unit_list_fails(path, says):
    with pytest.raises(FootprintError, match=says):
        footprint_table(str(path))


# groups

# the ladder's top keeps the sense device's tap of 4 units inside it
@pytest.mark.parametrize("section, key, prefix, counts", [
    ("ncell", "ratio", "mnb", (1, 4, 16)), ("output", "hold_caps", "mch", (1, 4, 16)),
    ("filter", "nfets", "msn", (1, 4, 16)), ("ladder", "top", "rt", (5, 8, 16)),
    ("supply", "resistors", "rf", (1, 4, 16)),
])
def test_a_drawn_group_grows_with_its_units(sizing, table, section, key, prefix, counts):
    found = []
    for units in counts:
        sizing[section][key] = units
        found.append(area(sizing, table).groups[prefix].area)
    assert 0 < found[0] < found[1] < found[2]


def test_block_is_the_sum_of_its_parts(sizing, table):
    found = area(sizing, table)
    assert found.drawn == pytest.approx(sum(group.area for group in found.groups.values()))
    assert found.estimate == pytest.approx(sum(found.parts.values()))
    assert {"por_mcc", "por_mcs", "por_mch", "por_ncell", "por_pcell", "por_mfs", "por_mfk",
            "por_resistors"} <= set(found.parts)
    resistors = sum(group.area for group in found.groups.values() if group.kind == "resistor")
    assert resistors == pytest.approx(found.parts["por_resistors"])


def test_the_low_supply_reset_is_in_the_sum_only_with_its_resistors(sizing, table):
    found = area(sizing, table)
    resistors = sizing["supply"]["resistors"]
    assert resistors > 0 and found.groups["rf"].units == resistors
    assert found.groups["mfs"].area == pytest.approx(found.parts["por_mfs"])
    assert found.groups["mfk"].area == pytest.approx(found.parts["por_mfk"])
    units = sum(group.units for group in found.groups.values() if group.kind == "resistor")
    assert found.groups["rf"].area == pytest.approx(found.parts["por_resistors"] * resistors / units)

    sizing["supply"]["resistors"] = 0
    without = area(sizing, table)
    assert not {"mfs", "mfk", "rf"} & set(without.groups)
    assert not {"por_mfs", "por_mfk"} & set(without.parts)
    assert without.drawn < found.drawn - found.parts["por_mfs"] - found.parts["por_mfk"]

    older = area(read_sizing(OLDER), table)
    assert not {"mfs", "mfk", "rf"} & set(older.groups)


def test_each_part_s_area_is_its_drawn_cell_s(sizing, table, tmp_path):
    found = area(sizing, table)
    written = write_part_layouts(SIZING, tmp_path)
    assert written == pytest.approx(found.parts)
    shared = found.groups["mna"].area + found.groups["mnb"].area
    assert shared == pytest.approx(found.parts["por_ncell"])
    assert found.groups["mna"].area / found.groups["mnb"].area == pytest.approx(1 / sizing["ncell"]["ratio"])


def test_unit_counts_are_the_netlists_instances(sizing, table):
    netlist = render(copy.deepcopy(sizing), "sizing/por.toml")
    counts, kinds, lengths = Counter(), {}, {}
    models = {sizing[kind]["model"]: kind for kind in ("nfet", "pfet", "resistor")}
    for line in netlist.splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        prefix = words[0][1:].rstrip("0123456789")
        counts[prefix] += 1
        model = next(word for word in words if word in models)
        kinds.setdefault(prefix, set()).add(models[model])
        lengths.setdefault(prefix, set()).add(float(re.search(r"\bl=(\S+)", line).group(1)))

    found = area(sizing, table).groups
    assert {prefix: group.units for prefix, group in found.items() if group.units} == dict(counts)
    for prefix, group in found.items():
        assert kinds[prefix] == {group.kind}
        assert lengths[prefix] == {group.length}


# refusals

@pytest.mark.parametrize("length, says", [(0.495, "length 0.495 um is below the thick-oxide minimum"),
                                          (20.005, "length 20.005 um is above 20.0 um")])
def test_length_off_the_table_fails(sizing, table, length, says):
    sizing["filter"]["length"] = length
    with pytest.raises(EquationError, match=says):
        area(sizing, table)


def test_width_off_the_table_fails(sizing, table):
    sizing["pfet"]["width"] = 2.5
    with pytest.raises(EquationError, match="no pfet footprint of width 2.5"):
        area(sizing, table)


def test_other_model_fails(sizing, table):
    sizing["nfet"]["model"] = "sky130_fd_pr__nfet_01v8"
    with pytest.raises(EquationError, match="nfet_01v8"):
        area(sizing, table)


@pytest.mark.parametrize("section, key, says", [
    ("filter", None, r"no \[filter\], which msn reads"),
    ("output", "hold_caps", r"\[output\] has no hold_caps, which mch reads"),
    ("resistor", None, r"no \[resistor\]"),
    ("cell", None, "names no cell"),
])
def test_missing_section_or_key_fails(sizing, table, section, key, says):
    if key is None:
        del sizing[section]
    else:
        del sizing[section][key]
    with pytest.raises(EquationError, match=says):
        area(sizing, table)


@pytest.mark.parametrize("section, key, value, says", [
    ("filter", "caps", "ten", "not a whole number"),
    ("filter", "caps", -1, "not a whole number"),
    ("filter", "caps", True, "not a whole number"),
    ("ncell", "ratio", 2.5, "not a whole number"),
    ("gain", "cap_length", 0, "not a positive length"),
    ("gain", "cap_length", "8", "not a positive length"),
])
def test_garbled_value_fails(sizing, table, section, key, value, says):
    sizing[section][key] = value
    with pytest.raises(EquationError, match=says):
        area(sizing, table)


def test_section_that_is_not_a_table_fails(sizing, table):
    sizing["filter"] = 3
    with pytest.raises(EquationError, match="filter is not a section"):
        area(sizing, table)


def test_garbled_and_older_sizing_files_fail(capsys):
    assert main(["area", str(CASES / "por_garbled.toml"), "--units", str(UNITS)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert main(["area", str(CASES / "por_sizing.toml"), "--units", str(UNITS)]) == 1
    assert "has no hold_caps" in capsys.readouterr().err


def test_committed_sizing_prints_every_group(capsys):
    assert main(["area", str(SIZING), "--units", str(UNITS)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 2 + len(area(read_sizing(SIZING), footprint_table(str(UNITS))).parts)
    assert printed[-1].startswith("parts ") and "before routing" in printed[-1]


TEMPLATE = """{% macro fets(prefix, kind, drain, gate, source, body, length, count) -%}
{% for unit in range(count) %}
x{{ prefix }}{{ unit + 1 }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ kind.model }} w={{ kind.width }} l={{ length }}
{% endfor %}
{%- endmacro %}
.subckt stand vdd vss
"""


@pytest.mark.parametrize("body, says", [
    ('{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}\n', None),
    ('{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}\nxmb a b vss vss model w=2 l=1\n',
     "a device outside the drawing macros"),
    ('{{ draw("ma", nfet, gain.length, 1) }}\n', "an output other than a drawing macro"),
    ('{{ fets("ma", nfet, "a", "b", "vss", gain.length, 1) }}\n', "called with other arguments"),
    ('{% if gain.length %}{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}{% endif %}\n', None),
    ('{% if gain.length %}{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}{% else %}x{% endif %}\n',
     "a statement outside the macros"),
    ('{% if gain.length > 1 %}{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}{% endif %}\n',
     "the if on line 7 reads its size in a form the area step cannot read"),
    ('{% if gain.length %}{% if gain.caps %}{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}'
     '{% endif %}{% endif %}\n', "a statement inside an if"),
    ('{% for unit in range(2) %}{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}{% endfor %}\n',
     "a statement outside the macros"),
    ('{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 1) }}\n'
     '{{ fets("ma", pfet, "a", "b", "vdd", "vdd", gain.length, 1) }}\n', "ma more than once"),
])
def test_template_that_the_area_step_cannot_count_fails(tmp_path, body, says):
    path = tmp_path / "stand.spice.j2"
    path.write_text(TEMPLATE + body + ".ends\n")
    if says is None:
        assert [group[:2] for group in template_groups(path)] == [("ma", "nfet")]
        return
    with pytest.raises(EquationError, match=says):
        template_groups(path)


def test_a_group_inside_an_if_is_drawn_only_while_its_test_reads_above_zero(tmp_path):
    path = tmp_path / "stand.spice.j2"
    path.write_text(TEMPLATE + '{% if supply.resistors %}\n'
                    '{{ fets("ma", nfet, "a", "b", "vss", "vss", gain.length, 2) }}\n{% endif %}\n.ends\n')
    (_, _, _, count), = template_groups(path)
    assert count({"supply": {"resistors": 1}}) == 2
    assert count({"supply": {"resistors": 0}}) == 0
    with pytest.raises(EquationError, match="the if around ma: 0.5 is not a whole number"):
        count({"supply": {"resistors": 0.5}})
    with pytest.raises(EquationError, match=r"the sizing has no \[supply\], which the if on line 7 reads"):
        count({})


def test_missing_template_fails(sizing, table):
    sizing["cell"] = "nothing"
    with pytest.raises(EquationError, match="no template"):
        area(sizing, table)

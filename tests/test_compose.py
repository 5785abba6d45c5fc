from pathlib import Path

import pytest

from odewear.kit import Kit, read_corners
from odewear.layout.parts import compose
from odewear.sizing import read_sizing
from odewear.spice.bench import run
from odewear.spice.log import figures

ROOT = Path(__file__).parent.parent
SIZING = read_sizing(ROOT / "sizing/por.toml")
BLOCK = (ROOT / "cells/por.spice").read_text()
CELLS = ROOT / "cells"


def wiring(text):
    """{instance: nets} of the composed subcircuit por."""
    inside = text[text.index(".subckt por vdd vss rst_n"):].splitlines()[1:-1]
    return {line.split()[0]: line.split()[1:-1] for line in inside}


def test_each_style_of_part_is_wired_as_the_block_wires_its_devices():
    found = wiring(compose(BLOCK, SIZING, CELLS))
    assert found["xpor_ncell"] == ["dn", "cmp", "tap_n", "en", "xn", "vss"]
    assert found["xpor_pcell"] == ["cmp", "dp", "tap_p", "ep", "xp", "vdd"]
    assert found["xpor_msn"] == ["slow", "gain", "vss", "vss"]
    assert found["xpor_mch"] == ["hold", "vdd", "vdd"]
    assert found["xpor_mfs"] == ["flag", "rt4", "vss", "vss"]
    assert found["xpor_resistors"][-2:] == ["flag", "rt4"]
    assert len(found) == 21


def test_the_parts_netlists_come_first():
    text = compose(BLOCK, SIZING, CELLS)
    assert text.index(".subckt por_resistors ") < text.index(".subckt por vdd")


@pytest.mark.parametrize("change, says", [
    (("xmo2n18 rst_n hold vss vss", "* dropped"), "17 units of por_mo2n and the part 18"),
    (("xmfs1 flag rt4 vss", "xmfs1 flag rt5 vss"), "rt5 reach one part only"),
    (("xmsn3 msn2 gain msn3", "xmsn3 msn2 gain msn9"), "not one series stack"),
    (("xmo1p2 hold slow vdd", "xmo1p2 hold slow vss"), "not all in parallel"),
    (("xmcs1 vss slow vss", "xmcs1 slow slow vss"), "not all one capacitor"),
    (("xmgn1 gain cmp vss", "xmzz1 gain cmp vss"), "xmzz1 of the block.s netlist is no device of a part"),
    (("xrf16 rf15 flag", "* xrf16 rf15 flag"), "has 122 resistors"),
])
def test_a_block_that_the_parts_cannot_wire_is_refused(change, says):
    old, new = change
    assert old in BLOCK
    with pytest.raises(ValueError, match=says):
        compose(BLOCK.replace(old, new, 1), SIZING, CELLS)


def test_a_missing_or_foreign_part_netlist_fails(tmp_path):
    for path in CELLS.glob("por_*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "por_mfk.spice").unlink()
    with pytest.raises(ValueError, match="no extracted netlist .*por_mfk.spice"):
        compose(BLOCK, SIZING, tmp_path)
    (tmp_path / "por_mfk.spice").write_text((CELLS / "por_mfs.spice").read_text())
    with pytest.raises(ValueError, match="holds no subcircuit por_mfk"):
        compose(BLOCK, SIZING, tmp_path)


def test_a_netlist_without_the_block_fails():
    with pytest.raises(ValueError, match="no subcircuit por"):
        compose((CELLS / "pair.spice").read_text(), SIZING, CELLS)


@pytest.mark.slow
@pytest.mark.parametrize("bench, names, tolerance", [
    ("iq.sp", ("idd_ua",), 1e-3),
    ("flag.sp", ("flag_v",), 1e-3),
])
def test_the_block_from_its_schematic_parts_simulates_as_the_block(tmp_path, bench, names, tolerance):
    corner = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}["tt_27"]
    text = (ROOT / "benches" / bench).read_text()
    kit = Kit()
    whole = figures(run(kit, corner, BLOCK, text, tmp_path / "block"), names)
    parts = figures(run(kit, corner, compose(BLOCK, SIZING, CELLS), text, tmp_path / "parts"), names)
    for name in names:
        assert abs(parts[name] - whole[name]) <= tolerance * abs(whole[name]), (name, parts[name], whole[name])

from pathlib import Path

import numpy as np
import pytest

from odewear.kit import read_corners
from odewear.spice.runner import Request, Session
from odewear.tables import (GENERATOR, VDS, VGS, VSB, TableError, Tables, body_factor, build, read_units,
                            unit_resistance)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/por.limits.toml"
UNITS = ROOT / "sizing/units.toml"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}
LENGTHS = (4.0, 20.0)

# one unit of each kind at a fixed bias, and three nfet and three pfet units in series with one gate
BODY = """
.param vgs=1.3 vds=1.0 vsb=0.5 length=20 vg=1.35 vd=1.35 bias=0.173u
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {-vsb}
xn d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
vgp gp 0 {-vgs}
vdp dp 0 {-vds}
vbp bp 0 {vsb}
xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l={length}
vsg sg 0 {vg}
vsd sd 0 {vd}
x1 n1 sg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
x2 n2 sg n1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
x3 sd sg n2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
vpg pg 0 {-vg}
vpd pd 0 {-vd}
x4 p1 pg 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l={length}
x5 p2 pg p1 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l={length}
x6 pd pg p2 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l={length}
ib 0 dg {bias}
x7 m1 dg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
x8 m2 dg m1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
x9 dg dg m2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l={length}
.op
"""


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    build(folder, LIMITS, UNITS, corners=["tt_27", "tt_125", "tt_m40"], lengths=LENGTHS, workers=2)
    return Tables(folder)


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    with Session(CORNERS["tt_27"], BODY, folder=tmp_path_factory.mktemp("check")) as session:
        yield session


# the files


@pytest.mark.slow
def test_tables_hold_their_axes_and_corner(tables):
    assert tables.corners == ["tt_125", "tt_27", "tt_m40"]
    data = tables.data("tt_125")
    assert str(data["generator"]) == GENERATOR
    assert (str(data["corner"]), float(data["temp"]), float(data["vdd"])) == ("tt_125", 125.0, 3.3)
    assert np.array_equal(data["vgs"], VGS) and np.array_equal(data["vds"], VDS) and np.array_equal(data["vsb"], VSB)
    assert data["nfet_drain"].shape == (1, len(LENGTHS), len(VGS), len(VDS), len(VSB))
    assert data["pfet_gate"].shape == (1, len(LENGTHS), len(VGS))
    assert list(data["pfet_widths"]) == [2.0] and str(data["pfet_model"]) == "sky130_fd_pr__pfet_g5v0d10v5"
    assert str(data["resistor_coefficients_file"]) == "libs.tech/combined/continuous/models_resistors.spice"


# design review B2 and O3: table points and stacked units against ngspice


@pytest.mark.slow
@pytest.mark.parametrize("length", LENGTHS)
def test_table_point_matches_an_operating_point(tables, session, length):
    bias = {"vgs": 1.3, "vds": 1.0, "vsb": 0.5, "length": length}
    result = session.run(Request(parameters=bias, vectors=("i(vd)", "i(vdp)")))
    nfet = tables.current("tt_27", "nfet", 2.0, length, 1.3, 1.0, 0.5)
    pfet = tables.current("tt_27", "pfet", 2.0, length, 1.3, 1.0, 0.5)
    assert nfet == pytest.approx(-result["i(vd)"], rel=0.005)
    assert pfet == pytest.approx(result["i(vdp)"], rel=0.005)


@pytest.mark.slow
def test_point_between_the_grid_matches_an_operating_point(tables, session):
    bias = {"vgs": 1.2871, "vds": 0.0433, "vsb": 0.237, "length": 20.0}
    result = session.run(Request(parameters=bias, vectors=("i(vd)", "i(vdp)")))
    assert tables.current("tt_27", "nfet", 2.0, 20.0, 1.2871, 0.0433, 0.237) == pytest.approx(-result["i(vd)"], rel=0.005)
    assert tables.current("tt_27", "pfet", 2.0, 20.0, 1.2871, 0.0433, 0.237) == pytest.approx(result["i(vdp)"], rel=0.005)


@pytest.mark.slow
def test_three_units_in_series_match_an_operating_point(tables, session):
    result = session.run(Request(parameters={"vg": 1.35, "vd": 1.35, "length": 20.0}, vectors=("i(vsd)", "i(vpd)")))
    nfet = tables.series_current("tt_27", "nfet", 2.0, 20.0, 3, 1.35, 1.35)
    pfet = tables.series_current("tt_27", "pfet", 2.0, 20.0, 3, 1.35, 1.35)
    assert nfet == pytest.approx(-result["i(vsd)"], rel=0.005)
    assert pfet == pytest.approx(result["i(vpd)"], rel=0.005)


@pytest.mark.slow
def test_gate_voltage_of_a_diode_stack_matches_an_operating_point(tables, session):
    result = session.run(Request(parameters={"bias": 0.173e-6, "length": 20.0}, vectors=("v(dg)",)))
    found = tables.series_vgs("tt_27", "nfet", 2.0, 20.0, 3, 0.173e-6)
    single = tables.vgs("tt_27", "nfet", 2.0, 20.0, 0.173e-6, 1.3)
    assert found == pytest.approx(result["v(dg)"], abs=1e-3)
    assert found - single > 0.005


@pytest.mark.slow
def test_gate_capacitance_near_zero_bias_matches_a_transient(tables, tmp_path):
    from odewear.spice.log import values
    from odewear.spice.runner import batch as ngspice
    from odewear.kit import Kit

    # 1 uA into each unit's gate, its drain, source and body on vss, from 0 V to 0.3 V across, where the kit's model
    # gives about half the oxide's capacitance; the overlap, which the table leaves out, is 2 % of it
    deck = "\n".join(["* gate charge of a unit driven by a current", Kit().header(CORNERS["tt_27"]).rstrip(),
                      "in 0 gn 1u", "xn 0 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20",
                      "ip gp 0 1u", "xp 0 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20",
                      ".tran 0.1n 60n uic", ".control", "run", "meas tran nfet_s when v(gn)=0.3",
                      "meas tran pfet_s when v(gp)=-0.3", "print nfet_s pfet_s", ".endc", ".end"]) + "\n"
    found = values(ngspice(deck, tmp_path))
    below = VGS <= 0.3 + 1e-9
    for kind, oxide in (("nfet", 2.977e-3), ("pfet", 2.939e-3)):
        capacitance = tables.gate("tt_27", kind, 2.0, 20.0)[below]
        charge = np.sum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(VGS[below]))
        assert charge == pytest.approx(1e-6 * found[f"{kind}_s"], rel=0.05)
        assert charge < 0.7 * oxide * 2e-6 * 20e-6 * 0.3


@pytest.mark.slow
def test_gate_capacitance_of_tables_without_it_fails(tables, tmp_path):
    data = {key: value for key, value in tables.data("tt_27").items() if not key.endswith("_gate")}
    np.savez(tmp_path / "tt_27.npz", **data)
    with pytest.raises(TableError, match="no gate capacitance: run make tables"):
        Tables(tmp_path).gate("tt_27", "nfet", 2.0, 20.0)


@pytest.mark.slow
def test_inverse_gives_the_gate_voltage_of_a_table_point(tables):
    current = tables.current("tt_125", "pfet", 2.0, 4.0, 1.525, 2.0, 0.3)
    assert tables.vgs("tt_125", "pfet", 2.0, 4.0, current, 2.0, 0.3) == pytest.approx(1.525, abs=1e-6)


@pytest.mark.slow
def test_current_outside_the_table_fails(tables):
    with pytest.raises(TableError, match="outside"):
        tables.vgs("tt_27", "nfet", 2.0, 20.0, 1.0, 1.0)
    with pytest.raises(TableError, match="outside"):
        tables.vgs("tt_27", "nfet", 2.0, 20.0, 1e-30, 1.0)


@pytest.mark.slow
@pytest.mark.parametrize("arguments, words", [
    (("tt_27", "nfet", 1.0, 20.0, 1.3, 1.0), "not a unit width"),
    (("tt_27", "nfet", 2.0, 3.0, 1.3, 1.0), "length 3 is not in the tables"),
    (("tt_27", "nmos", 2.0, 20.0, 1.3, 1.0), "no device kind"),
    (("ss_27", "nfet", 2.0, 20.0, 1.3, 1.0), "no table for corner ss_27"),
    (("tt_27", "nfet", 2.0, 20.0, 3.7, 1.0), "vgs outside"),
    (("tt_27", "nfet", 2.0, 20.0, 1.3, -0.1), "vds outside"),
    (("tt_27", "nfet", 2.0, 20.0, 1.3, 1.0, 3.1), "vsb outside"),
])
def test_reading_outside_the_units_fails(tables, arguments, words):
    with pytest.raises(TableError, match=words):
        tables.current(*arguments)


# design review B1: the body's temperature coefficient, restored


def hand_resistance(temp):
    """The unit of 0.35 um x 20 um from the kit's equations and coefficients at 2000 ohm per square, tnom 25 C."""
    rise = temp - 25
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (20 - 0.0592) / width * (1 - 2.47e-3 * rise + 2.7e-6 * rise ** 2)
    head = 188.2 / (width + 1.41) * (1 - 4.3e-4 * rise - 1.3e-5 * rise ** 2)
    return body + 2 * head


@pytest.mark.slow
@pytest.mark.parametrize("corner, temp", [("tt_125", 125.0), ("tt_m40", -40.0)])
def test_restored_resistance_matches_the_hand_calculation(tables, corner, temp):
    data = tables.data(corner)
    body, heads = data["resistor_body"][1, 0], data["resistor_heads"][1, 0]
    restored = unit_resistance(body, heads, temp, tables.coefficients(corner))
    assert restored == pytest.approx(hand_resistance(temp), rel=0.01)
    assert tables.resistance(corner, 0.0, 0.1) == pytest.approx(restored, rel=1e-12)


@pytest.mark.slow
def test_ngspice_keeps_the_body_flat_over_temperature(tables):
    bodies = [tables.data(corner)["resistor_body"][1, 0] for corner in ("tt_m40", "tt_27", "tt_125")]
    units = [tables.resistance(corner, restored=False) for corner in ("tt_m40", "tt_27", "tt_125")]
    assert max(bodies) / min(bodies) - 1 < 1e-6
    assert max(units) / min(units) - 1 < 5e-4
    assert tables.resistance("tt_125") < 0.8 * tables.resistance("tt_125", restored=False)


@pytest.mark.slow
def test_coefficients_are_the_kits_at_the_corner(tables):
    found = tables.coefficients("tt_27")
    assert found["body_tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 2000, rel=1e-9)
    assert found["body_tc2"] == pytest.approx(2.7e-6, rel=1e-9)
    assert found["head_tc1"] == pytest.approx(-4.3e-4, rel=1e-9)
    assert body_factor(125.0, found) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2, rel=1e-9)


# inputs


@pytest.mark.parametrize("case, words", [
    ("units_garbled.toml", "cannot be read"),
    ("units_no_pfet.toml", "needs \\[pfet\\]"),
    ("units_negative_width.toml", "not positive"),
])
def test_bad_unit_list_fails(case, words):
    with pytest.raises(TableError, match=words):
        read_units(CASES / case)


def test_missing_unit_list_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_units(tmp_path / "units.toml")


def test_unit_list_of_the_sizings():
    units = read_units(UNITS)
    assert units.widths == {"nfet": (2.0,), "pfet": (2.0,)}
    assert (units.resistor, units.resistor_width, units.resistor_length) == ("sky130_fd_pr__res_xhigh_po", 0.35, 20.0)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(TableError, match="no corner xx_27"):
        build(tmp_path, LIMITS, UNITS, corners=["xx_27"])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        Tables(tmp_path)

import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from odewear.spice import runner as spice
from odewear.cli import main
from odewear.model import equations
from odewear.runs import reference
from odewear.model.ladder import EquationError, Expressions, chain, ratio_sigma, read_unit, taps
from odewear.kit import Kit, read_corners
from odewear.netlist import render
from odewear.tables import TableError, Tables

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/por.limits.toml"
TABLES = ROOT / "build/lut"
# the committed sizing, which the template always renders, for every comparison with the template and ngspice
SIZING = ROOT / "sizing/por_first.toml"
CASE = CASES / "por_sizing.toml"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def sizing():
    return equations.read_sizing(SIZING)


@pytest.fixture(scope="module")
def tables():
    # make test builds the tables first, so missing ones are a failure here, never a skip
    if not (TABLES / "tt_27.npz").is_file():
        pytest.fail(f"no device table of tt_27 in {TABLES}: run make tables")
    return Tables(TABLES)


@pytest.fixture(scope="module")
def block(sizing, tables, kit):
    return equations.block_at(sizing, tables, CORNERS["tt_27"], kit)


@pytest.fixture(scope="module")
def netlist():
    return reference.block(SIZING)


@pytest.fixture
def fake_tables(tmp_path):
    # a table's name is enough for the checks made before one is read
    (tmp_path / "tt_27.npz").write_bytes(b"")
    return tmp_path


def test_the_netlist_command_reads_a_garbled_sizing_as_the_equations_do(tmp_path, capsys):
    assert main(["netlist", str(CASES / "por_garbled.toml"), "-o", str(tmp_path / "por.spice")]) == 1
    assert "por_garbled.toml cannot be read" in capsys.readouterr().err


def test_every_instance_of_the_template_is_in_the_equations(sizing):
    """The template's transistors and chains are the equations' groups, unit for unit, or carry no DC current."""
    counted = {}
    for line in render(sizing, "sizing/por.toml").splitlines():
        found = re.match(r"x(\w+?)(\d+) (\S+) (\S+) (\S+) (\S+) (\S+)", line)
        if not found or not line.startswith("x"):
            continue
        prefix, drain, source, body = found[1], found[3], found[5], found[6]
        if found[7].startswith("sky130_fd_pr__res"):
            counted[prefix] = counted.get(prefix, 0) + 1
        elif drain == source == body:
            continue
        else:
            counted[prefix] = counted.get(prefix, 0) + 1
    groups = equations.devices(sizing)
    expected = {name: units for name, (_, _, units) in groups.items() if units}
    expected |= {name: sizing[section][key] for name, (section, key) in equations.CHAINS.items() if sizing[section][key]}
    assert counted == expected


def test_without_the_chain_the_template_draws_no_sense_or_kill_device(sizing):
    plain = dict(sizing, supply=dict(sizing["supply"], resistors=0))
    netlist = render(plain, "sizing/por.toml")
    assert "flag" not in netlist and "xmfs" not in netlist and "xmfk" not in netlist
    assert equations.devices(plain)["mfs"][2] == equations.devices(plain)["mfk"][2] == 0


# the low-supply reset


def supplied(sizing, resistors):
    """The sizing with another count of the flag's chain, or with no [supply] at all for None."""
    changed = {key: dict(value) if isinstance(value, dict) else value for key, value in sizing.items()}
    if resistors is None:
        del changed["supply"]
    else:
        changed["supply"]["resistors"] = resistors
    return changed


@pytest.fixture(scope="module")
def rested(sizing, tables, kit):
    """The supply current at rest and the hold at tt_27 and ss_m40, by corner and by count of the flag's chain."""
    found = {}
    for name in ("tt_27", "ss_m40"):
        for resistors in (None, 0, sizing["supply"]["resistors"]):
            block = equations.block_at(supplied(sizing, resistors), tables, CORNERS[name], kit)
            found[name, resistors] = (*block.quiescent(), block.hold())
    return found


@pytest.mark.parametrize("corner", ["tt_27", "ss_m40"])
def test_without_the_chain_the_supply_part_is_zero_and_nothing_moves(rested, corner):
    parts, nodes, hold = rested[corner, 0]
    assert parts["supply"] == 0.0
    assert (parts, nodes, hold) == rested[corner, None]
    assert "flag" not in nodes and "flag" not in hold


@pytest.mark.parametrize("corner", ["tt_27", "ss_m40"])
def test_the_chain_moves_only_the_supply_part_and_the_slow_node(sizing, rested, corner):
    assert sizing["supply"]["resistors"] > 0
    parts, nodes, hold = rested[corner, sizing["supply"]["resistors"]]
    plain, plain_nodes, plain_hold = rested[corner, 0]
    assert {key: value for key, value in parts.items() if key not in ("supply", "output")} == \
        {key: value for key, value in plain.items() if key not in ("supply", "output")}
    # the kill device's leakage at rest and its current at 1 V both come from the slow node
    assert parts["output"] == pytest.approx(plain["output"], abs=1e-10)
    assert 0 < nodes["flag"] < 0.05
    assert hold["flag"] > 0.99 and hold["slow"] <= plain_hold["slow"]
    assert hold["gate"] >= plain_hold["gate"] and hold["rst_n"] == pytest.approx(plain_hold["rst_n"], abs=1e-6)


@pytest.mark.parametrize("corner, sheet", [("tt_27", 2000.0), ("ss_27", 2300.0), ("ff_125", 1700.0)])
def test_supply_part_matches_the_hand_calculation(sizing, tables, kit, corner, sheet):
    """The chain of 15 units carries nearly the whole supply, since the sense device holds the flag within a few
    tens of millivolts of vss."""
    block = equations.block_at(supplied(sizing, 15), tables, CORNERS[corner], kit)
    body, heads = hand_unit(CORNERS[corner].temp, sheet)
    parts, nodes = block.quiescent()
    assert parts["supply"] == pytest.approx(3.3 / (15 * (body + heads)), rel=0.03)
    assert parts["supply"] == pytest.approx((3.3 - nodes["flag"]) / (15 * (body + heads)), rel=0.01)


def test_the_sense_device_reads_its_own_node_of_the_ladder(sizing, tables, kit):
    """A gate further up the top section turns the sense device on harder, so the flag sits lower."""
    block = equations.block_at(sizing, tables, CORNERS["tt_27"], kit)
    ladder = block.taps(3.3, True)
    low = block.flag(ladder)[0]
    higher = dict(sizing, supply=dict(sizing["supply"], tap=sizing["supply"]["tap"] + 8))
    assert equations.block_at(higher, tables, CORNERS["tt_27"], kit).flag(ladder)[0] < low


# the kit's expressions


def test_expressions_follow_spice():
    found = Expressions({"a": "{2*b+min(1,c)}", "b": "1.5", "c": "0.25", "d": "agauss(0,2,1)+1k"})
    assert found.value("a") == pytest.approx(3.25)
    assert found.value("D") == pytest.approx(1000.0)
    assert found.drawn(1.0).value("d") == pytest.approx(1002.0)


@pytest.mark.parametrize("definitions, name, words", [
    ({"a": "b+1"}, "a", "no parameter b"),
    ({"a": "a+1"}, "a", "in terms of itself"),
    ({"a": "2*(3"}, "a", "cannot read"),
    ({"a": "3 $ 4"}, "a", "cannot read"),
])
def test_garbled_expression_fails(definitions, name, words):
    with pytest.raises(EquationError, match=words):
        Expressions(definitions).value(name)


# the resistor unit, from the kit's model file


def hand_unit(temp, sheet=2000.0, restored=False):
    """The unit of 0.35 um x 20 um from the kit's equations, typed here as a second calculation.

    The kit's high and low resistor corners move the sheet by 300 ohm and the heads by 12.5 %.
    """
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    rise = temp - 25
    body = sheet * (20 - 0.0592) / width
    if restored:
        body *= 1 + (-1.47e-3 - 5e-7 * sheet) * rise + 2.7e-6 * rise ** 2
    head = 188.2 / (width + 1.41) * (1 + 0.125 * (sheet - 2000) / 300) * (1 - 4.3e-4 * rise - 1.3e-5 * rise ** 2)
    return body, 2 * head


def hand_substrate(voltage):
    def factor(value):
        return 1.2 + 41.26e-3 * math.tanh(8.697e-3 * (min(-2 * value, 24) + 39.86))
    return factor(voltage) / factor(0.0)


@pytest.mark.parametrize("corner, sheet", [("tt_27", 2000.0), ("ss_27", 2300.0), ("ff_125", 1700.0)])
def test_unit_matches_the_hand_calculation(kit, corner, sheet):
    unit = read_unit(kit, CORNERS[corner], 0.35, 20.0)
    temp = CORNERS[corner].temp
    body, heads = hand_unit(temp, sheet)
    assert float(unit.resistance(0.0, 0.0)) == pytest.approx(body + heads, rel=1e-6)
    assert unit.head_share() == pytest.approx(heads / (body + heads), rel=1e-6)
    assert float(unit.substrate_factor(3.0)) == pytest.approx(hand_substrate(3.0), rel=1e-9)
    assert float(unit.resistance(3.0, 0.0)) == pytest.approx(body * hand_substrate(3.0) + heads, rel=1e-6)


@pytest.mark.parametrize("corner, factor", [("tt_125", 0.780), ("tt_m40", 1.172)])
def test_restored_unit_matches_the_hand_calculation(kit, corner, factor):
    unit = read_unit(kit, CORNERS[corner], 0.35, 20.0)
    body, heads = hand_unit(CORNERS[corner].temp, restored=True)
    assert float(unit.resistance(0.0, 0.0, restored=True)) == pytest.approx(body + heads, rel=0.01)
    assert float(unit.resistance(0.0, 0.0, restored=True)) / float(unit.resistance(0.0, 0.0)) == pytest.approx(factor, abs=3e-3)


def test_substrate_coefficient_raises_the_lower_units(kit):
    """With the group open, the bottom units sit nearer the substrate and read higher, so tap_n is above its count."""
    unit = read_unit(kit, CORNERS["tt_27"], 0.35, 20.0)
    counts = {"bottom": 28, "offset": 1, "group": 2, "top": 36}
    found = taps(unit, counts, 3.3)
    assert found.ratio_n > found.ideal_n
    assert found.ratio_n / found.ideal_n - 1 == pytest.approx(4.5e-4, abs=1.5e-4)


def test_coefficient_cancels_in_a_ratio_of_identical_units(kit):
    unit = read_unit(kit, CORNERS["tt_125"], 0.35, 20.0)
    counts = {"bottom": 28, "offset": 1, "group": 2, "top": 36}
    plain, restored = taps(unit, counts, 2.7), taps(unit, counts, 2.7, restored=True)
    assert restored.current / plain.current > 1.25
    assert restored.ratio_n == pytest.approx(plain.ratio_n, abs=2e-6)
    assert restored.ratio_p == pytest.approx(plain.ratio_p, abs=2e-6)


def test_chain_current_follows_its_direction(kit):
    unit = read_unit(kit, CORNERS["tt_27"], 0.35, 20.0)
    down, _ = chain(unit, 4, 1.0, 0.0)
    up, _ = chain(unit, 4, 0.0, 1.0)
    assert down == pytest.approx(1.0 / (4 * float(unit.resistance(0.5, 0.25))), rel=1e-3)
    assert up < 0 < down


# mismatch, from the kit's _mm terms


@pytest.mark.parametrize("kind, coefficient", [("nfet", 8.2e-3), ("pfet", 12e-3)])
@pytest.mark.parametrize("length", [8.0, 0.5])
def test_threshold_mismatch_follows_pelgrom(kit, kind, coefficient, length):
    model = f"sky130_fd_pr__{kind}_g5v0d10v5"
    found = equations.threshold_sigma(kit, CORNERS["tt_27"], model, 2.0, length)
    assert found == pytest.approx(coefficient / math.sqrt(2.0 * length), rel=1e-9)


def test_resistor_mismatch_follows_pelgrom(kit):
    unit = read_unit(kit, CORNERS["tt_27"], 0.35, 20.0)
    assert unit.body_sigma == pytest.approx(0.0464 / math.sqrt(0.35 * 20), rel=1e-9)
    assert unit.head_sigma == pytest.approx(0.063 / math.sqrt(0.35), rel=1e-9)
    assert unit.sigma() == pytest.approx(unit.body_sigma, rel=0.01)


def test_groups_average_their_units():
    sizing = equations.read_sizing(CASE)
    mismatch = equations.Mismatch(nfet={8.0: 2e-3, 1.0: 5e-3, 20.0: 1e-3}, pfet={8.0: 3e-3, 4.0: 4e-3, 20.0: 2e-3, 1.0: 6e-3},
                                  resistor=0.02)
    found = equations.sigmas(sizing, mismatch)
    assert found["mna"] == pytest.approx(2e-3 / math.sqrt(sizing["ncell"]["units"]))
    assert found["mnb"] == pytest.approx(2e-3 / math.sqrt(sizing["ncell"]["units"] * sizing["ncell"]["ratio"]))
    assert found["rl"] == pytest.approx(0.02 / math.sqrt(sizing["ladder"]["bottom"]))


# errors of the inputs


def test_unknown_corner_fails(fake_tables):
    with pytest.raises(EquationError, match="no corner xx_27"):
        equations.predict(CASE, fake_tables, LIMITS, corners=["xx_27"])


def test_missing_table_fails(fake_tables, tmp_path_factory):
    with pytest.raises(EquationError, match="no device table for corner ss_27"):
        equations.predict(CASE, fake_tables, LIMITS, corners=["ss_27"])
    with pytest.raises(TableError, match="make tables"):
        equations.predict(CASE, tmp_path_factory.mktemp("empty"), LIMITS)


def test_unknown_shift_fails(fake_tables, kit):
    sizing = equations.read_sizing(CASE)
    unit = read_unit(kit, CORNERS["tt_27"], 0.35, 20.0)
    with pytest.raises(EquationError, match="no device or chain mxx"):
        equations.Block(sizing, Tables(fake_tables), CORNERS["tt_27"], unit, shifts={"mxx": 1e-3})


@pytest.mark.parametrize("values, count", [([1.0, 2.0, 3.0], 0), ([1.0, -1.0, 1.0], 2)])
def test_sweep_without_one_sign_change_fails(values, count):
    with pytest.raises(EquationError, match=f"changes sign {count} times"):
        reference.crossing([0.0, 1.0, 2.0], values)


def test_sweep_crossing_is_interpolated():
    assert reference.crossing([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0]) == pytest.approx(0.5)
    assert reference.crossing([0.0, 1.0, 2.0], [3.0, 1.0, -1.0]) == pytest.approx(1.5)


# against ngspice


@pytest.mark.slow
def test_taps_match_an_operating_point(kit, block, netlist, tmp_path):
    found = reference.ladder(kit, CORNERS["tt_27"], netlist, 2.7, tmp_path)
    closed, opened = block.taps(2.7, True), block.taps(2.7, False)
    assert closed.tap_n == pytest.approx(found["closed_n"], abs=1e-4)
    assert closed.tap_p == pytest.approx(found["closed_p"], abs=1e-4)
    assert opened.tap_n == pytest.approx(found["open_n"], abs=1e-4)
    assert opened.tap_p == pytest.approx(found["open_p"], abs=1e-4)
    assert opened.tap_p - opened.tap_n > 2 * (closed.tap_p - closed.tap_n)


VDDS, CMP = (2.6, 2.7, 2.8), 1.3


def around(balances, low=0.6, high=2.0, step=0.002, half_width=0.05):
    """Bounds of reference.cell's sweep within half_width of the balance points, on the points of its whole sweep, so
    that the crossings are the whole sweep's."""
    first = low + step * math.floor((min(balances) - half_width - low) / step)
    last = low + step * math.ceil((max(balances) + half_width - low) / step)
    return max(first, low), min(last, high)


@pytest.fixture(scope="module")
def balances(kit, block, netlist, tmp_path_factory):
    """Each cell's balance point at each supply from the equations and from a sweep of the cell alone, by side."""
    found = {}
    for side in ("n", "p"):
        predicted = [block.balance(side, vdd, CMP) for vdd in VDDS]
        found[side] = predicted, reference.cell(kit, CORNERS["tt_27"], netlist, side, VDDS, CMP,
                                                tmp_path_factory.mktemp(f"{side}cell"), *around(predicted))
    return found


@pytest.mark.slow
@pytest.mark.parametrize("side, slope_tolerance", [("n", 3e-3), ("p", 3e-4)])
def test_cell_balance_matches_a_sweep_of_the_cell(balances, side, slope_tolerance):
    predicted, found = balances[side]
    for one, other in zip(predicted, found):
        assert one == pytest.approx(other, abs=1e-3)
    assert (predicted[2] - predicted[0]) / 0.2 == pytest.approx((found[2] - found[0]) / 0.2, abs=slope_tolerance)


@pytest.mark.slow
def test_threshold_shift_moves_the_cell_as_in_ngspice(kit, block, netlist, tmp_path, sizing, balances):
    shift = 5e-3
    model = sizing["nfet"]["model"]
    units = {(f"xmna{unit + 1}", model): shift for unit in range(sizing["ncell"]["units"])}
    plain = balances["n"][1][VDDS.index(2.7)]
    expected = block.shifted(mna=shift).balance("n", 2.7, CMP)
    moved = reference.cell(kit, CORNERS["tt_27"], netlist, "n", (2.7,), CMP, tmp_path / "moved", *around([expected]),
                           shifts=units)[0]
    predicted = expected - block.balance("n", 2.7, CMP)
    assert moved - plain > 0
    assert predicted == pytest.approx(moved - plain, rel=0.1)


def cell_nodes(block, vdd, closed):
    """The threshold cells' resistor nodes at a supply, from vss."""
    _, _, ncell, pcell = block.summed(vdd, closed)
    return {"en": ncell.source, "xn": ncell.degenerated, "ep": pcell.source, "xp": pcell.degenerated}


@pytest.mark.slow
def test_trips_match_a_sweep_of_the_block(kit, block, netlist, tmp_path):
    fall = block.trip(True)
    rise = block.trip(False, guess=fall + 0.1)
    nodes = {"fall": cell_nodes(block, fall, True), "rise": cell_nodes(block, rise, False)}
    found = reference.centred_trip(kit, CORNERS["tt_27"], netlist, tmp_path, fall, rise, nodes)
    assert fall == pytest.approx(found["fall_v"], abs=2e-3)
    assert rise == pytest.approx(found["rise_v"], abs=2e-3)


@pytest.mark.slow
def test_quiescent_current_matches_an_operating_point(kit, block, netlist, tmp_path):
    parts, nodes = block.quiescent()
    found = reference.quiescent(kit, CORNERS["tt_27"], netlist, tmp_path)
    assert 1e6 * sum(parts.values()) == pytest.approx(found["idd_ua"], rel=0.02)
    assert nodes["rst_n"] == pytest.approx(found["rst_v"], abs=0.01)
    shorted = sum(block.sizing["ladder"][key] for key in ("bottom", "offset", "top"))
    assert parts["ladder"] == pytest.approx(3.3 / (shorted * 147.3e3), rel=0.01)


@pytest.mark.slow
def test_hold_matches_an_operating_point(kit, block, netlist, tmp_path):
    hold = block.hold()
    found = reference.hold(kit, CORNERS["tt_27"], netlist, block.sizing, tmp_path)
    assert hold["gate"] == pytest.approx(found["gate"], abs=0.01)
    assert hold["rst_n"] == pytest.approx(found["rst_v"], abs=0.01)
    assert hold["threshold"] == pytest.approx(found["threshold"], abs=5e-3)


@pytest.mark.slow
def test_sigma_of_the_mirror_pair_matches_the_hand_calculation(block, sizing, tables):
    """A threshold shift on the mirror's output unit takes gm times the shift from cmp, and the diode's shift gives
    it back, so the pair moves the trip by root two times that over the slope of the current into cmp with vdd."""
    fall = block.trip(True)
    sigma = 12e-3 / math.sqrt(sizing["pfet"]["width"] * sizing["mirror"]["length"])
    _, _, ncell, _ = block.summed(fall, True)
    cmp = block.gain_threshold(fall)
    step = 1e-4
    gm = (tables.current("tt_27", "pfet", 2.0, sizing["mirror"]["length"], ncell.diode + step, fall - cmp)
          - tables.current("tt_27", "pfet", 2.0, sizing["mirror"]["length"], ncell.diode - step, fall - cmp)) / (2 * step)
    slope = (block.summed(fall + 1e-3, True)[0] - block.summed(fall - 1e-3, True)[0]) / 2e-3
    hand = math.sqrt(2) * sigma * gm / slope

    mismatch = equations.read_mismatch(Kit(), CORNERS["tt_27"], sizing, block.unit)
    _, parts = equations.trip_sigma(block, fall, equations.sigmas(sizing, mismatch))
    assert math.hypot(parts["mpl"], parts["mpm"]) == pytest.approx(hand, rel=0.05)
    assert parts["mpm"] > 0 > parts["mpl"]


# the ladder's ratio


def test_ratio_sigma_matches_the_hand_calculation():
    counts = {"bottom": 11, "offset": 0, "group": 2, "top": 11}
    assert ratio_sigma(0.0175, counts) == pytest.approx(0.5 * 0.0175 * math.sqrt(2 / 11), rel=1e-9)
    counts = {"bottom": 20, "offset": 2, "group": 2, "top": 30}
    low = (1 - 20 / 52) * 0.0175 * math.sqrt(1 / 20 + 1 / 32)
    high = (1 - 22 / 52) * 0.0175 * math.sqrt(1 / 22 + 1 / 30)
    assert ratio_sigma(0.0175, counts) == pytest.approx(max(low, high), rel=1e-9)


# predicted against simulated


def predicted(corner, fall, rise, idd):
    return SimpleNamespace(corner=corner, fall_v=fall, rise_v=rise, hyst_mv=1000 * (rise - fall), idd_ua=idd)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_comparison_reports_the_largest_difference_in_either_order(order):
    rows = [predicted("tt_27", 2.701, 2.801, 1.0), predicted("ss_27", 2.747, 2.850, 1.1)]
    simulated = {"tt_27": {"fall_v": 2.700, "rise_v": 2.800, "idd_ua": 1.01},
                 "ss_27": {"fall_v": 2.750, "rise_v": 2.852, "idd_ua": 1.0}}
    text, worst, failed = reference.comparison([rows[index] for index in order], simulated)
    assert worst["fall"] == pytest.approx(3.0)
    assert worst["rise"] == pytest.approx(2.0)
    assert worst["hyst"] == pytest.approx(1.0)
    assert worst["idd"] == pytest.approx(10.0)
    assert not failed and "largest differences: fall 3.00 mV" in text


def test_comparison_keeps_a_failed_run_as_a_failure():
    rows = [predicted("tt_27", 2.701, 2.801, 1.0), predicted("ss_27", 2.747, 2.850, 1.1)]
    simulated = {"tt_27": {"fall_v": 2.700, "rise_v": 2.800, "idd_ua": 1.0}, "ss_27": EquationError("ngspice failed")}
    text, worst, failed = reference.comparison(rows, simulated)
    assert failed == ["ss_27"]
    assert "ss_27    ngspice failed" in text and "ngspice failed at ss_27" in text


RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
fall_v = 2.7
"""


def test_a_recovered_gmin_step_keeps_the_run():
    assert spice.voiding(RECOVERED) == []


@pytest.mark.parametrize("log", [
    RECOVERED.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed"),
    RECOVERED.replace("Note: True gmin stepping completed\n", ""),
    RECOVERED + "Error: measure fall_v find(AT) : out of interval\n",
    RECOVERED + "Warning: singular matrix:  check node xq.rnd4\n",
])
def test_an_unrecovered_step_or_an_error_voids_the_run(log):
    assert spice.voiding(log)

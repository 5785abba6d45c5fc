import csv
import math
import statistics
import tomllib
from pathlib import Path

import numpy as np
import pytest

from odewear.model import equations, fast
from odewear.search import least_area as search
from odewear.model.ladder import EquationError
from odewear.kit import read_corners
from odewear.sizing import SizingError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/por.limits.toml"
SIZING = ROOT / "sizing/por_first.toml"
TABLES = ROOT / "build/lut"
# today's figures of the scalar equations on the committed sizing, which the fast equations reproduce
PREDICTED = CASES / "por_predicted.toml"
SAMPLES = Path(__file__).parent / "fixtures/trip_samples_trial794.csv"
CORNERS = [corner.name for corner in read_corners(LIMITS)]


@pytest.fixture(scope="module")
def engine():
    # make test builds the tables first, so missing ones are a failure here, never a skip
    if not all((TABLES / f"{name}.npz").is_file() for name in CORNERS):
        pytest.fail(f"the device tables of the fifteen corners are not in {TABLES}: run make tables")
    return fast.Engine(TABLES, LIMITS)


@pytest.fixture(scope="module")
def sizing():
    return equations.read_sizing(SIZING)


@pytest.fixture(scope="module")
def figures(engine, sizing):
    return fast.evaluate(engine, [sizing])[0]


def other_sizing(sizing):
    changed = {key: dict(value) if isinstance(value, dict) else value for key, value in sizing.items()}
    changed["ladder"]["bottom"] += 2
    changed["ncell"]["degeneration"] += 1
    changed["mirror"]["length"] = 4.0
    return changed


# today's figures


def test_every_corner_of_the_case_is_there():
    with PREDICTED.open("rb") as file:
        assert list(tomllib.load(file)) == CORNERS


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_match_the_scalar_equations(figures, corner):
    with PREDICTED.open("rb") as file:
        expected = tomllib.load(file)[corner]
    found = figures[corner]
    assert not found.failures
    for name in ("fall_v", "rise_v", "fall_restored_v"):
        assert getattr(found, name) == pytest.approx(expected[name], abs=1e-3), name
    assert found.hyst_mv == pytest.approx(expected["hyst_mv"], abs=1.0)
    assert found.idd_ua == pytest.approx(expected["idd_ua"], abs=0.01)
    assert found.idd_restored_ua == pytest.approx(expected["idd_restored_ua"], abs=0.01)
    if "sigma_mv" in expected:
        assert found.sigma_mv == pytest.approx(expected["sigma_mv"], abs=1.0)
    else:
        assert math.isfinite(found.sigma_mv)
    if "hold_margin" in expected:
        for name in ("gate", "threshold", "margin"):
            assert found.hold[name] == pytest.approx(expected[f"hold_{name}"], abs=1e-3), name
    else:
        assert not found.hold


def test_sigma_is_read_at_every_corner_and_hold_at_the_cold_slow_corners(figures):
    assert [name for name, found in figures.items() if math.isfinite(found.sigma_mv)] == CORNERS
    assert [name for name, found in figures.items() if found.hold] == list(equations.HOLD_CORNERS)


def test_sigma_at_tt_27_is_the_same_among_every_corner_as_alone(engine, sizing, figures):
    alone = fast.evaluate(engine, [sizing], [equations.SIGMA_CORNER], hold=False, timing=False)[0]
    assert figures[equations.SIGMA_CORNER].sigma_mv == pytest.approx(alone[equations.SIGMA_CORNER].sigma_mv, abs=1e-6)


@pytest.mark.parametrize("corner", ["ss_m40", "sf_125"])
def test_sigma_at_another_corner_matches_the_scalar_equations(engine, sizing, figures, corner):
    block = equations.block_at(sizing, engine.tables, engine.corners[corner], engine.kit)
    mismatch = equations.read_mismatch(engine.kit, engine.corners[corner], sizing, block.unit)
    sigma, parts = equations.trip_sigma(block, block.trip(True), equations.sigmas(sizing, mismatch))
    found = figures[corner]
    assert found.sigma_mv == pytest.approx(1000 * sigma, abs=0.01)
    assert found.sigma_parts_mv == pytest.approx({name: 1000 * value for name, value in parts.items()}, abs=0.01)


# the sigma against mismatch samples of the trip bench


def sample_sigmas():
    """The sigma of each corner's samples in the fixture, in mV."""
    with SAMPLES.open() as file:
        assert file.readline().startswith("# from signoff sim signoff/por.toml trip")
        falls = {}
        for row in csv.DictReader(file):
            falls.setdefault(row["corner"], []).append(float(row["fall_v"]))
    assert {name: len(values) for name, values in falls.items()} == {"ss_m40": 40, "ff_125": 40}
    return {name: 1000 * statistics.stdev(values) for name, values in falls.items()}


@pytest.fixture(scope="module")
def trial794(engine):
    sizing = equations.read_sizing(CASES / "por_trial794.toml")
    return fast.evaluate(engine, [sizing], ["ss_m40", "ff_125"], hold=False, timing=False)[0]


def test_sigma_at_ss_m40_holds_to_its_samples(trial794):
    assert 0.7 <= sample_sigmas()["ss_m40"] / trial794["ss_m40"].sigma_mv <= 1.4


@pytest.mark.parametrize("corner", ["ss_m40", "ff_125"])
def test_the_sigma_scale_covers_the_samples(trial794, corner):
    assert search.SIGMA_SCALE >= max(1.0, sample_sigmas()[corner] / trial794[corner].sigma_mv)


def test_the_sigma_scale_covers_the_500_samples(figures):
    with (CASES / "mc_tt_27.csv").open() as file:
        assert file.readline().startswith("# generated by odewear mc")
        falls = [float(row["fall_v"]) for row in csv.DictReader(file)]
    assert len(falls) == 500
    assert search.SIGMA_SCALE >= 1000 * statistics.stdev(falls) / figures["tt_27"].sigma_mv


# rows of several sizings


@pytest.fixture(scope="module")
def alone(engine, sizing):
    """The committed sizing and the other one, each solved in rows of its own."""
    return [fast.evaluate(engine, [one], ["tt_27", "ff_125"], sigma=False, hold=False)[0]
            for one in (sizing, other_sizing(sizing))]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rows_of_two_sizings_solve_as_each_alone(engine, sizing, alone, order):
    sizings = [sizing, other_sizing(sizing)]
    together = fast.evaluate(engine, [sizings[index] for index in order], ["tt_27", "ff_125"], sigma=False, hold=False)
    for place, index in enumerate(order):
        for name in ("tt_27", "ff_125"):
            assert together[place][name].fall_v == pytest.approx(alone[index][name].fall_v, abs=1e-9)
            assert together[place][name].idd_ua == pytest.approx(alone[index][name].idd_ua, abs=1e-9)


# the low-supply reset


def supplied(sizing, resistors, tap=None):
    changed = {key: dict(value) if isinstance(value, dict) else value for key, value in sizing.items()}
    changed["supply"]["resistors"] = resistors
    if tap is not None:
        changed["supply"]["tap"] = tap
    return changed


SUPPLY_CORNERS = ["tt_27", "ss_m40", "ff_125"]


@pytest.fixture(scope="module")
def unequal(engine, sizing):
    """Chains of 15 units and of 8 on a lower tap, each solved in rows of its own."""
    sizings = [supplied(sizing, 15), supplied(sizing, 8, 2)]
    return sizings, [fast.evaluate(engine, [one], SUPPLY_CORNERS, sigma=False, timing=False)[0] for one in sizings]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_chains_solve_together_as_each_alone(engine, budgets, unequal, order):
    sizings, alone = unequal
    together = fast.evaluate(engine, [sizings[index] for index in order], SUPPLY_CORNERS, sigma=False, timing=False)
    for place, index in enumerate(order):
        for name in SUPPLY_CORNERS:
            found, expected = together[place][name], alone[index][name]
            assert not found.failures
            assert found.parts_ua["supply"] == pytest.approx(expected.parts_ua["supply"], abs=1e-9)
            assert found.idd_ua == pytest.approx(expected.idd_ua, abs=1e-9)
        assert together[place]["ss_m40"].hold == pytest.approx(alone[index]["ss_m40"].hold, abs=1e-9)
    # the shorter chain draws more, and the search's supply-current row takes the worst corner of each
    assert alone[1]["tt_27"].parts_ua["supply"] > 1.7 * alone[0]["tt_27"].parts_ua["supply"]
    for place, index in enumerate(order):
        figures = together[place]
        worst = max(max(item.idd_ua, item.idd_restored_ua) for item in figures.values())
        assert worst == max(figures["ff_125"].idd_ua, figures["ff_125"].idd_restored_ua)
        row = search.violations(figures, sizings[index], budgets, 0.01)["quiescent"]
        assert row == pytest.approx((worst - budgets.quiescent_ua) / budgets.quiescent_ua, rel=1e-12)


@pytest.fixture(scope="module")
def budgets(engine):
    return search.read_budgets(LIMITS, engine.stimuli())


def test_without_the_chain_the_figures_are_those_of_a_sizing_without_the_section(engine, sizing):
    bare = {key: value for key, value in supplied(sizing, 0).items() if key != "supply"}
    absent, plain, chained = fast.evaluate(engine, [bare, supplied(sizing, 0), sizing], ["tt_27", "fs_m40"],
                                           sigma=False, timing=False)
    for name in ("tt_27", "fs_m40"):
        assert plain[name].parts_ua["supply"] == 0.0
        assert plain[name].parts_ua == absent[name].parts_ua
        assert (plain[name].fall_v, plain[name].rise_v) == (absent[name].fall_v, absent[name].rise_v)
        assert chained[name].idd_ua - plain[name].idd_ua == pytest.approx(chained[name].parts_ua["supply"], abs=1e-4)
        assert (chained[name].fall_v, chained[name].rise_v) == (plain[name].fall_v, plain[name].rise_v)
    assert {key: value for key, value in plain["fs_m40"].hold.items() if key != "flag"} == \
        {key: value for key, value in absent["fs_m40"].hold.items() if key != "flag"}
    assert math.isnan(plain["fs_m40"].hold["flag"]) and chained["fs_m40"].hold["flag"] > 0.99


def test_a_larger_bottom_section_lowers_the_trip(engine, sizing):
    plain, changed = fast.evaluate(engine, [sizing, other_sizing(sizing)], ["tt_27"], sigma=False, hold=False)
    assert changed["tt_27"].fall_v < plain["tt_27"].fall_v - 0.03


def test_a_failed_row_is_kept_as_a_failure(engine, sizing):
    broken = other_sizing(sizing)
    broken["ladder"]["bottom"], broken["ladder"]["top"] = 2, 60
    found = fast.evaluate(engine, [broken, sizing], ["tt_27"], sigma=False, hold=False)
    assert found[0]["tt_27"].failures and math.isnan(found[0]["tt_27"].fall_v)
    assert not found[1]["tt_27"].failures and math.isfinite(found[1]["tt_27"].fall_v)
    assert "does not change sign" in found[0]["tt_27"].failures[0]


# inputs


def test_unknown_corner_fails(engine, sizing):
    with pytest.raises(EquationError, match="no corner xx_27"):
        fast.evaluate(engine, [sizing], ["xx_27"])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(Exception, match="make tables"):
        fast.Engine(tmp_path, LIMITS)


def test_garbled_sizing_fails(engine):
    with pytest.raises(SizingError, match="cannot be read"):
        fast.predict(CASES / "por_garbled.toml", engine=engine)


def test_length_outside_the_tables_fails(engine, sizing):
    changed = other_sizing(sizing)
    changed["mirror"]["length"] = 3.0
    with pytest.raises(Exception, match="length 3 is not in the tables"):
        fast.evaluate(engine, [changed], ["tt_27"])


def test_case_text_reads_back(figures):
    text = fast.case_text(list(figures.values()), "odewear predict sizing/por_first.toml --toml")
    assert text.splitlines()[0] == "# generated by odewear predict sizing/por_first.toml --toml"
    found = tomllib.loads(text)
    assert found["tt_27"]["fall_v"] == figures["tt_27"].fall_v
    assert found["fs_m40"]["hold_margin"] == figures["fs_m40"].hold["margin"]


# solvers


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_root_finds_each_row_whichever_way_it_rises(sign):
    failures = []
    found = fast.root(lambda x: sign * (x ** 3 - np.array([1.0, 8.0])), np.zeros(2), np.full(2, 3.0), 1e-12,
                      lambda rows, text: failures.append((rows, text)))
    assert found == pytest.approx([1.0, 2.0], abs=1e-10)
    assert not failures


def test_root_without_a_sign_change_is_a_failure():
    failures = []
    fast.root(lambda x: x - np.array([1.0, 5.0]), np.zeros(2), np.full(2, 3.0), 1e-12,
              lambda rows, text: failures.append((list(rows), text)))
    assert failures == [([False, True], "the bounds do not bracket a sign change")]


def test_newton_solves_each_row_and_names_the_one_it_cannot():
    targets = np.array([[1.0, 2.0], [0.5, 0.25], [-1.0, 0.0]])

    def residuals(point):
        # the third row asks for x squared = -1, which has no solution
        return np.stack([point[:, 0] ** 2 - np.where(targets[:, 0] < 0, -1.0, targets[:, 0] ** 2),
                         point[:, 1] - targets[:, 1]], axis=1)

    point, failed = fast.newton(residuals, np.full((3, 2), 0.3), lambda point: point)
    assert list(failed) == [False, False, True]
    assert point[:2] == pytest.approx(targets[:2], abs=1e-9)


def test_closed_form_resistor_matches_the_kit_expression(engine):
    unit, values = engine.unit(engine.corners["ss_125"], equations.read_sizing(SIZING)["resistor"])
    rows = fast.Rows(engine, [fast.Row(equations.read_sizing(SIZING), engine.corners["ss_125"])])
    upper, drop = np.array([[0.2, 1.7, 3.1]]), np.array([[0.01, 0.4, 0.9]])
    assert rows.resistance(upper, drop)[0] == pytest.approx(np.asarray(unit.resistance(upper[0], drop[0])), rel=1e-12)

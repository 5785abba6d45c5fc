import math
from pathlib import Path

import numpy as np
import pytest

from odewear.runs import study, trip
from odewear.spice import deck, log as logs
from odewear.spice import runner as spice
from odewear.spice.log import SpiceError
from odewear.kit import Corner

CASES = Path(__file__).parent / "cases"
BODY = {"tc1": "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs", "tc2": "2.7e-6", "tnom": "25"}


def corner(name, process, temp, res="typ"):
    return Corner(name, process, temp, 3.3, res, res)


def test_restored_length_at_125_c_matches_the_hand_value():
    hand = 1 + (-1.47e-3 - 5e-7 * 2000) * 100 + 2.7e-6 * 100 ** 2
    assert deck.length_scale(corner("tt_125", "tt", 125), BODY) == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(0.78, abs=1e-3)


def test_restored_length_takes_the_corner_sheet_resistance():
    slow = deck.length_scale(corner("ss_m40", "ss", -40, "high"), BODY)
    fast = deck.length_scale(corner("ff_m40", "ff", -40, "low"), BODY)
    assert slow == pytest.approx(1 + 65 * (1.47e-3 + 5e-7 * 2300) + 2.7e-6 * 65 ** 2)
    assert fast == pytest.approx(1 + 65 * (1.47e-3 + 5e-7 * 1700) + 2.7e-6 * 65 ** 2)
    assert slow > fast


def test_restored_length_is_one_at_the_nominal_temperature():
    assert deck.length_scale(corner("tt_25", "tt", 25), BODY) == pytest.approx(1.0)


def test_unknown_sheet_resistance_fails():
    with pytest.raises(SpiceError):
        deck.length_scale(Corner("odd", "tt", 27, 3.3, "nokit", "nokit"), BODY)


def test_garbled_coefficient_fails():
    with pytest.raises(SpiceError):
        deck.length_scale(corner("tt_125", "tt", 125), {**BODY, "tc1": "-1.47e-3*sw_other_rs"})
    with pytest.raises(SpiceError):
        deck.evaluate("import os", 2000)


def test_restore_scales_every_unit_and_nothing_else():
    netlist = ("xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.0\n"
               "xr2 b c vss sky130_fd_pr__res_xhigh_po w=0.35 l=20\n"
               "xm1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=8.0\n")
    restored = deck.restore(netlist, 0.78)
    assert restored.count("l=15.6") == 2
    assert "l=8.0" in restored and "w=0.35" in restored


def test_restore_without_a_resistor_fails():
    with pytest.raises(SpiceError):
        deck.restore("xm1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=8.0\n", 0.78)


def test_crossing_of_tap_and_reference():
    vdd = np.linspace(3.4, 2.0, 141)
    reference = 1.3 + 0.05 * (vdd - 2.7)
    trip, slope = study.crossing(vdd, reference, 1.3 / 2.7)
    assert trip == pytest.approx(2.7, abs=1e-6)
    assert slope == pytest.approx(0.05, abs=1e-6)


def test_crossing_just_outside_the_sweep_fails():
    vdd = np.linspace(2.0, 3.4, 141)
    with pytest.raises(study.StudyError):
        study.crossing(vdd, np.full_like(vdd, 1.3), 1.3 / 3.41)
    assert study.crossing(vdd, np.full_like(vdd, 1.3), 1.3 / 3.39)[0] == pytest.approx(3.39)


def test_garbled_sweep_fails():
    with pytest.raises(study.StudyError):
        study.crossing([2.0, 3.0], [1.3, math.nan], 0.5)
    with pytest.raises(study.StudyError):
        study.crossing([2.0], [1.3], 0.5)


def test_read_sweep_missing_or_garbled(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_sweep(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("2.0 1.3\n2.1 word\n")
    with pytest.raises(study.StudyError):
        study.read_sweep(garbled)


def test_spread_in_both_orders_and_with_a_missing_trip():
    assert study.spread([2.6, 2.8, 2.7]) == pytest.approx(0.2)
    assert study.spread([2.8, 2.6, 2.7]) == pytest.approx(0.2)
    assert math.isnan(study.spread([2.6, math.nan]))
    assert math.isnan(study.spread([]))


def test_values_reads_figures_and_refuses_garbled_ones():
    assert logs.values("fall_v = 2.71e+00\nnoise\n") == {"fall_v": 2.71}
    with pytest.raises(SpiceError):
        logs.values("fall_v = 2.71e+00x\n")


def test_figures_need_every_trip_figure():
    log = "fall_v = 2.70e+00\nrise_v = 2.80e+00\nhyst_mv = 1.0e+02\n"
    assert logs.figures(log, ("fall_v", "rise_v", "hyst_mv")) == {"fall_v": 2.7, "rise_v": 2.8, "hyst_mv": 100.0}
    with pytest.raises(SpiceError):
        logs.figures("fall_v = 2.70e+00\nrise_v = 2.80e+00\n", ("fall_v", "rise_v", "hyst_mv"))


def test_window_misses_just_past_each_limit():
    bounds = {"fall_v": (2.55, 2.85), "hyst_mv": (50, 150)}
    assert trip.misses({"fall_v": 2.55, "hyst_mv": 150}, bounds) == []
    assert [name for name, *_ in trip.misses({"fall_v": 2.5499, "hyst_mv": 150.1}, bounds)] == ["fall_v", "hyst_mv"]
    assert [name for name, *_ in trip.misses({"fall_v": 2.8501, "hyst_mv": 49.9}, bounds)] == ["fall_v", "hyst_mv"]


def test_slope_check_just_past_two_millivolts_in_both_orders():
    first = {"fall_v": 2.7000, "rise_v": 2.8000}
    assert trip.moved(first, {"fall_v": 2.7019, "rise_v": 2.7981}) == []
    assert [name for name, _ in trip.moved(first, {"fall_v": 2.7021, "rise_v": 2.8})] == ["fall_v"]
    assert [name for name, _ in trip.moved({"fall_v": 2.7021, "rise_v": 2.8}, first)] == ["fall_v"]
    assert [name for name, _ in trip.moved(first, {"fall_v": 2.7, "rise_v": 2.7979})] == ["rise_v"]


def test_limits_read_the_trip_rows():
    bounds = trip.limits(Path(__file__).parents[1] / "signoff/por.limits.toml")
    assert bounds["fall_v"] == (2.55, 2.85)
    assert bounds["hyst_mv"] == (50, 150)


def test_limits_without_trip_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "area"\nfigure = "por.area_um2"\nmax = 15000\n')
    with pytest.raises(trip.TripError):
        trip.limits(path)


def test_compose_puts_parameters_after_the_deck_own():
    bench = "* title\n.param sweep=50m\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"
    text = deck.compose(".temp 27", "* cells", bench, {"sweep": "100m"})
    assert text.index(".param sweep=100m") > text.index(".param sweep=50m")
    assert text.index(".param sweep=100m") < text.index(".control")
    assert text.count(".end\n") == 1 and text.startswith("* title\n.temp 27")


def test_compose_without_title_fails():
    with pytest.raises(SpiceError):
        deck.compose(".temp 27", "* cells", "v1 a 0 1\n.end\n")


class Exponential:
    """A weak-inversion unit device without body effect: I = 1 nA exp((vgs - 0.8) / (n Vt))."""

    unit = 147e3
    slope = 1.3 * 0.02585

    def current(self, kind, gate, body):
        return 1e-9 * math.exp((gate - 0.8) / self.slope)


CELL = {"units": 2, "ratio": 8, "degeneration": 10, "common": 18}


def closed_form():
    tables = Exponential()
    current = tables.slope * math.log(CELL["ratio"]) / (CELL["degeneration"] * tables.unit)
    gate = 0.8 + tables.slope * math.log(current / (CELL["units"] * 1e-9))
    return gate + 2 * current * CELL["common"] * tables.unit


def test_cell_balances_where_the_weak_inversion_closed_form_says():
    threshold = closed_form()
    assert study.cell_current(Exponential(), "n", CELL, threshold) == pytest.approx(0, abs=1e-12)
    assert study.cell_current(Exponential(), "n", CELL, threshold - 0.01) < 0 < study.cell_current(Exponential(), "n", CELL, threshold + 0.01)


def test_hand_trip_of_two_equal_cells_is_their_sum_scaled_by_the_ladder():
    sizing = {"ncell": CELL, "pcell": CELL, "ladder": {"bottom": 30, "offset": 2, "group": 2, "top": 30}}
    threshold = closed_form()
    assert study.hand_trip(Exponential(), sizing) == pytest.approx(2 * threshold * 62 / 60, abs=1e-4)
    assert study.hand_trip(Exponential(), sizing, rising=True) == pytest.approx(2 * threshold * 64 / 60, abs=1e-4)


def test_hand_trip_outside_the_sweep_fails():
    sizing = {"ncell": CELL, "pcell": CELL, "ladder": {"bottom": 30, "offset": 40, "group": 2, "top": 30}}
    with pytest.raises(study.StudyError):
        study.hand_trip(Exponential(), sizing)


def test_table_of_the_wrong_shape_fails(tmp_path):
    (tmp_path / "table.txt").write_text("0 1e-9 0 1e-9\n")
    with pytest.raises(study.StudyError):
        study.Tables(tmp_path, 147e3)


def test_ngspice_warnings_that_recover_are_not_failures_but_errors_are():
    recovered = "Warning: singular matrix:  check node rb6\nWarning: Dynamic gmin stepping failed\n" \
                "Note: Source stepping completed\n"
    assert spice.voiding(recovered) == []
    assert spice.voiding("run simulation interrupted") == []
    for line in ("Error: measure  trip  when(WHEN) : out of interval", " meas dc trip when out=0 failed!",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-06"):
        assert spice.voiding(recovered + line) == [line]

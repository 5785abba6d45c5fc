import math

import pytest

from odewear.search import choose, least_area as search
from odewear.model.fast import Figures

BOUNDS = {("trip", "fall_v"): (2.55, 2.85)}


def corner(name, fall, restored, sigma_mv):
    return Figures(name, fall_v=fall, fall_restored_v=restored, sigma_mv=sigma_mv)


@pytest.mark.parametrize("order", [1, -1])
def test_the_corners_of_the_highest_and_lowest_spread_are_found_in_either_order(order):
    found = [corner("ss_m40", 2.79, 2.77, 20.0), corner("ff_125", 2.63, 2.68, 20.0), corner("tt_27", 2.71, 2.71, 25.0)]
    figures = {item.corner: item for item in found[::order]}
    assert choose.ranked(figures) == (("ss_m40", False), ("ff_125", False))


@pytest.mark.parametrize("order", [1, -1])
def test_a_restored_trip_and_a_larger_sigma_can_bound_the_spread(order):
    # ff_m40 restored sits 15 mV below ff_125 plain, and tt_125's larger sigma outreaches ss_m40's higher trip
    found = [corner("ss_m40", 2.790, 2.780, 15.0), corner("tt_125", 2.760, 2.800, 30.0),
             corner("ff_125", 2.630, 2.680, 15.0), corner("ff_m40", 2.640, 2.615, 15.0)]
    figures = {item.corner: item for item in found[::order]}
    assert choose.ranked(figures) == (("tt_125", True), ("ff_m40", True))


def test_the_scale_widens_each_sigma(monkeypatch):
    # ss_m40 reaches 2.830 V and tt_125 2.815 V at a scale of 1, and 2.890 V against 2.905 V at 3
    figures = {"ss_m40": corner("ss_m40", 2.80, 2.80, 10.0), "tt_125": corner("tt_125", 2.77, 2.77, 15.0)}
    monkeypatch.setattr(search, "SIGMA_SCALE", 1.0)
    assert choose.ranked(figures)[0] == ("ss_m40", False)
    monkeypatch.setattr(search, "SIGMA_SCALE", 3.0)
    assert choose.ranked(figures)[0] == ("tt_125", False)


def test_a_corner_without_a_sigma_fails():
    with pytest.raises(choose.ChooseError, match="ff_125"):
        choose.ranked({"ff_125": corner("ff_125", 2.63, 2.68, math.nan)})
    with pytest.raises(choose.ChooseError):
        choose.ranked({})


@pytest.mark.parametrize("trip, met", [(2.7899, True), (2.7901, False), (2.6101, True), (2.6099, False)])
def test_a_sampled_spread_just_past_the_window_misses(trip, met):
    # three sigma of 20 mV from 2.79 V and 2.61 V reaches the window's edges
    misses = choose.spread_misses([("ss_m40", False, trip, 0.020)], BOUNDS)
    assert (not misses) == met


def test_each_sampled_corner_is_judged():
    found = [("tt_27", False, 2.70, 0.025), ("ss_m40", True, 2.80, 0.025), ("ff_125", False, 2.60, 0.025)]
    misses = choose.spread_misses(found, BOUNDS)
    assert len(misses) == 2 and misses[0].startswith("ss_m40 restored") and misses[1].startswith("ff_125")


def test_sampling_error_of_forty_samples():
    # the standard error of a sample sigma is sigma / sqrt(2 (n - 1)), 11.3 % for 40 samples
    assert choose.sampling_error(40) == pytest.approx(0.1132, abs=1e-4)

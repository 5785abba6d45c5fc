from pathlib import Path

import pytest

from odewear.layout import array
from odewear.layout.draw import DBU
from odewear.layout.order import (CELL_RATIOS, LADDER_RATIOS, centroid_offsets, interleave, least_offset, off_centre,
                                  positions, ratio_error, worst_error)
from odewear.netlist import chain_counts
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
GRADIENT = 0.01 / 100
PITCH = array.PITCH * DBU
# the worst ratio error that an interleaved order may show under GRADIENT
LIMIT = 1e-5


@pytest.fixture(scope="module")
def counts():
    return chain_counts(read_sizing(ROOT / "sizing" / "por.toml"))


@pytest.fixture(scope="module")
def older():
    """The chains of a sizing without the low-supply reset."""
    return chain_counts(read_sizing(ROOT / "tests" / "cases" / "por_trial794.toml"))


def spread(order, counts):
    """The chains of four or more units that miss a quarter of the array."""
    quarter = len(order) / 4
    return sorted(chain for chain, places in positions(order).items()
                  if counts[chain] >= 4 and {int(place // quarter) for place in places} != {0, 1, 2, 3})


def slips(order):
    """Every order one swap of neighbouring units away from this one."""
    for first in range(len(order) - 1):
        if order[first] != order[first + 1]:
            slipped = list(order)
            slipped[first], slipped[first + 1] = slipped[first + 1], slipped[first]
            yield slipped


def test_orders_by_hand():
    g = 1e-3
    ratio = (("a",), ("a", "b"))

    # a = 2 + g(0 + 3) and b = 2 + g(1 + 2), so a / (a + b) stays 1/2
    assert ratio_error(["a", "b", "b", "a"], ratio, g) == pytest.approx(0, abs=1e-15)

    # a = 2 + g(0 + 1) and b = 2 + g(2 + 3)
    expected = (2 + g) / (4 + 6 * g) / 0.5 - 1
    assert abs(ratio_error(["a", "a", "b", "b"], ratio, g) - expected) < 1e-12
    assert positions(["a", "a", "b", "b"]) == {"a": [0, 1], "b": [2, 3]}


def test_interleaving_cancels_the_gradient(counts):
    assert "rf" in counts
    segregated = [chain for chain, units in counts.items() for _ in range(units)]
    _, error = worst_error(segregated, GRADIENT, PITCH)
    assert abs(error) >= 5e-4

    _, error = worst_error(interleave(counts), GRADIENT, PITCH)
    assert abs(error) < LIMIT


def test_one_slipped_unit_takes_the_error_just_past_the_limit(counts):
    errors = sorted(abs(worst_error(slipped, GRADIENT, PITCH)[1]) for slipped in slips(interleave(counts)))
    past = [error for error in errors if error >= LIMIT]
    assert past and past[0] < 2 * LIMIT


def test_without_the_low_supply_reset_the_gradient_cancels_exactly(older):
    assert "rf" not in older
    order = interleave(older)
    assert all(offset == 0 for offset in centroid_offsets(order).values())
    assert abs(worst_error(order, GRADIENT, PITCH)[1]) < 1e-12


def test_interleave_keeps_counts_and_centroids(counts):
    order = interleave(counts)
    assert {chain: len(places) for chain, places in positions(order).items()} == counts
    assert interleave(counts) == order
    assert interleave(dict(reversed(counts.items()))) == order
    assert all(abs(offset) <= 1.0 for offset in centroid_offsets(order).values())
    assert off_centre(order) == {}
    assert spread(order, counts) == []


def test_the_least_offset_by_hand():
    # an odd row has a centre position, an even one only positions half a position either side
    assert least_offset(1, 121) == least_offset(14, 122) == least_offset(15, 121) == 0
    assert least_offset(1, 122) == 0.5
    assert least_offset(15, 122) == pytest.approx(1 / 30)

    # a's one unit half a position left of the centre of four, b's three at 0, 2 and 3 a sixth of one right of it
    assert off_centre(["b", "a", "b", "b"]) == {}
    assert off_centre(["a", "b", "b", "a"]) == {}
    assert off_centre(["a", "b", "b", "b"]) == {"a": -1.5, "b": pytest.approx(0.5)}
    assert off_centre(["a", "a", "b", "b"]) == {"a": -1.0, "b": 1.0}


def test_one_slipped_unit_puts_its_chains_just_past_the_least_offset(counts):
    order = interleave(counts)
    for slipped in slips(order):
        for chain, offset in off_centre(slipped).items():
            least = least_offset(counts[chain], len(order))
            assert abs(offset) == pytest.approx(least + 1 / counts[chain]), chain
    assert any(off_centre(slipped) for slipped in slips(order))


def test_a_chain_of_four_that_misses_a_quarter_is_named():
    assert spread(list("accaccaccacc"), {"a": 4, "c": 8}) == []
    assert spread(list("aaccccaccacc"), {"a": 4, "c": 8}) == ["a"]

    # a chain of three is not held to every quarter
    assert spread(list("bbccccbccccc"), {"b": 3, "c": 9}) == []


def test_refusals():
    with pytest.raises(ValueError, match="rx"):
        ratio_error(["a", "b"], (("a",), ("a", "rx")), GRADIENT)
    for units in (0, 2.5, True, -3):
        with pytest.raises(ValueError, match=f"chain rq has {units!r} units"):
            interleave({"a": 4, "rq": units})
    with pytest.raises(ValueError):
        interleave({})


def test_worst_error_names_the_largest():
    # both cells err, the one with its resistors two positions apart more than the other
    ncell = ["rnd", "rpd", "rnc", "rpc"]
    pcell = ["rpd", "rnd", "rpc", "rnc"]
    errors = [ratio_error(ncell, ratio, GRADIENT, PITCH) for ratio in CELL_RATIOS.values()]
    assert errors[0] > errors[1] > 0
    assert worst_error(ncell, GRADIENT, PITCH)[0] == "ncell"
    assert worst_error(pcell, GRADIENT, PITCH)[0] == "pcell"
    for ratios in (CELL_RATIOS, dict(reversed(CELL_RATIOS.items()))):
        assert worst_error(ncell, GRADIENT, PITCH, ratios)[0] == "ncell"
        assert worst_error(pcell, GRADIENT, PITCH, ratios)[0] == "pcell"

    # ladder ratios are skipped when the order lacks their chains
    name, error = worst_error(ncell, GRADIENT, PITCH)
    assert name not in LADDER_RATIOS
    assert error == ratio_error(ncell, CELL_RATIOS["ncell"], GRADIENT, PITCH)

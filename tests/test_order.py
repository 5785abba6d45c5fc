from pathlib import Path

import pytest

from odewear.layout import array
from odewear.layout.draw import DBU
from odewear.layout.order import (CELL_RATIOS, LADDER_RATIOS, centroid_offsets, interleave, positions, ratio_error,
                                  worst_error)
from odewear.netlist import chain_counts
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
GRADIENT = 0.01 / 100
PITCH = array.PITCH * DBU


@pytest.fixture(scope="module")
def counts():
    return chain_counts(read_sizing(ROOT / "sizing" / "por.toml"))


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
    segregated = [chain for chain, units in counts.items() for _ in range(units)]
    _, error = worst_error(segregated, GRADIENT, PITCH)
    assert abs(error) >= 5e-4

    _, error = worst_error(interleave(counts), GRADIENT, PITCH)
    assert abs(error) < 1e-5


def test_interleave_keeps_counts_and_centroids(counts):
    order = interleave(counts)
    assert {chain: len(places) for chain, places in positions(order).items()} == counts
    assert interleave(counts) == order
    assert interleave(dict(reversed(counts.items()))) == order
    assert all(abs(offset) <= 1.0 for offset in centroid_offsets(order).values())

    # each chain of four or more units in every quarter of the array
    quarter = len(order) / 4
    for chain, places in positions(order).items():
        if counts[chain] >= 4:
            assert {int(place // quarter) for place in places} == {0, 1, 2, 3}, chain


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

import math
from pathlib import Path

import pytest

from odewear.runs import proof
from odewear.runs.proof import ProofError
from odewear.netlist import parameters, render

from test_benchmark import active, instances

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KEYS = [("chosen", "tt_27"), ("chosen", "ss_m40")]


def trips(fall, rise=2.8):
    return (fall, rise)


def list_file(tmp_path, paths):
    lines = []
    for number, path in enumerate(paths):
        lines += ["[[sizing]]", f'name = "sizing_{number}"', f'path = "{path}"', ""]
    path = tmp_path / "list.toml"
    path.write_text("\n".join(lines))
    return path


# the limit

def test_a_difference_just_past_the_limit_fails():
    predicted = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75)}
    simulated = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75 - 0.02001)}
    worst, misses = proof.judge(KEYS, predicted, simulated)
    assert worst == (("chosen", "ss_m40", "fall"), pytest.approx(20.01))
    assert len(misses) == 1 and "ss_m40 fall" in misses[0]


def test_a_difference_just_inside_the_limit_passes():
    predicted = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75, 2.85)}
    simulated = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75, 2.85 + 0.01999)}
    worst, misses = proof.judge(KEYS, predicted, simulated)
    assert worst == (("chosen", "ss_m40", "rise"), pytest.approx(-19.99))
    assert misses == []


@pytest.mark.parametrize("order", [KEYS, KEYS[::-1]])
def test_the_largest_difference_is_found_at_either_corner(order):
    predicted = {KEYS[0]: trips(2.700), KEYS[1]: trips(2.750)}
    for first, second in ((0.003, -0.008), (-0.008, 0.003)):
        simulated = {KEYS[0]: trips(2.700 + first), KEYS[1]: trips(2.750 + second)}
        worst, _ = proof.judge(order, predicted, simulated)
        corner, shift = (KEYS[0][1], first) if abs(first) > abs(second) else (KEYS[1][1], second)
        assert worst == (("chosen", corner, "fall"), pytest.approx(-1000 * shift))


def test_a_failed_simulation_is_a_miss():
    predicted = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75)}
    simulated = {KEYS[0]: trips(2.70)}
    _, misses = proof.judge(KEYS, predicted, simulated)
    assert [miss for miss in misses if "ss_m40" in miss and "ngspice" in miss]


def test_a_failed_equation_is_a_miss():
    predicted = {KEYS[0]: trips(2.70), KEYS[1]: trips(math.nan)}
    simulated = {KEYS[0]: trips(2.70), KEYS[1]: trips(2.75)}
    _, misses = proof.judge(KEYS, predicted, simulated)
    assert misses == ["chosen at ss_m40 fall: no trip from the equations"]


# the list of sizings

def test_the_committed_list_names_five_sizings():
    entries = proof.read_list(ROOT / proof.LIST)
    assert [name for name, _, _ in entries] == ["chosen", "fewest", "most", "far_1", "far_2"]
    assert entries[0][1] == "sizing/por.toml"


def test_a_garbled_sizing_fails(tmp_path):
    paths = [ROOT / "sizing/por.toml"] * 4 + [CASES / "por_garbled.toml"]
    with pytest.raises(ProofError, match="sizing_4"):
        proof.read_list(list_file(tmp_path, paths))


def test_a_missing_sizing_fails(tmp_path):
    paths = [ROOT / "sizing/por.toml"] * 4 + [tmp_path / "nothing.toml"]
    with pytest.raises(ProofError, match="no sizing file"):
        proof.read_list(list_file(tmp_path, paths))


def test_four_sizings_fail(tmp_path):
    with pytest.raises(ProofError, match="not 5"):
        proof.read_list(list_file(tmp_path, [ROOT / "sizing/por.toml"] * 4))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(ProofError, match="no list"):
        proof.read_list(tmp_path / "list.toml")


# the swept netlist

def test_the_swept_netlist_keeps_each_sizings_devices():
    sizings = [sizing for _, _, sizing in proof.read_list(ROOT / proof.LIST)]
    swept = proof.swept_keys(sizings)
    assert ("output", "hold_caps") in swept and ("filter", "length") in swept
    netlist = render(sizings[0], "proof", swept)
    for sizing in sizings:
        values = parameters(sizing, swept)
        assert sorted(active(netlist, values)) == sorted(instances(render(sizing, "plain")))

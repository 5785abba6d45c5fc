import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from odewear.model import equations
from odewear.model.ladder import EquationError
from odewear.runs import bench as benchmark, reference
from odewear.runs.bench import BenchError
from odewear.spice import rails, window
from odewear.kit import Corner, Kit, read_corners
from odewear.netlist import parameters, render
from odewear.spice.runner import Session
from odewear.tables import LENGTHS, TableError, Tables

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "sizing/por.toml"
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}
CONDITION = re.compile(r"\((\w+(?:\*\w+)?) (>|>=|==) (\d+)\)")


@pytest.fixture(scope="module")
def base():
    return benchmark.read_base(SIZING)


def most_of(sizings):
    return {(section, key): None if (section, key) in benchmark.LENGTH_GROUPS else
            max(sizing[section][key] for sizing in sizings) for section, key in benchmark.SWEPT}


def active(netlist, values):
    """The lines of a swept netlist that ngspice keeps for these parameter values, with the lengths written in."""
    def holds(line):
        name, operator, number = CONDITION.fullmatch(line.split(maxsplit=1)[1]).groups()
        value = math.prod(values[part] for part in name.split("*"))
        return {">": value > int(number), ">=": value >= int(number), "==": value == int(number)}[operator]

    kept, taking, taken = [], True, False
    for line in netlist.splitlines():
        keyword = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if keyword == ".if":
            taking = taken = holds(line)
        elif keyword == ".elseif":
            taking = not taken and holds(line)
            taken = taken or taking
        elif keyword == ".else":
            taking, taken = not taken, True
        elif keyword == ".endif":
            taking, taken = True, False
        elif taking and keyword.startswith("x"):
            kept.append(re.sub(r"\{(\w+)\}", lambda found: repr(values[found[1]]), line))
    return kept


def instances(netlist):
    return [line for line in netlist.splitlines() if line.lower().startswith("x")]


# the netlist

def test_the_plain_render_is_the_committed_netlist():
    assert render(equations.read_sizing(SIZING), "sizing/por.toml") == (ROOT / "cells/por.spice").read_text()


def test_a_swept_netlist_holds_no_multiplier(base):
    netlist = render(base, "swept", most_of([base]))
    assert not re.search(r"(?i)\bm\s*=", netlist)


@pytest.mark.parametrize("end", ["least", "most"])
def test_a_swept_netlist_set_to_a_sizing_is_that_sizings_netlist(base, end):
    wide = copy.deepcopy(base)
    for (section, key), spread in benchmark.SPREADS.items():
        wide[section][key] = base[section][key] + spread
    chosen = copy.deepcopy(base)
    for (section, key), spread in benchmark.SPREADS.items():
        chosen[section][key] = 1 if end == "least" else base[section][key] + spread
    chosen["ncell"]["length"], chosen["mirror"]["length"] = 0.5, 20.0

    netlist = render(base, "swept", most_of([wide]))
    assert active(netlist, parameters(chosen, benchmark.SWEPT)) == instances(render(chosen, "plain"))


def test_a_count_past_its_largest_is_refused(base):
    most = most_of([base])
    most["ladder", "bottom"] = base["ladder"]["bottom"] - 1
    with pytest.raises(ValueError, match="bottom"):
        render(base, "swept", most)


@pytest.mark.parametrize("value", [0, True, 2.5])
def test_a_count_that_is_not_a_whole_number_of_units_is_refused(base, value):
    sizing = copy.deepcopy(base)
    sizing["ncell"]["units"] = value
    with pytest.raises(ValueError, match="units"):
        render(sizing, "swept", most_of([base]))


# the kit's corners for decks with .if blocks

def test_only_dangling_model_parameters_are_defined(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.param given=1\n.include models.spice\n.endl\n")
    (library.parent / "models.spice").write_text(
        ".param shared=2\n"
        ".model mcap c cox = {dangling} capsw = {given*shared} w = {max(wide, 1e-6)}\n"
        ".subckt unit a b w=1\n.param local=3\n.model minner r r = {local+inner}\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = window.ConditionalKit("sky130A")
    corner = Corner("tt_27", "tt", 27.0, 3.3)
    assert kit.undefined(corner) == ["dangling", "wide"]
    header = kit.header(corner)
    assert header.splitlines()[0] == ".param dangling=0 wide=0"
    assert header.endswith(Kit("sky130A").header(corner))


def test_the_kit_names_its_dangling_capacitor_parameters():
    kit = window.ConditionalKit()
    missing = kit.undefined(CORNERS["ss_m40"])
    assert "crdlm2" in missing and "vdd" not in missing
    assert kit.header(CORNERS["ss_m40"]).endswith(Kit().header(CORNERS["ss_m40"]))


# crossings

def test_a_crossing_is_interpolated():
    x = np.linspace(2.60, 2.70, 11)
    assert window.crossing(x, 2.6537 - x) == pytest.approx(2.6537, abs=1e-12)


@pytest.mark.parametrize("y", [[1.0, 0.5, 0.2, 0.1], [1.0, -1.0, -0.5, 0.5], [-1.0, -0.5, 0.5, -0.2]])
def test_a_window_with_no_crossing_or_two_fails(y):
    with pytest.raises(window.WindowError, match="times"):
        window.crossing([2.60, 2.61, 2.62, 2.63], y)


@pytest.mark.parametrize("x, y", [([2.6, 2.7], [1.0, math.nan]), ([2.6, 2.7, 2.8], [1.0, -1.0]), ([2.6], [1.0])])
def test_a_garbled_window_fails(x, y):
    with pytest.raises(window.WindowError):
        window.crossing(x, y)


def swept(en=0.27, ep=2.4):
    vdd = np.concatenate([np.linspace(2.65, 2.72, 8), np.linspace(2.73, 2.80, 8)])
    select = np.repeat([0.0, 1.0], 8)
    half = np.where(select == 0, vdd - 2.6815, 2.7604 - vdd)
    nodes = {"v(xb.en)": np.full(16, 0.27), "v(xb.xn)": np.full(16, 0.37), "v(xb.ep)": np.full(16, 2.4),
             "v(xb.xp)": np.full(16, 2.3)}
    nodes["v(xb.en)"][3], nodes["v(xb.ep)"][11] = en, ep
    return {"v(vdd)": vdd, "v(select)": select, "v(half)": half, **nodes}


def test_trips_come_from_each_window():
    assert window.trips(swept()) == pytest.approx((2.6815, 2.7604), abs=1e-12)


def test_trips_without_a_vector_or_a_window_fail():
    values = swept()
    del values["v(xb.xp)"]
    with pytest.raises(window.WindowError, match="not"):
        window.trips(values)
    values = swept()
    values["v(select)"] = np.zeros(16)
    with pytest.raises(window.WindowError, match="select at 1"):
        window.trips(values)


@pytest.mark.parametrize("en, ep, outside", [(-0.999, 2.4, None), (-1.001, 2.4, "v(xb.en)"), (0.27, 3.731, None),
                                             (0.27, 3.7631, "v(xb.ep)")])
def test_a_point_just_past_the_rails_fails_the_windows(en, ep, outside):
    # the point of ep sits at vdd = 2.7629 V, so 1 V above it is 3.7629 V
    if outside is None:
        assert rails.swept_check(swept(en, ep)) is None
        assert window.trips(swept(en, ep)) == pytest.approx((2.6815, 2.7604), abs=1e-12)
        return
    assert re.search(rf"{re.escape(outside)} at .* outside the rails", rails.swept_check(swept(en, ep)))


def test_the_guess_is_the_mean_of_the_two_trips_and_every_node_is_needed():
    fall = {"en": 0.27, "xn": 0.37, "ep": 2.38, "xp": 2.31}
    rise = {"en": 0.29, "xn": 0.37, "ep": 2.48, "xp": 2.41}
    assert window.guesses({"fall": fall, "rise": rise}) == pytest.approx({"en": 0.28, "xn": 0.37, "ep": 2.43, "xp": 2.36})
    request = window.request({"ladder_bottom": 22}, 2.70, 2.80, {"fall": fall, "rise": rise})
    assert request.parameters["guess_ep"] == pytest.approx(2.43)
    assert request.parameters["fall_centre"] == 2.70 and request.parameters["ladder_bottom"] == 22
    with pytest.raises(window.WindowError, match="rise xp"):
        window.guesses({"fall": fall, "rise": {key: value for key, value in rise.items() if key != "xp"}})


# the worst difference and the failed rows

@pytest.mark.parametrize("differences, expected", [
    ({"a": 1.0, "b": -2.0}, ("b", -2.0)), ({"b": -2.0, "a": 1.0}, ("b", -2.0)),
    ({"a": 2.0, "b": -1.0}, ("a", 2.0)), ({"b": -1.0, "a": 2.0}, ("a", 2.0))])
def test_the_largest_difference_is_found_in_either_row(differences, expected):
    assert benchmark.largest(differences) == expected


def test_no_difference_and_a_garbled_difference():
    assert benchmark.largest({}) is None
    with pytest.raises(EquationError):
        benchmark.largest({"a": 1.0, "b": math.nan})


@pytest.mark.parametrize("order", [1, -1])
def test_compare_finds_the_worst_row_and_the_failed_ones(order):
    keys = [(0, "tt_27"), (1, "tt_27"), (2, "tt_27"), (3, "tt_27")][::order]
    equations = {(0, "tt_27"): (2.700, 2.800), (1, "tt_27"): (2.690, 2.805), (2, "tt_27"): (math.nan, math.nan),
                 (3, "tt_27"): (2.7, 2.8)}
    spice = {(0, "tt_27"): (2.701, 2.790), (1, "tt_27"): (2.699, 2.804), (2, "tt_27"): (2.7, 2.8)}
    fall, rise, failed = benchmark.compare(keys, equations, spice)
    assert fall[0] == (1, "tt_27") and fall[1] == pytest.approx(-9.0)
    assert rise[0] == (0, "tt_27") and rise[1] == pytest.approx(10.0)
    assert sorted(failed) == [(2, "tt_27"), (3, "tt_27")]


@pytest.mark.parametrize("value, expected", [(3.4, True), (3.4001, False), (2.2, True), (2.1999, False),
                                             (math.nan, False)])
def test_plausible_trips_lie_from_2v2_to_3v4(value, expected):
    corners = [CORNERS["tt_27"], CORNERS["ff_125"]]
    assert benchmark.plausible({"tt_27": (2.7, 2.8), "ff_125": (2.7, value)}, corners) is expected
    assert benchmark.plausible({"ff_125": (value, 2.8), "tt_27": (2.7, 2.8)}, corners) is expected


def test_a_corner_without_trips_is_not_plausible():
    assert not benchmark.plausible({"tt_27": (2.7, 2.8)}, [CORNERS["tt_27"], CORNERS["ff_125"]])


# candidates

def test_draws_stay_round_the_sizing_and_repeat_with_the_seed(base):
    first = benchmark.draw(base, np.random.default_rng(7))
    generator = np.random.default_rng(7)
    again = benchmark.draw(base, generator)
    assert parameters(first, benchmark.SWEPT) == parameters(again, benchmark.SWEPT)
    for _ in range(30):
        candidate = benchmark.draw(base, generator)
        for (section, key), spread in benchmark.SPREADS.items():
            assert max(1, base[section][key] - spread) <= candidate[section][key] <= base[section][key] + spread
        for section, key in benchmark.LENGTH_GROUPS:
            assert abs(LENGTHS.index(candidate[section][key]) - LENGTHS.index(base[section][key])) <= 2


def test_a_length_outside_the_tables_is_refused(base):
    sizing = copy.deepcopy(base)
    sizing["gain"]["length"] = 3.0
    with pytest.raises(BenchError, match="gain"):
        benchmark.draw(sizing, np.random.default_rng(1))


def fake_equations(outside):
    """Equations whose trips read 3.5 V at ff_125 for the candidates whose bottom count is in outside."""
    def trips(sizings, corners, workers, tables="build/lut", reasons=None, nodes=None):
        found = {}
        for index, sizing in enumerate(sizings):
            for corner in corners:
                high = sizing["ladder"]["bottom"] in outside and corner.name == "ff_125"
                found[index, corner.name] = (2.7, 3.5 if high else 2.8)
        return found, 1.0
    return trips


def test_implausible_candidates_are_drawn_again_from_the_same_generator(base, monkeypatch):
    corners = [CORNERS["tt_27"], CORNERS["ff_125"]]
    monkeypatch.setattr(benchmark, "equation_trips", fake_equations(set()))
    free, _, _, _, redrawn = benchmark.drawn(base, 6, 3, corners, 1, "unused")
    assert redrawn == 0

    refused = {next(candidate["ladder"]["bottom"] for candidate in free[1:]
                    if candidate["ladder"]["bottom"] != base["ladder"]["bottom"])}
    monkeypatch.setattr(benchmark, "equation_trips", fake_equations(refused))
    kept, trips, _, evaluated, redrawn = benchmark.drawn(base, 6, 3, corners, 1, "unused")
    assert redrawn >= 1 and len(kept) == 6
    assert kept[0] == base
    assert all(candidate["ladder"]["bottom"] not in refused for candidate in kept[1:])
    assert evaluated == (6 + redrawn) * len(corners)
    assert all(trips[index, "ff_125"][1] == 2.8 for index in range(6))


def test_a_committed_sizing_that_fails_is_kept_as_a_failure(base, monkeypatch):
    corners = [CORNERS["tt_27"], CORNERS["ff_125"]]
    monkeypatch.setattr(benchmark, "equation_trips", fake_equations({base["ladder"]["bottom"]}))
    kept, trips, _, _, _ = benchmark.drawn(base, 3, 3, corners, 1, "unused")
    assert kept[0] == base and trips[0, "ff_125"][1] == 3.5


def test_candidates_are_written_and_read_back(base, tmp_path):
    candidates = [base, benchmark.draw(base, np.random.default_rng(2))]
    path = benchmark.write_candidates(tmp_path / "candidates.toml", candidates, SIZING, 2, 0, "a test")
    _, found = benchmark.read_candidates(path)
    assert [parameters(one, benchmark.SWEPT) for one in found] == [parameters(one, benchmark.SWEPT) for one in candidates]
    assert benchmark.checked(found, tmp_path / "sizings")[1] == found[1]


@pytest.mark.parametrize("text, message", [
    ("sizing = 'sizing/por.toml'\n[[candidate\n", "cannot be read"),
    ("sizing = 'sizing/por.toml'\n", "no"),
    ("sizing = 'sizing/por.toml'\n[[candidate]]\nladder_bottom = 28\n", "missing"),
])
def test_a_garbled_candidates_file_fails(tmp_path, text, message):
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        benchmark.read_candidates(path)
    with pytest.raises(BenchError, match="no candidates file"):
        benchmark.read_candidates(tmp_path / "missing.toml")


def test_an_unknown_or_garbled_candidate_value_fails(base, tmp_path):
    path = benchmark.write_candidates(tmp_path / "candidates.toml", [base], SIZING, 1, 0, "a test")
    path.write_text(path.read_text() + "ladder_middle = 3\n")
    with pytest.raises(BenchError, match="unknown ladder_middle"):
        benchmark.read_candidates(path)
    path = benchmark.write_candidates(tmp_path / "candidates.toml", [base], SIZING, 1, 0, "a test")
    path.write_text(re.sub(r"ladder_offset = \d+", "ladder_offset = 0", path.read_text()))
    _, found = benchmark.read_candidates(path)
    with pytest.raises(BenchError, match="offset"):
        benchmark.checked(found, tmp_path / "sizings")


def test_the_equations_without_tables_fail(base, tmp_path):
    with pytest.raises(TableError):
        benchmark.equation_trips([base], [CORNERS["tt_27"]], 1, tmp_path)


# the run

def run_bench(monkeypatch, tmp_path, spice_failures):
    def spice(netlist, settings, centres, corners, workers, folder, step, nodes):
        assert "ladder_bottom" in netlist and len(settings) == 2
        trips = {key: (fall + 0.001, rise - 0.002) for key, (fall, rise) in centres.items() if key not in spice_failures}
        return trips, dict.fromkeys(spice_failures, "no crossing"), {"loading": 1.0, "solving": 4.0, "loads": 1}

    monkeypatch.setattr(benchmark, "equation_trips", fake_equations(set()))
    monkeypatch.setattr(benchmark.window, "spice_trips", spice)
    return benchmark.main(["--count", "2", "--limits", str(CASES / "limits_tt_27.toml"), "--folder", str(tmp_path),
                           "--workers", "1"])


def test_a_run_prints_the_worst_differences_and_passes(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, set()) == 0
    printed = capsys.readouterr().out
    assert "largest falling trip difference, equations less ngspice: -1.00 mV" in printed
    assert "largest rising trip difference, equations less ngspice: +2.00 mV" in printed
    assert "failed candidate-corners: 0" in printed
    assert (tmp_path / "candidates.toml").is_file() and (tmp_path / "trips.txt").is_file()


def test_a_run_with_a_failed_candidate_corner_fails(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, {(1, "tt_27")}) == 1
    printed = capsys.readouterr().out
    assert "failed: candidate 1 at tt_27, ngspice: no crossing" in printed
    assert "failed candidate-corners: 1" in printed


# ngspice

@pytest.fixture(scope="module")
def committed_trips(base, trip_nodes, tmp_path_factory):
    """The committed netlist's trips at tt_27 by the whole-block sweep of the reference decks, round the equations'."""
    kit, corner = Kit(), CORNERS["tt_27"]
    block = equations.block_at(base, Tables(ROOT / "build/lut"), corner, kit)
    fall = block.trip(True)
    rise = block.trip(False, guess=fall + 0.1)
    found = reference.centred_trip(kit, corner, (ROOT / "cells/por.spice").read_text(), tmp_path_factory.mktemp("block"),
                                   fall, rise, trip_nodes, 0.002, 2e-4)
    return found["fall_v"], found["rise_v"]


@pytest.fixture(scope="module")
def trip_nodes(base):
    """The equations' node voltages at the committed sizing's trips at tt_27, the windows' initial guess."""
    from odewear.model import fast

    return fast.evaluate(fast.Engine(ROOT / "build/lut"), [base], ["tt_27"], sigma=False, hold=False,
                         timing=False)[0]["tt_27"].nodes


@pytest.fixture(scope="module")
def windowed_trips(committed_trips, trip_nodes, tmp_path_factory):
    netlist = (ROOT / "cells/por.spice").read_text()
    with Session(CORNERS["tt_27"], window.body(netlist), folder=tmp_path_factory.mktemp("plain")) as session:
        result = session.run(window.request({}, *committed_trips, trip_nodes))
    assert result.ok, result.reason
    return window.trips(result.values)


@pytest.mark.slow
def test_the_windowed_sweep_finds_the_block_sweeps_trips(committed_trips, windowed_trips):
    assert windowed_trips == pytest.approx(committed_trips, abs=1e-4)


@pytest.mark.slow
def test_the_swept_netlist_set_by_alterparam_trips_as_the_committed_netlist(base, committed_trips, windowed_trips,
                                                                             trip_nodes, tmp_path):
    # the netlist's own values differ from the committed sizing's, so only a re-evaluated .if gives its trips
    other = copy.deepcopy(base)
    for section, key, step in (("ladder", "bottom", 2), ("ladder", "top", -2), ("ncell", "units", 1), ("pcell", "ratio", 2)):
        other[section][key] += step
    other["ncell"]["length"] = 10.0
    netlist = render(other, "swept", most_of([base, other]))
    with Session(CORNERS["tt_27"], window.body(netlist), folder=tmp_path, kit=window.ConditionalKit()) as session:
        result = session.run(window.request(parameters(base, benchmark.SWEPT), *committed_trips, trip_nodes))
    assert result.ok, result.reason
    assert window.trips(result.values) == pytest.approx(windowed_trips, abs=1e-4)

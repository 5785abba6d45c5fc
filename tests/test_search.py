import copy
import math
import signal
import sqlite3
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest

from odewear.search import choose, least_area as search
from odewear.model.fast import Figures
from odewear.model.timing import Stimuli
from odewear.kit import read_corners
from odewear.spice.bench import trip_bench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/por.limits.toml"
SPACE = ROOT / "sizing/search.toml"
TABLES = ROOT / "build/lut"
SMALL = CASES / "search_small.toml"
SMALL_CORNERS = ("tt_27", "ss_m40", "fs_m40")
STIMULI = Stimuli(supply=3.3, dip_supply=2.0, dip=300e-9, edge=10e-9, brownout_edge=1e-6, brownout_supply=2.0,
                  ramp_supply=3.3, rise=10e-6, load=2e-12, detect=20e-6, ramp_low=0.3, window=2.85)


@pytest.fixture(scope="module")
def budgets():
    return search.read_budgets(LIMITS, STIMULI)


@pytest.fixture(scope="module")
def space():
    return search.read_space(SPACE)


# the space

def test_space_reads_the_committed_file(space):
    assert space.seed >= 0 and space.trials >= 1 and space.batch >= 1
    assert ("ladder", "bottom") in space.counts and ("ladder", "offset") not in space.counts
    assert ("mirror", "units") in space.counts


def test_missing_space_fails_naming_it(tmp_path):
    with pytest.raises(search.SearchError, match="no search space .*absent.toml"):
        search.read_space(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = [\n", "cannot be read"),
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\n", "batch is missing"),
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\nbatch = 2\n[counts.ladder]\nbottom = [2.5, 40]\n",
     "not a pair of whole numbers"),
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\nbatch = 2\n[counts.ladder]\nbottom = [40, 20]\n",
     "low then high"),
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\nbatch = 2\n[counts.ladder]\noffset = [1, 2]\n",
     "set by centring"),
    ("base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\nbatch = 2\n[counts.nokit]\nunits = [1, 2]\n",
     "no \\[nokit\\]"),
    ("base = 'tests/cases/por_garbled.toml'\nseed = 1\ntrials = 4\nbatch = 2\n", "base sizing"),
])
def test_garbled_space_fails(text, message, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "space.toml"
    path.write_text(text)
    with pytest.raises(search.SearchError, match=message):
        search.read_space(path)


@pytest.mark.parametrize("part, key, bounds", [("counts", "resistors", "[10, 20]"), ("counts", "tap", "[2, 6]"),
                                               ("lengths", "kill_length", "[0.5, 1]")])
def test_the_supply_section_is_never_sampled(tmp_path, monkeypatch, part, key, bounds):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "space.toml"
    path.write_text(f"base = 'sizing/por_first.toml'\nseed = 1\ntrials = 4\nbatch = 2\n[{part}.supply]\n{key} = {bounds}\n")
    with pytest.raises(search.SearchError, match=f"{part}.supply.{key} is not sampled"):
        search.read_space(path)


def test_each_candidate_carries_the_base_supply_section_whole(space):
    assert space.base["supply"]["resistors"] > 0
    values = {("ladder", "top"): 40, ("output", "length"): 1.0, ("mirror", "units"): 3}
    sizing = search.sizing_of(space, values)
    assert sizing["supply"] == space.base["supply"] and sizing["supply"] is not space.base["supply"]
    assert list(sizing) == list(space.base)


def test_space_outside_the_base_sizing_fails(space):
    narrowed = copy.deepcopy(space)
    narrowed.counts["ncell", "units"] = (5, 6)
    with pytest.raises(search.SearchError, match="ncell.units = 4 is outside 5 to 6"):
        search.base_values(narrowed, {"nfet": [0.5, 1, 2, 4, 8, 10, 15, 20], "pfet": [0.5, 1, 2, 4, 8, 10, 15, 20]})


# the budgets come from the specification

def test_budgets_follow_the_specification(budgets):
    assert budgets.fall == pytest.approx((2.55 + search.TRIP_MARGIN, 2.85 - search.TRIP_MARGIN))
    assert budgets.hyst == (50, 150)
    assert budgets.quiescent_ua == pytest.approx(4.5)
    assert budgets.sigma_limit_mv == pytest.approx(40)
    assert not hasattr(budgets, "sigma_mv")


def test_the_trip_margin_is_at_least_twice_the_latest_bench_difference():
    assert search.TRIP_MARGIN >= 2 * 1.37e-3


def moved_limits(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_budgets_move_with_the_rows(tmp_path):
    path = moved_limits(tmp_path, "min = 2.55\nmax = 2.85", "min = 2.45\nmax = 2.95")
    assert search.read_budgets(path, STIMULI).fall == pytest.approx((2.45 + search.TRIP_MARGIN,
                                                                     2.95 - search.TRIP_MARGIN))


@pytest.mark.parametrize("case, message", [
    (None, "no specification"),
    ("garbled", "cannot be read"),
    (CASES / "limits_no_iq.toml", "0 binding rows of iq.idd_ua"),
])
def test_bad_specification_fails_naming_it(case, message, tmp_path):
    path = tmp_path / "limits.toml"
    if case == "garbled":
        path.write_text("[[spec]\nname =")
    elif case is not None:
        path = case
    with pytest.raises(search.SearchError, match=message):
        search.read_budgets(path, STIMULI)


# constraints

def corner_figures(name, fall=2.70, hyst=80.0, idd=1.0, sigma=25.0):
    return Figures(name, fall_v=fall, rise_v=fall + hyst / 1000, hyst_mv=hyst, idd_ua=idd, idd_restored_ua=idd,
                   fall_restored_v=fall, parts_ua={"ladder": 0.8}, parts_restored_ua={"ladder": 1.0}, sigma_mv=sigma,
                   timing={"fall": 500e-9, "detect": 10e-6, "peak": 0.3, "threshold": 0.6, "charge": 1.9e-12})


def figure_set(changes=None):
    found = {name: corner_figures(name) for name in ("tt_27", "ss_m40", "fs_m40")}
    for (name, key), value in (changes or {}).items():
        setattr(found[name], key, value)
    return found


SIZING = {"ladder": {"bottom": 28, "offset": 1, "group": 2, "top": 36}}


def test_a_good_candidate_meets_every_constraint(budgets):
    found = search.violations(figure_set(), SIZING, budgets, 0.01)
    assert set(found) == set(search.NAMES)
    assert all(value <= 0 for value in found.values()), found


@pytest.mark.parametrize("name, key, inside, outside, constraint", [
    ("ss_m40", "hyst_mv", 50.1, 49.9, "hyst_low"),
    ("tt_27", "hyst_mv", 149.9, 150.1, "hyst_high"),
    ("ss_m40", "idd_restored_ua", 4.49, 4.51, "quiescent"),
    ("tt_27", "sigma_mv", 39.9 / search.SIGMA_SCALE, 40.1 / search.SIGMA_SCALE, "sigma"),
])
def test_a_figure_just_past_its_budget_fails(budgets, name, key, inside, outside, constraint):
    assert search.violations(figure_set({(name, key): inside}), SIZING, budgets, 0.01)[constraint] <= 0
    assert search.violations(figure_set({(name, key): outside}), SIZING, budgets, 0.01)[constraint] > 0


# the falling trip with three sigma of its own corner

def spread(sigma_mv):
    return 3 * search.SIGMA_SCALE * sigma_mv / 1000


def edge(side, sigma_mv, past):
    """The falling trip whose three sigma lies 0.1 mV past the window's bottom (side -1) or top (+1) less the margin,
    or 0.1 mV inside it."""
    bound = 2.85 - search.TRIP_MARGIN if side > 0 else 2.55 + search.TRIP_MARGIN
    return bound - side * spread(sigma_mv) + side * (1e-4 if past else -1e-4)


@pytest.mark.parametrize("name, key", [("ss_m40", "fall_v"), ("fs_m40", "fall_restored_v")])
@pytest.mark.parametrize("side, constraint", [(-1, "fall_low"), (1, "fall_high")])
def test_the_trip_with_three_sigma_just_past_the_margin_fails(budgets, name, key, side, constraint):
    inside = search.violations(figure_set({(name, key): edge(side, 25.0, False)}), SIZING, budgets, 0.01)
    outside = search.violations(figure_set({(name, key): edge(side, 25.0, True)}), SIZING, budgets, 0.01)
    assert inside[constraint] <= 0 < outside[constraint]


@pytest.mark.parametrize("key", ["fall_v", "fall_restored_v"])
@pytest.mark.parametrize("side, constraint", [(-1, "fall_low"), (1, "fall_high")])
def test_each_corner_takes_its_own_sigma(budgets, key, side, constraint):
    # the trip sits at the edge for 25 mV, and only its own corner's sigma moves it past
    changes = {("fs_m40", key): edge(side, 25.0, False), ("tt_27", "sigma_mv"): 26.0, ("ss_m40", "sigma_mv"): 26.0}
    assert search.violations(figure_set(changes), SIZING, budgets, 0.01)[constraint] <= 0
    changes["fs_m40", "sigma_mv"] = 25.1
    assert search.violations(figure_set(changes), SIZING, budgets, 0.01)[constraint] > 0


@pytest.mark.parametrize("first, second", [(2.60, 2.58), (2.58, 2.60)])
def test_the_worst_corner_counts_in_either_order(budgets, first, second):
    found = search.violations(figure_set({("ss_m40", "fall_v"): first, ("fs_m40", "fall_v"): second}), SIZING,
                              budgets, 0.01)
    low = budgets.fall[0]
    assert found["fall_low"] == pytest.approx((low - (2.58 - spread(25.0))) / low)


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_the_widest_spread_counts_in_either_order(budgets, first, second):
    changes = {("ss_m40", "fall_v"): 2.78, ("fs_m40", "fall_v"): 2.78, ("ss_m40", "sigma_mv"): first,
               ("fs_m40", "sigma_mv"): second}
    found = search.violations(figure_set(changes), SIZING, budgets, 0.01)
    high = budgets.fall[1]
    assert found["fall_high"] == pytest.approx((2.78 + spread(30.0) - high) / high)


@pytest.mark.parametrize("sigma_mv, met", [(20.5, True), (20.7, False)])
def test_trial_794s_spread_centred_leaves_about_20_mV_of_sigma(budgets, sigma_mv, met):
    # 2.627 V to 2.795 V centred in the window leaves 66 mV a side, so (66 mV - 4.2 mV) / 3 = 20.6 mV
    changes = {("ss_m40", "fall_v"): 2.70 + 0.084, ("fs_m40", "fall_v"): 2.70 - 0.084}
    changes.update({(name, "sigma_mv"): sigma_mv / search.SIGMA_SCALE for name in ("tt_27", "ss_m40", "fs_m40")})
    found = search.violations(figure_set(changes), SIZING, budgets, 0.01)
    assert (found["fall_low"] <= 0 and found["fall_high"] <= 0) == met
    assert (found["fall_low"] > 0 and found["fall_high"] > 0) == (not met)


@pytest.mark.parametrize("name", ["ss_m40", "fs_m40"])
def test_a_corner_without_its_sigma_fails_the_trip(budgets, name):
    found = search.violations(figure_set({(name, "sigma_mv"): math.nan}), SIZING, budgets, 0.01)
    assert found["fall_low"] == search.FAILED and found["fall_high"] == search.FAILED


def test_another_window_in_the_limits_moves_the_trip_budget(budgets, tmp_path):
    moved = search.read_budgets(moved_limits(tmp_path, "min = 2.55\nmax = 2.85", "min = 2.45\nmax = 2.95"), STIMULI)
    changes = {("ss_m40", "fall_v"): 2.80}
    assert search.violations(figure_set(changes), SIZING, budgets, 0.01)["fall_high"] > 0
    assert search.violations(figure_set(changes), SIZING, moved, 0.01)["fall_high"] <= 0


def test_another_sigma_limit_moves_the_sigma_budget(budgets, tmp_path):
    moved = search.read_budgets(moved_limits(tmp_path, "max = 0.040", "max = 0.030"), STIMULI)
    changes = {("tt_27", "sigma_mv"): 35.0 / search.SIGMA_SCALE}
    assert search.violations(figure_set(changes), SIZING, budgets, 0.01)["sigma"] <= 0
    assert search.violations(figure_set(changes), SIZING, moved, 0.01)["sigma"] > 0


def test_the_ladder_current_restored_has_its_own_budget(budgets):
    found = figure_set()
    found["ss_m40"].parts_restored_ua = {"ladder": 1.31}
    assert search.violations(found, SIZING, budgets, 0.01)["ladder"] > 0


def test_a_short_ladder_misses_the_ratio(budgets):
    short = {"ladder": {"bottom": 6, "offset": 1, "group": 2, "top": 8}}
    assert search.violations(figure_set(), short, budgets, 0.01)["ratio"] > 0


def test_a_failed_corner_fails_every_constraint(budgets):
    found = figure_set()
    found["fs_m40"].failures.append("trip: did not converge")
    assert all(value == search.FAILED for value in search.violations(found, SIZING, budgets, 0.01).values())


def test_a_missing_figure_is_never_met(budgets):
    assert search.violations(figure_set({("tt_27", "sigma_mv"): math.nan}), SIZING, budgets, 0.01)["sigma"] > 0


# the storage

def test_garbled_storage_fails_naming_it(tmp_path):
    path = tmp_path / "search.db"
    path.write_text("not a database\n" * 100)
    with pytest.raises(search.SearchError, match=f"{path} is not a search storage"):
        search.open_study(path, 1)


def test_another_database_is_not_a_storage(tmp_path):
    path = tmp_path / "search.db"
    with sqlite3.connect(path) as connection:
        connection.execute("create table unrelated (value)")
    with pytest.raises(search.SearchError, match="holds no Optuna study"):
        search.open_study(path, 1)


def test_resume_without_storage_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no search storage .* to resume"):
        search.open_study(tmp_path / "absent.db", 1, resume=True)


def test_another_seed_is_refused(tmp_path):
    search.open_study(tmp_path / "search.db", 1)
    with pytest.raises(search.SearchError, match="seed 1, not 2"):
        search.open_study(tmp_path / "search.db", 2)


# a killed search resumes

def complete(path):
    if not path.is_file():
        return 0
    try:
        with sqlite3.connect(path) as connection:
            return connection.execute("select count(*) from trials where state = 'COMPLETE'").fetchone()[0]
    except sqlite3.OperationalError:
        return 0


def run_search(storage, tables, *extra):
    command = [sys.executable, "-m", "odewear.cli", "search", "--space", str(SMALL), "--storage", str(storage),
               "--tables", str(tables), "--limits", str(LIMITS), "--workers", "1"]
    return command + [item for name in SMALL_CORNERS for item in ("--corner", name)] + list(extra)


def trial_record(storage):
    study = optuna.load_study(study_name=search.STUDY, storage=f"sqlite:///{storage}")
    return [(trial.params, trial.value) for trial in study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))]


@pytest.mark.slow
def test_a_killed_search_resumes_with_no_trial_lost(tmp_path):
    if not all((TABLES / f"{name}.npz").is_file() for name in SMALL_CORNERS):
        pytest.fail(f"the device tables are not in {TABLES}: run make tables")
    # the search loads every table in its folder, so it gets a folder of its own corners' tables
    tables = tmp_path / "lut"
    tables.mkdir()
    for name in SMALL_CORNERS:
        (tables / f"{name}.npz").symlink_to(TABLES / f"{name}.npz")
    whole, broken = tmp_path / "whole.db", tmp_path / "broken.db"
    done = subprocess.run(run_search(whole, tables), cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode in (0, 1), done.stderr
    assert "8 trials" in done.stdout, done.stdout + done.stderr

    process = subprocess.Popen(run_search(broken, tables), cwd=ROOT, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    try:
        for _ in range(1800):
            if complete(broken) >= 3 or process.poll() is not None:
                break
            time.sleep(0.1)
        assert process.poll() is None, "the search ended before it could be killed"
        process.send_signal(signal.SIGKILL)
        process.wait(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
    kept = complete(broken)
    assert 3 <= kept < 8

    resumed = subprocess.run(run_search(broken, tables, "--resume"), cwd=ROOT, capture_output=True, text=True,
                             timeout=900)
    assert "8 trials" in resumed.stdout, resumed.stdout + resumed.stderr
    found = trial_record(broken)
    assert len(found) == 8
    assert found == trial_record(whole)


# choosing

def test_bench_rows_hold_every_transient_row():
    rows = choose.bench_rows(LIMITS)
    assert rows["glitch", "rst_min_ratio"] == (0.5, math.inf)
    assert rows["brownout", "detect_us"] == (-math.inf, 20)
    assert rows["ramp_10us", "low_to_2v55"] == (-math.inf, 0.3)
    assert ("trip", "fall_v") in rows and rows["trip", "fall_v"] == (2.55, 2.85)


@pytest.mark.parametrize("fall, met", [(2.5501, True), (2.5499, False), (2.8499, True), (2.8501, False)])
def test_a_simulated_trip_just_past_the_window_misses(fall, met):
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]
    rows = choose.bench_rows(LIMITS)
    misses = choose.trip_misses({(0, "tt_27"): (fall, fall + 0.08)}, {}, 0, corners, rows)
    assert (not misses) == met


def test_a_failed_simulation_is_a_miss():
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]
    misses = choose.trip_misses({}, {(0, "tt_27"): "no crossing"}, 0, corners, choose.bench_rows(LIMITS))
    assert misses == ["trip at tt_27: no crossing"]


def test_sample_sigma_is_the_spread_of_the_samples():
    found = [(seed, (2.70 + 0.01 * value, 2.78), None) for seed, value in enumerate((-1, 0, 1, 2))]
    mean, sigma, lowest, highest = choose.sample_sigma(found)
    # 0.01 times the sample deviation of -1, 0, 1, 2: sqrt(5 / 3)
    assert sigma == pytest.approx(0.01 * math.sqrt(5 / 3))
    assert mean == pytest.approx(2.705) and lowest == pytest.approx(2.69) and highest == pytest.approx(2.72)


def test_a_failed_sample_fails_the_sigma():
    with pytest.raises(choose.ChooseError, match="1 mismatch samples failed"):
        choose.sample_sigma([(1, (2.7, 2.8), None), (2, None, "no crossing"), (3, (2.71, 2.8), None)])


def test_centring_moves_the_offset_the_right_way(monkeypatch):
    corners = [corner for corner in read_corners(LIMITS) if corner.name in ("tt_27", "ff_125")]
    spread = {"tt_27": 0.0, "ff_125": -0.06}

    # the nmos cell's trip, inversely proportional to tap_n's ratio: 2.70 V at tt_27 with an offset of 4
    def simulated(sizings, engine, chosen, workers, folder):
        ladder = sizings[0]["ladder"]
        ratio = ladder["bottom"] / (ladder["bottom"] + ladder["offset"] + ladder["top"])
        return {(0, corner.name): (2.70 * (28 / 68) / ratio + spread[corner.name], 0.0) for corner in chosen}, {}

    monkeypatch.setattr(choose, "simulated_trips", simulated)
    # the middle of the two corners is the tt_27 trip less 30 mV, so 2.67 V wants the offset of 4
    for offset in (1, 7):
        sizing = {"ladder": {"bottom": 28, "offset": offset, "group": 2, "top": 36}}
        chosen, trips, tried = choose.centre_ladder(sizing, None, corners, 2.67, 1, "unused")
        assert chosen["ladder"] == {"bottom": 28, "offset": 4, "group": 2, "top": 36}
        assert offset in tried and 4 in tried


def test_centring_follows_a_trip_that_falls_with_the_offset(monkeypatch):
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]

    def simulated(sizings, engine, chosen, workers, folder):
        return {(0, "tt_27"): (2.90 - 0.05 * sizings[0]["ladder"]["offset"], 0.0)}, {}

    monkeypatch.setattr(choose, "simulated_trips", simulated)
    sizing = {"ladder": {"bottom": 28, "offset": 2, "group": 2, "top": 36}}
    assert choose.centre_ladder(sizing, None, corners, 2.70, 1, "unused")[0]["ladder"]["offset"] == 4


def test_centring_gives_up_past_its_bracket(monkeypatch):
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]
    monkeypatch.setattr(choose, "simulated_trips",
                        lambda sizings, *rest: ({(0, "tt_27"): (2.0 + 0.001 * sizings[0]["ladder"]["offset"], 0.0)}, {}))
    with pytest.raises(choose.ChooseError, match="brackets the target"):
        choose.centre_ladder({"ladder": {"bottom": 30, "offset": 1, "group": 2, "top": 34}}, None, corners, 2.70, 1,
                             "unused")


@pytest.mark.parametrize("fall, met", [(2.7049, True), (2.7051, False), (2.6951, True), (2.6949, False)])
def test_a_closed_loop_trip_just_past_the_agreement_misses(fall, met, monkeypatch):
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]
    monkeypatch.setattr(choose, "trip_bench", lambda *rest: ((fall, 2.78), None))
    closed, misses = choose.closed_loop_misses("", {"tt_27": (2.70, 2.78)}, corners, choose.bench_rows(LIMITS), 1,
                                               "unused", kit=object())
    assert closed == {"tt_27": (fall, 2.78)}
    assert (not misses) == met


def test_a_closed_loop_run_that_cannot_be_judged_is_a_miss(monkeypatch):
    corners = [corner for corner in read_corners(LIMITS) if corner.name == "tt_27"]
    monkeypatch.setattr(choose, "trip_bench", lambda *rest: (None, "the transient starts with xdut.en at 1.512e+04 V"))
    closed, misses = choose.closed_loop_misses("", {"tt_27": (2.70, 2.78)}, corners, choose.bench_rows(LIMITS), 1,
                                               "unused", kit=object())
    assert closed == {}
    assert misses == ["closed loop trip at tt_27: the transient starts with xdut.en at 1.512e+04 V"]


@pytest.mark.slow
def test_a_start_at_3v3_puts_trial_721_outside_the_rails(tmp_path):
    from odewear.kit import Kit
    from odewear.netlist import render
    from odewear.spice.bench import trip_bench
    from odewear.spice.deck import compose
    from odewear.spice.rails import RailError
    from odewear.spice.runner import batch

    corner = next(corner for corner in read_corners(LIMITS) if corner.name == "tt_27")
    kit = Kit()
    sizing = search.read_sizing(CASES / "por_trial721.toml")
    # only the start of the run is read, so the sweeps are ten times as fast and the supply settles a tenth as long
    deck = compose(kit.header(corner), render(sizing, "tests/cases/por_trial721.toml"),
                   (CASES / "trip_from_3v3.sp").read_text(), {"sweep": "5m", "settle": "0.2m"})
    with pytest.raises(RailError, match="the transient starts with xdut."):
        batch(deck, tmp_path / "721")
    sizing = search.read_sizing(ROOT / "sizing/por_first.toml")
    found, reason = trip_bench(render(sizing, "sizing/por_first.toml"), kit, corner, tmp_path / "first")
    assert reason is None and 2.55 <= found[0] <= 2.85


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_gives_each_figure_from_least_to_greatest_in_either_order(order):
    corners = ("tt_27", "ss_m40", "ff_125")
    found = choose.Simulated(1, {}, 0.0, trips={name: (2.70, 2.78) for name in corners},
                             closed={name: (2.70, 2.78) for name in corners})
    found.benches = [("brownout", name, "detect_us", value, value <= 20) for name, value in
                     list(zip(corners, (8.6, 20.2, 5.9)))[::order]]
    figures = {name: Figures(name, fall_v=2.70, rise_v=2.78, hyst_mv=80, idd_ua=1.0, sigma_mv=28.0)
               for name in corners}
    text = choose.report(found, figures, (2.70, 0.027, 2.65, 2.76), 40)
    assert "brownout.detect_us at 3 corners: 5.9 (ff_125) to 20.2 (ss_m40), 1 MISSED" in text


# the detection and the charge on the ramp

def timed(changes):
    found = figure_set()
    for (name, key), value in changes.items():
        found[name].timing = {**found[name].timing, key: value}
    return found


@pytest.mark.parametrize("name", ["ss_m40", "tt_27"])
@pytest.mark.parametrize("charge, met", [(1.6e-12 * (1 + 1e-6), True), (1.6e-12 * (1 - 1e-6), False)])
def test_a_charge_just_past_its_margin_fails(budgets, name, charge, met):
    # 2 pF from rst_n at 0.3 V over the ramp's tolerance of 1.5 to vdd at 1.0 V
    assert (search.violations(timed({(name, "charge"): charge}), SIZING, budgets, 0.01)["charge"] <= 0) == met


@pytest.mark.parametrize("first, second", [(1.55e-12, 1.58e-12), (1.58e-12, 1.55e-12)])
def test_the_least_charge_counts_in_either_order(budgets, first, second):
    found = search.violations(timed({("ss_m40", "charge"): first, ("fs_m40", "charge"): second}), SIZING, budgets,
                              0.01)
    assert found["charge"] == pytest.approx((1.6e-12 - 1.55e-12) / 1.6e-12)


@pytest.mark.parametrize("detect, met", [(16e-6 * (1 - 1e-6), True), (16e-6 * (1 + 1e-6), False)])
def test_a_detection_just_past_its_margin_fails(budgets, detect, met):
    # 20 us over the brownout bench's tolerance of 1.25
    assert (search.violations(timed({("fs_m40", "detect"): detect}), SIZING, budgets, 0.01)["delay_slow"] <= 0) == met


@pytest.mark.parametrize("first, second", [(17e-6, 10e-6), (10e-6, 17e-6)])
def test_the_slowest_detection_counts_in_either_order(budgets, first, second):
    found = search.violations(timed({("ss_m40", "detect"): first, ("fs_m40", "detect"): second}), SIZING, budgets,
                              0.01)
    assert found["delay_slow"] == pytest.approx((1.25 * 17e-6 - 20e-6) / 20e-6)


@pytest.mark.parametrize("key, constraint", [("charge", "charge"), ("detect", "delay_slow")])
def test_a_missing_timing_figure_fails_its_row(budgets, key, constraint):
    assert search.violations(timed({("tt_27", key): math.nan}), SIZING, budgets, 0.01)[constraint] == search.FAILED


@pytest.mark.slow
def test_searched_sizing_trips_in_the_window_in_the_trip_bench(tmp_path):
    from odewear.kit import Kit
    from odewear.netlist import render
    from odewear.spice.bench import trip_figures as run

    corner = next(corner for corner in read_corners(LIMITS) if corner.name == "tt_27")
    sizing = search.read_sizing(CASES / "por_trial721.toml")
    found = run(Kit(), corner, render(sizing, "tests/cases/por_trial721.toml"), (ROOT / "benches/trip.sp").read_text(),
                tmp_path)
    assert 2.55 <= found["fall_v"] <= 2.85, found


@pytest.fixture(scope="module")
def brownout_trials(tmp_path_factory):
    """The delay row and the equations' detection at ss_m40 of trials 769 and 794, least-area feasible trials of an
    earlier search, and the brownout bench's detection there, one run of each."""
    from odewear.model import fast
    from odewear.runs.timing import brownout_detection
    from odewear.kit import Kit
    from odewear.netlist import render

    if not all((TABLES / f"{corner.name}.npz").is_file() for corner in read_corners(LIMITS)):
        pytest.fail(f"the device tables are not in {TABLES}: run make tables")
    corners = read_corners(LIMITS)
    slowest = next(corner for corner in corners if corner.name == "ss_m40")
    engine = fast.Engine(TABLES, LIMITS)
    budgets = search.read_budgets(LIMITS, engine.stimuli())
    found = {}
    for trial in (769, 794):
        case = f"tests/cases/por_trial{trial}.toml"
        sizing = search.read_sizing(ROOT / case)
        # the delay row reads the timing figures alone
        figures = fast.evaluate(engine, [sizing], [corner.name for corner in corners], sigma=False, hold=False)[0]
        bench = brownout_detection(Kit().header(slowest), render(sizing, case),
                                   tmp_path_factory.mktemp(f"brownout_{trial}"), ROOT / "benches")
        found[trial] = (search.violations(figures, sizing, budgets, 0.01)["delay_slow"],
                        figures["ss_m40"].timing["detect"], bench)
    return found


@pytest.mark.slow
@pytest.mark.parametrize("trial", [769, 794])
def test_the_detection_agrees_with_the_brownout_bench(brownout_trials, trial):
    from odewear.model.timing import DETECT_TOLERANCE
    from odewear.runs.timing import Point

    _, equation, bench = brownout_trials[trial]
    point = Point("detection", "ss_m40", 1e6 * equation, 1e6 * bench, "us", DETECT_TOLERANCE)
    assert point.agrees, f"trial {trial}: {point.equation:.2f} us against {point.bench:.2f} us"


@pytest.mark.slow
@pytest.mark.parametrize("trial", [769, 794])
def test_a_sizing_within_the_delay_budget_detects_the_brownout_in_time(brownout_trials, trial):
    # trial 769 reads 20.2 us in the bench and trial 794 14.1 us
    violation, _, bench = brownout_trials[trial]
    assert (violation <= 0) == (bench <= 20e-6), f"trial {trial}: {1e6 * bench:.2f} us, delay row {violation:.3f}"


@pytest.mark.slow
def test_the_seed_4242_sample_that_started_outside_the_rails_trips(tmp_path):
    from odewear.kit import Kit
    from odewear.netlist import render

    # from the trip bench that solved its operating point at 3.3 V, this sample held rst_n at 0 V for the whole run
    corner = next(corner for corner in read_corners(LIMITS) if corner.name == "ss_m40")
    netlist = render(search.read_sizing(CASES / "por_trial794.toml"), "tests/cases/por_trial794.toml")
    found, reason = trip_bench(netlist, Kit(), corner, tmp_path, seed=42420015)
    assert reason is None
    assert found == pytest.approx((2.741327, 2.840929), abs=2e-4)


@pytest.mark.slow
def test_the_sample_that_stuck_with_the_trapezoidal_rule_releases(tmp_path):
    from odewear.kit import Kit
    from odewear.netlist import render

    # sample 25 of trial 794 at tt_27
    corner = next(corner for corner in read_corners(LIMITS) if corner.name == "tt_27")
    netlist = render(search.read_sizing(CASES / "por_trial794.toml"), "tests/cases/por_trial794.toml")
    found, reason = trip_bench(netlist, Kit(), corner, tmp_path, seed=25)
    assert reason is None
    assert 2.55 <= found[0] <= 2.85 and found[1] > found[0]

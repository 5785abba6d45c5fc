import math
from pathlib import Path

import pytest

from odewear.spice import runner as spice
from odewear.runs import reference, timing
from odewear.kit import read_corners
from odewear.spice.runner import Pool, Request, Session, SessionError

pytestmark = pytest.mark.slow

LIMITS = Path(__file__).parent.parent / "signoff/por.limits.toml"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}
DEVICE = "@m.xm2.msky130_fd_pr__nfet_g5v0d10v5[delvto]"

# a diode-connected unit fed from a current source, and a second unit biased from a fixed source
BODY = """
.param width=2 length=20 bias=0.5u
ib 0 g {bias}
xm1 g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}
vd d 0 3.3
vg h 0 1.3
xm2 d h 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}
vs s 0 pulse(0 1 1u 1n 1n 5u 10u)
rs s 0 1k
.op
"""


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    with Session(CORNERS["tt_125"], BODY, folder=tmp_path_factory.mktemp("hot")) as session:
        yield session


@pytest.fixture(scope="module")
def room(tmp_path_factory):
    with Session(CORNERS["tt_27"], BODY, folder=tmp_path_factory.mktemp("room")) as session:
        yield session


# design review B4: the temperature survives a reset


def test_temperature_survives_reset(hot, room):
    before = hot.run(Request(vectors=("v(g)",)))["v(g)"]
    hot.run(Request(parameters={"width": 4.0}, vectors=("v(g)",)))
    after = hot.run(Request(parameters={"width": 2.0}, vectors=("v(g)",)))["v(g)"]
    cold = room.run(Request(parameters={"width": 2.0}, vectors=("v(g)",)))["v(g)"]
    assert after == pytest.approx(before, abs=1e-9)
    assert cold - after > 0.02


def test_parameters_reach_the_circuit(hot):
    narrow = hot.run(Request(parameters={"width": 2.0}, vectors=("i(vd)",)))["i(vd)"]
    wide = hot.run(Request(parameters={"width": 4.0}, vectors=("i(vd)",)))["i(vd)"]
    hot.run(Request(parameters={"width": 2.0}))
    assert abs(wide) > 1.5 * abs(narrow)


# design review L5: alter after the last reset, read back; reset discards it


def test_shift_is_applied_after_reset_and_read_back(hot):
    fresh = hot.run(Request(vectors=("i(vd)", DEVICE)))
    aged = hot.run(Request(shifts={DEVICE: 0.05}, vectors=("i(vd)", DEVICE)))
    again = hot.run(Request(vectors=("i(vd)", DEVICE)))
    assert aged.readback[DEVICE] == pytest.approx(fresh[DEVICE] + 0.05, abs=1e-12)
    assert aged[DEVICE] == pytest.approx(fresh[DEVICE] + 0.05, abs=1e-12)
    assert abs(aged["i(vd)"]) < 0.9 * abs(fresh["i(vd)"])
    assert again[DEVICE] == pytest.approx(fresh[DEVICE], abs=1e-12)
    assert again["i(vd)"] == pytest.approx(fresh["i(vd)"], rel=1e-9)


def test_alter_sets_and_reads_back(hot):
    result = hot.run(Request(alters={DEVICE: 0.02}, vectors=(DEVICE,)))
    assert result.readback[DEVICE] == pytest.approx(0.02, abs=1e-12)


# the seed in the deck text keeps one mismatch draw across resets


def test_seed_keeps_the_mismatch_draw(tmp_path):
    draws = {}
    for seed in (7, 8):
        with Session(CORNERS["tt_27"], BODY, folder=tmp_path / f"seed{seed}", seed=seed, mismatch=True) as session:
            first = session.run(Request(vectors=("i(vd)", DEVICE)))
            session.run(Request(parameters={"width": 4.0}))
            second = session.run(Request(parameters={"width": 2.0}, vectors=("i(vd)", DEVICE)))
            assert second[DEVICE] == pytest.approx(first[DEVICE], abs=1e-15)
            assert second["i(vd)"] == pytest.approx(first["i(vd)"], rel=1e-12)
            assert ".param MC_MM_SWITCH=1" in session.deck
            assert f".option seed={seed}" in session.deck
            draws[seed] = first[DEVICE]
    assert draws[7] != 0.0 and draws[7] != draws[8]


# failed candidates give a reason and a log, never a figure


def test_unparsed_line_fails_the_candidate(hot):
    result = hot.run(Request(analyses=("echo surprise",)))
    assert not result.ok and "surprise" in result.reason
    assert result.values == {} and "surprise" in result.log.read_text()
    with pytest.raises(SessionError, match="failed candidate"):
        result["i(vd)"]


@pytest.mark.parametrize("lines, kept", [
    (["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"], 0),
    (["stderr Note: Starting source stepping", "stderr Note: Source stepping completed"], 0),
    (["stderr Note: Starting dynamic gmin stepping"], 1),
    (["stderr Note: Dynamic gmin stepping completed"], 1),
    (["stderr Note: Starting dynamic gmin stepping", "stderr Warning: Dynamic gmin stepping failed",
      "stderr Note: Starting true gmin stepping", "stderr Note: True gmin stepping completed"], 0),
    (["stderr Note: Starting dynamic gmin stepping", "stderr Warning: Dynamic gmin stepping failed",
      "stderr Note: Starting true gmin stepping"], 3),
    (["stderr Note: Starting dynamic gmin stepping", "stderr Warning: Dynamic gmin stepping failed",
      "stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"], 1),
    (["stderr Note: Starting dynamic gmin stepping", "stderr Warning: Dynamic gmin stepping failed"], 2),
])
def test_only_a_completed_stepping_passes(lines, kept):
    assert len(spice.unparsed(lines)) == kept


def test_run_past_its_step_limit_fails(hot):
    result = hot.run(Request(analyses=("tran 1n 100u",), vectors=("v(s)",), steps=300))
    assert not result.ok and "passed 300 steps" in result.reason
    assert result.log.is_file()
    assert hot.run(Request(vectors=("i(vd)",))).ok


def test_run_inside_its_step_limit_passes(hot):
    result = hot.run(Request(analyses=("tran 100n 20u",), vectors=("v(s)",), steps=2000))
    assert result.ok and 200 <= result.steps <= 2000
    assert max(result["v(s)"]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("limit, passes", [(11, True), (10, False)])
def test_step_limit_is_a_count_of_points(hot, limit, passes):
    result = hot.run(Request(analyses=("dc vd 0 1 0.1",), vectors=("i(vd)",), steps=limit))
    assert result.ok is passes
    if passes:
        assert result.steps == 11 and len(result["i(vd)"]) == 11


def test_missing_vector_fails(hot):
    result = hot.run(Request(vectors=("v(nowhere)",)))
    assert not result.ok and "v(nowhere)" in result.reason


def test_broken_circuit_fails_and_the_session_recovers(hot):
    result = hot.run(Request(parameters={"length": -1.0}, vectors=("i(vd)",)))
    assert not result.ok and result.values == {}
    assert hot.run(Request(parameters={"length": 20.0}, vectors=("i(vd)",))).ok


def test_singular_circuit_fails(tmp_path):
    loop = ".param first=1\nva a 0 {first}\nvb a 0 2\nra a 0 1k\n.op\n"
    with Session(CORNERS["tt_27"], loop, folder=tmp_path) as session:
        result = session.run(Request(vectors=("v(a)",)))
    assert not result.ok and result.values == {}


def test_worker_that_dies_fails_its_candidate(room):
    room.process.kill()
    room.process.join()
    result = room.run(Request(vectors=("i(vd)",)))
    assert not result.ok and "worker ended" in result.reason
    assert room.run(Request(vectors=("i(vd)",))).ok


@pytest.mark.parametrize("request_, words", [
    (Request(parameters={"width": math.nan}), "finite"),
    (Request(parameters={"width": "abc"}), "finite"),
    (Request(parameters={"2width": 1.0}), "parameter name"),
    (Request(alters={"@m1[delvto] ; quit": 0.1}), "instance parameter"),
    (Request(alters={DEVICE: 0.1}, shifts={DEVICE: 0.1}), "both"),
    (Request(analyses=("op; quit",)), "one ngspice command"),
    (Request(analyses=("op\nquit",)), "one ngspice command"),
    (Request(saves=("@m1[cgg] ; quit",)), "not a vector to save"),
])
def test_bad_request_is_refused(hot, request_, words):
    with pytest.raises(ValueError, match=words):
        hot.run(request_)


def test_deck_that_does_not_load_fails(tmp_path):
    with pytest.raises(SessionError, match="no session at tt_27"):
        Session(CORNERS["tt_27"], "x1 a b no_such_cell\n.op\n", folder=tmp_path)


# the pool


def test_pool_is_bounded_and_gives_each_worker_its_folder(tmp_path):
    corners = [CORNERS[name] for name in ("tt_27", "ss_125", "ff_m40")]
    requests = [Request(parameters={"width": width}, vectors=("i(vd)",)) for width in (2.0, 4.0)]
    with Pool(BODY, corners, folder=tmp_path, workers=2) as pool:
        results = pool.run(requests)
        assert pool.peak == 2 and pool.loads == 3
        again = pool.run(requests)
        assert pool.loads <= 4
    assert all(set(result) == {"tt_27", "ss_125", "ff_m40"} for result in results)
    assert all(result[name].ok for result in results + again for name in result)
    assert again[1]["ss_125"]["i(vd)"] == results[1]["ss_125"]["i(vd)"]
    folders = sorted(path.name for path in tmp_path.iterdir())
    assert folders == ["worker-0", "worker-1"]
    assert {path.stem for folder in tmp_path.iterdir() for path in folder.glob("*.sp")} == {"tt_27", "ss_125", "ff_m40"}


def test_pool_with_one_worker(tmp_path):
    corners = [CORNERS[name] for name in ("tt_27", "ss_27")]
    with Pool(BODY, corners, folder=tmp_path, workers=1) as pool:
        results = pool.run([Request(vectors=("i(vd)",))])
        assert pool.peak == 1
    assert results[0]["tt_27"]["i(vd)"] != results[0]["ss_27"]["i(vd)"]


def test_pool_runs_each_corner_its_own_requests(tmp_path):
    corners = [CORNERS[name] for name in ("tt_27", "ss_27")]
    requests = {"tt_27": [Request(parameters={"width": 2.0}, vectors=("i(vd)",))],
                "ss_27": [Request(parameters={"width": width}, vectors=("i(vd)",)) for width in (2.0, 4.0)]}
    with Pool(BODY, corners, folder=tmp_path, workers=2) as pool:
        found = pool.run_each(requests)
        same = pool.run([Request(parameters={"width": 2.0}, vectors=("i(vd)",))])
        assert pool.loading > 0 and pool.solving > 0
    assert [len(found[name]) for name in ("tt_27", "ss_27")] == [1, 2]
    assert found["ss_27"][1]["i(vd)"] != found["ss_27"][0]["i(vd)"]
    assert found["tt_27"][0]["i(vd)"] == pytest.approx(same[0]["tt_27"]["i(vd)"], rel=1e-12)


def test_pool_without_requests_for_a_corner_fails(tmp_path):
    with Pool(BODY, [CORNERS["tt_27"], CORNERS["ss_27"]], folder=tmp_path, workers=1) as pool:
        with pytest.raises(ValueError, match="no requests for corner ss_27"):
            pool.run_each({"tt_27": [Request(vectors=("i(vd)",))]})


def test_pool_needs_a_worker(tmp_path):
    with pytest.raises(ValueError, match="one worker"):
        Pool(BODY, [CORNERS["tt_27"]], folder=tmp_path, workers=0)


# one deck by ngspice -b

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
{extra}
.endc
.end
"""
NEVER = "dc v1 0 1 0.1\nmeas dc never when v(b)=5"


def test_batch_returns_the_log_of_a_deck_that_runs(tmp_path):
    log = spice.batch(DIVIDER.format(extra=""), tmp_path / "new" / "folder")
    assert "v(b) = 5.0000000000e-01" in log
    assert (tmp_path / "new" / "folder" / "run.log").read_text() == log


def test_batch_fails_on_a_voiding_line(tmp_path):
    with pytest.raises(spice.BatchError, match="failed"):
        spice.batch(DIVIDER.format(extra=NEVER), tmp_path)


@pytest.mark.parametrize("runner", [spice.batch, reference.run, timing.run])
def test_every_single_run_fails_with_the_runner_s_error(runner, tmp_path):
    with pytest.raises(spice.BatchError, match="ngspice failed in"):
        runner(DIVIDER.format(extra=NEVER), tmp_path)


def test_batch_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.BatchError, match="not on this machine"):
        spice.batch(DIVIDER.format(extra=""), tmp_path / "run")

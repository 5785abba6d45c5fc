import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odewear.spice import rails

ROOT = Path(__file__).parent.parent
STANDIN = Path(__file__).parent / "cases" / "standin_por.spice"
VALUE = re.compile(r"(?m)^(\w+)\s+=\s+(\S+)")

# The stand-ins switch ideally, so that no capacitor makes ngspice shorten its step at the edge. The harness bounds
# the step to resolve them, where the block's own capacitances do that in a real run.
ONE_COPY = ("trip",)
STEP = {"trip": "10u", "iq": "1u", "ramp_10us": "10n", "ramp_10ms": "1u", "brownout": "10n", "glitch": "10n"}


def run_bench(bench, low, high, folder):
    """The bench with one stand-in cell on its copy loaded to vss and another on its copy loaded to vdd."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench in ONE_COPY:
        assert low == high, f"benches/{bench}.sp has one copy of por"
        text, count = re.subn(r"(?m)^(xdut\s.*\s)por\s*$", rf"\g<1>{low}", text)
        assert count == 1, f"benches/{bench}.sp has no xdut copy of por"
    else:
        text, count_low = re.subn(r"(?m)^(xlow\s.*\s)por\s*$", rf"\g<1>{low}", text)
        text, count_high = re.subn(r"(?m)^(xhigh\s.*\s)por\s*$", rf"\g<1>{high}", text)
        assert count_low == 1 and count_high == 1, f"benches/{bench}.sp has no xlow and xhigh copies of por"
    text, count_step = re.subn(r"(?m)^(\.tran\s+\S+\s+\S+\s+0\s+)\S+\s*$", rf"\g<1>{STEP[bench]}", text)
    assert count_step == 1, f"benches/{bench}.sp has no .tran with a largest step"
    title, rest = text.split("\n", 1)
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n.include {STANDIN}\n.param vdd=3.3\n{rest}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in VALUE.findall(log) if _number(value)}, log


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ramps

@pytest.mark.parametrize("bench", ["ramp_10us", "ramp_10ms"])
def test_clean_release_reads_its_trip(bench, tmp_path):
    found, log = run_bench(bench, "por_clean", "por_clean", tmp_path)
    assert found["release_v"] == pytest.approx(2.70, abs=0.01), log
    # the window ends where the release edge rises through 0.15 V, so a clean release reads up to that
    assert found["glitch_v"] <= 0.16
    assert found["low_to_2v55"] < 0.05


@pytest.mark.parametrize("bench", ["ramp_10us", "ramp_10ms"])
def test_pulse_during_the_ramp_is_caught(bench, tmp_path):
    found, log = run_bench(bench, "por_pulse", "por_clean", tmp_path)
    assert found["glitch_v"] == pytest.approx(0.8, abs=0.02), log


@pytest.mark.parametrize("bench", ["ramp_10us", "ramp_10ms"])
def test_lasting_partial_rise_passes_the_locked_figure_and_fails_the_project_one(bench, tmp_path):
    found, log = run_bench(bench, "por_plateau", "por_clean", tmp_path)
    assert found["glitch_v"] < 0.3, log
    assert found["low_to_2v55"] == pytest.approx(0.8, abs=0.02)
    assert found["release_v"] == pytest.approx(2.65, abs=0.01)


@pytest.mark.parametrize("bench", ["ramp_10us", "ramp_10ms"])
def test_early_release_reads_below_the_hold_limit(bench, tmp_path):
    found, log = run_bench(bench, "por_early", "por_clean", tmp_path)
    assert found["release_v"] == pytest.approx(2.40, abs=0.01), log
    assert found["release_v"] < 2.55


@pytest.mark.parametrize("low, high", [("por_clean", "por_late"), ("por_late", "por_clean")])
def test_ramp_takes_the_lower_release_of_either_copy(low, high, tmp_path):
    found, log = run_bench("ramp_10us", low, high, tmp_path)
    assert found["release_v"] == pytest.approx(2.70, abs=0.01), log


@pytest.mark.parametrize("low, high", [("por_pulse", "por_clean"), ("por_clean", "por_pulse")])
def test_ramp_takes_the_higher_glitch_of_either_copy(low, high, tmp_path):
    found, log = run_bench("ramp_10us", low, high, tmp_path)
    assert found["glitch_v"] == pytest.approx(0.8, abs=0.02), log


def test_ramp_without_release_prints_no_release(tmp_path):
    found, log = run_bench("ramp_10us", "por_stuck", "por_stuck", tmp_path)
    assert "release_v" not in found, log


# trip

def test_trip_reads_the_switching_points(tmp_path):
    found, log = run_bench("trip", "por_window", "por_window", tmp_path)
    assert found["fall_v"] == pytest.approx(2.70, abs=0.002), log
    assert found["rise_v"] == pytest.approx(2.80, abs=0.002)
    assert found["hyst_mv"] == pytest.approx(100, abs=2)


def test_trip_carries_both_loads_on_one_copy():
    lines = [line.split() for line in (ROOT / "benches/trip.sp").read_text().splitlines()]
    copies = [line for line in lines if line and line[0].startswith("x") and line[-1] == "por"]
    assert len(copies) == 1
    output = copies[0][3]
    loads = {(line[1], line[2]) for line in lines if line and line[0].startswith("c") and line[3:] == ["2p"]}
    assert loads == {(output, "0"), (output, "vdd")}


def test_trip_reads_a_wider_window(tmp_path):
    found, log = run_bench("trip", "por_wide", "por_wide", tmp_path)
    assert found["fall_v"] == pytest.approx(2.62, abs=0.002), log
    assert found["rise_v"] == pytest.approx(2.78, abs=0.002)
    assert found["hyst_mv"] == pytest.approx(160, abs=2)


def test_trip_without_release_prints_no_trip(tmp_path):
    found, log = run_bench("trip", "por_stuck", "por_stuck", tmp_path)
    assert "fall_v" not in found and "hyst_mv" not in found, log


# brownout

def test_brownout_reads_the_delays_from_the_supply_edges(tmp_path):
    found, log = run_bench("brownout", "por_window", "por_window", tmp_path)
    # 1.3 V in 1 us: 2.85 V to the 2.70 V trip, and 2.55 V to the 2.80 V release
    assert found["detect_us"] == pytest.approx(0.15 / 1.3, abs=0.02), log
    assert found["release_us"] == pytest.approx(0.25 / 1.3, abs=0.02)


@pytest.mark.parametrize("low, high", [("por_window", "por_wide"), ("por_wide", "por_window")])
def test_brownout_takes_the_slower_copy_of_each_edge(low, high, tmp_path):
    found, log = run_bench("brownout", low, high, tmp_path)
    assert found["detect_us"] == pytest.approx(0.23 / 1.3, abs=0.02), log
    assert found["release_us"] == pytest.approx(0.25 / 1.3, abs=0.02)


def test_brownout_without_detection_prints_no_delay(tmp_path):
    found, log = run_bench("brownout", "por_follow", "por_follow", tmp_path)
    assert "detect_us" not in found, log


# glitch

def test_filtered_block_rides_through_the_dip(tmp_path):
    found, log = run_bench("glitch", "por_filtered", "por_filtered", tmp_path)
    assert found["rst_min_ratio"] > 0.8, log


@pytest.mark.parametrize("low, high", [("por_filtered", "por_window"), ("por_window", "por_filtered")])
def test_glitch_takes_the_lower_ratio_of_either_copy(low, high, tmp_path):
    found, log = run_bench("glitch", low, high, tmp_path)
    assert found["rst_min_ratio"] < 0.05, log


def test_reset_after_the_dip_is_caught(tmp_path):
    found, log = run_bench("glitch", "por_delayed", "por_delayed", tmp_path)
    assert found["rst_min_ratio"] < 0.05, log


# quiescent current

def test_iq_reads_the_supply_current(tmp_path):
    found, log = run_bench("iq", "por_draw3", "por_draw3", tmp_path)
    assert found["idd_ua"] == pytest.approx(3.0, rel=0.01), log


@pytest.mark.parametrize("low, high", [("por_draw3", "por_draw4"), ("por_draw4", "por_draw3")])
def test_iq_takes_the_larger_current_of_either_copy(low, high, tmp_path):
    found, log = run_bench("iq", low, high, tmp_path)
    assert found["idd_ua"] == pytest.approx(4.0, rel=0.01), log


def test_iq_of_a_block_still_in_reset_is_negative(tmp_path):
    found, log = run_bench("iq", "por_held", "por_draw3", tmp_path)
    assert found["idd_ua"] < 0, log


# the threshold cells' resistor nodes

@pytest.mark.parametrize("bench", list(STEP))
def test_every_bench_reads_a_resistor_node_that_leaves_the_rails(bench, tmp_path):
    (tmp_path / "clean").mkdir()
    (tmp_path / "astray").mkdir()
    found, log = run_bench(bench, "por_clean", "por_clean", tmp_path / "clean")
    assert -0.01 < found["cell_low_v"] and found["cell_high_v"] < 3.31, log
    assert rails.problem(log, 3.3) is None
    low, high = ("por_astray", "por_astray") if bench in ONE_COPY else ("por_clean", "por_astray")
    found, log = run_bench(bench, low, high, tmp_path / "astray")
    assert found["cell_low_v"] == pytest.approx(-5.0, abs=0.01), log
    assert "cell_low_v" in rails.problem(log, 3.3)

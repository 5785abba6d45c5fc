import subprocess
from pathlib import Path

import pytest

from odewear.spice.log import values

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def run(bench, cell, folder):
    lines = (ROOT / "benches" / bench).read_text().split("\n")
    deck = "\n".join([lines[0], f".include {CASES / cell}", ".param vdd=3.3", *lines[1:]])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return values(done.stdout)


def test_ramp_catches_a_lasting_partial_rise_that_the_locked_figure_misses(tmp_path):
    found = run("ramp_10us.sp", "por_plateau.spice", tmp_path)
    assert found["glitch_v"] < 0.3
    assert found["low_to_2v55"] == pytest.approx(0.8, abs=1e-3)
    assert found["release_v"] == pytest.approx(2.8, abs=0.01)


def test_ramp_reads_a_hold_just_past_the_limit(tmp_path):
    found = run("ramp_10us.sp", "por_glitch_low.spice", tmp_path)
    assert found["glitch_v"] == pytest.approx(0.31, abs=1e-3)
    assert found["low_to_2v55"] == pytest.approx(0.31, abs=1e-3)


def test_glitch_catches_a_false_reset_after_the_dip(tmp_path):
    found = run("glitch.sp", "por_late_reset.spice", tmp_path)
    assert found["rst_min_ratio"] == pytest.approx(0.0, abs=1e-3)

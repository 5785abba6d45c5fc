from pathlib import Path

import pytest

from odewear.runs import figures
from odewear.spice.log import SpiceError

LIMITS = {("ramp_10us", "low_to_2v55"): (float("-inf"), 0.3)}


# a run that kept to the rails, as ngspice logs it
START = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                          0

cell_low_v = -1.0e-25
cell_high_v = 2.79
"""


def runs(folder, values, bench="ramp_10us"):
    for corner, value in values.items():
        place = Path(folder) / "spec" / bench / corner
        place.mkdir(parents=True)
        (place / "run.log").write_text(f"{START}glitch_v = 1.0e-02\nlow_to_2v55 = {value}\n")
        (place / "run.sp").write_text("* ramp\n.param vdd=3.3\n")


def test_just_past_the_limit_misses(tmp_path):
    runs(tmp_path, {"tt_27": "3.0e-01", "ss_m40": "3.001e-01"})
    rows = figures.check(tmp_path, LIMITS)
    assert [(corner, met) for _, _, corner, _, met in rows] == [("ss_m40", False), ("tt_27", True)]


def test_worst_comes_first_in_both_orders(tmp_path):
    runs(tmp_path / "a", {"aa_1": "0.25", "bb_2": "0.1"})
    runs(tmp_path / "b", {"aa_1": "0.1", "bb_2": "0.25"})
    assert figures.check(tmp_path / "a", LIMITS)[0][2] == "aa_1"
    assert figures.check(tmp_path / "b", LIMITS)[0][2] == "bb_2"


def test_missing_run_or_figure_or_garbled_value_fails(tmp_path):
    with pytest.raises(SpiceError):
        figures.check(tmp_path, LIMITS)
    place = tmp_path / "spec" / "ramp_10us" / "tt_27"
    place.mkdir(parents=True)
    (place / "run.log").write_text("glitch_v = 1.0e-02\n")
    with pytest.raises(SpiceError):
        figures.check(tmp_path, LIMITS)
    (place / "run.log").write_text("low_to_2v55 = 0.1x\n")
    with pytest.raises(SpiceError):
        figures.check(tmp_path, LIMITS)


@pytest.mark.parametrize("value, code", [("0.31", 1), ("0.29", 0)])
def test_main_exits_non_zero_on_a_miss(value, code, tmp_path):
    runs(tmp_path, {"tt_27": value})
    runs(tmp_path, {"tt_27": "0.01"}, "ramp_10ms")
    assert figures.main([str(tmp_path)]) == code

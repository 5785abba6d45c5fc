import pytest

from odewear.runs import figures
from odewear.spice import rails

START = """Circuit: * trip
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                          0
xdut.tap_n                                   0
xdut.en                                {en}
xdut.xn                                {xn}
vsup#branch                                  0

 Reference value :  0.00000e+00
"""
PRINTED = "cell_low_v = {low}\ncell_high_v = {high}\n"
DECK = "* trip\n.param vdd=3.3\n.include cells.spice\n.param rise=100u settle=2m\n"


def log(en="0", xn="0", low="-1.0e-25", high="2.79"):
    return START.format(en=en, xn=xn) + PRINTED.format(low=low, high=high)


def run(folder, text=None, deck=DECK):
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    (folder / "run.sp").write_text(deck)
    return folder


# the initial transient solution

def test_the_initial_solution_is_read_without_branches():
    assert rails.initial_solution(log(en="0.35")) == {"vdd": 0.0, "xdut.tap_n": 0.0, "xdut.en": 0.35, "xdut.xn": 0.0}


@pytest.mark.parametrize("text, message", [
    ("Circuit: * trip\nNo. of Data Rows : 10\n", "no initial transient solution"),
    ("Initial Transient Solution\n-----\n\n", "no node table"),
    (log(en="high"), "unreadable line"),
    (log().replace("xdut.tap_n                                   0", "xdut.tap_n 0 V"), "unreadable line"),
    (START.split("vdd   ")[0] + "\n", "lists no node"),
])
def test_a_garbled_initial_solution_fails(text, message):
    with pytest.raises(rails.RailError, match=message):
        rails.initial_solution(text)


@pytest.mark.parametrize("value, outside", [(4.299, False), (4.301, True), (-0.999, False), (-1.001, True),
                                            (15124, True)])
def test_a_node_just_past_the_rails_is_caught(value, outside):
    assert (rails.outside_rails({"vdd": 3.3, "xdut.en": value}, 3.3) is not None) == outside


@pytest.mark.parametrize("order", [1, -1])
def test_the_node_furthest_outside_is_named_in_either_order(order):
    solution = dict(list({"xdut.en": 15124.0, "xdut.xn": -29963.6, "xdut.dn": 2.66}.items())[::order])
    assert rails.outside_rails(solution, 3.3) == ("xdut.xn", -29963.6)


# one run

@pytest.mark.parametrize("node, value", [("en", "4.301"), ("xn", "-1.001")])
def test_a_start_just_past_a_rail_fails(node, value):
    reason = rails.problem(log(**{node: value}), 3.3)
    assert reason == f"the transient starts with xdut.{node} at {float(value):.4g} V"


@pytest.mark.parametrize("low, high, named", [("-1.001", "2.79", "cell_low_v"), ("0", "4.301", "cell_high_v")])
def test_a_resistor_node_just_past_a_rail_during_the_run_fails(low, high, named):
    assert named in rails.problem(log(low=low, high=high), 3.3)


@pytest.mark.parametrize("low, high", [("-0.999", "4.299"), ("-1.0e-25", "2.79")])
def test_a_run_within_the_rails_passes(low, high):
    assert rails.problem(log(low=low, high=high), 3.3) is None


def test_a_run_that_printed_no_extremes_fails():
    with pytest.raises(rails.RailError, match="printed no cell_high_v"):
        rails.problem(START.format(en="0", xn="0") + "cell_low_v = 0\n", 3.3)


def test_the_supply_comes_from_one_param_line():
    assert rails.supply(DECK) == 3.3
    with pytest.raises(rails.RailError, match="2 values"):
        rails.supply(DECK + ".param vdd=3.0\n")
    with pytest.raises(rails.RailError, match="0 values"):
        rails.supply("* trip\n.param rise=100u\n")


# every run that signoff left

def test_every_run_of_every_bench_is_read(tmp_path):
    run(tmp_path / "spec" / "trip" / "tt_27", log())
    run(tmp_path / "spec" / "trip" / "tt_27_sample_1", log(low="-1.001"))
    run(tmp_path / "spec" / "iq" / "ss_m40", log(en="-533"))
    found = {(bench, name): reason for bench, name, reason in figures.rail_rows(tmp_path)}
    assert found[("trip", "tt_27")] is None
    assert "cell_low_v" in found[("trip", "tt_27_sample_1")]
    assert found[("iq", "ss_m40")] == "the transient starts with xdut.en at -533 V"


@pytest.mark.parametrize("text, message", [
    (None, "holds no run.log"),
    ("No. of Data Rows : 10\n", "no initial transient solution"),
    (log().replace("xdut.en                                0", "xdut.en garbled"), "unreadable line"),
    (START.format(en="0", xn="0"), "printed no cell_low_v, cell_high_v"),
])
def test_a_run_that_cannot_be_read_fails_by_name(text, message, tmp_path):
    run(tmp_path / "spec" / "trip" / "tt_27", log())
    run(tmp_path / "spec" / "trip" / "ss_m40", text)
    found = {name: reason for _, name, reason in figures.rail_rows(tmp_path)}
    assert found["tt_27"] is None
    assert found["ss_m40"].startswith("cannot be read") and message in found["ss_m40"]


def test_main_fails_and_names_the_run_and_the_node(tmp_path, capsys):
    for bench in ("ramp_10us", "ramp_10ms"):
        run(tmp_path / "spec" / bench / "tt_27", log() + "low_to_2v55 = 0.01\n")
    run(tmp_path / "spec" / "trip" / "ss_m40_sample_42420015", log(xn="-785"))
    assert figures.main([str(tmp_path)]) == 1
    assert "miss ss_m40_sample_42420015: the transient starts with xdut.xn at -785 V" in capsys.readouterr().out


def test_main_passes_runs_within_the_rails(tmp_path):
    for bench in ("ramp_10us", "ramp_10ms"):
        run(tmp_path / "spec" / bench / "tt_27", log() + "low_to_2v55 = 0.01\n")
    assert figures.main([str(tmp_path)]) == 0


def test_no_bench_run_fails(tmp_path):
    with pytest.raises(figures.SpiceError, match="no bench runs"):
        figures.rail_rows(tmp_path)
    (tmp_path / "spec" / "trip").mkdir(parents=True)
    with pytest.raises(figures.SpiceError, match="no run folder"):
        figures.rail_rows(tmp_path)

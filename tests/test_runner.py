from pathlib import Path

import pytest

from odewear.kit import Kit, read_corners
from odewear.model.fast import equation_trips
from odewear.netlist import parameters, render
from odewear.sizing import read_sizing
from odewear.spice import bench, window
from odewear.spice.log import values
from odewear.spice.rails import RailError
from odewear.spice.runner import Request, Session

pytestmark = pytest.mark.slow

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/por.limits.toml"
TABLES = ROOT / "build/lut"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}

# one unit of each kind at its operating point, whose threshold mismatch moves the printed voltages
UNITS = """
.subckt pair vdd gn gp
in vdd gn 1u
xn gn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
ip gp 0 1u
xp gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends
"""
OPERATING = """* one operating point of a unit pair
vsup vdd 0 {vdd}
xu vdd gn gp pair
.control
op
let gate_n = v(gn)
let gate_p = v(gp)
print gate_n gate_p
.endc
.end
"""

# a stand-in block for the windowed sweep: its gain node crosses vdd / 2 at 2.70 V with rst high and 2.80 V with rst
# low, and one resistor node of the threshold cells sits where the bench puts it
WINDOWED = """
.subckt por vdd vss rst_n
bgain gain vss v = v(vdd) * 0.5 * (1 + tanh((2.70 + 0.1 * (1 - v(rst_n) / v(vdd)) - v(vdd)) / 0.005))
ben en vss v = {en}
rxn xn vss 1meg
rep ep vdd 1meg
rxp xp vdd 1meg
.ends
"""
GUESS = {"en": 0.3, "xn": 0.4, "ep": 2.4, "xp": 2.3}


def operating_point(seed, folder):
    log = bench.run(Kit(), CORNERS["tt_27"], UNITS, OPERATING, folder, seed=seed)
    found = values(log, ("gate_n", "gate_p"))
    return found["gate_n"], found["gate_p"]


def test_three_seeds_in_one_worker_draw_three_samples(tmp_path):
    folder = tmp_path / "worker-0"
    first, second, third = (operating_point(seed, folder) for seed in (1, 2, 3))
    again = operating_point(1, folder)
    assert again == first
    for one, other in ((first, second), (second, third), (first, third)):
        assert abs(one[0] - other[0]) > 1e-6 and abs(one[1] - other[1]) > 1e-6, (one, other)


def test_a_session_refuses_a_second_seed(tmp_path):
    corner = CORNERS["tt_27"]
    body = UNITS + "vsup vdd 0 3.3\nxu vdd gn gp pair\n.op\n"
    with Session(corner, body, folder=tmp_path, seed=7, mismatch=True) as session:
        plain = session.run(Request(vectors=("v(gn)",)))
        assert plain.ok, plain.reason
        for command in ("setseed 8", "option seed=8"):
            with pytest.raises(ValueError, match="sets a seed"):
                session.run(Request(analyses=(command,)))


def test_a_resistor_node_outside_the_rails_fails_a_single_run(tmp_path):
    standin = (CASES / "standin_por.spice").read_text()
    clean = standin.replace(".subckt por_clean vdd vss rst_n", ".subckt por vdd vss rst_n")
    text = (ROOT / "benches/trip.sp").read_text()
    found = bench.trip_bench(clean, Kit(), CORNERS["tt_27"], tmp_path / "clean")
    assert found[1] is None and found[0][0] == pytest.approx(2.70, abs=0.02), found
    astray = standin.replace(".subckt por_astray vdd vss rst_n", ".subckt por vdd vss rst_n")
    with pytest.raises(RailError, match="cell_low_v"):
        bench.run(Kit(), CORNERS["tt_27"], astray, text, tmp_path / "astray")
    found = bench.trip_bench(astray, Kit(), CORNERS["tt_27"], tmp_path / "astray_trips")
    assert found[0] is None and "rails" in found[1]


def test_a_resistor_node_outside_the_rails_fails_a_batch_session(tmp_path):
    corners = [CORNERS["tt_27"]]
    nodes = {(0, "tt_27"): {"fall": GUESS, "rise": GUESS}}
    centres = {(0, "tt_27"): (2.70, 2.80)}
    trips, failures, _ = window.spice_trips(WINDOWED.format(en="0.3"), [{}], centres, corners, 1, tmp_path / "clean",
                                            nodes=nodes)
    assert not failures and trips[0, "tt_27"] == pytest.approx((2.70, 2.80), abs=1e-3)
    trips, failures, _ = window.spice_trips(WINDOWED.format(en="-1.2"), [{}], centres, corners, 1, tmp_path / "astray",
                                            nodes=nodes)
    assert not trips and "v(xb.en)" in failures[0, "tt_27"] and "outside the rails" in failures[0, "tt_27"]


def test_a_window_25_mv_off_the_trip_reads_the_same_trip(tmp_path):
    if not (TABLES / "tt_27.npz").is_file():
        pytest.fail(f"the device tables are not in {TABLES}: run make tables")
    sizing = read_sizing(ROOT / "sizing/por.toml")
    corners = [CORNERS["tt_27"]]
    nodes = {}
    centres, _ = equation_trips([sizing], corners, 1, TABLES, nodes=nodes)
    netlist = render(sizing, "sizing/por.toml")
    settings = [parameters(sizing, ())]
    found = {}
    for shift in (0.0, 0.025, -0.025):
        moved = {key: (fall + shift, rise + shift) for key, (fall, rise) in centres.items()}
        trips, failures, _ = window.spice_trips(netlist, settings, moved, corners, 1, tmp_path / f"shift_{shift:+.3f}",
                                                nodes=nodes)
        assert not failures, failures
        found[shift] = trips[0, "tt_27"]
    for shift in (0.025, -0.025):
        assert found[shift] == pytest.approx(found[0.0], abs=1e-4), (shift, found)


def test_a_trip_beyond_the_widened_window_is_a_failed_run(tmp_path):
    corners = [CORNERS["tt_27"]]
    nodes = {(0, "tt_27"): {"fall": GUESS, "rise": GUESS}}
    off = window.WIDE_HALF_WIDTH + 0.005
    centres = {(0, "tt_27"): (2.70 + off, 2.80 + off)}
    trips, failures, _ = window.spice_trips(WINDOWED.format(en="0.3"), [{}], centres, corners, 1, tmp_path,
                                            nodes=nodes)
    assert not trips and "crosses vdd / 2 0 times" in failures[0, "tt_27"]

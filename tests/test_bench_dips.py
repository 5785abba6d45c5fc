from pathlib import Path

import pytest

from odewear.spice.deck import compose
from odewear.spice.log import figures
from odewear.spice.runner import batch
from odewear.model.timing import deck_parameters
from odewear.sizing import read_sizing
from odewear.kit import Kit, read_corners
from odewear.netlist import render

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}
LARGEST = ".tran 1u {start+2*edge+dip+after} 0 10u"
FINER = ".tran 1u {start+2*edge+dip+after} 0 1u"
# how far each figure may move when every step bound is ten times finer
MOVED = {"detect_us": 0.02, "release_us": 0.02, "rst_min_ratio": 0.005}


def finer(bench, tolerance, tighter):
    assert LARGEST in bench and tolerance in bench, "the bench no longer bounds its step as this test expects"
    return bench.replace(LARGEST, FINER).replace(tolerance, tighter)


def compare(bench, fine, corner, names, parameters, folder):
    # a copy of the sizing, so that the test does not move when the committed sizing changes
    cells = render(read_sizing(CASES / "por_trial794.toml"), "tests/cases/por_trial794.toml")
    header = Kit().header(CORNERS[corner])
    coarse = figures(batch(compose(header, cells, bench, parameters[0]), folder / "coarse"), names)
    fine = figures(batch(compose(header, cells, fine, parameters[1]), folder / "fine"), names)
    for name in names:
        assert abs(fine[name] - coarse[name]) <= MOVED[name], \
            f"{name} {coarse[name]:.4f} with the bench's steps and {fine[name]:.4f} ten times finer at {corner}"


@pytest.mark.slow
def test_brownout_holds_its_delays_at_a_tenth_of_the_step(tmp_path):
    bench = (ROOT / "benches/brownout.sp").read_text()
    fine = finer(bench, "option method=trap reltol=1e-4 trtol=1", "option method=trap reltol=1e-5 trtol=1")

    # ss_m40 is the slowest corner on both edges, and the shorter stimulus moves neither delay by 0.001 us there
    shorter = {"settle": "100u", "dip": "50u", "after": "20u"}
    compare(bench, fine, "ss_m40", ("detect_us", "release_us"), (shorter, shorter), tmp_path)


@pytest.mark.slow
def test_glitch_holds_its_least_ratio_at_a_tenth_of_the_step(tmp_path):
    bench = (ROOT / "benches/glitch.sp").read_text()
    fine = finer(bench, "option method=trap reltol=1e-3 trtol=7", "option method=trap reltol=1e-4 trtol=7")
    space = deck_parameters(ROOT / "benches/glitch.sp")["space"]

    # ss_125 reads the least ratio, at the end of vdd's return, and the shorter stimulus leaves it as it is
    shorter = {"settle": "100u", "after": "10u", "watch": "10u"}
    compare(bench, fine, "ss_125", ("rst_min_ratio",), (shorter, {**shorter, "space": f"{space / 10:g}"}), tmp_path)

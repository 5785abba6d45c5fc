from pathlib import Path

import pytest

from odewear.spice.deck import compose
from odewear.spice.log import figures
from odewear.spice.runner import batch
from odewear.sizing import read_sizing
from odewear.kit import Kit, read_corners
from odewear.netlist import render

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "por_trial794.toml"
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}
BOUND = ".tran 10u {at_end} 0 50u"
FINER = ".tran 1u {at_end} 0 5u"
# the stand-in trip tests read a trip to 2 mV
AGREEMENT = 0.002
# trial 794's falling trip bounds trip_fall at ss_m40 and its hysteresis bounds its row at ff_125; the windows are
# narrowed round those trips, at the bench's own slope, so that the finer run stays short
WINDOWS = {"ss_m40": {"fall_top": 2.83, "fall_bottom": 2.76, "rise_bottom": 2.86, "rise_top": 2.93},
           "ff_125": {"fall_top": 2.66, "fall_bottom": 2.59, "rise_bottom": 2.69, "rise_top": 2.76}}


def trips(bench, corner, folder):
    netlist = render(read_sizing(CASE), "tests/cases/por_trial794.toml")
    deck = compose(Kit().header(CORNERS[corner]), netlist, bench, WINDOWS[corner])
    return figures(batch(deck, folder), ("fall_v", "rise_v", "hyst_mv"))


@pytest.mark.slow
@pytest.mark.parametrize("corner, figure", [("ss_m40", "fall_v"), ("ff_125", "hyst_mv")])
def test_trip_holds_its_figure_at_a_tenth_of_the_step(corner, figure, tmp_path):
    bench = (ROOT / "benches/trip.sp").read_text()
    assert BOUND in bench
    coarse, fine = trips(bench, corner, tmp_path / "coarse"), trips(bench.replace(BOUND, FINER), corner, tmp_path / "fine")
    scale = 1000 if figure == "hyst_mv" else 1
    assert abs(coarse[figure] - fine[figure]) <= AGREEMENT * scale, f"{figure} {coarse[figure]} against {fine[figure]}"
    assert abs(coarse["rise_v"] - fine["rise_v"]) <= AGREEMENT

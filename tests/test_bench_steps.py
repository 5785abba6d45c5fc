from pathlib import Path

import pytest

from odewear.design import study, trip
from odewear.kit import Kit, read_corners

ROOT = Path(__file__).parent.parent
CORNER = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}["fs_m40"]
COMMITTED = ".tran 10n {rise+hold} 0 50n"
FINE = ".tran 1n {rise+hold} 0 5n"
# rst_n's highest value from vdd = 1.0 V to 2.55 V, allowed to move this much when the largest step is cut tenfold
MOVED = 0.02


def low_to_2v55(bench, folder):
    # the block releases a few microseconds after the ramp, so a shorter hold keeps the run short
    deck = trip.compose(Kit().header(CORNER), (ROOT / "cells/por.spice").read_text(), bench, {"hold": "20u"})
    return trip.figures(study.ngspice(deck, folder), ("low_to_2v55",))["low_to_2v55"]


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss odewear:miss:ramp_10us_step: the 50 ns largest step of the 10 us "
                   "ramp under-reads rst_n at fs_m40")
def test_ramp_10us_holds_its_figure_at_a_tenth_of_the_step(tmp_path):
    bench = (ROOT / "benches/ramp_10us.sp").read_text()
    assert COMMITTED in bench
    coarse = low_to_2v55(bench, tmp_path / "coarse")
    fine = low_to_2v55(bench.replace(COMMITTED, FINE), tmp_path / "fine")
    assert abs(fine - coarse) <= MOVED, f"low_to_2v55 {coarse:.4f} V at 50 ns steps, {fine:.4f} V at 5 ns"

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
# the largest change of each figure between a bench's own run and one with every step bound ten times finer, and of
# the supply current as a share of it
AGREEMENT = {"glitch_v": 0.02, "low_to_2v55": 0.02, "release_v": 0.01}
CURRENT_SHARE = 0.01
# glitch_v's window ends where the release edge rises through 0.15 V, so on a clean release it reads whichever point
# the step puts on that edge, up to this (the ramps' stand-in tests)
CLEAN_RELEASE = 0.16


def run(bench, corner, parameters, names, folder):
    netlist = render(read_sizing(CASE), "tests/cases/por_trial794.toml")
    deck = compose(Kit().header(CORNERS[corner]), netlist, bench, parameters)
    return figures(batch(deck, folder), names)


def finer(bench, changes):
    for coarse, fine in changes.items():
        assert coarse in bench, f"the bench has no line {coarse!r}"
        bench = bench.replace(coarse, fine)
    return bench


def moved(coarse, fine, names):
    return [f"{name} {coarse[name]:.4f} against {fine[name]:.4f}" for name in names
            if abs(coarse[name] - fine[name]) > AGREEMENT[name]
            and not (name == "glitch_v" and max(coarse[name], fine[name]) <= CLEAN_RELEASE)]


@pytest.mark.slow
def test_ramp_10us_holds_low_to_2v55_at_a_tenth_of_the_step(tmp_path):
    # fs_m40, where rst_n still falls as low_to_2v55's window opens. The block releases a few microseconds after the
    # ramp, so a shorter hold keeps the run short.
    bench = (ROOT / "benches/ramp_10us.sp").read_text()
    fine = finer(bench, {".param spacing=50n": ".param spacing=5n",
                         ".option reltol=1e-4 trtol=1 noopiter": ".option reltol=1e-5 trtol=1 noopiter",
                         ".tran 10n {rise+hold} 0 10u": ".tran 10n {rise+hold} 0 1u"})
    names = ("glitch_v", "low_to_2v55", "release_v")
    coarse = run(bench, "fs_m40", {"hold": "20u"}, names, tmp_path / "coarse")
    fine = run(fine, "fs_m40", {"hold": "20u"}, names, tmp_path / "fine")
    assert not moved(coarse, fine, names), moved(coarse, fine, names)


@pytest.mark.slow
def test_ramp_10ms_holds_its_release_at_a_tenth_of_the_step(tmp_path):
    bench = (ROOT / "benches/ramp_10ms.sp").read_text()
    fine = finer(bench, {".param spacing=25u ": ".param spacing=2.5u ",
                         ".tran 1u {rise+hold} 0 200u": ".tran 1u {rise+hold} 0 20u"})
    names = ("glitch_v", "low_to_2v55", "release_v")
    # ff_125 releases lowest, at 2.730 V. The window is narrowed round that release, which the ramp reaches in 8.3 ms,
    # and the hold is cut to a tenth, so that the finer run stays short.
    parameters = {"hold": "0.2m", "bottom": "2.70", "top": "2.76"}
    coarse = run(bench, "ff_125", parameters, names, tmp_path / "coarse")
    fine = run(fine, "ff_125", parameters, names, tmp_path / "fine")
    assert not moved(coarse, fine, names), moved(coarse, fine, names)


@pytest.mark.slow
def test_iq_holds_its_current_at_a_tenth_of_the_step(tmp_path):
    # fs_125, where the block draws most
    bench = (ROOT / "benches/iq.sp").read_text()
    fine = finer(bench, {".tran 1u {rise+hold} 0 500u": ".tran 1u {rise+hold} 0 50u"})
    coarse = run(bench, "fs_125", {}, ("idd_ua",), tmp_path / "coarse")["idd_ua"]
    fine = run(fine, "fs_125", {}, ("idd_ua",), tmp_path / "fine")["idd_ua"]
    assert coarse > 0 and abs(coarse - fine) <= CURRENT_SHARE * fine, f"idd_ua {coarse:.4f} uA against {fine:.4f} uA"

from pathlib import Path

import pytest

from odewear.kit import Kit, read_corners
from odewear.runs import dips
from odewear.spice.bench import run
from odewear.spice.log import SpiceError, figures

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff/por.limits.toml"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}
SHORT = dips.Case("0.8", "2u", "10u")
# a released block that meets both rows, as the bench prints it
PRINTED = {"up_ratio": 1.0, "glitch_v_free": 0.12, "glitch_v_low": 0.14, "glitch_v_high": 0.13, "release_v_free": 3.3,
           "release_v_low": 3.3, "release_v_high": 3.3, "glitch_v": 0.14, "release_v": 3.3}

# the rows of the ramp benches, without ramp_10ms_hold
THREE_ROWS = """[[spec]]
name = "ramp_10us_low"
figure = "ramp_10us.glitch_v"
max = 0.3

[[spec]]
name = "ramp_10us_hold"
figure = "ramp_10us.release_v"
min = 2.55

[[spec]]
name = "ramp_10ms_low"
figure = "ramp_10ms.glitch_v"
max = 0.3
"""


def log(folder, **changes):
    lines = [f"{name} = {value}" for name, value in {**PRINTED, **changes}.items() if value is not None]
    path = Path(folder) / "run.log"
    path.write_text("up_free             =  3.300000e+00\n" + "\n".join(lines) + "\n")
    return path


def result(corner, case=SHORT, **changes):
    return dips.Result(corner, case, {**PRINTED, **changes}, None)


@pytest.mark.parametrize("glitch, met", [(0.3001, False), (0.2999, True)])
def test_a_glitch_just_past_its_limit_misses(tmp_path, glitch, met):
    reason = dips.judge(dips.read(log(tmp_path, glitch_v=glitch)), dips.limits(LIMITS)["10u"])
    assert (reason is None) == met
    assert met or reason.startswith("glitch_v 0.3001 V above 0.3 V")


@pytest.mark.parametrize("release, met", [(2.5499, False), (2.5501, True)])
def test_a_release_just_past_its_limit_misses(tmp_path, release, met):
    reason = dips.judge(dips.read(log(tmp_path, release_v=release)), dips.limits(LIMITS)["10m"])
    assert (reason is None) == met
    assert met or reason.startswith("release_v 2.5499 V below 2.55 V")


def test_worst_comes_first_in_both_orders():
    bounds = dips.limits(LIMITS)
    close = result("ss_m40", glitch_v=0.28)
    far = result("tt_27", release_v=2.7)
    failed = dips.Result("ff_125", SHORT, None, "no log")
    assert dips.worst_first([far, close, failed], bounds) == [failed, close, far]
    assert dips.worst_first([failed, close, far], bounds) == [failed, close, far]
    assert dips.worst_first([close, far], bounds) == dips.worst_first([far, close], bounds) == [close, far]


def fake_run(write):
    def run(kit, corner, cells, bench, folder, parameters):
        Path(folder).mkdir(parents=True, exist_ok=True)
        write(folder)
    return run


def refused(folder):
    raise SpiceError(f"ngspice failed in {folder}: exit code 1")


@pytest.mark.parametrize("write, says", [
    (lambda folder: None, "no log"),
    (lambda folder: log(folder, glitch_v_low="1.4e-0l"), "glitch_v_low = 1.4e-0l, not a number"),
    (lambda folder: log(folder, release_v_high=None), "printed no release_v_high"),
    (lambda folder: log(folder, up_ratio=0.89), "not released before the dip"),
    (refused, "ngspice failed"),
])
def test_a_case_that_cannot_be_judged_fails_with_its_reason(monkeypatch, tmp_path, write, says):
    monkeypatch.setattr(dips, "run", fake_run(write))
    found = dips.simulate(None, CORNERS["tt_27"], "", "", tmp_path / "case", SHORT, dips.limits(LIMITS))
    assert found.reason and says in found.reason
    assert dips.table([found]).splitlines()[-1] == "0 of 1 cases met"


def test_a_missing_limits_row_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(THREE_ROWS)
    with pytest.raises(dips.DipsError, match="ramp_10ms_hold"):
        dips.limits(limits)
    assert dips.main(["--limits", str(limits), "--folder", str(tmp_path / "runs")]) == 1
    assert capsys.readouterr().err.startswith("odewear dips: ")


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert dips.main(["--corners", "tt_27,tt_99", "--limits", str(LIMITS), "--folder", str(tmp_path)]) == 1
    assert "no corner tt_99" in capsys.readouterr().err


@pytest.mark.slow
def test_a_long_dip_to_0v_reads_as_the_ramp_bench_does(tmp_path):
    # a return at the 10 ms ramp's rate, so that both benches read a release inside the ramp
    kit, corner = Kit(), CORNERS["tt_27"]
    cells = (ROOT / "cells/por.spice").read_text()
    bench = (ROOT / "benches/dips.sp").read_text()
    dip = dips.simulate(kit, corner, cells, bench, tmp_path / "dip", dips.Case("0", "1m", "10m"), dips.limits(LIMITS))
    assert dip.found is not None, dip.reason
    ramp = figures(run(kit, corner, cells, (ROOT / "benches/ramp_10ms.sp").read_text(), tmp_path / "ramp"),
                   ("release_v",))
    assert 2.55 < ramp["release_v"] < 3.2
    for copy in ("low", "high"):
        assert abs(dip.found[f"release_v_{copy}"] - ramp["release_v"]) <= 0.010, \
            f"release_v_{copy} {dip.found[f'release_v_{copy}']:.4f} in the dip, {ramp['release_v']:.4f} on the ramp"


@pytest.mark.slow
def test_the_block_resets_after_a_dip_to_0v8(tmp_path):
    cells = (ROOT / "cells/por.spice").read_text()
    bench = (ROOT / "benches/dips.sp").read_text()
    found = dips.simulate(Kit(), CORNERS["ss_m40"], cells, bench, tmp_path / "dip", dips.Case("0.8", "200u", "10u"),
                          dips.limits(LIMITS))
    assert found.found is not None and found.reason is None, found.reason


@pytest.mark.parametrize("flag, met", [(0.8, False), (0.8001, True), (1.9999, True), (2.0, False)])
def test_a_flag_just_past_a_bound_misses(flag, met):
    bounds = dips.flag_bounds(ROOT / "benches/glitch.sp")
    assert bounds == (0.8, 2.0)
    assert (dips.judge_flag({"flag_v": flag, "flag_ratio": 0.02}, bounds) is None) == met


def test_the_flag_nearest_a_bound_comes_first_in_both_orders():
    bounds = (0.8, 2.0)
    near, far = {"flag_v": 1.9, "flag_ratio": 0.02}, {"flag_v": 1.4, "flag_ratio": 0.02}
    for found in ([near, far], [far, near]):
        ordered = sorted(found, key=lambda item: dips.flag_margin(item, bounds))
        assert ordered == [near, far]
    assert dips.flag_margin(None, bounds) < dips.flag_margin({"flag_v": 0.5, "flag_ratio": 0.0}, bounds)


def test_a_flag_run_without_its_figure_fails(monkeypatch, tmp_path):
    def fake(kit, corner, cells, bench, folder, parameters):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text("flag_v = 1.5\n")

    monkeypatch.setattr(dips, "run", fake)
    rows = dips.flags(ROOT / "cells/por.spice", ["tt_27"], tmp_path, 1, LIMITS)
    assert rows[0][1] is None and "flag_ratio" in rows[0][2]


@pytest.mark.slow
def test_the_flag_rises_between_the_dips_and_the_glitch_at_the_cold_corners(tmp_path):
    rows = dips.flags(ROOT / "cells/por.spice", ["ss_m40", "fs_m40"], tmp_path, 2, LIMITS)
    assert all(reason is None for _, _, reason in rows), rows


def test_the_extracted_parts_take_the_long_dips_at_fs_m40_only():
    assert [case.name() for case in dips.extracted_cases("fs_m40")] == ["0v-2u-10u", "0.8v-2u-10u", "0v-200u-10u",
                                                                        "0v-1m-10u"]
    assert [case.name() for case in dips.extracted_cases("ss_m40")] == ["0v-2u-10u", "0.8v-2u-10u"]


def test_extracted_parts_that_are_missing_fail(tmp_path, capsys):
    argv = ["--extracted", str(tmp_path / "none"), "--corners", "fs_m40", "--folder", str(tmp_path / "runs")]
    assert dips.main(argv) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "runs" / "fs_m40-0v-2u-10u").exists()


def test_the_flag_bench_takes_no_extracted_parts(tmp_path):
    with pytest.raises(SystemExit):
        dips.main(["--flag", "--extracted", str(tmp_path)])


def test_the_composed_block_is_written_with_its_generator(tmp_path):
    path = dips.composed(ROOT / "cells/por.spice", ROOT / "sizing/por.toml", ROOT / "cells", tmp_path)
    assert path.read_text().startswith("* generated by odewear dips from ")
    assert ".subckt por vdd vss rst_n" in path.read_text()

import os
from pathlib import Path

import pytest

from odewear.cli import main
from odewear.spice import deck
from odewear.model.ladder import read_unit
from odewear.kit import SPICEINIT, Corner, Kit, KitError, read_corners, temperature_factor
from odewear.spice.runner import Pool, Request
from odewear.tables import Tables, body_factor

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
LIMITS = ROOT / "signoff/por.limits.toml"

def signoff_header(name):
    lines = (FIXTURES / name).read_text().splitlines()[1:]
    return [line.replace("$PDK_ROOT", os.environ["PDK_ROOT"]) for line in lines]


def fake_kit(root, section):
    library = root / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(section)
    return root


# corner list


def test_reads_the_fifteen_corners():
    corners = read_corners(LIMITS)
    assert [corner.name for corner in corners][:3] == ["tt_27", "tt_m40", "tt_125"]
    assert len(corners) == 15
    table = {corner.name: corner for corner in corners}
    assert (table["ss_m40"].process, table["ss_m40"].temp, table["ss_m40"].res, table["ss_m40"].cap) == ("ss", -40, "high", "high")
    assert (table["ff_125"].res, table["ff_125"].cap) == ("low", "low")
    assert (table["sf_27"].res, table["fs_125"].cap) == ("typ", "typ")
    assert {corner.vdd for corner in corners} == {3.3}


def test_missing_corner_list_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_corners(tmp_path / "none.toml")


@pytest.mark.parametrize("case, words", [
    ("corners_garbled.toml", "cannot be read"),
    ("corners_no_temp.toml", "has no temp"),
    ("corners_bad_process.toml", "process 'xx'"),
    ("corners_res_without_cap.toml", "res and cap together"),
    ("corners_repeated.toml", "more than once"),
    ("corners_none.toml", "no \\[\\[corner\\]\\]"),
])
def test_bad_corner_list_fails(case, words):
    with pytest.raises(KitError, match=words):
        read_corners(CASES / case)


# finding the kit


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="no kit nokit"):
        Kit("nokit")


def test_missing_model_library_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="no model library"):
        Kit("sky130A", root=tmp_path)


def test_missing_model_file_fails(tmp_path):
    kit = Kit("sky130A", root=fake_kit(tmp_path, ".lib tt\n.include continuous/gone.spice\n.endl tt\n"))
    with pytest.raises(KitError, match="continuous/gone.spice .* is missing"):
        kit.models(Corner("tt_27", "tt", 27.0, 3.3))


def test_missing_section_fails(tmp_path):
    kit = Kit("sky130A", root=fake_kit(tmp_path, ".lib tt\n.endl tt\n"))
    with pytest.raises(KitError, match="no section ss"):
        kit.models(Corner("ss_27", "ss", 27.0, 3.3, "high", "high"))


def test_section_without_nominal_resistors_fails(tmp_path):
    root = fake_kit(tmp_path, ".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n")
    (root / "sky130A/libs.tech/combined/continuous").mkdir()
    (root / "sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice").write_text("* nothing\n")
    kit = Kit("sky130A", root=root)
    assert kit.models(Corner("ss_27", "ss", 27.0, 3.3)) == [f".include {root}/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"]
    with pytest.raises(KitError, match="names no res_nom"):
        kit.models(Corner("ss_27", "ss", 27.0, 3.3, "high", "high"))


# composition against signoff's own decks


def test_header_is_the_one_signoff_writes_at_ss_27():
    corner = {corner.name: corner for corner in read_corners(LIMITS)}["ss_27"]
    assert Kit().header(corner).splitlines() == signoff_header("signoff_ss_27.sp")


def test_mismatch_header_is_the_one_signoff_writes_at_tt_27_seed_2():
    corner = {corner.name: corner for corner in read_corners(LIMITS)}["tt_27"]
    lines = Kit().header(corner, seed=2).splitlines()
    assert lines == signoff_header("signoff_tt_27_seed_2.sp")
    assert ".param MC_MM_SWITCH=1" in lines


def test_low_passives_at_ff():
    corner = {corner.name: corner for corner in read_corners(LIMITS)}["ff_m40"]
    names = [path.name for path in Kit().model_files(corner)]
    assert "parameters_fet_ff.spice" in names and "parameters_res_low.spice" in names and "res_low__cap_low__lin.spice" in names
    assert not [name for name in names if "nom" in name or "typical" in name]


def test_spiceinit_is_the_one_signoff_writes():
    lines = (FIXTURES / "signoff_spiceinit").read_text().splitlines()[1:]
    assert list(SPICEINIT) == lines


def test_resistor_coefficients_come_from_the_model_file():
    found = Kit().resistor_temperature()
    text = found["file"].read_text()
    assert found["body"]["tc1"] == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert found["body"]["tc1"] in text and found["head"]["tc2"] in text
    assert found["body"]["tnom"] == found["head"]["tnom"] == "25"


# design review B3: ss and ff corners take high and low resistors

RESISTOR = """
vr r 0 0.1
xr r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
.op
"""


@pytest.mark.slow
def test_resistor_unit_follows_the_passive_corners(tmp_path):
    corners = [corner for corner in read_corners(LIMITS) if corner.name in ("tt_27", "ss_27", "ff_27")]
    with Pool(RESISTOR, corners, folder=tmp_path, workers=2) as pool:
        results = pool.run([Request(vectors=("i(vr)",))])[0]
    resistance = {name: 0.1 / -result["i(vr)"] for name, result in results.items()}
    assert 140e3 < resistance["tt_27"] < 155e3
    assert resistance["ss_27"] / resistance["tt_27"] == pytest.approx(1.15, rel=0.01)
    assert resistance["ff_27"] / resistance["tt_27"] == pytest.approx(0.85, rel=0.01)


# the command line


def test_corners_command_prints_the_composition(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["corners"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["corner", "process", "temp", "vdd", "res", "cap", "models"]
    table = {row[0]: row for row in rows[1:]}
    assert len(table) == 15
    assert table["ss_m40"][:7] == ["ss_m40", "ss", "-40", "3.3", "high", "high", "ss:"]
    assert "parameters_res_high" in table["ss_m40"] and "res_high__cap_high" in table["ss_m40"]
    assert "res_low__cap_low" in table["ff_125"] and "res_typical__cap_typical" in table["sf_27"]


def test_corners_command_fails_on_a_bad_list(capsys):
    assert main(["corners", "--limits", str(CASES / "corners_bad_process.toml")]) == 1
    assert "process 'xx'" in capsys.readouterr().err


def test_tables_command_fails_without_a_unit_list(capsys, tmp_path):
    assert main(["tables", "-o", str(tmp_path), "--limits", str(LIMITS), "--units", str(tmp_path / "units.toml")]) == 1
    assert "missing" in capsys.readouterr().err


def test_one_temperature_factor_gives_what_the_three_old_places_gave():
    kit, corner = Kit(), {corner.name: corner for corner in read_corners(LIMITS)}["tt_125"]
    tc1, tc2, tnom = -1.47e-3 - 5e-7 * 2000, 2.7e-6, 25.0
    hand = 1 + tc1 * (125 - tnom) + tc2 * (125 - tnom) ** 2
    assert temperature_factor(125.0, tc1, tc2, tnom) == pytest.approx(hand, rel=1e-12)
    assert deck.length_scale(corner, deck.body_coefficients(kit)) == pytest.approx(hand, rel=1e-12)
    assert body_factor(125.0, Tables(ROOT / "build/lut").coefficients("tt_125")) == pytest.approx(hand, rel=1e-9)
    assert read_unit(kit, corner, 0.35, 20.0).temperature_factor("body", 125.0) == pytest.approx(hand, rel=1e-12)

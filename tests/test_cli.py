import json
import subprocess
import sys
from pathlib import Path

import pytest

from odewear.cli import main
from odewear.layout.footprint import footprint_table
from odewear.model.area import area
from odewear.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "sizing" / "por.toml"
UNITS = ROOT / "sizing" / "units.toml"
SCRIPT = Path(sys.executable).parent / "odewear"

FLOW = ["corners", "tables", "netlist", "layout", "parts", "route", "check-rings", "predict", "area", "timing", "search", "choose",
        "proof", "mc", "bench", "study", "slope", "restored", "dips", "figures"]
SUBRUNS = [["proof", "draw"], ["bench", "op"]]


def help_of(capsys, argv):
    with pytest.raises(SystemExit) as done:
        main([*argv, "--help"])
    return done.value.code, capsys.readouterr().out


def test_help_lists_every_command_in_the_order_of_the_flow(capsys):
    code, text = help_of(capsys, [])
    assert code == 0
    listed = [line.split()[0] for line in text.splitlines() if line.startswith("    ") and line.split()[0] in FLOW]
    assert listed == FLOW


@pytest.mark.parametrize("argv", [[name] for name in FLOW] + SUBRUNS, ids=" ".join)
def test_every_command_has_help_of_its_own(capsys, argv):
    code, text = help_of(capsys, argv)
    assert code == 0
    assert text.startswith(f"usage: odewear {' '.join(argv)} ")


@pytest.mark.parametrize("argv", [["nothing"], [], ["--workers", "2"]])
def test_an_unknown_or_missing_command_fails(capsys, argv):
    with pytest.raises(SystemExit) as done:
        main(argv)
    assert done.value.code != 0
    assert "usage: odewear " in capsys.readouterr().err


def test_help_imports_no_step_past_the_command_line():
    # a fresh interpreter, since the tests before this one have imported the steps
    code = ("import contextlib, io, json, sys\n"
            "from odewear.cli import main\n"
            "with contextlib.redirect_stdout(io.StringIO()), contextlib.suppress(SystemExit):\n"
            "    main(['--help'])\n"
            "print(json.dumps(sorted(name for name in sys.modules if name.startswith('odewear'))))\n")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert json.loads(done.stdout) == ["odewear", "odewear.cli"]


def test_the_installed_script_runs_the_command_line():
    if not SCRIPT.is_file():
        pytest.fail(f"no {SCRIPT}: run make setup")
    done = subprocess.run([str(SCRIPT), "slope", "--help"], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: odewear slope ")
    done = subprocess.run([str(SCRIPT), "nothing"], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode != 0


def test_area_prints_every_part_of_the_committed_sizing(capsys):
    assert main(["area", str(SIZING), "--units", str(UNITS)]) == 0
    printed = capsys.readouterr().out.splitlines()
    found = area(read_sizing(SIZING), footprint_table(str(UNITS)))
    assert len(printed) == 2 + len(found.parts)
    assert printed[0].split() == ["part", "units", "area", "um2"]
    assert printed[-1].startswith("parts ") and "before routing" in printed[-1]


@pytest.mark.parametrize("case, says", [("por_garbled.toml", "cannot be read"), ("por_sizing.toml", "has no hold_caps")])
def test_area_of_a_garbled_or_older_sizing_fails(capsys, case, says):
    assert main(["area", str(CASES / case), "--units", str(UNITS)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("odewear area: ") and says in error


def test_a_run_names_its_command_in_its_errors(capsys):
    assert main(["mc", "--netlist", str(CASES / "none.spice"), "--samples", "2"]) == 1
    assert capsys.readouterr().err.startswith("odewear mc: no netlist")

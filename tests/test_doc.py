import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DOC = ROOT / "doc/topology.rst"
SIZING = ROOT / "sizing/por.toml"
UNIT_KOHM = 147


def size(value):
    return f"{value:g} um"


def expected_rows(sizing):
    ladder, switch, ncell, pcell, mirror = (sizing[key] for key in ("ladder", "switch", "ncell", "pcell", "mirror"))
    gain, slow, output = sizing["gain"], sizing["filter"], sizing["output"]
    units = [ladder[key] for key in ("bottom", "offset", "group", "top")]
    megohms = sum(units) * UNIT_KOHM / 1000
    hold = f"L = {size(output['length'])}"
    if sizing["logic"]["length"] != output["length"]:
        hold += f", first NMOS L = {size(sizing['logic']['length'])}"

    # the template draws no pull-up, so the table names one only if the sizing has it
    pullup = [output["pullup"]] if output["pullup"] else []

    # part: counts in the content column, then the sizing column
    rows = {
        "ladder": ([], f"{units[0]}, {units[1]}, {units[2]} and {units[3]} units, {megohms:.1f} MOhm, "
                       f"switch of {switch['units']} unit at L = {size(switch['length'])}"),
        "NMOS cell": ([ncell["units"], ncell["units"] * ncell["ratio"], mirror["units"]],
                      f"L = {size(ncell['length'])}, {ncell['degeneration']} and {ncell['common']} resistor units, "
                      f"mirror L = {size(mirror['length'])}"),
        "PMOS cell": ([], f"L = {size(pcell['length'])}, {pcell['units']} units against "
                          f"{pcell['units'] * pcell['ratio']}, {pcell['degeneration']} and {pcell['common']} "
                          "resistor units"),
        "gain": ([gain["caps"]], f"L = {size(gain['length'])}, caps L = {size(gain['cap_length'])}"),
        "slow node": ([slow["nfets"], slow["pfets"], slow["caps"]],
                      f"L = {size(slow['length'])}, caps L = {size(slow['cap_length'])}"),
        "output": ([output["hold_pfets"], output["nfets"], output["pfets"], output["hold_caps"]] + pullup,
                   f"{hold}, caps L = {size(output['cap_length'])}"),
    }

    # a sizing before the low-supply reset has no row of it
    supply = sizing.get("supply", {})
    if supply.get("resistors"):
        rows["low-supply reset"] = ([supply["resistors"], supply["tap"]],
                                    f"sense L = {size(supply['length'])}, kill L = {size(supply['kill_length'])}")
    return rows


def table_rows(doc):
    section = re.search(r"^Design\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", doc, re.S | re.M)
    table = section and re.search(r"\* - part\n\s+- content\n\s+- sizing\n(.*?)(?:\n\n|\Z)", section.group(1), re.S)
    if not table:
        return None
    rows = {}
    for row in re.split(r"^\s*\* - ", table.group(1), flags=re.M)[1:]:
        cells = [" ".join(cell.split()) for cell in re.split(r"^\s*- ", row, flags=re.M)]
        rows[cells[0]] = cells[1:]
    return rows


def compare(doc, sizing):
    rows = table_rows(doc)
    if rows is None:
        return ["Design has no table of part, content and sizing"]
    problems = []
    for part, (counts, text) in expected_rows(sizing).items():
        if part not in rows:
            problems.append(f"{part}: no row")
        elif len(rows[part]) != 2:
            problems.append(f"{part}: {len(rows[part]) + 1} cells, not 3")
        else:
            content, sizing_text = rows[part]
            found = [int(number) for number in re.findall(r"\b\d+\b", content)]
            if found != counts:
                problems.append(f"{part}: content counts {found}, sizing/por.toml gives {counts}")
            if sizing_text != text:
                problems.append(f"{part}: sizing reads '{sizing_text}', sizing/por.toml gives '{text}'")
    return problems


@pytest.fixture(scope="module")
def sizing():
    with SIZING.open("rb") as file:
        return tomllib.load(file)


def test_the_design_table_gives_the_committed_sizing(sizing):
    assert compare(DOC.read_text(), sizing) == []


@pytest.mark.parametrize("old, new, problem", [
    ("2 units against 20,", "2 units against 24,", "NMOS cell: content counts [2, 24, 1]"),
    ("25, 1, 2 and 31 units", "25, 1, 3 and 31 units", "ladder: sizing reads"),
    ("   * - gain\n", "   * - gain stage\n", "gain: no row"),
    ("     - sizing\n", "     - size\n", "Design has no table"),
    ("ladder 4 units above tap_p", "ladder 5 units above tap_p", "low-supply reset: content counts [16, 5]"),
    ("sense L = 2 um", "sense L = 1 um", "low-supply reset: sizing reads"),
])
def test_a_changed_doc_is_caught_naming_the_row(sizing, tmp_path, old, new, problem):
    doc = DOC.read_text()
    assert old in doc
    (tmp_path / "topology.rst").write_text(doc.replace(old, new, 1))
    problems = compare((tmp_path / "topology.rst").read_text(), sizing)
    assert any(text.startswith(problem) for text in problems), problems

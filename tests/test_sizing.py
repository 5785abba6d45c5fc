from pathlib import Path

import pytest

from odewear.sizing import SizingError, read_sizing

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CASE = CASES / "por_sizing.toml"


@pytest.mark.parametrize("case, words", [
    ("por_garbled.toml", "cannot be read"),
    ("por_no_ladder.toml", r"has no \[ladder\]"),
    ("por_fractional_group.toml", r"\[ladder\] group = 1.5 is not a whole number"),
    ("por_boolean_units.toml", r"\[switch\] units = True is not a whole number"),
    ("por_negative_length.toml", r"\[ncell\] length = -8.0 is not a positive size"),
])
def test_garbled_sizing_fails(case, words):
    with pytest.raises(SizingError, match=words):
        read_sizing(CASES / case)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing file"):
        read_sizing(tmp_path / "por.toml")


def test_a_sizing_of_another_cell_or_of_none_fails(tmp_path):
    with pytest.raises(SizingError, match="sizes the cell pair, not por"):
        read_sizing(ROOT / "sizing/pair.toml")
    assert read_sizing(ROOT / "sizing/pair.toml", cell=None)["cell"] == "pair"
    (tmp_path / "por.toml").write_text(CASE.read_text().replace('cell = "por"', ""))
    with pytest.raises(SizingError, match="names no cell"):
        read_sizing(tmp_path / "por.toml", cell=None)

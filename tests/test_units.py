"""Unit conversion tests."""
import pytest

from linret import units
from linret.units import GridError, canonical_um, nm


@pytest.mark.parametrize("length, expected", [
    (0.45, 450), ("0.9", 900), (10, 10000), (0.005, 5), (-0.45, -450),
])
def test_whole_nm_on_grid_passes(length, expected):
    assert nm(length) == expected
    assert type(nm(length)) is int


@pytest.mark.parametrize("length, shown", [
    (0.004, "0.004"),    # 4 nm: one below the 5 nm step
    (0.006, "0.006"),    # 6 nm: one above it
    (0.0005, "0.0005"),  # half a nm
])
def test_just_off_grid_fails_naming_value(length, shown):
    with pytest.raises(GridError, match=shown):
        nm(length)


@pytest.mark.parametrize("length, shown", [
    ("abc", "'abc'"), (None, "None"), (float("nan"), "nan"), (float("inf"), "inf"), (True, "True"),
])
def test_garbled_input_fails_naming_value(length, shown):
    with pytest.raises(GridError, match=shown):
        nm(length)


@pytest.mark.parametrize("value", [1, 1.0, "1.00", "1", 1.000])
def test_one_value_has_one_text(value):
    assert canonical_um(value) == "1"


@pytest.mark.parametrize("value, text", [(0.45, "0.45"), ("0.450", "0.45"), (100, "100"), (0, "0"), (0.0, "0")])
def test_shortest_text_keeps_the_value(value, text):
    assert canonical_um(value) == text


def test_manufacturing_grid_is_read_from_the_tech_file():
    assert units.GRID_NM == 5


@pytest.mark.parametrize("entry, shown", [
    ({}, "missing manufacturing_grid_um"),
    ({"manufacturing_grid_um": 0.0025}, "not a whole number of nm"),
    ({"manufacturing_grid_um": "abc"}, "'abc'"),
    ({"manufacturing_grid_um": 0}, "must be positive"),
])
def test_bad_manufacturing_grid_fails(monkeypatch, entry, shown):
    monkeypatch.setattr(units, "read", lambda name: entry)
    with pytest.raises(GridError, match=shown):
        units._manufacturing_grid()

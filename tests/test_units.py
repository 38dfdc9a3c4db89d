"""units.nm(): um in, integer nm out, on the kit's 5 nm manufacturing grid."""
import pytest

from linret.units import GridError, nm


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

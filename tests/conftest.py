"""Shared fixtures: the SG13G2 3.3 V grid, loaded once per run."""
import pytest

from linret.grid import Grid

TECH = "sg13g2_hv"


@pytest.fixture(scope="session")
def grid():
    return Grid.load(TECH)

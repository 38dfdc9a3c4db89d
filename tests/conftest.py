"""Shared test fixtures."""
import pytest

from linret.grid import Grid

TECH = "sg13g2_hv"


@pytest.fixture(scope="session")
def grid():
    return Grid.load(TECH)

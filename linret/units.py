"""The one conversion from a length in um to a layout coordinate in integer nm.

Every coordinate that linret draws passes through nm(). The kit's manufacturing
grid is 5 nm (SG13G2 layout rules, section 3.1, grid rules), so a length that is
not a whole nm, or is a whole nm off that grid, is refused with the value named.
"""
from decimal import Decimal, InvalidOperation

GRID_NM = 5


class GridError(ValueError):
    """A length that is not a whole number of nm on the kit's 5 nm grid."""


def nm(um, grid=GRID_NM):
    """Return the length `um` (micrometres) as an integer number of nanometres.

    Accepts int, float, str or Decimal. Floats are read through their shortest
    decimal form, so 0.45 is 450 nm and never 449.99999 nm.
    """
    if isinstance(um, bool):
        raise GridError(f"length {um!r} is not a number of um")
    try:
        value = Decimal(str(um)) if isinstance(um, float) else Decimal(um)
    except (InvalidOperation, TypeError, ValueError):
        raise GridError(f"length {um!r} is not a number of um") from None
    if not value.is_finite():
        raise GridError(f"length {um!r} is not a finite number of um")
    scaled = value * 1000
    if scaled != scaled.to_integral_value():
        raise GridError(f"length {um} um is not a whole number of nm")
    whole = int(scaled)
    if whole % grid:
        raise GridError(f"length {um} um ({whole} nm) is off the {grid} nm grid")
    return whole


def um(nm_value):
    """Return an integer nm coordinate as um, for reports and schematics."""
    return Decimal(int(nm_value)) / 1000

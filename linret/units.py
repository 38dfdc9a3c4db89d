"""Length conversion, um to nm."""
from decimal import Decimal, InvalidOperation

from .tech import TECH, read


class GridError(ValueError):
    """A length that is not a whole number of nm on the kit's manufacturing grid."""


def _decimal(um):
    if isinstance(um, bool):
        raise GridError(f"length {um!r} is not a number of um")
    try:
        value = Decimal(str(um)) if isinstance(um, float) else Decimal(um)
    except (InvalidOperation, TypeError, ValueError):
        raise GridError(f"length {um!r} is not a number of um") from None
    if not value.is_finite():
        raise GridError(f"length {um!r} is not a finite number of um")
    return value


def _whole_nm(um):
    scaled = _decimal(um) * 1000
    if scaled != scaled.to_integral_value():
        raise GridError(f"length {um} um is not a whole number of nm")
    return int(scaled)


def _manufacturing_grid():
    try:
        step = _whole_nm(read(TECH)["manufacturing_grid_um"])
    except (KeyError, TypeError, GridError) as err:
        raise GridError(f"tech file {TECH}.yaml: bad or missing manufacturing_grid_um ({err})") from None
    if step <= 0:
        raise GridError(f"tech file {TECH}.yaml: manufacturing_grid_um must be positive")
    return step


# Read the manufacturing grid once, from the tech file alone
GRID_NM = _manufacturing_grid()


def nm(um, grid=GRID_NM):
    """Return the length `um` (micrometres) as an integer number of nanometres.

    Accepts int, float, str or Decimal. Floats are read through their shortest
    decimal form, so 0.45 is 450 nm and never 449.99999 nm.
    """
    whole = _whole_nm(um)
    if whole % grid:
        raise GridError(f"length {um} um ({whole} nm) is off the {grid} nm grid")
    return whole


def canonical_um(value):
    """A length or capacitance as its shortest decimal text: 1, 1.0 and '1.00' all give '1'."""
    return format(_decimal(value).normalize(), "f")

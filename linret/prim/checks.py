"""Input checks of the primitives."""
from ..cell import Cell
from ..grid import Grid
from ..templates.mos import check_mos
from ..units import canonical_um, nm
from .strips import PrimError


def check_grid(grid):
    if not isinstance(grid, Grid):
        raise PrimError(f"grid: {grid!r} is not a linret Grid; load one with Grid.load('sg13g2_hv')")


def check_device(grid, dev):
    """The device's range record; an unknown device stops with the kit's list."""
    if not isinstance(dev, str):
        raise PrimError(f"dev: {dev!r} is not a device name")
    return grid.device(dev)


def check_size(grid, dev, w_nm, l):
    """W (nm) and L (um) against the grid and the model's range; returns (w_nm, l_nm)."""
    return check_mos(grid, dev, canonical_um(w_nm / 1000), l)


def split_width(grid, dev, w, parts, what):
    """W (um) split into `parts` equal fingers on the manufacturing grid; the finger width in nm."""
    total = nm(w)
    if total % parts or (total // parts) % grid.manufacturing:
        raise PrimError(f"w = {w} um does not split into {parts} fingers of {what} on the "
                        f"{grid.manufacturing} nm grid")
    return total // parts


def check_flag(name, value):
    if not isinstance(value, bool):
        raise PrimError(f"{name}: {value!r} is not True or False")


def check_cell(name, value):
    if not isinstance(value, Cell):
        raise PrimError(f"{name}: {value!r} is not a linret cell")


def um_tag(um):
    """A length as it appears in a cell name: 0.6 -> 0p6, 2.0 -> 2."""
    return canonical_um(um).replace(".", "p")


def kind_tag(grid, dev):
    return grid.device(dev).kind

"""linret: SG13G2 3.3 V layout primitives and the gc3t gain-cell eDRAM built from them."""
from .grid import Grid
from . import prim
from .units import nm

__all__ = ["Grid", "prim", "nm"]

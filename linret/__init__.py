"""linret: SG13G2 3.3 V layout generator."""
from .grid import Grid
from . import prim
from .units import nm

__all__ = ["Grid", "prim", "nm"]

"""Layout primitives."""
from .array import array
from .guard_ring import guard_ring
from .mirror import mirror
from .pair import pair
from .strips import PrimError

__all__ = ["mirror", "pair", "array", "guard_ring", "PrimError"]

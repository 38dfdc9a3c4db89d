"""linret's layout primitives on the grids: mirror, common-centroid pair, device array, guard ring.

    from linret import Grid, prim
    g = Grid.load('sg13g2_hv')
    m = prim.mirror(g, dev='sg13_hv_nmos', ratio='1:4', l=0.6, dummies=True)
    p = prim.pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='ABBA')
    r = prim.guard_ring(g, around=p, kind='ptap')

Each call returns a cell (linret.cell.Cell) with ports, a boundary, a
schematic and a GDS (cell.write(g, out)), placeable in another cell.
"""
from .array import array
from .guard_ring import guard_ring
from .mirror import mirror
from .pair import pair
from .strips import PrimError

__all__ = ["mirror", "pair", "array", "guard_ring", "PrimError"]

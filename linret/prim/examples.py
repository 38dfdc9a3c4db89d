"""Example cells of the primitives."""
from . import array, guard_ring, mirror, pair


def build(g):
    """The example cells, in the order of signoff/gcram.toml."""
    m = mirror(g, dev='sg13_hv_nmos', ratio='1:4', l=0.6, dummies=True)
    p = pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='ABBA')
    r = guard_ring(g, around=p, kind='ptap')
    one_pmos = array(g, dev='sg13_hv_pmos', w=1.0, l=0.5, rows=1, cols=1, dummies=False)
    n = guard_ring(g, around=one_pmos, kind='ntap')
    a = array(g, dev='sg13_hv_nmos', w=1.0, l=0.5, rows=2, cols=2, dummies=True)
    cross = pair(g, dev='sg13_hv_nmos', w=2.0, l=0.5, pattern='AB/BA')
    return [m, p, r, n, a, cross, guard_ring(g, around=m, kind='ntap'), guard_ring(g, around=a, kind='ptap')]

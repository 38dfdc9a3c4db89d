"""Via template: one cut with its lower and upper metal enclosures.

Each metal pad takes its end enclosure along the wire's axis (`ends`, 'x' or
'y') and its side enclosure across it, as the rules for Cont, Via1 and Via(n)
allow. A contact onto GatPoly also draws its poly pad (Cnt.d on all sides).
"""
from functools import lru_cache

from ..cell import Canvas


def _pad(canvas, layer, size, side, end, ends):
    ex, ey = (end, side) if ends == "x" else (side, end)
    canvas.rect(layer, -ex, -ey, size + ex, size + ey)


@lru_cache(maxsize=None)
def _via(grid, name, bottom, ends):
    tpl = grid.vias[name]
    size = tpl.size
    canvas = Canvas(f"via_{name}" + (f"_{bottom}" if name == "Cont" else "") + f"_{ends}")
    canvas.rect(tpl.cut, 0, 0, size, size)
    _pad(canvas, tpl.top, size, tpl.top_side, tpl.top_end, ends)
    if name != "Cont":
        _pad(canvas, tpl.bottom[0], size, tpl.bottom_side, tpl.bottom_end, ends)
    elif bottom == "GatPoly":
        enc = grid.rule("Cnt.d")
        canvas.rect("GatPoly", -enc, -enc, size + enc, size + enc)
    cell = canvas.finish(size, size, ports=[])
    cell.params = {"size": size}
    return cell


def via(grid, name, bottom=None, ends="y"):
    """The via cell `name` (Cont, Via1, Via2, Via3); origin at the cut's lower left."""
    if name not in grid.vias:
        raise ValueError(f"unknown via {name!r}: the tech file has {', '.join(sorted(grid.vias))}")
    if name == "Cont" and bottom not in ("Activ", "GatPoly"):
        raise ValueError(f"a Cont lands on Activ or GatPoly, not {bottom!r}")
    if ends not in ("x", "y"):
        raise ValueError(f"via ends {ends!r}: use 'x' or 'y'")
    return _via(grid, name, bottom if name == "Cont" else None, ends)

"""Via template."""
from functools import lru_cache

from ..cell import Canvas


class ViaError(ValueError):
    """An unknown via, or a via call the template cannot draw."""


def _pad(canvas, layer, half, side, end, ends):
    ex, ey = (end, side) if ends == "x" else (side, end)
    canvas.rect(layer, -half - ex, -half - ey, half + ex, half + ey)


def _ends(grid, metal):
    return "x" if grid.tracks[metal].direction == "horizontal" else "y"


@lru_cache(maxsize=None)
def _via(grid, name, bottom, ends):
    rule = grid.vias[name]
    if rule.size % (2 * grid.manufacturing):
        raise ViaError(f"via {name}: a cut of {rule.size} nm has no centre on the {grid.manufacturing} nm grid")
    half = rule.size // 2
    suffix = f"_{bottom}_{ends}" if name == "Cont" else ""
    canvas = Canvas(f"via_{name}{suffix}")
    canvas.rect(rule.cut, -half, -half, half, half)
    if name == "Cont":
        _pad(canvas, rule.top, half, rule.top_side, rule.top_end, ends)
        if bottom == "GatPoly":
            enc = grid.rule("Cnt.d")
            canvas.rect("GatPoly", -half - enc, -half - enc, half + enc, half + enc)
    else:
        # Take each pad's end enclosure along its metal's tracks, so one cell fits every crossing.
        _pad(canvas, rule.top, half, rule.top_side, rule.top_end, _ends(grid, rule.top))
        _pad(canvas, rule.bottom[0], half, rule.bottom_side, rule.bottom_end, _ends(grid, rule.bottom[0]))
    cell = canvas.finish(rule.size, rule.size, ports=[], origin=(-half, -half))
    cell.params = {"size": rule.size}
    return cell


def via(grid, name, bottom=None, ends=None):
    """The via cell `name` (Cont, Via1 to Via4), its origin on the cut's centre.

    A Cont lands on `bottom` (Activ or GatPoly) and takes the end enclosure of
    its Metal1 pad along `ends` ('x' or 'y'); a Via(n) takes both from the tracks.
    """
    if name not in grid.vias:
        raise ViaError(f"unknown via {name!r}: the tech file has {', '.join(sorted(grid.vias))}")
    if name == "Cont":
        if bottom not in ("Activ", "GatPoly"):
            raise ViaError(f"a Cont lands on Activ or GatPoly, not {bottom!r}")
        if ends not in ("x", "y"):
            raise ViaError(f"Cont ends {ends!r}: use 'x' or 'y'")
        return _via(grid, name, bottom, ends)
    if bottom is not None or ends is not None:
        raise ViaError(f"{name} takes its metals and their ends from the tech file, not from the call")
    return _via(grid, name, None, None)

"""Substrate and well tie templates."""
from functools import lru_cache

from ..cell import Canvas
from .mos import contact_row


def height(grid):
    """A tap's Activ height (nm): one contact row with its Activ enclosure above and below."""
    return grid.rule("Cnt.a") + 2 * grid.rule("Cnt.c")


@lru_cache(maxsize=None)
def _tap(grid, kind, length):
    cnt, enc = grid.rule("Cnt.a"), grid.rule("Cnt.c")
    tap_height = height(grid)
    canvas = Canvas(f"{kind}_l{length}")
    canvas.rect("Activ", 0, 0, length, tap_height)
    for x in contact_row(grid, length):
        canvas.rect("Cont", x, enc, x + cnt, enc + cnt)
    canvas.rect("Metal1", 0, 0, length, tap_height)
    if kind == "ptap":
        e = grid.rule("pSD.c1")
        canvas.rect("pSD", -e, -e, length + e, tap_height + e)
    else:
        e = grid.rule("NW.e1")
        canvas.rect("NWell", -e, -e, length + e, tap_height + e)
    cell = canvas.finish(length, tap_height, ports=[])
    cell.params = {"kind": kind, "length": length, "height": tap_height}
    return cell


def min_length(grid, kind):
    """The shortest tap (nm) whose Activ meets Act.d and, for a ptap, whose pSD meets pSD.k."""
    tap_height = height(grid)
    length = grid.length_for_area("Act.d", tap_height)
    if kind == "ptap":
        e = grid.rule("pSD.c1")
        length = max(length, grid.length_for_area("pSD.k", tap_height + 2 * e) - 2 * e)
    return length


def under_rail(grid, metal="Metal1", margin=None):
    """The rail track of a cell's tap and the tap's origin y: the lowest track of
    `metal` that centres a tap `margin` nm (by default TGO.a) or more above the
    cell's bottom edge."""
    half = height(grid) // 2
    tracks = grid.tracks[metal]
    margin = grid.rule("TGO.a") if margin is None else margin
    n = -(-(margin + half) // tracks.pitch)
    return n, tracks.centre(n) - half


def clearance(grid):
    """Space (nm) from a ptap's Activ to N+ Activ: Act.b, and pSD.d beyond the pSD enclosure."""
    return max(grid.rule("Act.b"), grid.rule("pSD.c1") + grid.rule("pSD.d"))


def tap(grid, kind, length_nm):
    """A straight tie strip of `length_nm` along x."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind!r}: use 'ptap' or 'ntap'")
    if length_nm < min_length(grid, kind):
        raise ValueError(f"{kind} of {length_nm} nm is shorter than its area rules allow "
                         f"({min_length(grid, kind)} nm)")
    return _tap(grid, kind, length_nm)

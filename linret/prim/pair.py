"""Common-centroid pair."""
from dataclasses import asdict, dataclass

from ..schematic import fill
from ..units import canonical_um
from . import checks
from .strips import Layout, PrimError, Strip, Unit, draw, schematic_lines

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
MAX_UNITS = 32          # units of each device; a longer pattern is a typing slip, not a pair


@dataclass(frozen=True)
class PairParams:
    dev: str
    w: float                # um, each device's total W
    l: float                # um
    pattern: str = "ABBA"
    dummies: bool = True


def parse_pattern(pattern):
    """The strips of a pattern string, each a string of 'A' and 'B'; refuses any other."""
    if not isinstance(pattern, str) or not pattern:
        raise PrimError(f"pattern {pattern!r} is not a string of A and B, such as 'ABBA' or 'AB/BA'")
    strips = pattern.split("/")
    for strip in strips:
        bad = sorted(set(strip) - {"A", "B"})
        if bad:
            raise PrimError(f"pattern {pattern!r} has {bad[0]!r}; a pattern holds only A, B and '/' between strips")
        if not strip:
            raise PrimError(f"pattern {pattern!r} has an empty strip")
    if len({len(s) for s in strips}) != 1:
        raise PrimError(f"pattern {pattern!r} has strips of unequal length")
    a, b = pattern.count("A"), pattern.count("B")
    if a != b:
        raise PrimError(f"pattern {pattern!r} has {a} A and {b} B units; a pair needs as many of each")
    if a > MAX_UNITS:
        raise PrimError(f"pattern {pattern!r} has {a} units of each device, more than {MAX_UNITS}")
    return strips


def name_of(grid, params):
    kind = checks.kind_tag(grid, params.dev)
    tag = params.pattern.lower().replace("/", "_")
    return (f"pair_{kind}_{tag}_w{checks.um_tag(params.w)}_l{checks.um_tag(params.l)}"
            + ("" if params.dummies else "_nodum"))


def pair(grid, dev, w, l, pattern="ABBA", dummies=True):
    """Two devices of W = w and L = l (um) in the common-centroid `pattern`; returns the cell."""
    checks.check_grid(grid)
    checks.check_device(grid, dev)
    checks.check_flag("dummies", dummies)
    strips = parse_pattern(pattern)
    units = pattern.count("A")
    finger_w = checks.split_width(grid, dev, w, 2 * units, f"pattern {pattern}")
    _, l_nm = checks.check_size(grid, dev, finger_w, l)
    params = PairParams(dev, w, l, pattern, dummies)
    name = name_of(grid, params)
    layout = Layout(dev, finger_w, l_nm,
                    tuple(Strip(tuple(Unit(x, f"G{x}", f"D{x}") for x in s), "GA", "GB", ("DA", "S", "DB"))
                          for s in strips),
                    PORTS, dummies)
    c, width, height, info = draw(grid, name, layout)
    values = {k: str(v) for k, v in asdict(params).items()} | {
        "cell": name, "w": canonical_um(w), "l": canonical_um(l), "units": str(units),
        "finger_w": canonical_um(finger_w / 1000), "devices": schematic_lines(layout)}
    return c.finish(width, height, PORTS, fill("prim_pair", values), params,
                    body=(info["body_kind"], layout.body), layout_info=info)

"""Current mirror."""
from dataclasses import asdict, dataclass

from ..schematic import fill
from ..units import canonical_um
from . import checks
from .strips import Layout, PrimError, Strip, Unit, draw, schematic_lines

PORTS = ("REF", "OUT", "S", "B")
MAX_UNITS = 32


@dataclass(frozen=True)
class MirrorParams:
    dev: str
    ratio: str
    l: float                # um
    w: float = 2.0          # um, the W of one unit (two fingers of w / 2)
    dummies: bool = True


def parse_ratio(ratio):
    """(reference units, output units) of 'R:O'; refuses anything else."""
    if not isinstance(ratio, str):
        raise PrimError(f"ratio {ratio!r} is not a string such as '1:4'")
    terms = ratio.split(":")
    if len(terms) != 2:
        raise PrimError(f"ratio {ratio!r} is not two terms; write reference:output, such as '1:4'")
    if not all(t.isdigit() and t.isascii() for t in terms):
        raise PrimError(f"ratio {ratio!r} is not two whole numbers, such as '1:4'")
    ref, out = (int(t) for t in terms)
    if ref < 1 or out < 1:
        raise PrimError(f"ratio {ratio!r} has a zero term; each side needs one unit or more")
    if ref + out > MAX_UNITS:
        raise PrimError(f"ratio {ratio!r} asks for {ref + out} units, more than {MAX_UNITS}")
    return ref, out


def spread(count, length):
    """`count` marks spread evenly over `length` slots, the last slot first to fill."""
    return [(i + 1) * count // length > i * count // length for i in range(length)]


def arrange(ref, out):
    """The units bottom to top as 'R' and 'O', a palindrome wherever the counts allow."""
    centre = []
    if ref % 2:
        centre.append("R")
    if out % 2:
        centre.append("O")
    half_ref, half_out = ref // 2, out // 2
    half = ["R" if mark else "O" for mark in spread(half_ref, half_ref + half_out)]
    return half + centre + half[::-1]


def name_of(grid, params):
    ref, out = parse_ratio(params.ratio)
    return (f"mirror_{checks.kind_tag(grid, params.dev)}_{ref}to{out}_w{checks.um_tag(params.w)}"
            f"_l{checks.um_tag(params.l)}" + ("_dum" if params.dummies else ""))


def mirror(grid, dev, ratio, l, w=2.0, dummies=True):
    """A mirror of units of W = w and L = l (um) in the ratio 'R:O'; returns the cell."""
    checks.check_grid(grid)
    checks.check_device(grid, dev)
    checks.check_flag("dummies", dummies)
    ref, out = parse_ratio(ratio)
    finger_w = checks.split_width(grid, dev, w, 2, "a unit")
    _, l_nm = checks.check_size(grid, dev, finger_w, l)
    params = MirrorParams(dev, ratio, l, w, dummies)
    name = name_of(grid, params)
    units = tuple(Unit("R", "REF", "REF") if u == "R" else Unit("O", "REF", "OUT") for u in arrange(ref, out))
    layout = Layout(dev, finger_w, l_nm, (Strip(units, "REF", "REF", ("REF", "S", "OUT")),), PORTS, dummies)
    c, width, height, info = draw(grid, name, layout)
    values = {k: str(v) for k, v in asdict(params).items()} | {
        "cell": name, "w": canonical_um(w), "l": canonical_um(l), "ref_units": str(ref), "out_units": str(out),
        "order": " ".join(arrange(ref, out)), "finger_w": canonical_um(finger_w / 1000),
        "devices": schematic_lines(layout)}
    return c.finish(width, height, PORTS, fill("prim_mirror", values), params,
                    body=(info["body_kind"], layout.body), layout_info=info)

"""Device array."""
from dataclasses import asdict, dataclass

from ..schematic import fill
from ..units import canonical_um
from . import checks
from .strips import Layout, PrimError, Strip, Unit, draw, schematic_lines

MAX_DEVICES = 64


@dataclass(frozen=True)
class ArrayParams:
    dev: str
    w: float                # um, each device's W
    l: float                # um
    rows: int = 1
    cols: int = 4
    dummies: bool = True


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise PrimError(f"{name} = {value!r} is not a whole number of 1 or more")
    return value


def name_of(grid, params):
    return (f"array_{checks.kind_tag(grid, params.dev)}_{params.rows}x{params.cols}_w{checks.um_tag(params.w)}"
            f"_l{checks.um_tag(params.l)}" + ("_dum" if params.dummies else ""))


def array(grid, dev, w, l, rows=1, cols=4, dummies=True):
    """rows x cols devices of W = w and L = l (um); returns the cell."""
    checks.check_grid(grid)
    checks.check_device(grid, dev)
    checks.check_flag("dummies", dummies)
    check_count("rows", rows)
    check_count("cols", cols)
    if rows * cols > MAX_DEVICES:
        raise PrimError(f"rows x cols = {rows * cols} devices, more than {MAX_DEVICES}")
    finger_w = checks.split_width(grid, dev, w, 2, "a device")
    _, l_nm = checks.check_size(grid, dev, finger_w, l)
    params = ArrayParams(dev, w, l, rows, cols, dummies)
    name = name_of(grid, params)
    drains = [f"D{k}" for k in range(rows * cols)]
    strips = []
    for col in range(cols):
        own = [drains[row * cols + col] for row in range(rows)]
        units = tuple(Unit(f"M{row * cols + col}", "G", d) for row, d in enumerate(own))
        middle = tuple(own[:len(own) // 2] + ["S"] + own[len(own) // 2:])
        strips.append(Strip(units, "G", "G", middle))
    ports = tuple(drains) + ("G", "S", "B")
    layout = Layout(dev, finger_w, l_nm, tuple(strips), ports, dummies)
    c, width, height, info = draw(grid, name, layout)
    values = {k: str(v) for k, v in asdict(params).items()} | {
        "cell": name, "w": canonical_um(w), "l": canonical_um(l), "finger_w": canonical_um(finger_w / 1000),
        "ports": " ".join(ports), "devices": schematic_lines(layout)}
    return c.finish(width, height, ports, fill("prim_array", values), params,
                    body=(info["body_kind"], layout.body), layout_info=info)

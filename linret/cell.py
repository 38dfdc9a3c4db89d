"""A drawn cell: a laygo2 Design with its boundary, ports, schematic and subcells.

Generators draw through Canvas, which takes integer nm coordinates (made by
linret.units.nm or by rule arithmetic on them) and layer names from the tech file.
"""
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text

from .units import GRID_NM

LIBNAME = "linret"


class DrawError(ValueError):
    """A shape that a generator must not draw: not integer nm, or inverted."""


@dataclass
class Polygon:
    """A polygon outside laygo2's rectangle objects (boolean results, rings)."""
    layer: tuple        # (name, purpose)
    points: list        # [(x, y), ...] in nm


@dataclass
class Cell:
    name: str
    design: Design
    width: int                      # boundary in nm; the cell's origin is (0, 0)
    height: int
    ports: list                     # port names in schematic order
    schematic: str = ""             # the filled .subckt text; "" for a layout-only cell
    children: list = field(default_factory=list)
    polygons: list = field(default_factory=list)
    params: object = None

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


def _check_int(name, *values):
    for v in values:
        if not isinstance(v, int) or isinstance(v, bool):
            raise DrawError(f"{name}: coordinate {v!r} is not an integer nm (use linret.units.nm)")
        if v % GRID_NM:
            raise DrawError(f"{name}: coordinate {v} nm is off the {GRID_NM} nm grid")


class Canvas:
    """Collects the shapes of one cell."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname=LIBNAME)
        self.children = {}
        self.polygons = []

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        _check_int(self.name, x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty or inverted {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose]))

    def box(self, layer, box, purpose="drawing"):
        self.rect(layer, *box, purpose=purpose)

    def pin(self, net, layer, x0, y0, x1, y1):
        """A port: drawn metal, a shape on the pin purpose and a label on the text purpose."""
        self.rect(layer, x0, y0, x1, y1)
        _check_int(self.name, x0, y0, x1, y1)
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"pin_{net}"))

    def label(self, text, layer, x, y, purpose="text"):
        """A text label alone: names the net under it without a pin shape."""
        _check_int(self.name, x, y)
        self.design.append(Text(xy=[[x, y], [x, y]], layer=[layer, purpose], text=text))

    def polygon(self, layer, points, purpose="drawing"):
        for x, y in points:
            _check_int(self.name, x, y)
        self.polygons.append(Polygon((layer, purpose), [tuple(p) for p in points]))

    def place(self, cell, x, y, transform="R0", columns=1, rows=1, pitch=(0, 0), name=None):
        """A reference to `cell` (or an array of them), origin at (x, y)."""
        _check_int(self.name, x, y, *pitch)
        known = self.children.get(cell.name)
        if known is not None and known is not cell:
            raise DrawError(f"{self.name}: two different cells are named {cell.name}")
        self.children[cell.name] = cell
        shape = None if columns == rows == 1 else [columns, rows]
        inst = Instance(xy=[x, y], libname=LIBNAME, cellname=cell.name, transform=transform,
                        shape=shape, pitch=list(pitch), unit_size=[cell.width, cell.height],
                        name=name or f"I{len(self.design.instances)}")
        self.design.append(inst)
        return inst

    def finish(self, width, height, ports, schematic="", params=None):
        _check_int(self.name, width, height)
        return Cell(self.name, self.design, width, height, list(ports), schematic,
                    list(self.children.values()), self.polygons, params)

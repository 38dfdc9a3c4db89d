"""Drawn cells and the canvas that draws them."""
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Instance, Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from .gds import write_views
from .geometry import box_of
from .units import GRID_NM

LIBNAME = "linret"


class DrawError(ValueError):
    """A shape that a generator must not draw: not integer nm, or inverted."""


@dataclass
class Polygon:
    """A polygon outside laygo2's rectangle objects (boolean results, rings)."""
    layer: tuple        # (name, purpose)
    points: list        # [(x, y), ...] in nm


class CellTemplate(NativeInstanceTemplate):
    """laygo2's template of a finished linret cell, so that a parent places it by grid index."""

    def __init__(self, cell):
        x0, y0, x1, y1 = cell.bbox
        super().__init__(libname=LIBNAME, cellname=cell.name, bbox=[[x0, y0], [x1, y1]])
        self.cell = cell


@dataclass
class Cell:
    name: str
    design: Design
    bbox: tuple                     # (x0, y0, x1, y1) in nm; (0, 0, width, height) but for vias
    ports: list                     # port names in schematic order
    schematic: str = ""             # the filled .subckt text; "" for a layout-only cell
    children: list = field(default_factory=list)
    polygons: list = field(default_factory=list)
    params: object = None
    body: tuple = None              # (tap kind, port): the port that ties the cell's body, if any
    layout_info: dict = field(default_factory=dict)   # a generator's track and placement record, for tests
    _template: object = field(default=None, repr=False)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def write(self, grid, out="build"):
        """Write OUT/gds/NAME.gds (read back), its manifest and OUT/spice/NAME.spice; return the manifest."""
        return write_views(self, grid, out)

    def template(self):
        if self._template is None:
            self._template = CellTemplate(self)
        return self._template


def _check_int(name, *values):
    for v in values:
        if not isinstance(v, int) or isinstance(v, bool):
            raise DrawError(f"{name}: coordinate {v!r} is not an integer nm (use linret.units.nm)")


class Canvas:
    """Collects the shapes, placements and wires of one cell."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname=LIBNAME)
        self.children = []
        self.polygons = []

    def _adopt(self, cell):
        if not any(known is cell for known in self.children):
            self.children.append(cell)

    def _adopt_vias(self, grid, objects):
        templates = {t.cellname: t for t in grid.viamap.elements.flat}
        for obj in objects if isinstance(objects, list) else [objects]:
            if isinstance(obj, Instance):
                self._adopt(templates[obj.cellname].cell)

    # Template insides, from rule values.
    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        _check_int(self.name, x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty or inverted {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose]))

    def box(self, layer, box, purpose="drawing"):
        self.rect(layer, *box, purpose=purpose)

    def label(self, text, layer, x, y, purpose="text"):
        """A text label alone: names the net under it without a pin shape."""
        _check_int(self.name, x, y)
        self.design.append(Text(xy=[[x, y], [x, y]], layer=[layer, purpose], text=text))

    def polygon(self, layer, points, purpose="drawing"):
        for x, y in points:
            _check_int(self.name, x, y)
        self.polygons.append(Polygon((layer, purpose), [tuple(p) for p in points]))

    # Placement by grid index.
    def place(self, cell, grid, mn, transform="R0", shape=None, pitch=None, name=None):
        """A reference to `cell` (or an array of them), its origin on grid index `mn`."""
        inst = cell.template().generate(name=name or f"I{len(self.design.instances)}",
                                        shape=shape, pitch=pitch, transform=transform)
        self.design.place(inst, grid, mn)
        self._adopt(cell)
        return inst

    # Wiring by track index.
    def route(self, grid, mn, direction=None, via_tag=None):
        """Wires between track crossings `mn` of a routing grid, vias where via_tag asks."""
        objects = self.design.route(grid, mn, direction=direction, via_tag=via_tag)
        self._adopt_vias(grid, objects)
        return objects

    def via(self, grid, mn):
        """The routing grid's via at track crossing `mn`."""
        objects = self.design.via(grid, mn)
        self._adopt_vias(grid, objects)
        return objects

    def pin(self, net, grid, mn, direction=None):
        """A port on tracks: the wire, the same box on the metal's pin purpose, and a
        label on its text purpose at the box's centre. Every cell draws its ports so."""
        wire = self.route(grid, mn, direction=direction)
        pin = grid.pin(name=f"pin{len(self.design.pins)}_{net}", mn=mn, direction=direction, netname=net)
        self.design.append(pin)
        x0, y0, x1, y1 = box_of(pin)
        if box_of(wire) != (x0, y0, x1, y1):
            raise DrawError(f"{self.name}: pin {net} and its wire differ ({x0}, {y0}, {x1}, {y1})")
        xc, yc = (x0 + x1) // 2, (y0 + y1) // 2
        self.label(net, pin.layer[0], xc - xc % GRID_NM, yc - yc % GRID_NM)
        return (x0, y0, x1, y1)

    def finish(self, width, height, ports, schematic="", params=None, origin=(0, 0), body=None, layout_info=None):
        x0, y0 = origin
        _check_int(self.name, x0, y0, width, height)
        return Cell(self.name, self.design, (x0, y0, x0 + width, y0 + height), list(ports), schematic,
                    list(self.children), self.polygons, params, body, dict(layout_info or {}))

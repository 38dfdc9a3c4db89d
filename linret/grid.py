"""Kit layers, rules and grids."""
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import tech
from .tech import TechError
from .templates.via import via as via_template
from .units import GRID_NM, nm

TECH_DIR = tech.TECH_DIR
DIRECTIONS = ("horizontal", "vertical")

__all__ = ["Grid", "TechError", "Tracks", "ViaRule", "DeviceRange"]


@dataclass(frozen=True)
class Tracks:
    """The tracks of one metal: centre k lies k pitches from the cell origin."""
    metal: str
    pitch: int      # nm between track centres
    width: int      # nm wire width
    direction: str  # 'horizontal' or 'vertical'

    def centre(self, index):
        return index * self.pitch

    def index(self, coordinate):
        """The track whose centre is `coordinate` nm, or None where no track lies."""
        return coordinate // self.pitch if coordinate % self.pitch == 0 else None

    def lift(self, origin_min, window):
        """The lowest origin >= origin_min that puts a track centre inside `window`
        (lo, hi, nm from the origin), and that track's index."""
        lo, hi = window
        if hi < lo:
            raise TechError(f"no room for a {self.metal} track between {lo} and {hi} nm")
        n = -(-(origin_min + lo) // self.pitch)
        if n * self.pitch <= origin_min + hi:
            return origin_min, n
        return n * self.pitch - hi, n


@dataclass(frozen=True)
class ViaRule:
    """A via of the tech file: its cut and the enclosures of its metals, in nm."""
    name: str
    cut: str
    size: int
    bottom: tuple
    top: str
    bottom_side: int
    bottom_end: int
    top_side: int
    top_end: int


@dataclass(frozen=True)
class DeviceRange:
    name: str
    kind: str
    l_min: int
    l_max: int
    w_min: int
    w_max: int
    cox_ff_um2: float   # gate oxide capacitance per area, typical corner


class Grid:
    """A kit's layers, rule values, device ranges and laygo2 grids, all lengths in nm."""

    def __init__(self, name, data):
        self.name = name
        self.manufacturing = GRID_NM
        try:
            self.kit = data["kit"]
            self.layers = {
                layer: {purpose: (int(p[0]), int(p[1])) for purpose, p in purposes.items()}
                for layer, purposes in data["layers"].items()
            }
            self._rules = {rule: Decimal(str(entry["value"])) for rule, entry in data["rules"].items()}
            self.devices = {
                dev: DeviceRange(dev, d["kind"], nm(d["l_min"]), nm(d["l_max"]), nm(d["w_min"]), nm(d["w_max"]),
                            float(d["cox_ff_um2"]))
                for dev, d in data["devices"].items()
            }
            self.tracks = {
                metal: Tracks(metal, nm(t["pitch"]), nm(t["width"]), t["direction"])
                for metal, t in data["tracks"].items()
            }
            self.vias = {
                via: ViaRule(
                    via, v["cut"], self.rule(v["size"]),
                    tuple(v["bottom"]) if isinstance(v["bottom"], list) else (v["bottom"],),
                    v["top"], self._rule_or_zero(v, "bottom_side"), self._rule_or_zero(v, "bottom_end"),
                    self.rule(v["top_side"]), self.rule(v["top_end"]))
                for via, v in data["vias"].items()
            }
            pairs = {grid: (tuple(r["metals"]), r["via"]) for grid, r in data["routing"].items()}
        except (KeyError, TypeError, IndexError, AttributeError, ValueError, InvalidOperation) as err:
            raise TechError(f"technology file {name}.yaml is malformed: missing or bad entry {err}") from None
        for metal, t in self.tracks.items():
            if t.direction not in DIRECTIONS:
                raise TechError(f"technology file {name}.yaml: tracks of {metal} run {t.direction!r}, "
                                "not horizontal or vertical")
        self.placement = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="placement_x", scope=[0, self.manufacturing], elements=[0]),
            hgrid=OneDimGrid(name="placement_y", scope=[0, self.manufacturing], elements=[0]))
        self.routing = {grid: self._routing_grid(grid, metals, via) for grid, (metals, via) in pairs.items()}

    @classmethod
    def load(cls, name):
        return cls(name, tech.read(name, TECH_DIR))

    def _rule_or_zero(self, entry, key):
        return self.rule(entry[key]) if key in entry else 0

    def _routing_grid(self, name, metals, via):
        if len(metals) != 2 or any(m not in self.tracks for m in metals) or via not in self.vias:
            raise TechError(f"technology file {self.name}.yaml: routing grid {name} needs two metals "
                            f"with tracks and a via of the tech file, got {list(metals)} and {via!r}")
        by_direction = {self.tracks[m].direction: self.tracks[m] for m in metals}
        if set(by_direction) != set(DIRECTIONS):
            raise TechError(f"technology file {self.name}.yaml: routing grid {name} needs one horizontal "
                            f"and one vertical metal, got {list(metals)}")
        h, v = by_direction["horizontal"], by_direction["vertical"]

        def one(value):
            return CircularMapping([value])

        def layer(metal, purpose):
            return CircularMapping([[metal, purpose]], dtype=object)

        # Wires end on the crossing (extension 0): a via's own pads give the end
        # enclosure, and a wire drawn from edge to edge ends on the cell's edge.
        return RoutingGrid(
            name=name,
            vgrid=OneDimGrid(name=f"{name}_x", scope=[0, v.pitch], elements=[0]),
            hgrid=OneDimGrid(name=f"{name}_y", scope=[0, h.pitch], elements=[0]),
            vwidth=one(v.width), hwidth=one(h.width),
            vextension=one(0), hextension=one(0),
            vextension0=one(v.width // 2), hextension0=one(h.width // 2),
            vlayer=layer(v.metal, "drawing"), hlayer=layer(h.metal, "drawing"),
            pin_vlayer=layer(v.metal, "pin"), pin_hlayer=layer(h.metal, "pin"),
            viamap=CircularMappingArray(elements=[[via_template(self, via).template()]], dtype=object),
            primary_grid="horizontal")

    def layer(self, name, purpose="drawing"):
        """GDS (layer, datatype) of a named layer and purpose."""
        try:
            return self.layers[name][purpose]
        except KeyError:
            raise TechError(f"layer {name}/{purpose} is not in the {self.name} tech file") from None

    def rule(self, name):
        """A length rule in nm."""
        try:
            return nm(self._rules[name])
        except KeyError:
            raise TechError(f"rule {name} is not in the {self.name} tech file") from None

    def area_rule(self, name):
        """An area rule in nm2."""
        try:
            return int(self._rules[name] * 1_000_000)
        except KeyError:
            raise TechError(f"rule {name} is not in the {self.name} tech file") from None

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise TechError(f"unknown device {name!r}: the {self.name} tech file has "
                            f"{', '.join(sorted(self.devices))}") from None

    def routing_grid(self, name):
        try:
            return self.routing[name]
        except KeyError:
            raise TechError(f"unknown routing grid {name!r}: the {self.name} tech file has "
                            f"{', '.join(sorted(self.routing))}") from None

    def snap_up(self, value):
        """The nearest manufacturing-grid coordinate at or above `value` (nm)."""
        return -(-value // self.manufacturing) * self.manufacturing

    def snap_down(self, value):
        """The nearest manufacturing-grid coordinate at or below `value` (nm)."""
        return value - value % self.manufacturing

    def length_for_area(self, rule, width):
        """The shortest grid length (nm) that gives a shape of `width` nm the area of `rule`."""
        return self.snap_up(-(-self.area_rule(rule) // width))

    def pitches(self, metal, length):
        """`length` nm rounded up to a whole number of `metal`'s track pitches."""
        pitch = self.tracks[metal].pitch
        return -(-length // pitch) * pitch

    def index(self, x, y):
        """The placement-grid index [m, n] of the point (x, y) nm; refuses a point off the grid."""
        for v in (x, y):
            if not isinstance(v, int) or isinstance(v, bool) or v % self.manufacturing:
                raise TechError(f"point ({x}, {y}) is not on the {self.manufacturing} nm placement grid")
        return [x // self.manufacturing, y // self.manufacturing]

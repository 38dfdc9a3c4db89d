"""Technology, placement and routing grids of a kit, loaded from linret/tech/NAME.yaml."""
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import yaml

from .units import nm

TECH_DIR = Path(__file__).parent / "tech"


class TechError(ValueError):
    """An unknown technology, layer, rule or device, or a malformed tech file."""


@dataclass(frozen=True)
class RoutingGrid:
    metal: str
    pitch: int      # nm between track centres
    width: int      # nm wire width
    direction: str  # 'horizontal' or 'vertical'

    def track(self, index):
        """Centre coordinate (nm) of track `index`, counted from the cell origin."""
        return index * self.pitch


@dataclass(frozen=True)
class ViaTemplate:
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


class Grid:
    """A kit's layers, rule values, device ranges and grids, all lengths in nm."""

    def __init__(self, name, data):
        self.name = name
        try:
            self.kit = data["kit"]
            self.document = data["document"]
            self.layers = {
                layer: {purpose: (int(p[0]), int(p[1])) for purpose, p in purposes.items()}
                for layer, purposes in data["layers"].items()
            }
            self._rules = {rule: Decimal(str(entry["value"])) for rule, entry in data["rules"].items()}
            self.devices = {
                dev: DeviceRange(dev, d["kind"], nm(d["l_min"]), nm(d["l_max"]), nm(d["w_min"]), nm(d["w_max"]))
                for dev, d in data["devices"].items()
            }
            self.placement_pitch = tuple(nm(p) for p in data["placement"]["pitch"])
            self.routing = {
                metal: RoutingGrid(metal, nm(r["pitch"]), nm(r["width"]), r["direction"])
                for metal, r in data["routing"].items()
            }
            self.vias = {
                via: ViaTemplate(
                    via, v["cut"], nm(v["size"]),
                    tuple(v["bottom"]) if isinstance(v["bottom"], list) else (v["bottom"],),
                    v["top"], nm(v.get("bottom_side", 0)), nm(v.get("bottom_end", 0)),
                    nm(v["top_side"]), nm(v["top_end"]))
                for via, v in data["vias"].items()
            }
        except (KeyError, TypeError, IndexError, AttributeError, ValueError, InvalidOperation) as err:
            raise TechError(f"technology file {name}.yaml is malformed: missing or bad entry {err}") from None
        self._pairs = {pair: (layer, purpose)
                       for layer, purposes in self.layers.items() for purpose, pair in purposes.items()}

    @classmethod
    def load(cls, name):
        path = TECH_DIR / f"{name}.yaml"
        if not isinstance(name, str) or "/" in name or not path.is_file():
            raise TechError(f"unknown technology {name!r}: linret has no tech file linret/tech/{name}.yaml")
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError as err:
            raise TechError(f"technology file {path.name} is not valid YAML: {err}".splitlines()[0]) from None
        if not isinstance(data, dict):
            raise TechError(f"technology file {path.name} is not a mapping")
        return cls(name, data)

    def layer(self, name, purpose="drawing"):
        """GDS (layer, datatype) of a named layer and purpose."""
        try:
            return self.layers[name][purpose]
        except KeyError:
            raise TechError(f"layer {name}/{purpose} is not in the {self.name} tech file") from None

    def named(self, pair):
        """(layer, purpose) that the tech file gives a GDS pair, or None."""
        return self._pairs.get(tuple(pair))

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

    def snap_up(self, value):
        """The nearest placement-grid coordinate at or above `value` (nm)."""
        pitch = self.placement_pitch[0]
        return -(-value // pitch) * pitch

    def length_for_area(self, rule, width):
        """The shortest grid length (nm) that gives a shape of `width` nm the area of `rule`."""
        return self.snap_up(-(-self.area_rule(rule) // width))

    def snap_down(self, value):
        """The nearest placement-grid coordinate at or below `value` (nm)."""
        return value - value % self.placement_pitch[0]

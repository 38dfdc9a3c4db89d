"""Centroid offset of a pair."""
import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from typing import NamedTuple

import klayout.db as kdb

from ..grid import Grid
from ..tech import TECH
from .gdsfile import read_layout

STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
LABEL_PURPOSES = ("text", "pin")


class CentroidError(ValueError):
    """A centroid check that cannot run: bad input, a missing net or a net without gates."""


class GateCentroid(NamedTuple):
    """The area-weighted centroid of one net's gates."""
    x_nm: float
    y_nm: float
    area_nm2: float
    count: int


@dataclass(frozen=True)
class CentroidOffset:
    """The centroid offset of the gates of nets A and B of one cell."""
    cell: str
    net_a: str
    net_b: str
    a: GateCentroid
    b: GateCentroid
    offset_nm: float

    @property
    def areas_equal(self):
        return self.a.area_nm2 == self.b.area_nm2

    @property
    def area_difference_nm2(self):
        """Gate area of A less gate area of B."""
        return self.a.area_nm2 - self.b.area_nm2


@lru_cache(maxsize=None)
def _tech_layers():
    """GDS pairs of the conductor stack and of the label purposes, from the tech file."""
    grid = Grid.load(TECH)
    conductors = {name: grid.layer(name) for name in (*STACK, "Activ")}
    labels = tuple((metal, grid.layer(metal, purpose)) for metal in METALS for purpose in LABEL_PURPOSES)
    return conductors, labels


class _Extraction:
    """One cell of one GDS file, its conductors connected and its nets extracted."""

    def __init__(self, gds_path, cell):
        self.source = str(gds_path)
        self.layout = read_layout(gds_path, CentroidError)
        if not self.layout.has_cell(cell):
            raise CentroidError(f"cell {cell} is not in {self.source}")
        self.cell = cell
        self.top = self.layout.cell(cell)
        # LayoutToNetlist keeps one circuit per cell and probes a net inside the cell that holds
        # its shapes; flat, every gate and label lies in one circuit, in the cell's coordinates.
        self.top.flatten(True)
        self.nm_per_dbu = self.layout.dbu * 1000

        conductors, self.label_layers = _tech_layers()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.region = {name: self.l2n.make_layer(self.layout.layer(*pair), name) for name, pair in conductors.items()
                       if name != "Activ"}
        self.activ = self.l2n.make_polygon_layer(self.layout.layer(*conductors["Activ"]), "Activ")
        for name in STACK:
            self.l2n.connect(self.region[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.region[lower], self.region[upper])
        try:
            self.l2n.extract_netlist()
        except RuntimeError as err:
            raise CentroidError(f"cell {cell} of {self.source} does not extract: {str(err).splitlines()[0]}") from None

    def _label_points(self, net):
        """(metal, point) of every label `net` in the flattened cell, in database units."""
        points = []
        for metal, pair in self.label_layers:
            index = self.layout.find_layer(*pair)
            if index is None:
                continue
            shapes = kdb.RecursiveShapeIterator(self.layout, self.top, index)
            shapes.shape_flags = kdb.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text
                if text.string == net:
                    points.append((metal, shapes.trans() * kdb.Point(text.x, text.y)))
                shapes.next()
        return points

    def nets(self, net):
        """The extracted nets labelled `net`, by cluster id."""
        points = self._label_points(net)
        if not points:
            raise CentroidError(f"no label {net} on a metal text or pin layer in cell {self.cell} of {self.source}")
        found = {}
        for metal, point in points:
            probed = self.l2n.probe_net(self.region[metal], point)
            if probed is None:
                x, y = point.x * self.nm_per_dbu, point.y * self.nm_per_dbu
                raise CentroidError(f"label {net} at ({x:g}, {y:g}) nm lies on no {metal} in cell {self.cell} "
                                    f"of {self.source}")
            found[probed.cluster_id] = probed
        return found

    def gates(self, net, nets):
        """The gate regions (GatPoly AND Activ) of the extracted nets `nets`, named `net`."""
        poly = kdb.Region()
        for extracted in nets.values():
            poly += self.l2n.shapes_of_net(extracted, self.region["GatPoly"], True)
        gates = poly & self.activ
        if gates.is_empty():
            raise CentroidError(f"net {net} of cell {self.cell} in {self.source} reaches no gate (GatPoly over Activ)")
        return gates

    def centroid(self, gates):
        # Sum the moments in integer database units and divide once, so the centroid is exact to the float.
        area2 = moment_x6 = moment_y6 = count = 0
        for polygon in gates.each():
            count += 1
            contours = [(list(polygon.each_point_hull()), 1)]
            contours += [(list(polygon.each_point_hole(h)), -1) for h in range(polygon.holes())]
            for points, sense in contours:
                a2, mx6, my6 = _contour_moments(points)
                sign = sense if a2 > 0 else -sense
                area2 += sign * a2
                moment_x6 += sign * mx6
                moment_y6 += sign * my6
        scale = self.nm_per_dbu
        return GateCentroid(x_nm=moment_x6 / (3 * area2) * scale, y_nm=moment_y6 / (3 * area2) * scale,
                            area_nm2=area2 / 2 * scale * scale, count=count)


def _contour_moments(points):
    """Twice the signed area and six times the signed first moments of a closed contour (shoelace)."""
    a2 = mx6 = my6 = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a2 += cross
        mx6 += (p.x + q.x) * cross
        my6 += (p.y + q.y) * cross
    return a2, mx6, my6


def gate_centroid(gds_path, cell, net):
    """(x_nm, y_nm, area_nm2, count): the area-weighted centroid of the gates of `net` in `cell`."""
    extraction = _Extraction(gds_path, cell)
    return extraction.centroid(extraction.gates(net, extraction.nets(net)))


def centroid_offset(gds_path, cell, net_a="GA", net_b="GB"):
    """The centroid offset of the gates of `net_a` and `net_b` in `cell`, with both centroids and gate areas."""
    if net_a == net_b:
        raise CentroidError(f"nets A and B are both {net_a}: a pair needs two nets")
    extraction = _Extraction(gds_path, cell)
    nets_a, nets_b = extraction.nets(net_a), extraction.nets(net_b)
    if nets_a.keys() & nets_b.keys():
        raise CentroidError(f"nets {net_a} and {net_b} of cell {cell} in {extraction.source} are shorted")
    a = extraction.centroid(extraction.gates(net_a, nets_a))
    b = extraction.centroid(extraction.gates(net_b, nets_b))
    return CentroidOffset(cell=cell, net_a=net_a, net_b=net_b, a=a, b=b,
                          offset_nm=math.hypot(a.x_nm - b.x_nm, a.y_nm - b.y_nm))


def summary(result):
    """One line: the offset, both centroids, and whether the gate areas of the two nets are equal."""
    a, b, na, nb = result.a, result.b, result.net_a, result.net_b
    if result.areas_equal:
        areas = f"gate area {na} and {nb} equal, {a.area_nm2 / 1e6:.4f} um2 each"
    else:
        areas = (f"gate areas differ: {na} {a.area_nm2 / 1e6:.4f} um2, {nb} {b.area_nm2 / 1e6:.4f} um2, "
                 f"{na} - {nb} = {result.area_difference_nm2:.0f} nm2")
    return (f"{result.cell}: centroid offset of {na} and {nb} gates {result.offset_nm:.1f} nm "
            f"({na} {_gates(a.count)} at ({a.x_nm:.1f}, {a.y_nm:.1f}) nm, "
            f"{nb} {_gates(b.count)} at ({b.x_nm:.1f}, {b.y_nm:.1f}) nm); {areas}")


def _gates(count):
    return f"{count} gate" if count == 1 else f"{count} gates"


class _Parser(argparse.ArgumentParser):
    """Reports bad usage in one line, exit status 1."""

    def error(self, message):
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="centroid", description="centroid offset of the gates of a common-centroid pair",
                     epilog="Prints one line and exits 0. A check that cannot run prints one line "
                            "(centroid: error: ...) and exits 1.")
    parser.add_argument("gds", help="layout GDS file")
    parser.add_argument("cell", help="cell to check, flattened")
    parser.add_argument("--a", default="GA", help="gate net of device A (default GA)")
    parser.add_argument("--b", default="GB", help="gate net of device B (default GB)")
    args = parser.parse_args(argv)
    try:
        result = centroid_offset(args.gds, args.cell, args.a, args.b)
    except (ValueError, RuntimeError, OSError) as err:   # CentroidError, and a tech file that does not load
        print(f"centroid: error: {err}", file=sys.stderr)
        return 1
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

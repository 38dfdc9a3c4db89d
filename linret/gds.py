"""GDS writer."""
import json
import os
from importlib.metadata import version
from pathlib import Path

import gdstk
from laygo2.object.physical import Instance, Pin, Rect, Text

from .geometry import box_of

UNIT = 1e-6
PRECISION = 1e-9
# Split polygons above this: a GDSII boundary holds 8191 points, the closing one included.
MAX_VERTICES = 8190
LAYGO2 = f"laygo2 {version('laygo2')}"
# The backend of each part of a build, written into every manifest.
BACKEND = {
    "grids": f"{LAYGO2} (laygo2.object.grid: PlacementGrid, RoutingGrid)",
    "placement": f"{LAYGO2} (Design.place on the placement grid)",
    "routing": f"{LAYGO2} (Design.route, Design.via, RoutingGrid.pin on the routing grids)",
    "shapes from rule values": f"linret Canvas.rect and Canvas.label (template insides, in-cell straps), "
                               f"as {LAYGO2} Rect and Text",
    "writer": f"gdstk {gdstk.__version__}",
}
BACKEND_SHORT = f"{LAYGO2}, gdstk {gdstk.__version__}"

# laygo2 transform -> (gdstk x_reflection, rotation in multiples of 90 degrees)
TRANSFORMS = {"R0": (False, 0), "MX": (True, 0), "MY": (True, 2), "R180": (False, 2)}
# laygo2 transform -> signs it gives x and y
SIGNS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


class GdsError(RuntimeError):
    """A shape that must not be written, or a file that does not read back as written."""


def hierarchy(top):
    """The cells under `top` and `top` itself, each once, children before parents."""
    order, seen = [], {}

    def visit(cell):
        known = seen.get(cell.name)
        if known is not None:
            if known is not cell:
                raise GdsError(f"two different cells are named {cell.name}")
            return
        for child in cell.children:
            visit(child)
        seen[cell.name] = cell
        order.append(cell)

    visit(top)
    return order


def split_polygon(points, limit=MAX_VERTICES):
    """Pieces of a polygon, each with at most `limit` vertices."""
    pending, done = [gdstk.Polygon(points)], []
    while pending:
        poly = pending.pop()
        if len(poly.points) <= limit:
            done.append(poly)
            continue
        (x0, y0), (x1, y1) = poly.bounding_box()
        axis, cut = ("x", (x0 + x1) / 2) if x1 - x0 >= y1 - y0 else ("y", (y0 + y1) / 2)
        pieces = [p for part in gdstk.slice(poly, [cut], axis) for p in part]
        if len(pieces) < 2:
            raise GdsError(f"a polygon of {len(poly.points)} vertices cannot be split")
        pending.extend(pieces)
    return [[(float(x), float(y)) for x, y in p.points] for p in done]


def _pair(grid, cell, what, layer):
    name, purpose = layer
    try:
        pair = grid.layer(name, purpose)
    except ValueError:
        raise GdsError(f"cell {cell.name}: {what} is on {name}/{purpose}, a pair the tech file does not name") from None
    if pair[0] == 0:
        raise GdsError(f"cell {cell.name}: {what} is on GDS layer 0 ({name}/{purpose})")
    return pair


def _label_pair(grid, cell, text, layer):
    """A label's pair: the text pair of its metal, and no other."""
    name, purpose = layer
    text_pair = grid.layers.get(name, {}).get("text")
    if text_pair is None:
        raise GdsError(f"cell {cell.name}: label {text} is on {name}, which has no text pair in the tech file")
    if purpose != "text":
        shown = f"{name}/{purpose}"
        pair = grid.layers[name].get(purpose)
        if pair is not None:
            shown += f" ({pair[0]}/{pair[1]})"
        raise GdsError(f"cell {cell.name}: label {text} is on {shown}; labels go on the text pair "
                       f"of {name} ({text_pair[0]}/{text_pair[1]})")
    return text_pair


def _on_grid(grid, cell, what, *values):
    """Every coordinate the writer writes: an integer nm on the manufacturing grid."""
    for v in values:
        if not isinstance(v, int) or isinstance(v, bool):
            raise GdsError(f"cell {cell.name}: {what} has coordinate {v!r}, not an integer nm")
        if v % grid.manufacturing:
            raise GdsError(f"cell {cell.name}: {what} has coordinate {v} nm, off the {grid.manufacturing} nm grid")


def _transform_box(box, transform):
    x0, y0, x1, y1 = box
    sx, sy = SIGNS[transform]
    xs = sorted((x0 * sx, x1 * sx))
    ys = sorted((y0 * sy, y1 * sy))
    return xs[0], ys[0], xs[1], ys[1]


def reference_extent(item, child_extent):
    """The box (nm) that a reference (or array) `item` to a child of extent `child_extent` covers in its parent.

    gdstk steps an array along the transformed pitch, as laygo2 does.
    """
    x, y = _ints(item.xy.tolist())
    cols, rows = _ints(item.shape.tolist()) if item.shape is not None else (1, 1)
    px, py = _ints(item.pitch.tolist()) if item.pitch is not None and cols * rows > 1 else (0, 0)
    sx, sy = SIGNS[item.transform]
    cx0, cy0, cx1, cy1 = _transform_box(child_extent, item.transform)
    dx, dy = (cols - 1) * px * sx, (rows - 1) * py * sy
    return x + cx0 + min(0, dx), y + cy0 + min(0, dy), x + cx1 + max(0, dx), y + cy1 + max(0, dy)


def _union(a, b):
    if a is None:
        return b
    return min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])


def _ints(values):
    return [int(v) for v in values]


def build_library(top, grid):
    """gdstk library and manifest of `top` and everything it places."""
    lib = gdstk.Library("linret", unit=UNIT, precision=PRECISION)
    made, manifest = {}, {}
    for cell in hierarchy(top):
        gcell = gdstk.Cell(cell.name)
        shapes, labels, refs, extent = {}, {}, 0, None

        def count(table, pair):
            key = f"{pair[0]}/{pair[1]}"
            table[key] = table.get(key, 0) + 1

        def add_box(what, pair, box):
            nonlocal extent
            _on_grid(grid, cell, what, *box)
            x0, y0, x1, y1 = box
            gcell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=pair[0], datatype=pair[1]))
            count(shapes, pair)
            extent = _union(extent, box)

        for key, item in cell.design.elements.items():
            what = f"shape {key}"
            if isinstance(item, Pin):
                add_box(what, _pair(grid, cell, what, (item.layer[0], "pin")), box_of(item))
            elif isinstance(item, Rect):
                add_box(what, _pair(grid, cell, what, tuple(item.layer)), box_of(item))
            elif isinstance(item, Text):
                x, y = item.xy.tolist()[0]
                pair = _label_pair(grid, cell, item.text, tuple(item.layer))
                _on_grid(grid, cell, f"label {item.text}", x, y)
                gcell.add(gdstk.Label(item.text, (x / 1000, y / 1000), layer=pair[0], texttype=pair[1]))
                count(labels, pair)
                extent = _union(extent, (x, y, x, y))
            elif isinstance(item, Instance):
                child = made.get(item.cellname)
                if child is None:
                    raise GdsError(f"cell {cell.name}: {what} places {item.cellname}, which is not defined")
                if item.transform not in TRANSFORMS:
                    raise GdsError(f"cell {cell.name}: {what} has transform {item.transform}, "
                                   f"which the writer does not write")
                reflect, quarter = TRANSFORMS[item.transform]
                x, y = _ints(item.xy.tolist())
                cols, rows = _ints(item.shape.tolist()) if item.shape is not None else (1, 1)
                px, py = _ints(item.pitch.tolist()) if item.pitch is not None and cols * rows > 1 else (0, 0)
                _on_grid(grid, cell, f"reference {key} to {item.cellname}", x, y, px, py)
                gcell.add(gdstk.Reference(child, (x / 1000, y / 1000), rotation=quarter * 1.5707963267948966,
                                          x_reflection=reflect, columns=cols, rows=rows,
                                          spacing=(px / 1000, py / 1000) if cols * rows > 1 else None))
                refs += 1
                extent = _union(extent, reference_extent(item, manifest[item.cellname]["extent_nm"]))
            else:
                raise GdsError(f"cell {cell.name}: {what} is a {type(item).__name__}, which the writer does not write")
        for index, poly in enumerate(cell.polygons):
            what = f"polygon {index}"
            pair = _pair(grid, cell, what, poly.layer)
            _on_grid(grid, cell, what, *[v for p in poly.points for v in p])
            for piece in split_polygon([(x / 1000, y / 1000) for x, y in poly.points]):
                gcell.add(gdstk.Polygon(piece, layer=pair[0], datatype=pair[1]))
                count(shapes, pair)
            xs = [p[0] for p in poly.points]
            ys = [p[1] for p in poly.points]
            extent = _union(extent, (min(xs), min(ys), max(xs), max(ys)))
        if extent is None:
            raise GdsError(f"cell {cell.name} is empty")
        lib.add(gcell)
        made[cell.name] = gcell
        manifest[cell.name] = {"shapes": shapes, "labels": labels, "references": refs, "extent_nm": list(extent)}
    return lib, {"backend": BACKEND, "top": top.name, "unit": UNIT, "precision": PRECISION, "cells": manifest}


def read_back(path, manifest):
    """Read a GDS file and compare it with the writer's manifest; raise GdsError on any difference."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as err:  # gdstk raises plain errors for truncated or garbled files
        raise GdsError(f"{path}: unreadable GDS ({err})") from None
    if abs(lib.unit - manifest["unit"]) > 1e-15 or abs(lib.precision - manifest["precision"]) > 1e-18:
        raise GdsError(f"{path}: unit {lib.unit} / precision {lib.precision}, written as "
                       f"{manifest['unit']} / {manifest['precision']}")
    cells = {c.name: c for c in lib.cells}
    expected = manifest["cells"]
    if set(cells) != set(expected):
        raise GdsError(f"{path}: cells {sorted(cells)} read back, {sorted(expected)} written")
    for name, want in expected.items():
        cell = cells[name]
        shapes, labels = {}, {}
        for poly in cell.polygons:
            key = f"{poly.layer}/{poly.datatype}"
            shapes[key] = shapes.get(key, 0) + 1
        for label in cell.labels:
            key = f"{label.layer}/{label.texttype}"
            labels[key] = labels.get(key, 0) + 1
        if shapes != want["shapes"]:
            raise GdsError(f"{path}: cell {name} reads back shapes {shapes}, written {want['shapes']}")
        if labels != want["labels"]:
            raise GdsError(f"{path}: cell {name} reads back labels {labels}, written {want['labels']}")
        if len(cell.references) != want["references"]:
            raise GdsError(f"{path}: cell {name} reads back {len(cell.references)} references, "
                           f"written {want['references']}")
        box = cell.bounding_box()
        got = [round(box[0][0] * 1000), round(box[0][1] * 1000), round(box[1][0] * 1000), round(box[1][1] * 1000)]
        if got != list(want["extent_nm"]):
            raise GdsError(f"{path}: cell {name} reads back extent {got} nm, written {want['extent_nm']} nm")


def _temporary(path):
    return path.with_name(f".{path.name}.tmp{os.getpid()}")


def write_views(top, grid, out):
    """Write OUT/gds/TOP.gds, its manifest and OUT/spice/TOP.spice, all or none; return the manifest.

    A cell without a schematic (a template or a test shape) writes the first two
    and removes an earlier build's schematic of that name.

    The three go to temporary names first; the layout is read back against the
    manifest; then all three are renamed. A failure before the renames leaves
    the folder as it was; a failure among them removes all three, so no layout
    stands beside another build's schematic.
    """
    out = Path(out)
    gds_dir, spice_dir = out / "gds", out / "spice"
    final = [gds_dir / f"{top.name}.gds", gds_dir / f"{top.name}.manifest.json"]
    spice = spice_dir / f"{top.name}.spice"
    if top.schematic:           # a layout-only cell (a template, a test shape) has none
        final.append(spice)
    temps = [_temporary(p) for p in final]
    renaming = False
    try:
        lib, manifest = build_library(top, grid)
        for folder in {p.parent for p in final}:
            folder.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(temps[0]), max_points=MAX_VERTICES)  # gdstk would split at 199
        read_back(temps[0], manifest)
        temps[1].write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
        if top.schematic:
            temps[2].write_text(top.schematic)
        renaming = True
        for tmp, path in zip(temps, final):
            os.replace(tmp, path)
        if not top.schematic:
            spice.unlink(missing_ok=True)
    except BaseException:
        if renaming:
            for path in final + [spice]:
                path.unlink(missing_ok=True)
        raise
    finally:
        for tmp in temps:
            tmp.unlink(missing_ok=True)
    return manifest

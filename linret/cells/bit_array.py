"""Bitcell arrays from a placement file."""
from itertools import groupby

from ..cell import Canvas
from ..placement import read
from ..schematic import fill
from . import CELLS, gc3t
from .column import GRIDS, body, pins, strap
from .column import tracks as column_tracks

# Cells that tile an array, and the orientations that keep their bit lines on the column's tracks.
# gc3t's bit lines run edge to edge on fixed Metal2 tracks, so a mirror about x keeps them and one
# about y does not.
TILES = {"gc3t": (gc3t, ("R0", "MX"))}
# Rows on one piece of a column's VSS strap. Every piece is a small tree of its own, joined to
# the rest of the supply only where the level above puts a Metal5 strap across it.
GROUP = 4


def name(cell, rows, cols):
    """gc3t_array16 for 16 x 16, gc3t_array4x8 for 4 rows of 8."""
    return f"{cell}_array{rows}" if rows == cols else f"{cell}_array{rows}x{cols}"


def tile(cell):
    """The module and orientations of a cell that tiles an array."""
    if cell not in TILES:
        what = f"{cell} does not tile an array" if cell in CELLS else f"unknown cell {cell!r}"
        raise ValueError(f"--cell: {what}: linret arrays {', '.join(sorted(TILES))}")
    return TILES[cell]


def check_size(rows, cols):
    for flag, value in (("--rows", rows), ("--cols", cols)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{flag} {value!r}: an array has a whole number of rows and columns, 1 or more")


def runs(placed):
    """Array references: (first row, last row, first col, last col, orient), each a block of equal cells.

    A row splits into runs of one orientation; rows next to each other whose runs
    agree join into one reference.
    """
    by_row = {}
    for p in sorted(placed, key=lambda p: (p.row, p.col)):
        by_row.setdefault(p.row, []).append(p)
    row_runs = {}
    for row, cells in by_row.items():
        spans = []
        for orient, group in groupby(cells, key=lambda p: p.orient):
            group = list(group)
            spans.append((group[0].col, group[-1].col, orient))
        row_runs[row] = tuple(spans)
    # The placement check leaves no row out, so rows next to each other in the sort are neighbours
    blocks = []
    for spans, group in groupby(sorted(row_runs), key=lambda r: row_runs[r]):
        group = list(group)
        blocks += [(group[0], group[-1], c0, c1, orient) for c0, c1, orient in spans]
    return blocks


def segments(rows, row_tracks, group=GROUP):
    """The Metal1 track spans (first, last) of a column's VSS strap pieces, one for each `group` rows.

    Each piece stops a track inside its rows, so the pieces of one column never touch.
    """
    return [(start * row_tracks + 1, min(start + group, rows) * row_tracks - 1) for start in range(0, rows, group)]


def in_slot(box, x0, y0, orient, height):
    """A child's box (nm) in the parent, the child in the slot with lower-left corner (x0, y0)."""
    bx0, by0, bx1, by1 = box
    if orient == "MX":
        return x0 + bx0, y0 + height - by1, x0 + bx1, y0 + height - by0
    return x0 + bx0, y0 + by0, x0 + bx1, y0 + by1


def tracks(grid, metal, box):
    """The track crossings of a pin box already in the parent."""
    return column_tracks(grid, metal, box, 0)


def build(grid, cell, rows, cols, placement):
    """The array of `cell` that the placement file `placement` lays out, rows x cols."""
    module, allowed = tile(cell)
    check_size(rows, cols)
    bit = module.build(grid)
    width, height = bit.width, bit.height
    placed = read(placement, bit.name, rows, cols, (width, height), allowed, CELLS)

    top_name = name(bit.name, rows, cols)
    c = Canvas(top_name)
    P = grid.placement
    m2 = grid.tracks["Metal2"]

    # Place the cells, a reference for each block of equal cells
    for r0, r1, c0, c1, orient in runs(placed):
        y = (r1 + 1) * height if orient == "MX" else r0 * height
        c.place(bit, P, grid.index(c0 * width, y), transform=orient,
                shape=[c1 - c0 + 1, r1 - r0 + 1], pitch=[width, height], name=f"XR{r0}C{c0}")

    # Word lines on the right edge, bit lines at the bottom edge
    child = pins(bit)
    at = {(p.row, p.col): p for p in placed}
    for row in range(rows):
        p = at[row, cols - 1]
        for net in ("WWL", "RWL"):
            for metal, box in child[net]:
                c.pin(f"{net}{row}", grid.routing_grid(GRIDS[metal]),
                      tracks(grid, metal, in_slot(box, p.x, p.y, p.orient, height)))
    for col in range(cols):
        p = at[0, col]
        for net in ("WBL", "RBL"):
            for metal, box in child[net]:
                c.pin(f"{net}{col}", grid.routing_grid(GRIDS[metal]),
                      tracks(grid, metal, in_slot(box, p.x, p.y, p.orient, height)))

    # VSS straps, a piece for every GROUP rows of a column on the track between the bit lines,
    # down onto each cell's rail
    _, (x0, _, x1, _) = child["WBL"][0]
    straps = [col * width // m2.pitch + (x0 + x1) // 2 // m2.pitch + 1 for col in range(cols)]
    rails = [sorted(tracks(grid, metal, in_slot(box, p.x, p.y, p.orient, height))[0][1]
                    for row in range(rows) for p in [at[row, col]] for metal, box in child["VSS"])
             for col in range(cols)]
    row_tracks = height // grid.tracks["Metal1"].pitch
    pieces = segments(rows, row_tracks)
    for m, col_rails in zip(straps, rails):
        for first, last in pieces:
            strap(c, grid, "VSS", m, [n for n in col_rails if first <= n <= last], (first, last))

    ports = ([f"WWL{k}" for k in range(rows)] + [f"RWL{k}" for k in range(rows)]
             + [f"WBL{k}" for k in range(cols)] + [f"RBL{k}" for k in range(cols)] + ["VSS"])
    cells = "\n".join(f"XR{p.row}C{p.col} WBL{p.col} WWL{p.row} RBL{p.col} RWL{p.row} VSS {bit.name}"
                      for p in sorted(placed, key=lambda p: (p.row, p.col)))
    values = {"cell": top_name, "rows": rows, "cols": cols, "bit": bit.name, "ports": " ".join(ports),
              "cells": cells, "children": body(bit)}
    info = {"blocks": runs(placed), "straps": straps, "rails": rails, "segments": pieces}
    return c.finish(cols * width, rows * height, ports, fill("gc3t_array", values), None, layout_info=info)

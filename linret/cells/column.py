"""One bitcell column with its periphery."""
from dataclasses import dataclass

from ..cell import Canvas
from ..geometry import box_of
from ..schematic import fill
from . import gc3t, rbl_pre, sense_inv, wdrv
from .gc3t import FitError
from .periphery import pitch

GRIDS = {"Metal1": "m1m2", "Metal2": "m1m2"}


@dataclass(frozen=True)
class ColumnParams:
    """rows: the number of gc3t cells between the write driver and the precharge."""
    rows: int = 16

    def name(self):
        """'column' for the defaults, else the row count in the name: column_rows8."""
        return "column" if self.rows == ColumnParams().rows else f"column_rows{self.rows}"


def pins(cell):
    """{net: [box, ...]} of a cell's pins, in nm."""
    found = {}
    for pin in cell.design.pins.values():
        found.setdefault(pin.netname, []).append((pin.layer[0], box_of(pin)))
    return found


def tracks(grid, metal, box, dy):
    """The track crossings [[m, n], [m, n]] of a pin box moved up by dy."""
    pitch_x, pitch_y = grid.tracks["Metal2"].pitch, grid.tracks["Metal1"].pitch
    x0, y0, x1, y1 = box
    if grid.tracks[metal].direction == "horizontal":
        n = ((y0 + y1) // 2 + dy) // pitch_y
        return [[x0 // pitch_x, n], [x1 // pitch_x, n]]
    m = (x0 + x1) // 2 // pitch_x
    return [[m, (y0 + dy) // pitch_y], [m, (y1 + dy) // pitch_y]]


def strap(c, grid, net, m, rails, top, rows=(0,)):
    """A Metal4 supply strap on track m with a via stack onto each Metal1 rail track.

    The strap runs from track 0 to `top`, or over the span (first, last) that
    `top` gives. A stack has a Via2 and a Via3 cut on each track n + dn for dn
    in `rows`, and a Metal2 and a Metal3 stub along track m from n - 1 to n + 1,
    long enough for Mn.d; neither crosses the bit lines on the tracks beside m.
    """
    if any(abs(dn) > 1 for dn in rows):
        raise ValueError(f"strap {net}: Via2 rows {rows} leave the stubs from n - 1 to n + 1")
    g12, g23, g34 = (grid.routing_grid(g) for g in ("m1m2", "m2m3", "m3m4"))
    pitch_x, pitch_y = grid.tracks["Metal2"].pitch, grid.tracks["Metal1"].pitch
    half = grid.tracks["Metal3"].width // 2
    end = grid.vias["Via2"].size // 2 + grid.rule("Mn.c1")
    for n in rails:
        c.via(g12, [m, n])
        c.route(g12, [[m, n - 1], [m, n + 1]])
        c.rect("Metal3", m * pitch_x - half, (n - 1) * pitch_y - end, m * pitch_x + half, (n + 1) * pitch_y + end)
        for dn in rows:
            c.via(g23, [m, n + dn])
            c.via(g34, [m, n + dn])
    first, last = top if isinstance(top, tuple) else (0, top)
    c.pin(net, g34, [[m, first], [m, last]])


def body(cell):
    """A child's filled schematic without its generated first line."""
    text = cell.schematic
    if text.startswith("* Generated"):
        text = text.split("\n", 1)[1]
    return text.rstrip("\n")


def build(grid, params=ColumnParams()):
    rows = params.rows
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ValueError(f"column: rows = {rows!r} is not a positive whole number of cells")
    bit = gc3t.build(grid)
    driver, precharge, sense = wdrv.build(grid), rbl_pre.build(grid), sense_inv.build(grid)
    width, m_wbl, m_rbl = pitch(grid)
    for child in (driver, precharge, sense):
        if child.width != width:
            raise FitError(f"column: {child.name} is {child.width} nm wide, not the {width} nm pitch")

    name = params.name()
    c = Canvas(name)
    P = grid.placement
    m1 = grid.tracks["Metal1"]

    # Stack the cells by reference
    stack = [(driver, "XW")] + [(bit, f"XC{k}") for k in range(rows)] + [(precharge, "XP"), (sense, "XS")]
    placed, y = [], 0
    for child, label in stack:
        c.place(child, P, grid.index(0, y), name=label)
        placed.append((child, label, y))
        y += child.height
    height = y
    top = height // m1.pitch

    # Ports on the children's pins
    ports = [f"WWL{k}" for k in range(rows)] + [f"RWL{k}" for k in range(rows)] + ["DIN", "WE", "PRE_N", "DOUT"]
    outer = {"XW": {"DIN": "DIN", "WE": "WE"}, "XP": {"PRE_N": "PRE_N"}, "XS": {"DOUT": "DOUT"}}
    rails = {"VSS": [], "VDD": []}
    for child, label, y0 in placed:
        nets = dict(outer.get(label, {}))
        if child is bit:
            k = int(label[2:])
            nets = {"WWL": f"WWL{k}", "RWL": f"RWL{k}"}
        for net, shapes in pins(child).items():
            for metal, box in shapes:
                if net in rails:
                    rails[net].append(tracks(grid, metal, box, y0)[0][1])
                elif net in nets:
                    c.pin(nets[net], grid.routing_grid(GRIDS[metal]), tracks(grid, metal, box, y0))

    # Supply straps
    for net, m in (("VSS", m_wbl + 1), ("VDD", m_rbl + 1)):
        strap(c, grid, net, m, rails[net], top)
    ports += ["VDD", "VSS"]

    # Label the bit lines
    pitch_x = grid.tracks["Metal2"].pitch
    y_mid = grid.snap_down(driver.height + rows * bit.height // 2)
    c.label("WBL", "Metal2", m_wbl * pitch_x, y_mid)
    c.label("RBL", "Metal2", m_rbl * pitch_x, y_mid)

    cells = "\n".join(f"XC{k} WBL WWL{k} RBL RWL{k} VSS {bit.name}" for k in range(rows))
    values = {"cell": name, "rows": rows, "ports": " ".join(ports), "cells": cells,
              "children": "\n\n".join(body(child) for child in (bit, driver, precharge, sense)),
              "wdrv": driver.name, "rbl_pre": precharge.name, "sense_inv": sense.name}
    info = {"origins": {label: y0 for _, label, y0 in placed}, "straps": {"VSS": m_wbl + 1, "VDD": m_rbl + 1}}
    return c.finish(width, height, ports, fill("column", values), params, layout_info=info)


PARAMS = ColumnParams

"""The gcram16 tile."""
from ..cell import Canvas
from ..prim.guard_ring import guard_ring, layer_extents
from ..schematic import fill
from . import bit_array, gc3t, rbl_pre, sense_inv, wdrv
from .column import body, pins, strap
from .gc3t import FitError
from .column import tracks as cell_tracks
from .periphery import pitch

NAME = "gcram16"
ROWS = COLS = 16
PLACEMENT = "tests/cases/array16.csv"
# Metal2 pitches of the strip where a Metal1 line climbs to Metal3 to cross the rings
LIFT = 4
# Corner cells whose storage nodes carry a text label, (row, col)
PROBED = ((0, 0), (0, COLS - 1), (ROWS - 1, 0), (ROWS - 1, COLS - 1))
# Metal5 straps over the periphery: (net, block, place across the block from 0 to 1). The array
# has a VSS strap across the middle of each piece of its column straps.
STRAPS = (("VSS", "XD", 0.3), ("VDD", "XD", 0.75), ("VSS", "XS", 0.2), ("VDD", "XS", 0.75))
# Half-width of a Metal5 strap and of a Metal4 side bar, in tracks
STRAP_TRACKS = 1
BAR_TRACKS = 2
# TopMetal1 VDD straps from XD's VDD strap to XS's, one each side of the array: Metal2 pitches
# from the tile's edges, and from the array's first and last columns. Column 0's read bit line
# sets read_ns; TopMetal1 2 um from it added 0.10 fF and 4.5 um from it 0.07 fF, so the left
# strap keeps the further off.
TOP_EDGE = 2
TOP_CLEAR = (8, 2)
# Tracks, relative to a write driver's rail, of the Via2 and Via3 cuts of its strap stack. XS keeps
# one of each: more beside the read bit lines add 0.18 fF to every column's C_RBL.
STACK_ROWS = (-1, 0, 1)


def routing(grid):
    return [grid.routing_grid(name) for name in ("m1m2", "m2m3", "m3m4", "m4m5")]


def pin_tracks(grid, cell, x, y):
    """{net: [(metal, [[m, n], [m, n]]), ...]} of a child's pins, the child placed at (x, y)."""
    px = grid.tracks["Metal2"].pitch
    found = {}
    for net, shapes in pins(cell).items():
        for metal, box in shapes:
            (m0, n0), (m1, n1) = cell_tracks(grid, metal, box, y)
            found.setdefault(net, []).append((metal, [[m0 + x // px, n0], [m1 + x // px, n1]]))
    return found


def lift(c, grid, n, m_via, m_cell):
    """Climb the Metal1 line on track n to Metal3 at track m_via, beside the cells whose edge is at m_cell."""
    g12, g23 = routing(grid)[:2]
    c.route(g12, [[m_via, n], [m_cell, n]])
    c.via(g12, [m_via, n])
    c.route(g12, [[m_via, n - 1], [m_via, n + 1]])
    c.via(g23, [m_via, n])


def core(grid, array):
    """The array with its word lines climbing to Metal3 on a strip at its right edge."""
    px = grid.tracks["Metal2"].pitch
    g12, g23, g34, _ = routing(grid)
    c = Canvas(f"{NAME}_core")
    c.place(array, grid.placement, grid.index(0, 0), name="XARRAY")
    right = array.width // px
    width = array.width + LIFT * px
    top = array.height // grid.tracks["Metal1"].pitch
    found = pin_tracks(grid, array, 0, 0)
    row_tracks = top // ROWS

    # Word lines up to Metal3 and out to the right edge
    for k in range(ROWS):
        for net in ("WWL", "RWL"):
            (_, [[_, n], _]), = found[f"{net}{k}"]
            lift(c, grid, n, right + LIFT // 2, right)
            c.pin(f"{net}[{k}]", g23, [[right + LIFT // 2, n], [width // px, n]])

    # Bit lines: WBL leaves at the bottom edge, RBL at the top
    for k in range(COLS):
        (_, wbl), = found[f"WBL{k}"]
        c.pin(f"WBL[{k}]", g12, wbl)
        (_, [[m, _], _]), = found[f"RBL{k}"]
        c.pin(f"RBL[{k}]", g12, [[m, top - row_tracks], [m, top]])
    # VSS strap pieces. The top piece of the first column runs on to the top edge, so that the
    # ring joins the array's supply at that one place.
    pieces = sorted(span for _, span in found["VSS"])
    first = min(m for (m, _), _ in pieces)
    highest = max(n1 for (m, _), (_, n1) in pieces if m == first)
    for (m, n0), (_, n1) in pieces:
        c.pin("VSS", g34, [[m, n0], [m, top if (m, n1) == (first, highest) else n1]])

    ports = ([f"WWL[{k}]" for k in range(ROWS)] + [f"RWL[{k}]" for k in range(ROWS)]
             + [f"WBL[{k}]" for k in range(COLS)] + [f"RBL[{k}]" for k in range(COLS)] + ["VSS"])
    return c.finish(width, array.height, ports)


def periphery(grid, name, stack, climbing, outer, rows=(0,)):
    """A row of 16 columns of the cells in `stack` (bottom first), with a supply strap pair a column.

    `climbing` is the Metal1 net that runs through the row and climbs to Metal3
    on a strip at the left edge; `outer` names the per-column nets that leave at
    the bottom or top edge; `rows` are the strap stacks' Via2 and Via3 rows.
    """
    px, py = grid.tracks["Metal2"].pitch, grid.tracks["Metal1"].pitch
    g12, g23, _, _ = routing(grid)
    width, m_wbl, m_rbl = pitch(grid)
    c = Canvas(name)
    x0 = LIFT * px

    # Stack the rows of cells, each row one array reference
    y, placed = 0, []
    for cell in stack:
        c.place(cell, grid.placement, grid.index(x0, y), shape=[COLS, 1], pitch=[width, cell.height],
                name=f"X{cell.name.upper()}")
        placed.append((cell, y))
        y += cell.height
    height, top = y, y // py

    # Collect the rails and the column pins
    rails = {"VSS": [], "VDD": []}
    ports = []
    for cell, y0 in placed:
        for net, shapes in pin_tracks(grid, cell, x0, y0).items():
            for metal, [[m0, n0], [m1, n1]] in shapes:
                if net in rails:
                    rails[net].append(n0)
                elif net == climbing:
                    lift(c, grid, n0, LIFT // 2, x0 // px)
                    c.pin(climbing, g23, [[0, n0], [LIFT // 2, n0]])
                    ports.append(climbing)
                elif net in outer and (n0 == 0 or n1 == top):
                    for k in range(COLS):
                        shift = k * width // px
                        c.pin(f"{net}[{k}]", g12, [[m0 + shift, n0], [m1 + shift, n1]])
                    ports += [f"{net}[{k}]" for k in range(COLS)]

    # Supply straps on Metal4, one pair a column
    tracks = width // px
    for k in range(COLS):
        for net, m in (("VSS", m_wbl + 1), ("VDD", m_rbl + 1)):
            base = x0 // px + k * tracks
            strap(c, grid, net, base + m, sorted(set(rails[net])), top, rows)
    return c.finish(x0 + COLS * width, height, ports + ["VDD", "VSS"])


def double_ring(grid, block):
    """A ptap ring on VSS round the block, and an ntap ring on VDD round that."""
    inner = guard_ring(grid, block, "ptap", net="VSS", join=True)
    return guard_ring(grid, inner, "ntap", net="VDD", join=True), (inner,)


def origin_of(ring, rings_inside):
    """The block's origin inside its outermost ring cell."""
    x, y = ring.layout_info["inner_origin"]
    for inner in rings_inside:
        dx, dy = inner.layout_info["inner_origin"]
        x, y = x + dx, y + dy
    return x, y


def gap(grid, below, above):
    """The space between two stacked ring cells, whole Metal1 pitches, that keeps NW.f1 from a well to Activ."""
    py = grid.tracks["Metal1"].pitch
    low, high = layer_extents(below), layer_extents(above)
    need = 0
    if "NWell" in low:
        need = max(need, grid.rule("NW.f1") - (below.height - low["NWell"][3]) - high["Activ"][1])
    if "NWell" in high:
        need = max(need, grid.rule("NW.f1") - high["NWell"][1] - (below.height - low["Activ"][3]))
    return max(1, -(-need // py)) * py


def orientations(array):
    """{(row, col): orientation} of the array's cells."""
    return {(row, col): orient for r0, r1, c0, c1, orient in array.layout_info["blocks"]
            for row in range(r0, r1 + 1) for col in range(c0, c1 + 1)}


def build(grid, placement=PLACEMENT):
    """The tile: the array of `placement` and its column periphery, each block in its guard rings."""
    px, py = grid.tracks["Metal2"].pitch, grid.tracks["Metal1"].pitch
    g12, g23, g34, g45 = routing(grid)
    array = bit_array.build(grid, "gc3t", ROWS, COLS, placement)
    bit = next(child for child in array.children if child.name == gc3t.Gc3tParams().name())
    column_width = bit.width
    driver, precharge, sense = wdrv.build(grid), rbl_pre.build(grid), sense_inv.build(grid)

    # Blocks in their rings
    drivers = periphery(grid, f"{NAME}_wdrv", [driver], "WE", ("DIN", "WBL"), STACK_ROWS)
    senses = periphery(grid, f"{NAME}_sense", [precharge, sense], "PRE_N", ("RBL", "DOUT"))
    ring_d, inside_d = double_ring(grid, drivers)
    ring_s, inside_s = double_ring(grid, senses)
    ring_a = guard_ring(grid, core(grid, array), "ptap", net="VSS", join=True)
    blocks = {"XD": (ring_d, origin_of(ring_d, inside_d), LIFT * px),
              "XA": (ring_a, origin_of(ring_a, ()), 0),
              "XS": (ring_s, origin_of(ring_s, inside_s), LIFT * px)}

    # Align the columns of the three blocks, with room for the Metal4 side bars
    bar = (2 * BAR_TRACKS + 2) * px
    x_col0 = bar + max(origin[0] + offset for _, origin, offset in blocks.values())
    where = {}
    y = 0
    for label, below in (("XD", None), ("XA", "XD"), ("XS", "XA")):
        ring, origin, offset = blocks[label]
        if below is not None:
            y += gap(grid, blocks[below][0], ring)
        where[label] = (x_col0 - origin[0] - offset, y)
        y += ring.height
    height = y
    width = max(where[label][0] + blocks[label][0].width for label in blocks) + bar
    width = -(-width // px) * px
    right, top = width // px, height // py

    c = Canvas(NAME)
    c.rect("ThickGateOx", 0, 0, width, height)
    found = {}
    for label, (ring, _, _) in blocks.items():
        x, y = where[label]
        c.place(ring, grid.placement, grid.index(x, y), name=label)
        found[label] = pin_tracks(grid, ring, x, y)

    def ends(label, net):
        """The track spans of a block's pins of `net`, lowest end first."""
        return [sorted(span, key=lambda p: (p[1], p[0])) for _, span in found[label][net]]

    # Bit lines across the gaps; the blocks' supply straps stay apart there
    for lower, upper in (("XD", "XA"), ("XA", "XS")):
        for k in range(COLS):
            net = "WBL" if lower == "XD" else "RBL"
            (_, (m, n_low)), = ends(lower, f"{net}[{k}]")
            ((_, n_high), _), = ends(upper, f"{net}[{k}]")
            c.route(g12, [[m, n_low], [m, n_high]])

    # Ports at the tile's edges
    for k in range(COLS):
        for net in ("WWL", "RWL"):
            ((m, n), _), = ends("XA", f"{net}[{k}]")
            c.pin(f"{net}[{k}]", g23, [[m, n], [right, n]])
        ((m, n), (_, n1)), = ends("XD", f"DIN[{k}]")
        c.pin(f"DIN[{k}]", g12, [[m, 0], [m, n1]])
        ((m, n), _), = ends("XS", f"DOUT[{k}]")
        c.pin(f"DOUT[{k}]", g12, [[m, n], [m, top]])
    for net, label in (("WE", "XD"), ("PRE_N", "XS")):
        (_, (m, n)), = ends(label, net)
        c.pin(net, g23, [[0, n], [m, n]])

    # Metal4 VDD side bars, edge to edge, and a VSS spine beside the left one, clear of the first column
    bars = {"left": (BAR_TRACKS + 1), "right": right - BAR_TRACKS - 1}
    for m in bars.values():
        c.rect("Metal4", (m - BAR_TRACKS) * px - px // 2 + 100, 0, (m + BAR_TRACKS) * px + px // 2 - 100, height)
    spine = range(bars["left"] + BAR_TRACKS + 2, x_col0 // px - 1)
    c.rect("Metal4", spine[0] * px - px // 2 + 100, 0, spine[-1] * px + px // 2 - 100, height)
    joins = {"VSS": list(spine), "VDD": [m + d for m in bars.values() for d in range(-BAR_TRACKS, BAR_TRACKS + 1)]}

    # Metal5 straps across the tile: over each periphery block, and over the middle of each piece
    # of the array's column straps
    x_a, y_a = where["XA"]
    ox, oy = blocks["XA"][1]
    places = [(net, (where[label][1] + round(place * blocks[label][0].height)) // py) for net, label, place in STRAPS]
    places += [("VSS", (y_a + oy) // py + (first + last) // 2) for first, last in array.layout_info["segments"]]

    # Via4 onto every Metal4 line of the strap's net that passes under it, and onto its bar
    lines = {net: [(m, min(n0, n1), max(n0, n1)) for label in ("XD", "XS")
                   for (m, n0), (_, n1) in ends(label, net)] for net in ("VSS", "VDD")}
    m_a, n_a = (x_a + ox) // px, (y_a + oy) // py
    lines["VSS"] += [(m_a + m, n_a + first, n_a + last) for m in array.layout_info["straps"]
                     for first, last in array.layout_info["segments"]]
    straps = []
    for net, n in sorted(places, key=lambda place: place[1]):
        straps.append((net, n))
        half = STRAP_TRACKS * py + grid.tracks["Metal5"].width // 2
        c.rect("Metal5", 0, n * py - half, width, n * py + half)
        c.pin(net, g45, [[0, n], [right, n]])
        under = sorted({m for m, n0, n1 in lines[net] if n0 <= n - STRAP_TRACKS and n + STRAP_TRACKS <= n1})
        under += joins[net]
        for m in under:
            for dn in range(-STRAP_TRACKS, STRAP_TRACKS + 1):
                c.via(g45, [m, n + dn])

    # TopMetal1 VDD straps beside the array, a row of TopVia1 cuts onto each VDD Metal5 strap
    r = grid.rule
    cut, space, inside = r("TV1.a"), r("TV1.b"), r("TV1.d")
    if 2 * TOP_EDGE * px < r("TM1.b"):
        raise FitError(f"{NAME}: TopMetal1 {TOP_EDGE * px} nm from the edge breaks TM1.b with a tile beside it")
    x_first, x_last = x_a + ox, x_a + ox + COLS * column_width
    rows = [n * py for net, n in straps if net == "VDD"]
    tops = []
    for x0, x1 in ((TOP_EDGE * px, x_first - TOP_CLEAR[0] * px), (x_last + TOP_CLEAR[1] * px, width - TOP_EDGE * px)):
        cuts = (x1 - x0 - 2 * inside + space) // (cut + space)
        if x1 - x0 < r("TM1.a") or cuts < 1:
            raise FitError(f"{NAME}: a TopMetal1 strap from {x0} to {x1} nm breaks TM1.a")
        c.rect("TopMetal1", x0, min(rows) - cut // 2 - inside, x1, max(rows) + cut // 2 + inside)
        first = (x0 + x1) // 2 - (cuts * cut + (cuts - 1) * space) // 2
        for y in rows:
            for k in range(cuts):
                xc = first + k * (cut + space)
                c.rect("TopVia1", xc, y - cut // 2, xc + cut, y + cut // 2)
        tops.append((x0, x1))

    # Probe labels: the bit lines halfway up the array, the corner cells' storage nodes
    for k in range(COLS):
        for net in ("WBL", "RBL"):
            ((m, _), _), = ends("XA" if net == "RBL" else "XD", f"{net}[{k}]")
            c.label(f"{net}[{k}]", "Metal2", m * px, y_a + oy + array.height // 2 // py * py)
    sn_x, sn_y = bit.layout_info["sn"]
    turned = orientations(array)
    for row, col in PROBED:
        y_sn = (row + 1) * bit.height - sn_y if turned[row, col] == "MX" else row * bit.height + sn_y
        c.label(f"XR{row}C{col}_SN", "Metal1", x_a + ox + col * column_width + sn_x, y_a + oy + y_sn)

    ports = ([f"WWL[{k}]" for k in range(ROWS)] + [f"RWL[{k}]" for k in range(ROWS)]
             + [f"DIN[{k}]" for k in range(COLS)] + ["WE", "PRE_N"] + [f"DOUT[{k}]" for k in range(COLS)]
             + ["VDD", "VSS"])
    cells = "\n".join(f"XR{row}C{col} WBL[{col}] WWL[{row}] RBL[{col}] RWL[{row}] VSS {bit.name}"
                      for row in range(ROWS) for col in range(COLS))
    columns = "\n".join(f"XW{k} DIN[{k}] WE WBL[{k}] VDD VSS {driver.name}\n"
                        f"XP{k} PRE_N RBL[{k}] VDD VSS {precharge.name}\n"
                        f"XS{k} RBL[{k}] DOUT[{k}] VDD VSS {sense.name}" for k in range(COLS))
    values = {"cell": NAME, "ports": " ".join(ports), "cells": cells, "columns": columns,
              "children": "\n\n".join(body(child) for child in (bit, driver, precharge, sense))}
    info = {"blocks": {label: (where[label], blocks[label][0].name) for label in blocks},
            "array_origin": (x_a + ox, y_a + oy), "straps": straps, "bars": bars, "spine": (spine[0], spine[-1]),
            "top_straps": tops}
    return c.finish(width, height, ports, fill(NAME, values), None, layout_info=info)

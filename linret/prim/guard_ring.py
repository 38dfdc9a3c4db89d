"""Guard ring."""
from dataclasses import dataclass

from laygo2.object.physical import Instance, Pin, Rect

from ..cell import Canvas
from ..geometry import box_of
from ..gds import reference_extent
from ..schematic import fill
from ..templates.mos import contact_row
from ..templates.tap import height as tap_height
from . import checks
from .strips import PrimError

KINDS = {"ptap": "VSS", "ntap": "VDD"}
GRID_OF = {"Metal2": "m1m2", "Metal3": "m2m3", "Metal4": "m3m4"}


@dataclass(frozen=True)
class GuardRingParams:
    around: str             # the inner cell's name
    kind: str
    net: str


def layer_extents(cell):
    """{layer: (x0, y0, x1, y1)} of every drawn layer in `cell`, over its whole hierarchy, in nm."""
    extents = {}

    def add(layer, box):
        old = extents.get(layer)
        extents[layer] = box if old is None else (min(old[0], box[0]), min(old[1], box[1]),
                                                  max(old[2], box[2]), max(old[3], box[3]))

    for item in cell.design.elements.values():
        if isinstance(item, (Rect, Pin)):
            add(item.layer[0], box_of(item))
        elif isinstance(item, Instance):
            child = next(c for c in cell.children if c.name == item.cellname)
            for layer, box in layer_extents(child).items():
                add(layer, reference_extent(item, box))
    for poly in cell.polygons:
        xs, ys = [p[0] for p in poly.points], [p[1] for p in poly.points]
        add(poly.layer[0], (min(xs), min(ys), max(xs), max(ys)))
    return extents


def spacing_needs(grid, kind, filled):
    """The least distance (nm) from the ring's Activ to each layer of the inner cell."""
    r = grid.rule
    need = {"Activ": r("Act.b")}
    if kind == "ptap":
        need["NWell"] = r("NW.f1")
        need["GatPoly"] = r("pSD.c1") + r("pSD.j1")
    elif filled:
        need["pSD"] = r("pSD.d")
    else:
        need["Activ"] = r("NW.e1") + r("NW.d1")
        need["NWell"] = r("NW.e1") + r("NW.b1")
    return need


def required_gap(grid, cell, kind, filled):
    """The least distance (nm) from the cell's boundary to the ring's Activ, over its four sides."""
    x0, y0, x1, y1 = cell.bbox
    gap = 0
    for layer, (a, b, c, d) in layer_extents(cell).items():
        want = spacing_needs(grid, kind, filled).get(layer)
        if want is not None:
            gap = max(gap, want - (a - x0), want - (b - y0), want - (x1 - c), want - (y1 - d))
    return gap


def port_pins(cell):
    """{net: [(metal, box), ...]} of the cell's pins."""
    pins = {}
    for pin in cell.design.pins.values():
        pins.setdefault(pin.netname, []).append((pin.layer[0], box_of(pin)))
    return pins


def crossing(grid, cell, metal, box):
    """The sides ('left', 'right', 'bottom', 'top') that a pin on a Metal2 to Metal4 track reaches."""
    if metal not in GRID_OF:
        return ()
    a, b, c, d = box
    if grid.tracks[metal].direction == "horizontal":
        return tuple(side for side, hit in (("left", a == 0), ("right", c == cell.width)) if hit)
    return tuple(side for side, hit in (("bottom", b == 0), ("top", d == cell.height)) if hit)


def stack(c, grid, metal, m, n):
    """Vias from the ring's Metal1 at crossing (m, n) up to a pin on `metal`, with stubs long enough for Mn.d."""
    g12, g23, g34 = (grid.routing_grid(name) for name in ("m1m2", "m2m3", "m3m4"))
    c.via(g12, [m, n])
    if metal == "Metal2":
        return
    c.route(g12, [[m, n - 1], [m, n + 1]])
    c.via(g23, [m, n])
    if metal == "Metal3":
        return
    c.route(g23, [[m - 1, n], [m + 1, n]])
    c.via(g34, [m, n])


def name_of(around, kind):
    return f"{around.name}_{kind}ring"


def guard_ring(grid, around, kind, net=None, join=False):
    """A new cell: `around` placed inside a closed `kind` tap ring ('ptap' or 'ntap').

    With join=True the ring takes `net`, a port of `around`, and meets it by a
    via stack wherever one of that port's pins crosses the ring.
    """
    checks.check_grid(grid)
    checks.check_cell("around", around)
    if kind not in KINDS:
        raise PrimError(f"kind {kind!r} is not a ring kind; use 'ptap' or 'ntap'")
    r = grid.rule
    m1, m2 = grid.tracks["Metal1"], grid.tracks["Metal2"]
    px, py = m2.pitch, m1.pitch
    x0, y0, x1, y1 = around.bbox
    if (x0, y0) != (0, 0) or around.width % px or around.height % py:
        raise PrimError(f"around: cell {around.name} is not a whole number of track pitches from its origin")
    merged = around.body is not None and around.body[0] == kind
    if merged:
        ring_net = around.body[1]
        if net is not None and net != ring_net:
            raise PrimError(f"net {net!r}: the ring ties {around.name}'s body, so its net is {ring_net}")
    else:
        ring_net = KINDS[kind] if net is None else net
        if not isinstance(ring_net, str) or not ring_net.isidentifier():
            raise PrimError(f"net {ring_net!r} is not a net name")
        if join and ring_net not in around.ports:
            raise PrimError(f"net {ring_net!r} is not a port of {around.name}, so the ring has nothing to join")
        if ring_net in around.ports and not join:
            raise PrimError(f"net {ring_net!r} is already a port of {around.name}")
    if join and merged:
        raise PrimError(f"join: the ring already ties {around.name}'s body")
    pins = port_pins(around)
    for port in around.ports:
        if port not in pins:
            raise PrimError(f"around: port {port} of {around.name} has no pin")
        if not any(crossing(grid, around, metal, box) for metal, box in pins[port]):
            metal = pins[port][0][0]
            raise PrimError(f"around: port {port} of {around.name} is on {metal}, not a Metal2 to Metal4 track "
                            "that reaches an edge, so it cannot cross the ring")

    half = tap_height(grid) // 2
    filled = merged and kind == "ntap"
    gap = required_gap(grid, around, kind, filled)
    outer = r("NW.e1") if kind == "ntap" else max(r("TGO.a"), r("pSD.c1"))
    # The ring's centre lines: `edge` tracks in from the cell's edge, `k` tracks out from the inner cell.
    kx, ky = -(-(gap + half) // px), -(-(gap + half) // py)
    ex, ey = -(-(half + outer) // px), -(-(half + outer) // py)
    m_l, n_b = ex, ey
    m_r, n_t = m_l + 2 * kx + around.width // px, n_b + 2 * ky + around.height // py
    width, height = (m_r + ex) * px, (n_t + ey) * py
    ox, oy = (m_l + kx) * px, (n_b + ky) * py
    xl, xr, yb, yt = m_l * px, m_r * px, n_b * py, n_t * py

    name = name_of(around, kind)
    c = Canvas(name)
    P = grid.placement
    c.rect("ThickGateOx", 0, 0, width, height)
    c.place(around, P, grid.index(ox, oy))
    sides = [(xl - half, yb - half, xr + half, yb + half), (xl - half, yt - half, xr + half, yt + half),
             (xl - half, yb + half, xl + half, yt - half), (xr - half, yb + half, xr + half, yt - half)]
    for box in sides:
        c.box("Activ", box)
        c.box("Metal1", box)
    cnt, enc, space = r("Cnt.a"), r("Cnt.c"), r("Cnt.b")
    for y in (yb, yt):
        for x in contact_row(grid, xr - xl + 2 * half):
            c.rect("Cont", xl - half + x, y - half + enc, xl - half + x + cnt, y - half + enc + cnt)
    inner0, inner1 = yb + half + space - enc, yt - half - space + enc
    for x in (xl, xr):
        for y in contact_row(grid, inner1 - inner0):
            c.rect("Cont", x - half + enc, inner0 + y, x - half + enc + cnt, inner0 + y + cnt)
    if kind == "ptap":
        e = r("pSD.c1")
        for a, b, cc, d in sides[:2]:
            c.rect("pSD", a - e, b - e, cc + e, d + e)
        for a, b, cc, d in sides[2:]:
            c.rect("pSD", a - e, b + e, cc + e, d - e)
    elif filled:
        e = r("NW.e1")
        c.rect("NWell", xl - half - e, yb - half - e, xr + half + e, yt + half + e)
    else:
        e = r("NW.e1")
        for a, b, cc, d in sides[:2]:
            c.rect("NWell", a - e, b - e, cc + e, d + e)
        for a, b, cc, d in sides[2:]:
            c.rect("NWell", a - e, b + e, cc + e, d - e)

    # Carry each port's pins out to the edges they reach
    for port in around.ports:
        for metal, (a, b, cc, d) in pins[port]:
            edges = crossing(grid, around, metal, (a, b, cc, d))
            if not edges:
                continue
            g = grid.routing_grid(GRID_OF[metal])
            if grid.tracks[metal].direction == "horizontal":
                n = (oy + (b + d) // 2) // py
                m0 = 0 if "left" in edges else (ox + a) // px
                m1 = width // px if "right" in edges else (ox + cc) // px
                c.pin(port, g, [[m0, n], [m1, n]])
                at = [(m, n) for side, m in (("left", m_l), ("right", m_r)) if side in edges]
            else:
                m = (ox + (a + cc) // 2) // px
                n0 = 0 if "bottom" in edges else (oy + b) // py
                n1 = height // py if "top" in edges else (oy + d) // py
                c.pin(port, g, [[m, n0], [m, n1]])
                at = [(m, n) for side, n in (("bottom", n_b), ("top", n_t)) if side in edges]

            # Join the ring where the port crosses it, or where the body bus of a ring that ties it does
            if (join or merged) and port == ring_net:
                for m, n in at:
                    stack(c, grid, metal, m, n)

    ports = list(around.ports)
    if not merged and not join:
        c.pin(ring_net, grid.routing_grid("m1m2"), [[m_l, n_b], [m_r, n_b]])
        ports.append(ring_net)

    inner = around.schematic
    if inner.startswith("* Generated"):
        inner = inner.split("\n", 1)[1]
    connections = list(around.ports)
    values = {"cell": name, "kind": kind, "net": ring_net, "inner_cell": around.name, "inner": inner.rstrip("\n"),
              "ports": " ".join(ports), "inner_ports": " ".join(connections),
              "tie": ("ties " + around.name + "'s body" if merged
                      else f"joins {around.name}'s port {ring_net}" if join else "is a net of its own")}
    return c.finish(width, height, ports, fill("prim_guard_ring", values),
                    GuardRingParams(around.name, kind, ring_net), body=(kind, ring_net),
                    layout_info={"ring_tracks": (m_l, m_r, n_b, n_t), "inner_origin": (ox, oy), "gap_nm": gap})

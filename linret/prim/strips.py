"""Strips of unit devices."""
from dataclasses import dataclass

from ..cell import Canvas
from ..templates import mos, tap, via
from ..templates.mos import contact_row
from ..templates.tap import under_rail


class PrimError(ValueError):
    """A primitive call that linret does not draw: bad ratio, pattern, device or size."""


@dataclass(frozen=True)
class Unit:
    """One unit: two fingers with gate net `gate` and drain net `drain`; `name` labels it in the schematic."""
    name: str
    gate: str
    drain: str


@dataclass(frozen=True)
class Strip:
    units: tuple            # Unit, bottom to top
    left: str               # net of the gate track left of the strip
    right: str              # net of the gate track right of it
    middle: tuple           # nets of the middle tracks, left to right (source and drains)


@dataclass(frozen=True)
class Layout:
    dev: str
    finger_w: int           # nm, each finger's W
    l: int                  # nm
    strips: tuple           # Strip, left to right
    ports: tuple            # port nets, the order of the schematic and of the buses from the bottom up
    dummies: bool
    source: str = "S"
    body: str = "B"


def finger_nets(strip, dummies, source):
    """(drain net, gate net, unit name) of each finger, bottom to top; a dummy is (S, S, None)."""
    fingers = []
    if dummies:
        fingers.append((source, source, None))
    for unit in strip.units:
        fingers += [(unit.drain, unit.gate, unit.name)] * 2
    if dummies:
        fingers.append((source, source, None))
    return fingers


def row_nets(strip, dummies, source):
    """The net of each contact row, bottom to top: sources and drains alternate."""
    rows = [source] if dummies else []
    for unit in strip.units:
        rows += [source, unit.drain]
    rows.append(source)
    if dummies:
        rows.append(source)
    return rows


def schematic_lines(layout):
    """One device line per finger, in the kit's subcircuit form: D G S B."""
    w, l = layout.finger_w / 1000, layout.l / 1000
    lines, count = [], {}
    for strip in layout.strips:
        for drain, gate, unit in finger_nets(strip, layout.dummies, layout.source):
            prefix = f"X{unit}" if unit else "XDUM"
            count[prefix] = count.get(prefix, -1) + 1
            lines.append(f"{prefix}_{count[prefix]} {drain} {gate} {layout.source} {layout.body} "
                         f"{layout.dev} w={w:g}u l={l:g}u ng=1 m=1")
    return "\n".join(lines)


def draw(grid, name, layout):
    """Draw the strips, the tap and the wiring; return (canvas, width, height, info)."""
    r = grid.rule
    dev = grid.device(layout.dev)
    pmos = dev.kind == "pmos"
    cnt = r("Cnt.a")
    m1_end = r("M1.c1")
    g12, g23 = grid.routing_grid("m1m2"), grid.routing_grid("m2m3")
    m1, m2 = grid.tracks["Metal1"], grid.tracks["Metal2"]
    pitch = m2.pitch
    v1 = grid.vias["Via1"]
    v1_pad_x = v1.size // 2 + v1.bottom_end             # Via1's Metal1 pad along a Metal1 track
    v1_pad_y = v1.size // 2 + v1.bottom_side
    gate_gap = r("Cnt.e") + cnt // 2                      # gate contact centre to Activ
    # The gate pad: Via1's Metal1 pad, grown away from the strip to meet M1.d.
    pad_out = grid.length_for_area("M1.d", 2 * v1_pad_y) - v1_pad_x
    if r("Cnt.f") + layout.l // 2 - v1_pad_y - m1_end < r("M1.b"):
        raise PrimError(f"{layout.dev}: L = {layout.l / 1000} um is too short for the gate pads of a "
                        f"primitive; they keep M1.b from the rows only from L = "
                        f"{2 * (r('M1.b') + v1_pad_y + m1_end - r('Cnt.f')) / 1000} um")

    fingers = [finger_nets(s, layout.dummies, layout.source) for s in layout.strips]
    nf = len(fingers[0])
    if any(len(f) != nf for f in fingers):
        raise PrimError("every strip of a primitive needs the same number of units")
    device = mos(grid, layout.dev, layout.finger_w / 1000, layout.l / 1000, nf=nf)
    rows, gates = device.params["contacts"], device.params["gates"]
    gate_cut = via(grid, "Cont", "GatPoly", ends="x")
    via1 = via(grid, "Via1")
    xs = contact_row(grid, layout.finger_w)

    # x: the body track, then each strip between its gate tracks, an empty track between strips.
    m_body = 1
    placed, base = [], m_body + 1
    for strip in layout.strips:
        span = max(len(strip.middle) + 1, -(-(layout.finger_w + 2 * gate_gap + 2 * grid.manufacturing) // pitch))
        first_mid = base + 1 + (span - 1 - len(strip.middle)) // 2
        x_act = grid.snap_down((m2.centre(base) + m2.centre(base + span) - layout.finger_w) // 2)
        placed.append((strip, base, span, first_mid, x_act))
        base += span + 2
    # Put a body track right of the last strip too, so both outer gate tracks have the same neighbour.
    m_body_right = base - 1
    width = (m_body_right + 1) * pitch

    # y: the body tap on its rail, then the strips, then one bus per port.
    kind = "ntap" if pmos else "ptap"
    margin = r("NW.e1") if pmos else r("TGO.a")
    n_body, y_tap = under_rail(grid, margin=margin)
    tap_cell = tap(grid, kind, width - 2 * margin)
    tap_top = y_tap + tap_cell.params["height"]
    if pmos:        # the strip's pSD (pSD.c beyond its Activ) keeps pSD.d from the tie's N+ Activ
        gap = max(r("Act.b"), r("pSD.c") + r("pSD.d"))
    else:           # the tie's pSD (pSD.c1 beyond its Activ) keeps pSD.d from the strip's N+ Activ
        gap = max(r("Act.b"), r("pSD.c1") + r("pSD.d"))
    y0 = grid.snap_up(tap_top + gap)
    top = y0 + device.height
    # Latch-up (LU.a in an N-well, LU.b in the substrate): every part of the strips' Activ
    # lies within 20 um of a tie. A strip that reaches further gets a second tie above it.
    reach = r("LU.a") if pmos else r("LU.b")
    taps = [(n_body, y_tap)]
    if top - tap_top > reach:
        n_upper = -(-(top + gap + tap_cell.params["height"] // 2) // m1.pitch)
        y_upper = m1.centre(n_upper) - tap_cell.params["height"] // 2
        if (y_upper - tap_top) / 2 > reach:
            raise PrimError(f"{name}: strips of {(top - y0) / 1000:g} um reach more than {reach / 1000:g} um from "
                            f"both body ties (latch-up rule {'LU.a' if pmos else 'LU.b'}); use fewer units per strip")
        taps.append((n_upper, y_upper))
    n_bus0 = max(top // m1.pitch, taps[-1][0]) + 1
    bus = {net: n_bus0 + i for i, net in enumerate(layout.ports)}
    n_top = n_bus0 + len(layout.ports) - 1
    height = (n_top + 1) * m1.pitch
    first_via = y0 + min(c0 for c0, _ in rows)
    n_lo = first_via // m1.pitch

    c = Canvas(name)
    P = grid.placement
    c.rect("ThickGateOx", 0, 0, width, height)
    if pmos:
        c.rect("NWell", 0, 0, width, height)
    for n_rail, y_rail in taps:
        c.place(tap_cell, P, grid.index(margin, y_rail))
        c.route(g12, [[0, n_rail], [width // pitch, n_rail]])
        for m in (m_body, m_body_right):
            c.via(g12, [m, n_rail])
    for m in (m_body, m_body_right):
        c.route(g12, [[m, n_body], [m, bus[layout.body]]])
        c.via(g23, [m, bus[layout.body]])

    tracks = []             # (Metal2 track, net) of every strip
    for (strip, base, span, first_mid, x_act), strip_fingers in zip(placed, fingers):
        c.place(device, P, grid.index(x_act, y0))
        track_of = {net: first_mid + i for i, net in enumerate(strip.middle)}
        tracks += [(base, strip.left), (base + span, strip.right)] + [(m, n) for n, m in track_of.items()]
        x_left, x_right = m2.centre(base), m2.centre(base + span)
        strap = (min(m2.centre(first_mid) - v1_pad_x, x_act + xs[0]),
                 max(m2.centre(first_mid + len(strip.middle) - 1) + v1_pad_x, x_act + xs[-1] + cnt))
        for (c0, c1), net in zip(rows, row_nets(strip, layout.dummies, layout.source)):
            c.rect("Metal1", strap[0], y0 + c0 - m1_end, strap[1], y0 + c1 + m1_end)
            if net not in track_of:
                raise PrimError(f"{name}: row net {net} has no middle track")
            if not (layout.dummies and (c0, c1) in (rows[0], rows[-1])):
                c.place(via1, P, grid.index(m2.centre(track_of[net]), y0 + (c0 + c1) // 2))
        for i, ((g0, g1), (_, gate, unit)) in enumerate(zip(gates, strip_fingers)):
            yc = grid.snap_down(y0 + (g0 + g1) // 2)
            if unit is None:
                # A dummy: its gate contacted beside the strip (the bottom one left, the top one
                # right, so each gate track passes one), one Metal1 block over the contact and
                # the dummy's two source rows.
                (a0, _), (_, b1) = rows[i], rows[i + 1]
                poly_half = cnt // 2 + r("Cnt.d")
                if i == 0:
                    c.rect("GatPoly", x_left - poly_half, y0 + g0, x_act, y0 + g1)
                    c.place(gate_cut, P, grid.index(x_left, yc))
                    c.rect("Metal1", x_left - pad_out, y0 + a0 - m1_end, x_act + xs[0] + cnt, y0 + b1 + m1_end)
                else:
                    c.rect("GatPoly", x_act + layout.finger_w, y0 + g0, x_right + poly_half, y0 + g1)
                    c.place(gate_cut, P, grid.index(x_right, yc))
                    c.rect("Metal1", x_act + xs[-1], y0 + a0 - m1_end, x_right + pad_out, y0 + b1 + m1_end)
                continue
            sides = [(x_left, -1)] if strip.left == gate else []
            sides += [(x_right, 1)] if strip.right == gate else []
            if not sides:
                raise PrimError(f"{name}: gate net {gate} has no gate track beside its strip")
            for x_g, out in sides:
                inner = x_act if out < 0 else x_act + layout.finger_w
                poly_out = x_g + out * (cnt // 2 + r("Cnt.d"))
                c.rect("GatPoly", min(inner, poly_out), y0 + g0, max(inner, poly_out), y0 + g1)
                c.place(gate_cut, P, grid.index(x_g, yc))
                c.place(via1, P, grid.index(x_g, yc))
                pad = (x_g - pad_out, x_g + v1_pad_x) if out < 0 else (x_g - v1_pad_x, x_g + pad_out)
                c.rect("Metal1", pad[0], yc - v1_pad_y, pad[1], yc + v1_pad_y)

    # Run every Metal2 track the same span, so both halves of a pair see the same track count and length.
    for m, net in tracks:
        c.route(g12, [[m, n_lo], [m, n_top]])
        c.via(g23, [m, bus[net]])
    for net in layout.ports:
        c.pin(net, g23, [[0, bus[net]], [width // pitch, bus[net]]])
    info = {"body_kind": kind, "taps": taps, "tracks": tracks, "bus": bus, "n_lo": n_lo, "n_top": n_top, "y_strip": y0,
            "strip_x": [x for *_, x in placed], "rows": rows, "gates": gates}
    return c, width, height, info

"""Pin probe cell."""
from dataclasses import asdict, dataclass

from ..cell import Canvas
from ..schematic import fill
from ..templates import mos, tap, via
from ..templates.tap import clearance, min_length, under_rail

DEVICE = "sg13_hv_nmos"
PORTS = ["G", "S", "VSS"]
ROUTING = "m1m2"


@dataclass(frozen=True)
class PinProbeParams:
    w: float = 0.30
    l: float = 0.45

    def name(self):
        return "pin_probe"


def build(grid, params=PinProbeParams()):
    r = grid.rule
    cnt, half_cnt, m1_end = r("Cnt.a"), r("Cnt.a") // 2, r("M1.c1")
    g12 = grid.routing_grid(ROUTING)
    m1, m2 = grid.tracks["Metal1"], grid.tracks["Metal2"]
    dev = mos(grid, DEVICE, params.w, params.l)
    cut = via(grid, "Cont", "GatPoly", ends="x")

    # x: the device, then the gate contact Cnt.e right of it, under the G pin,
    # which runs from a Metal2 track crossing to the right edge.
    x_dev = r("TGO.c")
    dev_right = x_dev + dev.width
    width = grid.pitches("Metal2", max(dev_right + r("TGO.c"), min_length(grid, "ptap") + 2 * r("TGO.a")))
    while True:
        g_pin_left = width - m2.pitch
        x_gate = max(dev_right + r("Cnt.e"), g_pin_left + m1_end)
        if x_gate + cnt + max(r("Cnt.d"), m1_end) <= width:
            break
        width += m2.pitch
    # The S pin: from the Metal2 track left of the source contacts' centre, one pitch right.
    m_s = (x_dev + dev.width // 2) // m2.pitch

    # y: ptap under the rail; the device with its source contacts on a Metal1
    # track; the gate contact on the next track, inside the gate.
    ptap = tap(grid, "ptap", width - 2 * r("TGO.a"))
    n_vss, y_tap = under_rail(grid)
    (s0, s1), (d0, d1) = dev.params["contacts"]
    (g0, g1), = dev.params["gates"]
    s_centre = (s0 + s1) // 2
    y_dev, n_s = m1.lift(y_tap + ptap.params["height"] + clearance(grid), (s_centre, s_centre))
    n_g = n_s + 1
    y_gc = m1.centre(n_g)
    if not y_dev + g0 + r("Cnt.d") + half_cnt <= y_gc <= y_dev + g1 - r("Cnt.d") - half_cnt:
        raise ValueError(f"pin_probe: L = {params.l} um leaves no gate contact on the Metal1 track above the source")
    height = grid.pitches("Metal1", y_dev + dev.height + r("TGO.a"))

    c = Canvas("pin_probe")
    P = grid.placement
    c.rect("ThickGateOx", 0, 0, width, height)
    c.place(ptap, P, grid.index(r("TGO.a"), y_tap))
    c.place(dev, P, grid.index(x_dev, y_dev))
    c.rect("GatPoly", x_dev, y_dev + g0, x_gate + cnt + r("Cnt.d"), y_dev + g1)
    c.place(cut, P, grid.index(x_gate + half_cnt, y_gc))

    last = width // m2.pitch
    c.pin("VSS", g12, [[0, n_vss], [last, n_vss]])
    c.pin("S", g12, [[m_s, n_s], [m_s + 1, n_s]])
    c.pin("G", g12, [[last - 1, n_g], [last, n_g]])
    # The inner drain net: Metal1 over its contacts and a text label, no pin shape.
    drain = (x_dev, y_dev + d0 - r("Cnt.c"), dev_right, y_dev + d1 + r("Cnt.c"))
    c.box("Metal1", drain)
    c.label("D", "Metal1", grid.snap_down((drain[0] + drain[2]) // 2), grid.snap_down((drain[1] + drain[3]) // 2))

    values = asdict(params) | {"cell": "pin_probe"}
    return c.finish(width, height, PORTS, fill("pin_probe", values), params)


PARAMS = PinProbeParams

"""pin_probe: one sg13_hv_nmos whose Metal1 ports prove the pin pair by LVS.

Each port is a Metal1 shape, the same box on the pin purpose (8/2) and a label
on the text purpose (8/25). The drain D is an inner net: a text label alone
names it, and LVS shows that it does not become a port (design review DR4).
"""
from dataclasses import asdict, dataclass

from ..cell import Canvas
from ..schematic import fill
from ..templates import mos, tap, via
from ..templates.tap import clearance, min_length

DEVICE = "sg13_hv_nmos"
PORTS = ["G", "S", "VSS"]


@dataclass(frozen=True)
class PinProbeParams:
    w: float = 0.30
    l: float = 0.45

    def name(self):
        return "pin_probe"


def build(grid, params=PinProbeParams()):
    r = grid.rule
    cnt, m1_end, m1_space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    dev = mos(grid, DEVICE, params.w, params.l)
    cut = via(grid, "Cont", "GatPoly", ends="x")
    c = Canvas("pin_probe")

    x_dev = r("TGO.c")
    x_col = x_dev + grid.snap_down((dev.width - cnt) // 2)   # the device's contact column
    s_pad_right = x_col + cnt
    d_pad_right = x_dev + dev.width
    # G contact: Cnt.e from Activ, its Metal1 pad M1.b clear of the S and D pads.
    x_gate = max(x_dev + dev.width + r("Cnt.e"), max(s_pad_right, d_pad_right) + m1_space + m1_end)
    width = max(x_dev + dev.width + r("TGO.c"), x_gate + cnt + r("Cnt.d"),
                min_length(grid, "ptap") + 2 * r("TGO.a"))
    ptap = tap(grid, "ptap", width - 2 * r("TGO.a"))
    y_tap = r("TGO.a")
    y_dev = y_tap + ptap.params["height"] + clearance(grid)
    height = y_dev + dev.height + r("TGO.a")

    c.rect("ThickGateOx", 0, 0, width, height)
    c.place(ptap, r("TGO.a"), y_tap)
    c.place(dev, x_dev, y_dev)
    (s0, s1), (d0, d1) = [(y_dev + a, y_dev + b) for a, b in dev.params["contacts"]]
    (g0, g1), = [(y_dev + a, y_dev + b) for a, b in dev.params["gates"]]

    pad_half = grid.length_for_area("M1.d", 2 * (cnt + 2 * m1_end))
    s_pad_length = grid.length_for_area("M1.d", cnt + 2 * m1_end)
    y_gc = grid.snap_down((g0 + g1 - cnt) // 2)
    c.rect("GatPoly", x_dev, g0, x_gate + cnt + r("Cnt.d"), g1)
    c.place(cut, x_gate, y_gc)

    vss = (r("TGO.a"), y_tap, width - r("TGO.a"), y_tap + ptap.params["height"])
    src = (s_pad_right - s_pad_length, s0 - m1_end, s_pad_right, s1 + m1_end)
    gate = (x_gate - m1_end, y_gc + cnt // 2 - pad_half, x_gate + cnt + m1_end, y_gc + cnt // 2 + pad_half)
    drain = (x_dev, d0 - r("Cnt.c"), x_dev + dev.width, d1 + r("Cnt.c"))

    # Ports: drawn Metal1, the pin purpose, a label on the text purpose. Each
    # label sits on plain Metal1, off any contact, so only the metal can carry it.
    inset = grid.snap_down(r("Cnt.c") // 2)   # inside the pad's margin around its contacts
    c.box("Metal1", vss)
    c.box("Metal1", vss, purpose="pin")
    c.label("VSS", "Metal1", vss[0] + inset, vss[1] + inset)
    c.box("Metal1", src)
    c.box("Metal1", src, purpose="pin")
    c.label("S", "Metal1", src[0] + inset, src[1] + inset)
    c.box("Metal1", gate)
    c.box("Metal1", gate, purpose="pin")
    c.label("G", "Metal1", gate[0] + inset, gate[1] + inset)
    # The inner drain net: Metal1 and a text label, no pin shape.
    c.box("Metal1", drain)
    c.label("D", "Metal1", drain[0] + inset, drain[1] + inset)

    values = asdict(params) | {"cell": "pin_probe"}
    return c.finish(width, height, PORTS, fill("pin_probe", values), params)


PARAMS = PinProbeParams

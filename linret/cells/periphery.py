"""Column periphery drawing."""
from dataclasses import dataclass, field, fields
from functools import lru_cache

from ..cell import Canvas
from ..geometry import box_of
from ..templates import tap, via
from ..templates.mos import DeviceError, contact_row
from ..templates.tap import under_rail
from ..units import GridError, canonical_um, nm
from . import gc3t
from .gc3t import FitError

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
ROUTING = "m1m2"

__all__ = ["NMOS", "PMOS", "FitError", "Record", "Frame", "fit", "pitch", "pmos_fit", "row_nets", "sizes"]


class Record:
    """Values and names of a periphery record."""
    BASE = ""

    def values(self):
        """Every field as its shortest decimal text."""
        return {f.name: canonical_um(getattr(self, f.name)) for f in fields(self)}

    def name(self):
        """The bare cell name for the defaults, else the changed values in the name: wdrv_nf_out_p3."""
        default = type(self)().values()
        changed = [f"{k}{v.replace('.', 'p')}" for k, v in self.values().items() if v != default[k]]
        return self.BASE + "".join(f"_{c}" for c in changed)


@lru_cache(maxsize=None)
def pitch(grid):
    """The array column's width and its WBL and RBL Metal2 tracks, read from gc3t at its default record."""
    bit = gc3t.build(grid)
    m2 = grid.tracks["Metal2"]
    tracks = {}
    for pin in bit.design.pins.values():
        if pin.netname in ("WBL", "RBL"):
            x0, _, x1, _ = box_of(pin)
            tracks[pin.netname] = (x0 + x1) // 2 // m2.pitch
    return bit.width, tracks["WBL"], tracks["RBL"]


def sizes(grid, params, devices):
    """Check the record's sizes against the model ranges; `devices` maps each field to its device."""
    cell = params.BASE
    for key, dev in devices.items():
        value = getattr(params, key)
        if key.startswith("nf_"):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DeviceError(f"{cell}: {key} = {value!r} is not a positive whole number of fingers")
            continue
        try:
            length = nm(value)
        except GridError as err:
            raise DeviceError(f"{cell}: {key}: {err}") from None
        rng = grid.device(dev)
        low, high = (rng.l_min, rng.l_max) if key.startswith("l_") else (rng.w_min, rng.w_max)
        if not low <= length <= high:
            raise DeviceError(f"{cell}: {key} = {canonical_um(value)} um is outside {dev}'s model range "
                              f"{low / 1000:g} to {high / 1000:g} um")


@dataclass
class Placed:
    """A device template at (x, y), with its rows and gates in the parent's nm."""
    template: object
    x: int
    y: int
    metal1: dict = field(default_factory=dict)     # row -> its Metal1 box once stretched for a via

    @property
    def activ(self):
        return self.x, self.y, self.x + self.template.params["w"], self.y + self.template.height

    @property
    def gates(self):
        return [(self.y + g0, self.y + g1) for g0, g1 in self.template.params["gates"]]

    def centre(self, i):
        c0, c1 = self.template.params["contacts"][i]
        return self.y + (c0 + c1) // 2


class Frame:
    """One periphery cell: the column pitch, its rails and taps, and the wiring steps every cell shares."""

    def __init__(self, grid, params):
        name = params.name()
        self.grid = grid
        r = self.rule = grid.rule
        self.width, self.m_wbl, self.m_rbl = pitch(grid)
        self.g12 = grid.routing_grid(ROUTING)
        self.m1, self.m2 = grid.tracks["Metal1"], grid.tracks["Metal2"]
        self.last = self.width // self.m2.pitch
        # Supply rows reach their rail on the track between the bit lines. The track right of RBL
        # carries an inner net.
        self.m_supply, self.m_inner = self.m_wbl + 1, self.m_rbl + 1
        if self.m_inner >= self.last:
            raise FitError(f"{params.BASE}: no Metal2 track right of RBL in a pitch of {self.width} nm")
        v1 = grid.vias["Via1"]
        self.via1_m1 = v1.size // 2 + v1.bottom_end
        self.via1_m2 = v1.size // 2 + v1.top_end
        self.via1 = via(grid, "Via1")
        self.poly_cut = via(grid, "Cont", "GatPoly", ends="x")
        self.poly_pad = r("Cnt.a") // 2 + r("Cnt.d")
        self.poly_edge = grid.snap_up(r("Gat.b") // 2)
        self.spine = r("Gat.a")
        # A device template draws its own ThickGateOx this far beyond its Activ.
        self.tgo_side = max(r("TGO.a"), r("TGO.c"))
        self.c = Canvas(name)
        self.name, self.base = name, params.BASE

    def x(self, m):
        return m * self.m2.pitch

    def place(self, template, x, y):
        self.c.place(template, self.grid.placement, self.grid.index(x, y))
        return Placed(template, x, y)

    # Rails and taps
    def ptap_rail(self, net="VSS"):
        """The substrate tie under the bottom rail; returns the rail's track and the tap's box."""
        r = self.rule
        n, y = under_rail(self.grid)
        strip = tap(self.grid, "ptap", self.width - 2 * r("TGO.a"))
        self.place(strip, r("TGO.a"), y)
        self.c.pin(net, self.g12, [[0, n], [self.last, n]])
        return n, (r("TGO.a"), y, self.width - r("TGO.a"), y + strip.params["height"])

    def ntap_rail(self, y_min, net="VDD"):
        """The N-well tie on the lowest track that keeps its Activ at y_min or above."""
        r = self.rule
        length = self.width - 2 * r("NW.e1")
        strip = tap(self.grid, "ntap", length)
        half = strip.params["height"] // 2
        n = -(-(y_min + half) // self.m1.pitch)
        y = self.m1.centre(n) - half
        self.place(strip, r("NW.e1"), y)
        self.c.pin(net, self.g12, [[0, n], [self.last, n]])
        return n, (r("NW.e1"), y, r("NW.e1") + length, y + strip.params["height"])

    def ntap_space(self):
        """Space from a PMOS Activ to the N-well tie above it: Act.b, and pSD.d1 beyond the pSD."""
        r = self.rule
        return max(r("Act.b"), r("pSD.c") + r("pSD.d1"))

    def nwell(self, y0, y1):
        self.c.rect("NWell", 0, y0, self.width, y1)

    def gap_tracks(self, below, count):
        """The lowest `count` Metal1 tracks above the Metal1 top `below`, M1.b clear of it."""
        first = -(-(below + self.rule("M1.b") + self.m1.width // 2) // self.m1.pitch)
        return list(range(first, first + count))

    def above_track(self, n):
        """The least y of a device whose bottom contact row keeps M1.b from the wire on track n."""
        r = self.rule
        return self.m1.centre(n) + self.m1.width // 2 + r("M1.b") - (r("Cnt.c") - r("M1.c1"))

    # Rows
    def row_box(self, dev, i):
        cnt, m1_end = self.rule("Cnt.a"), self.rule("M1.c1")
        xs = contact_row(self.grid, dev.template.params["w"])
        c0, c1 = dev.template.params["contacts"][i]
        return dev.x + xs[0], dev.y + c0 - m1_end, dev.x + xs[-1] + cnt, dev.y + c1 + m1_end

    def row_via(self, dev, i, m):
        """Via1 from contact row i onto Metal2 track m, the row's Metal1 stretched under it; returns its y."""
        x0, y0, x1, y1 = self.row_box(dev, i)
        xv, yv = self.x(m), dev.centre(i)
        x0, x1 = min(x0, xv - self.via1_m1), max(x1, xv + self.via1_m1)
        # Lengthen a short row for M1.d
        least = self.grid.snap_up(-(-self.grid.area_rule("M1.d") // (y1 - y0)))
        if x1 - x0 < least:
            x0, x1 = (x1 - least, x1) if 2 * xv > x0 + x1 else (x0, x0 + least)
        self.c.rect("Metal1", x0, y0, x1, y1)
        dev.metal1[i] = (x0, y0, x1, y1)
        self.c.place(self.via1, self.grid.placement, self.grid.index(xv, yv))
        return yv

    def strap(self, dev, i, tap_box):
        """Metal1 from contact row i straight onto a tap."""
        x0, y0, x1, y1 = self.row_box(dev, i)
        self.c.rect("Metal1", max(x0, tap_box[0]), min(y0, tap_box[1]), min(x1, tap_box[2]), max(y1, tap_box[3]))

    def metal2(self, m, ys):
        """An inner Metal2 wire on track m over the vias at heights ys."""
        x, half = self.x(m), self.m2.width // 2
        self.c.rect("Metal2", x - half, min(ys) - self.via1_m2, x + half, max(ys) + self.via1_m2)

    def bar_via(self, x_from, y, m):
        """Metal1 from a contact at (x_from, y) to a Via1 onto Metal2 track m at the same height; returns y."""
        v1 = self.grid.vias["Via1"]
        half = v1.size // 2 + v1.bottom_side
        xv = self.x(m)
        reach = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        x0, x1 = min(x_from - reach, xv - self.via1_m1), max(x_from + reach, xv + self.via1_m1)
        # Lengthen a short bar rightwards for M1.d
        x1 = max(x1, x0 + self.grid.snap_up(-(-self.grid.area_rule("M1.d") // (2 * half))))
        if x1 > self.width - self.rule("M1.b") // 2:
            raise FitError(f"{self.base}: the Metal1 bar to track {m} at y = {y} nm leaves the pitch")
        self.c.rect("Metal1", x0, y - half, x1, y + half)
        self.c.place(self.via1, self.grid.placement, self.grid.index(xv, y))
        return y

    def rail_via(self, m, n):
        self.c.via(self.g12, [m, n])
        return self.m1.centre(n)

    # Gates
    def nmos_left(self):
        """An NMOS strip's left Activ edge: Gat.d right of the left spine, its ThickGateOx inside the cell."""
        return max(self.left_spine()[1] + self.rule("Gat.d"), self.tgo_side)

    def activ_right(self):
        return self.width - self.tgo_side

    def left_spine(self):
        return self.poly_edge, self.poly_edge + self.spine

    def right_spine(self):
        return self.width - self.poly_edge - self.spine, self.width - self.poly_edge

    def join(self, dev, gate, x_to):
        """Poly from gate `gate`'s end out to x_to (a spine's far edge)."""
        ax0, _, ax1, _ = dev.activ
        g0, g1 = dev.gates[gate]
        self.c.rect("GatPoly", min(x_to, ax0), g0, max(x_to, ax1), g1)

    def spine_poly(self, x0, x1, y0, y1):
        self.c.rect("GatPoly", x0, y0, x1, y1)

    def pad(self, x, y):
        """A poly contact centred on (x, y), its own poly and Metal1 pads around it."""
        self.c.place(self.poly_cut, self.grid.placement, self.grid.index(x, y))

    def left_pad_x(self):
        return self.poly_edge + self.poly_pad

    def right_pad_x(self):
        return self.width - self.poly_edge - self.poly_pad

    def end_contact_room(self):
        """The rightmost Activ edge that leaves room for a gate contact right of it."""
        r = self.rule
        return self.width - self.poly_edge - self.poly_pad - r("Cnt.e") - r("Cnt.a") // 2

    def end_contact(self, dev):
        """A poly spine on the right ends of every gate of `dev`, contacted on its first gate; returns (x, y)."""
        r = self.rule
        _, _, ax1, _ = dev.activ
        # Clear the device's own rows
        rows = [dev.metal1.get(i) or self.row_box(dev, i) for i in range(len(dev.template.params["contacts"]))]
        x = max(ax1 + r("Cnt.e") + r("Cnt.a") // 2,
                max(box[2] for box in rows) + r("M1.b") + r("Cnt.a") // 2 + r("M1.c1"))
        if x + self.poly_pad > self.width - self.poly_edge:
            raise FitError(f"{self.base}: no room for the gate contact right of a device "
                           f"{dev.template.params['w']} nm wide")
        gates = dev.gates
        self.spine_poly(ax1 + r("Gat.d"), x + self.poly_pad, gates[0][0], gates[-1][1])
        y = (gates[0][0] + gates[0][1]) // 2
        self.pad(x, y)
        return x, y

    def finish(self, top, ports, schematic, params, layout_info):
        height = self.grid.pitches("Metal1", top)
        # Cover the whole cell with ThickGateOx
        self.c.rect("ThickGateOx", 0, 0, self.width, height)
        return self.c.finish(self.width, height, ports, schematic, params, layout_info=layout_info)


def row_nets(count, net, other, anchor="top"):
    """Nets of `count` contact rows from the bottom, alternating, `net` on the top (or bottom) row."""
    step = (lambda i: count - 1 - i) if anchor == "top" else (lambda i: i)
    return [net if step(i) % 2 == 0 else other for i in range(count)]


def pmos_fit(frame, field, w):
    """Refuse a PMOS finger wider than NW.c1 leaves inside the pitch."""
    limit = frame.width - 2 * frame.rule("NW.c1")
    if nm(w) > limit:
        raise FitError(f"{frame.base}: {field} = {canonical_um(w)} um is wider than the {limit / 1000:g} um that "
                       f"NW.c1 leaves in a {frame.width / 1000:g} um pitch; use more fingers")


def fit(frame, field, w, x, right):
    """Refuse a finger whose Activ, placed at x, ends past `right`."""
    limit = right - x
    if nm(w) > limit:
        raise FitError(f"{frame.base}: {field} = {canonical_um(w)} um is wider than the {limit / 1000:g} um "
                       f"that the {frame.width / 1000:g} um pitch leaves for it")

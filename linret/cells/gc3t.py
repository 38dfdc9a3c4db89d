"""Gain-cell bitcell."""
from dataclasses import dataclass, fields
from decimal import Decimal
from math import ceil, lcm

from ..cell import Canvas
from ..schematic import fill
from ..templates import mos, stack, tap, via
from ..templates.mos import contact_row
from ..templates.tap import clearance, under_rail
from ..units import canonical_um

DEVICE = "sg13_hv_nmos"
PORTS = ["WBL", "WWL", "RBL", "RWL", "VSS"]
ROUTING = "m1m2"
AREA_MAX_UM2 = 15.0    # the specification's bitcell_area row; --cs-extra may not grow the cell past it


class NotBuiltError(ValueError):
    """A cell option that linret does not draw yet."""


class FitError(ValueError):
    """Sizes that leave no legal place for a wire on its track, or a cell past its area."""


@dataclass(frozen=True)
class Gc3tParams:
    """Sizes in um; cs_extra in fF. The defaults are the sizing that docs/study/gc3t-sizing.md
    chooses on the rows write_time, retention (and its 1 ms goal) and bitcell_area."""
    w_write: float = 0.30
    l_write: float = 0.90    # half of it, as the write_l_halved fault draws it, is still on the 5 nm grid
    w_storage: float = 1.00
    l_storage: float = 1.50
    w_read: float = 1.00
    l_read: float = 0.45
    cs_extra: float = 0.0

    def values(self):
        """Every field as its shortest decimal text, so 1, 1.0 and '1.00' are one value."""
        return {f.name: canonical_um(getattr(self, f.name)) for f in fields(self)}

    def name(self):
        """'gc3t' for the defaults, else the changed values in the name: gc3t_wl0p45."""
        short = {"l_write": "wl", "cs_extra": "cs"}
        default = Gc3tParams().values()
        changed = [f"{short.get(k, k)}{v.replace('.', 'p')}" for k, v in self.values().items() if v != default[k]]
        return "gc3t" + "".join(f"_{c}" for c in changed)


def storage_cap_length(grid, params):
    """Gate length (nm) of the storage capacitor MC for params.cs_extra fF, 0 for none.

    MC is an sg13_hv_nmos of the storage width with its gate on SN and both
    diffusions on VSS. cs_extra is its oxide capacitance, Cox W L at the typical
    corner, with L rounded up to the 5 nm grid; the capacitance seen at SN falls
    below that where SN is under the device's threshold (a stored 0).
    """
    cs = Decimal(canonical_um(params.cs_extra))
    if cs < 0:
        raise FitError(f"gc3t --cs-extra {canonical_um(params.cs_extra)}: the extra capacitance must be 0 or more fF")
    if cs == 0:
        return 0
    dev = grid.device(DEVICE)
    w_nm = Decimal(canonical_um(params.w_storage)) * 1000
    per_nm = Decimal(str(dev.cox_ff_um2)) * w_nm / Decimal(10) ** 6      # fF per nm of gate length
    exact_nm = cs / per_nm
    if not dev.l_min <= exact_nm <= dev.l_max:
        raise FitError(f"gc3t --cs-extra {canonical_um(params.cs_extra)}: a storage capacitor of that size needs "
                       f"L = {float(exact_nm) / 1000:.4f} um at W = {canonical_um(params.w_storage)} um, outside "
                       f"{DEVICE}'s {dev.l_min / 1000} to {dev.l_max / 1000} um; the least is "
                       f"{float(per_nm * dev.l_min):g} fF")
    return grid.snap_up(ceil(exact_nm))


def build(grid, params=Gc3tParams()):
    l_cap = storage_cap_length(grid, params)
    if canonical_um(params.w_read) != canonical_um(params.w_storage):
        raise NotBuiltError(f"gc3t: w_read {params.w_read} um differs from w_storage {params.w_storage} um; "
                            "MS and MR share one Activ strip of one width")
    r = grid.rule
    cnt, half_cnt = r("Cnt.a"), r("Cnt.a") // 2
    poly_enc, cnt_to_act, act_enc = r("Cnt.d"), r("Cnt.e"), r("Cnt.c")
    m1_end, m1_space = r("M1.c1"), r("M1.b")
    g12 = grid.routing_grid(ROUTING)
    m1, m2 = grid.tracks["Metal1"], grid.tracks["Metal2"]
    v1 = grid.vias["Via1"]
    v1_m1_half = v1.size // 2 + v1.bottom_end          # Via1's Metal1 pad along a Metal1 track
    rise = lcm(m1.pitch, grid.tracks["Metal3"].pitch)  # the height steps in whole Metal1 and Metal3 pitches

    mw = mos(grid, DEVICE, params.w_write, params.l_write)
    if l_cap:
        ms_mr = stack(grid, DEVICE, params.w_storage, [l_cap / 1000, params.l_storage, params.l_read],
                      contacted=[True, True, False, True])
    else:
        ms_mr = stack(grid, DEVICE, params.w_storage, [params.l_storage, params.l_read])
    sn_cut = via(grid, "Cont", "GatPoly", ends="y")
    wl_cut = via(grid, "Cont", "GatPoly", ends="x")
    via1 = via(grid, "Via1")

    # x: MW strip and the MS gate contact share a column; the stack sits right of
    # it; the word-line contacts sit right of the stack, under the word-line pins.
    x_mw = r("TGO.c")
    x_col = x_mw + grid.snap_down((mw.width - cnt) // 2)       # contact column of MW and of SN on poly
    x_stack = x_col + cnt + cnt_to_act
    stack_right = x_stack + ms_mr.width
    row = [x_stack + x for x in contact_row(grid, ms_mr.width)]
    width = grid.pitches("Metal2", stack_right + r("TGO.c"))
    while True:
        pin_left = width - m2.pitch                              # word-line pins: last pitch to the edge
        x_wl = max(stack_right + cnt_to_act, pin_left + m1_end)
        if x_wl + cnt + max(poly_enc, m1_end) <= width:
            break
        width += m2.pitch

    # Bit-line tracks: WBL the Metal2 track nearest MW's contact column; RBL the
    # first track right of it whose Via1 pad keeps M1.b from the SN strap.
    m_wbl = max(1, round((x_col + half_cnt) / m2.pitch))
    x_wbl = m2.centre(m_wbl)
    if x_wbl - v1_m1_half < 0:
        raise FitError(f"gc3t: the WBL via at {x_wbl} nm leaves the cell")
    sn_strap_right = x_col + cnt
    for m_rbl in range(m_wbl + 1, width // m2.pitch):
        x_rbl = m2.centre(m_rbl)
        if (x_rbl - m2.width // 2 - (x_wbl + m2.width // 2) >= r("Mn.b")
                and x_rbl - v1_m1_half - sn_strap_right >= m1_space
                and x_rbl + m2.width // 2 <= width):
            break
    else:
        raise FitError(f"gc3t: no Metal2 track for RBL in a cell {width} nm wide")
    rbl_strip = (min(row[0], x_rbl - v1_m1_half), max(row[-1] + cnt, x_rbl + v1_m1_half))

    # y: the ptap under the VSS track, then the stack with RWL's contact on a
    # Metal1 track, then MW with WWL's contact on a track; each moves up only
    # as far as its track needs.
    ptap = tap(grid, "ptap", width - 2 * r("TGO.a"))
    tap_height = ptap.params["height"]
    n_vss, y_tap = under_rail(grid)
    half_wire = m1.width // 2
    (s0, s1), (d0, d1) = ms_mr.params["contacts"][-2:]
    (ms0, ms1), (mr0, mr1) = ms_mr.params["gates"][-2:]
    contact_on_gate = poly_enc + half_cnt
    rwl_window = (max(mr0 + contact_on_gate, s1 + m1_end + m1_space + half_wire),
                  min(mr1 - contact_on_gate, d0 - m1_end - m1_space - half_wire))
    y_stack, n_rwl = m1.lift(y_tap + tap_height + clearance(grid), rwl_window)
    (sn0, sn1), (wb0, wb1) = mw.params["contacts"]
    (ww0, ww1), = mw.params["gates"]
    drain_top = y_stack + d1 + m1_end
    y_mw_min = y_stack + ms_mr.height + r("Act.b")
    wwl_window = (max(ww0 + contact_on_gate, drain_top + m1_space + half_wire - y_mw_min),
                  ww1 - contact_on_gate)
    y_mw, n_wwl = m1.lift(y_mw_min, wwl_window)
    height = -(-(y_mw + mw.height + r("TGO.a")) // rise) * rise
    if l_cap and width * height / 1e6 > AREA_MAX_UM2:
        raise FitError(f"gc3t --cs-extra {canonical_um(params.cs_extra)}: the storage capacitor makes the cell "
                       f"{width / 1000:.3f} x {height / 1000:.3f} um = {width * height / 1e6:.3f} um2, "
                       f"over the {AREA_MAX_UM2} um2 of the bitcell_area row")

    name = params.name()
    c = Canvas(name)
    P = grid.placement
    # Cover the whole cell with ThickGateOx. Every Activ lies TGO.a and every gate TGO.c inside
    # the cell edge, so the cover is legal alone and merges with its neighbours in an array.
    c.rect("ThickGateOx", 0, 0, width, height)
    c.place(ptap, P, grid.index(r("TGO.a"), y_tap))
    c.place(ms_mr, P, grid.index(x_stack, y_stack))
    c.place(mw, P, grid.index(x_mw, y_mw))

    # VSS: the rail on its track; a strap down onto the MS source contacts.
    # Stop the rail a track short of each edge, so that cells side by side keep their own rails
    # and an array's supply stays a tree (docs/tile.md, section Supply network).
    c.pin("VSS", g12, [[1, n_vss], [width // m2.pitch - 1, n_vss]])
    c.rect("Metal1", row[0], y_tap, row[-1] + cnt, y_stack + s1 + m1_end)

    # SN: MS gate poly out to a contact under MW's SN contact, a Metal1 strap between them.
    c.rect("GatPoly", x_col - poly_enc, y_stack + ms0, x_stack, y_stack + ms1)
    y_sn = grid.snap_down(y_stack + (ms0 + ms1) // 2)
    c.place(sn_cut, P, grid.index(x_col + half_cnt, y_sn))
    c.rect("Metal1", x_col, y_sn - half_cnt - m1_end, x_col + cnt, y_mw + sn1 + m1_end)
    if l_cap:
        # MC's gate out to the SN column, and a poly strap up to the MS gate, Gat.d clear of the strip.
        (mc0, mc1) = ms_mr.params["gates"][0]
        c.rect("GatPoly", x_col - poly_enc, y_stack + mc0, x_stack, y_stack + mc1)
        c.rect("GatPoly", x_col - poly_enc, y_stack + mc0, x_stack - r("Gat.d"), y_stack + ms1)

    # Word lines: GatPoly edge to edge, a contact on the pin's track, the pin to the edge.
    for net, (g0, g1), y0, n in (("RWL", (mr0, mr1), y_stack, n_rwl), ("WWL", (ww0, ww1), y_mw, n_wwl)):
        c.rect("GatPoly", 0, y0 + g0, width, y0 + g1)
        c.place(wl_cut, P, grid.index(x_wl + half_cnt, m1.centre(n)))
        c.pin(net, g12, [[pin_left // m2.pitch, n], [width // m2.pitch, n]])

    # RBL: Metal1 over the MR drain contacts, Via1 onto the RBL track, the track edge to edge.
    c.rect("Metal1", rbl_strip[0], y_stack + d0 - m1_end, rbl_strip[1], y_stack + d1 + m1_end)
    c.place(via1, P, grid.index(x_rbl, y_stack + (d0 + d1) // 2))
    c.pin("RBL", g12, [[m_rbl, 0], [m_rbl, height // m1.pitch]])

    # WBL: Metal1 over the MW drain contacts, Via1 onto the WBL track, the track edge to edge.
    c.rect("Metal1", min(x_mw, x_wbl - v1_m1_half), y_mw + wb0 - act_enc, x_mw + mw.width, y_mw + wb1 + act_enc)
    c.place(via1, P, grid.index(x_wbl, y_mw + (wb0 + wb1) // 2))
    c.pin("WBL", g12, [[m_wbl, 0], [m_wbl, height // m1.pitch]])

    cap_line = (f"XMC VSS SN VSS VSS {DEVICE} w={canonical_um(params.w_storage)}u l={canonical_um(l_cap / 1000)}u "
                f"ng=1 m=1" if l_cap else "* no storage capacitor (cs_extra 0)")
    values = params.values() | {"cell": name, "storage_cap": cap_line}
    return c.finish(width, height, PORTS, fill("gc3t", values), params,
                    layout_info={"sn": (x_col + half_cnt, y_sn)})


PARAMS = Gc3tParams

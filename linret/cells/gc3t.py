"""gc3t: the three-transistor gain-cell bitcell.

Devices (all sg13_hv_nmos): MW writes WBL to the storage node SN (gate WWL);
MS stores on its gate SN (source VSS); MR connects MS's drain X to RBL (gate
RWL). The cell is drawn upright, its boundary equal to the array pitch:

    top     WBL contact (Via1 to the WBL track on Metal2)
            MW gate on the WWL poly line, full cell width
            SN contact, Metal1 down to the MS gate contact
            RBL contacts (Via1 to the RBL track on Metal2)
            MR gate on the RWL poly line, full cell width
            X, an uncontacted diffusion
            MS gate, its poly contact left of the strip
            VSS contacts, Metal1 tab to the rail
    bottom  ptap row under the VSS rail (LU.b holds for the cell alone)

Every Activ lies TGO.a inside the cell edge and every gate TGO.c, so the
ThickGateOx that covers the whole cell is legal alone and merges in an array.
Word lines run in GatPoly edge to edge; bit lines in Metal2 bottom to top;
VSS in Metal1 side to side.
"""
from dataclasses import asdict, dataclass

from ..cell import Canvas
from ..schematic import fill
from ..templates import mos, stack, tap, via
from ..templates.mos import contact_row
from ..templates.tap import clearance
from ..units import nm

DEVICE = "sg13_hv_nmos"
PORTS = ["WBL", "WWL", "RBL", "RWL", "VSS"]


class NotBuiltError(ValueError):
    """A cell option that linret does not draw yet."""


@dataclass(frozen=True)
class Gc3tParams:
    """Sizes in um; cs_extra in fF. Provisional until the sizing study."""
    w_write: float = 0.30
    l_write: float = 0.90    # a multiple of 10 nm, so that half of it is still on the grid
    w_storage: float = 1.00
    l_storage: float = 1.00
    w_read: float = 1.00
    l_read: float = 0.45
    cs_extra: float = 0.0

    def name(self):
        """'gc3t' for the defaults, else the changed values in the name: gc3t_wl0p45."""
        short = {"l_write": "wl", "cs_extra": "cs"}
        changed = [f"{short.get(k, k)}{str(v).replace('.', 'p')}" for k, v in asdict(self).items()
                   if v != getattr(Gc3tParams, k)]
        return "gc3t" + "".join(f"_{c}" for c in changed)


def build(grid, params=Gc3tParams()):
    if params.cs_extra != 0:
        raise NotBuiltError(f"gc3t --cs-extra {params.cs_extra}: extra storage capacitance is not built yet "
                            "(the sizing study issue adds it); use 0")
    if params.w_read != params.w_storage:
        raise NotBuiltError(f"gc3t: w_read {params.w_read} um differs from w_storage {params.w_storage} um; "
                            "MS and MR share one Activ strip of one width")
    r = grid.rule
    cnt = r("Cnt.a")
    poly_enc, cnt_to_act = r("Cnt.d"), r("Cnt.e")
    m1_end, m1_space = r("M1.c1"), r("M1.b")
    v1 = grid.vias["Via1"]

    mw = mos(grid, DEVICE, params.w_write, params.l_write)
    ms_mr = stack(grid, DEVICE, params.w_storage, [params.l_storage, params.l_read])
    sn_cut = via(grid, "Cont", "GatPoly", ends="y")
    wl_cut = via(grid, "Cont", "GatPoly", ends="x")
    via1 = via(grid, "Via1", ends="y")
    name = params.name()
    c = Canvas(name)

    # x: MW strip and the MS gate contact share a column; the stack sits right of it.
    x_mw = r("TGO.c")
    x_col = x_mw + grid.snap_down((mw.width - cnt) // 2)       # contact column of MW and of SN on poly
    x_stack = x_col + cnt + cnt_to_act
    x_stack_r = x_stack + ms_mr.width
    row = [x_stack + x for x in contact_row(grid, ms_mr.width)]
    x_wbl = x_col - (v1.size - cnt) // 2
    # RBL via: at the right end of the drain contacts, M1.b clear of the SN bar
    # and its Metal2 track Mn.b clear of the WBL track.
    x_rbl = max(row[-1] + cnt - v1.bottom_side - v1.size,
                x_col + cnt + m1_space + v1.bottom_side,
                x_wbl + v1.size + 2 * v1.top_side + r("Mn.b"))
    rbl_pad_height = v1.size + 2 * v1.bottom_end
    rbl_pad_left = min(row[0], x_rbl - v1.bottom_side)
    rbl_pad = (rbl_pad_left, max(row[-1] + cnt, x_rbl + v1.size + v1.bottom_side,
                                 rbl_pad_left + grid.length_for_area("M1.d", rbl_pad_height)))
    # Word-line contacts: Cnt.e from the stack, their Metal1 pads M1.b from the RBL pad.
    x_wl = grid.snap_up(max(x_stack_r + cnt_to_act, rbl_pad[1] + m1_space + m1_end))
    width = max(x_stack_r + r("TGO.c"), x_wl + cnt + poly_enc)

    # y: tap, stack, MW, from the bottom edge.
    ptap = tap(grid, "ptap", width - 2 * r("TGO.a"))
    y_tap = r("TGO.a")
    y_stack = y_tap + ptap.params["height"] + clearance(grid)
    y_mw = y_stack + ms_mr.height + r("Act.b")
    height = y_mw + mw.height + r("TGO.a")

    c.rect("ThickGateOx", 0, 0, width, height)
    c.place(ptap, r("TGO.a"), y_tap)
    c.place(ms_mr, x_stack, y_stack)
    c.place(mw, x_mw, y_mw)

    (s0, s1), (d0, d1) = [(y_stack + a, y_stack + b) for a, b in ms_mr.params["contacts"]]
    (ms0, ms1), (mr0, mr1) = [(y_stack + a, y_stack + b) for a, b in ms_mr.params["gates"]]
    (sn0, sn1), (wb0, wb1) = [(y_mw + a, y_mw + b) for a, b in mw.params["contacts"]]
    (ww0, ww1), = [(y_mw + a, y_mw + b) for a, b in mw.params["gates"]]

    # VSS: rail over the tap, tab down onto the MS source contacts.
    c.pin("VSS", "Metal1", 0, y_tap, width, y_tap + ptap.params["height"])
    c.rect("Metal1", row[0], y_tap, row[-1] + cnt, s1 + m1_end)

    # SN: MS gate poly out to a contact under MW's SN contact, Metal1 between them.
    c.rect("GatPoly", x_col - poly_enc, ms0, x_stack, ms1)
    y_sn = grid.snap_down((ms0 + ms1 - cnt) // 2)
    c.place(sn_cut, x_col, y_sn)
    c.rect("Metal1", x_col, y_sn - m1_end, x_col + cnt, sn1 + m1_end)

    # Word lines: GatPoly edge to edge, each with a contact and a Metal1 pin pad.
    pad_width = cnt + 2 * m1_end
    pad_half = max(cnt // 2 + m1_end, grid.length_for_area("M1.d", 2 * pad_width))
    for net, (g0, g1) in (("RWL", (mr0, mr1)), ("WWL", (ww0, ww1))):
        c.rect("GatPoly", 0, g0, width, g1)
        yc = grid.snap_down((g0 + g1 - cnt) // 2)
        c.place(wl_cut, x_wl, yc)
        c.pin(net, "Metal1", x_wl - m1_end, yc + cnt // 2 - pad_half, x_wl + cnt + m1_end, yc + cnt // 2 + pad_half)

    # RBL: Metal1 over the MR drain contacts, Via1 at the right end, Metal2 track.
    pad_lo = d0 - (v1.size - cnt) // 2 - v1.bottom_end
    pad_hi = pad_lo + rbl_pad_height
    c.rect("Metal1", rbl_pad[0], pad_lo, rbl_pad[1], pad_hi)
    c.place(via1, x_rbl, d0 - (v1.size - cnt) // 2)
    c.pin("RBL", "Metal2", x_rbl - v1.top_side, 0, x_rbl + v1.size + v1.top_side, height)

    # WBL: Metal1 pad over the MW drain contacts, Via1 on it, Metal2 track.
    c.rect("Metal1", x_mw, wb0 - r("Cnt.c"), x_mw + mw.width, wb1 + r("Cnt.c"))
    c.place(via1, x_wbl, wb0 - (v1.size - cnt) // 2)
    c.pin("WBL", "Metal2", x_wbl - v1.top_side, 0, x_wbl + v1.size + v1.top_side, height)

    values = {k: v for k, v in asdict(params).items()}
    values["cell"] = name
    return c.finish(width, height, PORTS, fill("gc3t", values), params)


PARAMS = Gc3tParams

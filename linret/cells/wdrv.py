"""Write driver."""
from dataclasses import dataclass

from ..schematic import fill
from ..templates import mos, stack
from ..templates.tap import clearance
from .periphery import NMOS, PMOS, Frame, Record, fit, pmos_fit, row_nets, sizes

PORTS = ["DIN", "WE", "WBL", "VDD", "VSS"]


@dataclass(frozen=True)
class WdrvParams(Record):
    """Sizes in um, W per finger; the NAND2 (NA, NB, PA, PB) and the output inverter (NO, PO)."""
    BASE = "wdrv"
    w_nand_n: float = 1.00
    w_nand_p: float = 0.80
    w_out_n: float = 1.00
    w_out_p: float = 0.80
    nf_out_p: int = 2
    l_n: float = 0.45
    l_p: float = 0.40


def build(grid, params=WdrvParams()):
    sizes(grid, params, {"w_nand_n": NMOS, "w_out_n": NMOS, "l_n": NMOS, "w_nand_p": PMOS, "w_out_p": PMOS,
                         "nf_out_p": PMOS, "l_p": PMOS})
    f = Frame(grid, params)
    r = grid.rule
    we0, we1 = f.left_spine()
    din0, din1 = f.right_spine()
    x_n, x_p = f.nmos_left(), r("NW.c1")
    # Widths that the spines and gate contacts leave
    clear_din = din0 - r("Gat.b") - r("Gat.c")
    fit(f, "w_nand_n", params.w_nand_n, x_n, min(clear_din, f.activ_right()))
    fit(f, "w_out_n", params.w_out_n, x_n, min(f.end_contact_room(), f.activ_right()))
    pmos_fit(f, "w_nand_p", params.w_nand_p)
    fit(f, "w_nand_p", params.w_nand_p, x_p, clear_din)
    pmos_fit(f, "w_out_p", params.w_out_p)

    # NO, then the NAND stack. The stack runs NB, the DIN gate, NA, the WE gate and VSS from the bottom,
    # so that its WE gate faces PB's across the gap.
    n_vss, ptap_box = f.ptap_rail()
    no = f.place(mos(grid, NMOS, params.w_out_n, params.l_n), x_n, ptap_box[3] + clearance(grid))
    nand = f.place(stack(grid, NMOS, params.w_nand_n, [params.l_n, params.l_n]), x_n, no.activ[3] + r("Act.b"))

    # DIN and WE tracks in the gap
    n_din, n_we = f.gap_tracks(f.row_box(nand, 1)[3], 2)
    y_din, y_we = f.m1.centre(n_din), f.m1.centre(n_we)

    # PB and PA on one strip, PO, the ntap
    y_p = max(nand.activ[3] + r("NW.d1") + r("NW.c1"), f.above_track(n_we))
    pull_up = f.place(stack(grid, PMOS, params.w_nand_p, [params.l_p, params.l_p], contacted=[True, True, True]),
                     x_p, y_p)
    po = f.place(mos(grid, PMOS, params.w_out_p, params.l_p, params.nf_out_p), x_p, pull_up.activ[3] + r("Act.b"))
    n_vdd, ntap_box = f.ntap_rail(po.activ[3] + f.ntap_space())
    well_top = ntap_box[3] + r("NW.e1")
    f.nwell(y_p - r("NW.c1"), well_top)
    height = grid.pitches("Metal1", well_top + r("NW.d1") - r("TGO.a"))

    # VSS rows
    f.strap(no, 0, ptap_box)
    f.metal2(f.m_supply, [f.row_via(nand, 1, f.m_supply), f.rail_via(f.m_supply, n_vss)])

    # VDD and WBL rows
    vdd, wbl = [f.row_via(pull_up, 1, f.m_supply)], [f.row_via(no, 1, f.m_wbl)]
    nets = row_nets(params.nf_out_p + 1, "VDD", "WBL")
    for i, net in enumerate(nets):
        if net == "WBL":
            wbl.append(f.row_via(po, i, f.m_wbl))
        elif i == len(nets) - 1:
            f.strap(po, i, ntap_box)
        else:
            vdd.append(f.row_via(po, i, f.m_supply))
    f.metal2(f.m_supply, vdd + [f.rail_via(f.m_supply, n_vdd)])

    # NB drains and output gates
    nb = [f.row_via(nand, 0, f.m_inner), f.row_via(pull_up, 0, f.m_inner), f.row_via(pull_up, 2, f.m_inner)]
    for dev in (no, po):
        x, y = f.end_contact(dev)
        nb.append(f.bar_via(x, y, f.m_inner))
    f.metal2(f.m_inner, nb)

    # WE spine
    f.spine_poly(we0, we1, nand.gates[1][0], pull_up.gates[0][1])
    f.join(nand, 1, we0)
    f.join(pull_up, 0, we0)
    f.pad(f.left_pad_x(), y_we)
    f.c.pin("WE", f.g12, [[0, n_we], [f.last, n_we]])

    # DIN spine. The DIN pin comes up on the RBL track, which is free below the array.
    f.spine_poly(din0, din1, nand.gates[0][0], pull_up.gates[1][1])
    f.join(nand, 0, din1)
    f.join(pull_up, 1, din1)
    x_pad = f.right_pad_x()
    f.pad(x_pad, y_din)
    f.c.rect("Metal1", f.x(f.m_rbl) - f.via1_m1, y_din - f.m1.width // 2, x_pad + f.poly_pad,
             y_din + f.m1.width // 2)
    f.rail_via(f.m_rbl, n_din)
    f.c.pin("DIN", f.g12, [[f.m_rbl, 0], [f.m_rbl, n_din]])

    # WBL up to the top edge
    n_wbl = (min(wbl) - f.via1_m2) // f.m1.pitch
    f.c.pin("WBL", f.g12, [[f.m_wbl, n_wbl], [f.m_wbl, height // f.m1.pitch]])

    name = params.name()
    tracks = {"VSS": n_vss, "VDD": n_vdd, "WE": n_we}
    return f.finish(height, PORTS, fill("wdrv", params.values() | {"cell": name}), params,
                    {"rails": tracks, "bit_lines": {"WBL": f.m_wbl, "DIN": f.m_rbl}, "din_track": n_din})


PARAMS = WdrvParams

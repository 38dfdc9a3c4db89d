"""Sense inverter."""
from dataclasses import dataclass

from ..schematic import fill
from ..templates import mos
from ..templates.tap import clearance
from .periphery import NMOS, PMOS, Frame, Record, fit, pmos_fit, row_nets, sizes

PORTS = ["RBL", "DOUT", "VDD", "VSS"]


@dataclass(frozen=True)
class SenseInvParams(Record):
    """Sizes in um; nf_n and nf_p fingers of w_n and w_p in parallel."""
    BASE = "sense_inv"
    w_n: float = 1.00
    nf_n: int = 1
    l_n: float = 0.45
    w_p: float = 0.80
    nf_p: int = 3
    l_p: float = 0.40


def build(grid, params=SenseInvParams()):
    sizes(grid, params, {"w_n": NMOS, "nf_n": NMOS, "l_n": NMOS, "w_p": PMOS, "nf_p": PMOS, "l_p": PMOS})
    f = Frame(grid, params)
    r = grid.rule
    s0, s1 = f.left_spine()
    x_n = f.nmos_left()
    fit(f, "w_n", params.w_n, x_n, f.activ_right())
    pmos_fit(f, "w_p", params.w_p)

    # ptap and NMOS
    n_vss, ptap_box = f.ptap_rail()
    pull_down = f.place(mos(grid, NMOS, params.w_n, params.l_n, params.nf_n), x_n, ptap_box[3] + clearance(grid))

    # RBL track, PMOS and ntap
    n_rbl, = f.gap_tracks(f.row_box(pull_down, params.nf_n)[3], 1)
    y_rbl = f.m1.centre(n_rbl)
    y_p = max(pull_down.activ[3] + r("NW.d1") + r("NW.c1"), f.above_track(n_rbl))
    pull_up = f.place(mos(grid, PMOS, params.w_p, params.l_p, params.nf_p), r("NW.c1"), y_p)
    n_vdd, ntap_box = f.ntap_rail(pull_up.activ[3] + f.ntap_space())
    well_top = ntap_box[3] + r("NW.e1")
    f.nwell(y_p - r("NW.c1"), well_top)
    height = grid.pitches("Metal1", well_top + r("NW.d1") - r("TGO.a"))

    # NMOS rows
    dout, vss, vdd = [], [], []
    for i, net in enumerate(row_nets(params.nf_n + 1, "VSS", "DOUT", anchor="bottom")):
        if net == "DOUT":
            dout.append(f.row_via(pull_down, i, f.m_wbl))
        elif i == 0:
            f.strap(pull_down, i, ptap_box)
        else:
            vss.append(f.row_via(pull_down, i, f.m_supply))
    if vss:
        f.metal2(f.m_supply, vss + [f.rail_via(f.m_supply, n_vss)])

    # PMOS rows
    nets = row_nets(params.nf_p + 1, "VDD", "DOUT")
    for i, net in enumerate(nets):
        if net == "DOUT":
            dout.append(f.row_via(pull_up, i, f.m_wbl))
        elif i == len(nets) - 1:
            f.strap(pull_up, i, ntap_box)
        else:
            vdd.append(f.row_via(pull_up, i, f.m_supply))
    if vdd:
        f.metal2(f.m_supply, vdd + [f.rail_via(f.m_supply, n_vdd)])

    # RBL spine and pin
    f.spine_poly(s0, s1, pull_down.gates[0][0], pull_up.gates[-1][1])
    for dev, count in ((pull_down, params.nf_n), (pull_up, params.nf_p)):
        for g in range(count):
            f.join(dev, g, s0)
    x_pad = f.left_pad_x()
    f.pad(x_pad, y_rbl)
    f.c.rect("Metal1", x_pad - f.poly_pad, y_rbl - f.m1.width // 2, f.x(f.m_rbl) + f.via1_m1,
             y_rbl + f.m1.width // 2)
    f.rail_via(f.m_rbl, n_rbl)
    f.c.pin("RBL", f.g12, [[f.m_rbl, 0], [f.m_rbl, n_rbl]])

    # DOUT up to the top edge
    n_dout = (min(dout) - f.via1_m2) // f.m1.pitch
    f.c.pin("DOUT", f.g12, [[f.m_wbl, n_dout], [f.m_wbl, height // f.m1.pitch]])

    name = params.name()
    tracks = {"VSS": n_vss, "VDD": n_vdd}
    return f.finish(height, PORTS, fill("sense_inv", params.values() | {"cell": name}), params,
                    {"rails": tracks, "bit_lines": {"RBL": f.m_rbl, "DOUT": f.m_wbl}, "rbl_track": n_rbl})


PARAMS = SenseInvParams

"""Read-bitline precharge."""
from dataclasses import dataclass

from ..schematic import fill
from ..templates import mos
from .periphery import PMOS, Frame, Record, pmos_fit, row_nets, sizes

PORTS = ["PRE_N", "RBL", "VDD", "VSS"]


@dataclass(frozen=True)
class RblPreParams(Record):
    """Sizes in um; nf_p fingers of w_p in parallel."""
    BASE = "rbl_pre"
    w_p: float = 0.80
    nf_p: int = 1
    l_p: float = 0.40


def build(grid, params=RblPreParams()):
    sizes(grid, params, {"w_p": PMOS, "nf_p": PMOS, "l_p": PMOS})
    f = Frame(grid, params)
    pmos_fit(f, "w_p", params.w_p)
    r = grid.rule

    # ptap and PRE_N track
    n_vss, ptap_box = f.ptap_rail()
    n_pre, = f.gap_tracks(ptap_box[3], 1)
    y_pre = f.m1.centre(n_pre)

    # PMOS and ntap
    y_p = max(ptap_box[3] + r("NW.f1") + r("NW.c1"), f.above_track(n_pre))
    pull_up = f.place(mos(grid, PMOS, params.w_p, params.l_p, params.nf_p), r("NW.c1"), y_p)
    n_vdd, ntap_box = f.ntap_rail(pull_up.activ[3] + f.ntap_space())
    well_top = ntap_box[3] + r("NW.e1")
    f.nwell(y_p - r("NW.c1"), well_top)

    # RBL and VDD rows
    nets = row_nets(params.nf_p + 1, "VDD", "RBL")
    vdd = []
    for i, net in enumerate(nets):
        if net == "RBL":
            f.row_via(pull_up, i, f.m_rbl)
        elif i == len(nets) - 1:
            f.strap(pull_up, i, ntap_box)
        else:
            vdd.append(f.row_via(pull_up, i, f.m_supply))
    if vdd:
        f.metal2(f.m_supply, vdd + [f.rail_via(f.m_supply, n_vdd)])

    # PRE_N spine
    s0, s1 = f.left_spine()
    f.spine_poly(s0, s1, y_pre, pull_up.gates[-1][1])
    for g in range(params.nf_p):
        f.join(pull_up, g, s0)
    f.pad(f.left_pad_x(), y_pre)
    f.c.pin("PRE_N", f.g12, [[0, n_pre], [f.last, n_pre]])

    # RBL edge to edge
    height = grid.pitches("Metal1", well_top + r("NW.d1") - r("TGO.a"))
    f.c.pin("RBL", f.g12, [[f.m_rbl, 0], [f.m_rbl, height // f.m1.pitch]])

    name = params.name()
    tracks = {"VSS": n_vss, "VDD": n_vdd, "PRE_N": n_pre}
    return f.finish(height, PORTS, fill("rbl_pre", params.values() | {"cell": name}), params,
                    {"rails": tracks, "bit_lines": {"RBL": f.m_rbl}})


PARAMS = RblPreParams

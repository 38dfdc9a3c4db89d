"""MOS device templates."""
from functools import lru_cache

from ..cell import Canvas
from ..units import nm


class DeviceError(ValueError):
    """A device size outside the kit model's range, or a malformed device call."""


def check_mos(grid, dev, w, l):
    """W and L in nm after the grid and model-range checks; raises DeviceError."""
    rng = grid.device(dev)
    w_nm, l_nm = nm(w), nm(l)
    if not rng.l_min <= l_nm <= rng.l_max:
        raise DeviceError(f"{dev}: L = {l} um is outside the model range "
                          f"{rng.l_min / 1000} to {rng.l_max / 1000} um")
    if not rng.w_min <= w_nm <= rng.w_max:
        raise DeviceError(f"{dev}: W = {w} um is outside the model range "
                          f"{rng.w_min / 1000} to {rng.w_max / 1000} um")
    return w_nm, l_nm


def contact_row(grid, width):
    """x offsets (nm) of the contacts across a strip of `width`, centred on the grid."""
    cnt, space, enc = grid.rule("Cnt.a"), grid.rule("Cnt.b"), grid.rule("Cnt.c")
    count = max(1, (width - 2 * enc + space) // (cnt + space))
    span = count * cnt + (count - 1) * space
    start = grid.snap_down((width - span) // 2)
    return [start + i * (cnt + space) for i in range(count)]


def _draw(canvas, grid, dev, width, lengths, contacted):
    """Activ, gates, contacts and implants of gates in series on one strip.

    contacted[i] tells whether diffusion i carries a contact row: diffusion 0
    lies below the first gate, diffusion len(lengths) above the last.
    Returns the contact rows and gates as (y0, y1) pairs and the strip length.
    """
    cnt, enc, to_gate = grid.rule("Cnt.a"), grid.rule("Cnt.c"), grid.rule("Cnt.f")
    rows, gates, y = [], [], 0
    for i in range(len(lengths) + 1):
        if contacted[i]:
            c0 = y + (enc if i == 0 else to_gate)
            rows.append((c0, c0 + cnt))
            y = c0 + cnt + (enc if i == len(lengths) else to_gate)
        else:
            y += grid.rule("Gat.b1")  # an inner diffusion: gates at the 3.3 V poly space
        if i < len(lengths):
            gates.append((y, y + lengths[i]))
            y += lengths[i]
    top = y
    # Draw the strip upright from its origin at Activ's lower left: W along x, gates along y.
    canvas.rect("Activ", 0, 0, width, top)
    xs = contact_row(grid, width)
    m1_end = grid.rule("M1.c1")
    for c0, c1 in rows:
        for x in xs:
            canvas.rect("Cont", x, c0, x + cnt, c1)
        # Metal1 over the row, its end enclosure along y (towards the gates).
        canvas.rect("Metal1", xs[0], c0 - m1_end, xs[-1] + cnt, c1 + m1_end)
    # End each gate Gat.c beyond Activ. The parent extends it to a word line or a contact pad.
    end_cap = grid.rule("Gat.c")
    for g0, g1 in gates:
        canvas.rect("GatPoly", -end_cap, g0, width + end_cap, g1)
    # Draw ThickGateOx, and pSD and NWell for a PMOS, with the kit's enclosures, so the device is
    # legal wherever its parent leaves room.
    side = max(grid.rule("TGO.a"), grid.rule("TGO.c"))
    canvas.rect("ThickGateOx", -side, -grid.rule("TGO.a"), width + side, top + grid.rule("TGO.a"))
    if grid.device(dev).kind == "pmos":
        psd_side = grid.rule("pSD.i1")
        canvas.rect("pSD", -psd_side, -grid.rule("pSD.c"), width + psd_side, top + grid.rule("pSD.c"))
        well = grid.rule("NW.c1")
        canvas.rect("NWell", -well, -well, width + well, top + well)
    return rows, gates, top


def _finish(canvas, dev, width, rows, gates, top):
    cell = canvas.finish(width, top, ports=[])
    cell.params = {"dev": dev, "w": width, "contacts": rows, "gates": gates}
    return cell


@lru_cache(maxsize=None)
def _mos(grid, dev, w_nm, l_nm, nf):
    canvas = Canvas(f"{dev.removeprefix('sg13_')}_w{w_nm}_l{l_nm}_nf{nf}")
    rows, gates, top = _draw(canvas, grid, dev, w_nm, [l_nm] * nf, [True] * (nf + 1))
    return _finish(canvas, dev, w_nm, rows, gates, top)


def mos(grid, dev, w, l, nf=1):
    """One device of `nf` gate fingers, W per finger; W and L in um."""
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise DeviceError(f"{dev}: nf = {nf!r} is not a positive whole number of fingers")
    w_nm, l_nm = check_mos(grid, dev, w, l)
    return _mos(grid, dev, w_nm, l_nm, nf)


@lru_cache(maxsize=None)
def _stack(grid, dev, w_nm, lengths, contacted):
    inner = "".join("c" if c else "o" for c in contacted[1:-1])
    canvas = Canvas(f"{dev.removeprefix('sg13_')}_stack_w{w_nm}_l" + "_".join(str(l) for l in lengths)
                    + ("" if "c" not in inner else f"_{inner}"))
    rows, gates, top = _draw(canvas, grid, dev, w_nm, list(lengths), list(contacted))
    return _finish(canvas, dev, w_nm, rows, gates, top)


def stack(grid, dev, w, lengths, contacted=None):
    """Devices of one width W on one strip, gates from the bottom up.

    `lengths` lists the gate lengths (um) from the bottom diffusion to the top
    one. `contacted` tells for each diffusion, bottom to top, whether it carries
    a contact row; the two ends always do, and by default no inner one does
    (devices in series).
    """
    if len(lengths) < 2:
        raise DeviceError(f"{dev}: a stack needs two or more gates, got {len(lengths)}")
    if contacted is None:
        contacted = [True] + [False] * (len(lengths) - 1) + [True]
    contacted = tuple(bool(c) for c in contacted)
    if len(contacted) != len(lengths) + 1 or not (contacted[0] and contacted[-1]):
        raise DeviceError(f"{dev}: a stack of {len(lengths)} gates needs {len(lengths) + 1} diffusions "
                          f"with contacts at both ends, got {list(contacted)}")
    checked = [check_mos(grid, dev, w, l) for l in lengths]
    return _stack(grid, dev, checked[0][0], tuple(l for _, l in checked), contacted)

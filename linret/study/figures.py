"""Figures of the gc3t sizing study."""
from ..ngspice import BenchError, spice_number
from ..post.bounded import Bounded, greatest, least


def is_set(figures, name):
    """Whether the 0-or-1 flag `name` of the figures is 1; any other value fails."""
    value = figures[name]
    if value not in (0.0, 1.0):
        raise BenchError(f"flag {name} is {value:g}, not 0 or 1")
    return value == 1.0


def bounded(figures, value, flag, which=""):
    """The figure `value` with its 0-or-1 flag: a lower bound where the flag is 1."""
    return Bounded(figures[value], is_set(figures, flag), which)


def worse_supply(low, high):
    """Which supply end gives the shorter retention: "3.0 V" (low), "3.6 V" (high) or "equal"."""
    if (low.value, low.bound) == (high.value, high.bound):
        return "equal"
    return "3.0 V" if least([low, high]) is low else "3.6 V"


def retention(figures):
    """The cell's retention (us) from hold.sp's figures: the lesser of a stored 1 and a stored 0."""
    return least([bounded(figures, "ret1", "bound1", "1"), bounded(figures, "ret0", "bound0", "0")])


def write_time(figures):
    """The write time (ns) from write_read.sp's or write.sp's figures: the greater of the 0 -> 1 and
    1 -> 0 writes."""
    return greatest([bounded(figures, "write1", "wbound1", "0->1"), bounded(figures, "write0", "wbound0", "1->0")])


def meets_min(time, limit):
    """A retention row: met where the time, bound or not, reaches the limit."""
    return time.value >= limit


def meets_max(time, limit):
    """A write- or read-time row: met where a crossing was found at or under the limit."""
    return not time.bound and time.value <= limit


# Hand calculation of retention (plan, section 6): t = C x dV / I_off.

def sn_capacitance(netlist, cox_ff_um2, node="sn"):
    """The storage node's capacitance (fF) read from an extracted netlist.

    gate: Cox W L of every device whose gate is the node (the storage device,
    and the storage capacitor where one is drawn), at inversion; wiring: every
    capacitor on the node. Junction and overlap capacitances are left out.
    """
    gate = wiring = 0.0
    devices = 0
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        words = line.split()
        head = words[0][0].upper()
        if head == "X" and any(w.lower().startswith("sg13_") for w in words):
            size = dict(w.split("=", 1) for w in words if "=" in w)
            if "w" not in size or "l" not in size or len(words) < 6:
                raise BenchError(f"device line without w and l: {line!r}")
            if words[2].lower() == node:
                gate += cox_ff_um2 * spice_number(size["w"]) * 1e6 * spice_number(size["l"]) * 1e6
                devices += 1
        elif head == "C":
            if len(words) < 4:
                raise BenchError(f"capacitor line without a value: {line!r}")
            if node in (words[1].lower(), words[2].lower()):
                wiring += spice_number(words[3]) * 1e15
    if devices == 0:
        raise BenchError(f"no device has its gate on {node} in the netlist")
    return {"gate_ff": gate, "wiring_ff": wiring, "total_ff": gate + wiring}


def retention_estimate_us(c_ff, v_start, v_crit, i_pa):
    """C x dV / I in us: fF x V / pA = 1e-3 s."""
    if i_pa <= 0:
        raise BenchError(f"leakage current {i_pa} pA is not positive")
    if v_start <= v_crit:
        raise BenchError(f"start level {v_start} V is not above the critical level {v_crit} V")
    return c_ff * (v_start - v_crit) / i_pa * 1e3

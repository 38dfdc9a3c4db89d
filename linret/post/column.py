"""Column bench figures."""
import argparse
import os
import re
import sys
from pathlib import Path

from ..cells.gc3t import Gc3tParams
from ..ngspice import BenchError, read_columns, run_point, spice_number
from .bounded import Bounded, greatest
from .write import (_cross, _interpolate, balance_level, body_effect, level_by_hand, threshold_gate,
                    word_line_pulses, write_edge, write_level)

SAMPLE_NS = 20.0        # the sampling instant after RWL crosses 50 %
SETTLED_NS = 2.0        # SN is read this long after WWL's 50 % fall, with WWL low
LOSS_MAX_V = 0.010      # the most a stored 1 may lose to a short hold of WE and DIN
REFERENCE_HOLD_NS = 10.0
HOLD_POINT = re.compile(r"^hold_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
VSB_V = 1.0             # the body bias of the second threshold sweep


def _pulses(t, wave, vdd, name, count):
    pulses = word_line_pulses(t, wave, vdd, name)
    if len(pulses) != count:
        raise BenchError(f"{name} has {len(pulses)} pulses, not {count}")
    return pulses


# Write bench

def write_figures(folder, vdd, w_um, l_um):
    """The write figures of one run of benches/column/write.sp."""
    folder = Path(folder)
    sweep = read_columns(folder / "sweep.dat", ["v-sweep", "id_mw"])
    level = write_level(sweep["v-sweep"], sweep["id_mw"], w_um, l_um)
    balance = read_columns(folder / "balance.dat", ["v-sweep", "i_sn"])
    sn_dc = balance_level(balance["v-sweep"], balance["i_sn"])

    # Fit VT0 and gamma from the two gate sweeps
    zero = read_columns(folder / "vth0.dat", ["v-sweep", "id_mw"])
    biased = read_columns(folder / "vth1.dat", ["v-sweep", "id_mw"])
    vt0 = threshold_gate(zero["v-sweep"], zero["id_mw"], w_um, l_um)
    vt_biased = threshold_gate(biased["v-sweep"], biased["id_mw"], w_um, l_um) - VSB_V
    gamma = body_effect(vt0, vt_biased, VSB_V)
    by_hand = level_by_hand(vdd, vt0, gamma)

    # Cut each row's wave into its three writes: all 0, the 1, the 0
    wave = read_columns(folder / "write.dat", ["time", "v(wwl0)", "v(wwl15)", "sn0", "sn15"])
    t = wave["time"]
    ones, zeros, falls, ends, reaches = [], [], [], [], []
    for row in (0, 15):
        wwl, sn = wave[f"v(wwl{row})"], wave[f"sn{row}"]
        _, one_pulse, zero_pulse = _pulses(t, wwl, vdd, f"WWL{row}", 3)
        one, initial, _ = write_edge(t, wwl, sn, vdd, level, f"row {row} 0->1", one_pulse)
        zero, _, _ = write_edge(t, wwl, sn, vdd, 0.0, f"row {row} 1->0", zero_pulse)
        ones.append(one)
        zeros.append(zero)
        fall = one_pulse[2]
        if fall + SETTLED_NS * 1e-9 > zero_pulse[0]:
            raise BenchError(f"row {row}: the next write starts within {SETTLED_NS:g} ns of the 1's WWL fall")
        at_fall = _interpolate(t, sn, fall)
        falls.append(at_fall)
        ends.append(_interpolate(t, sn, fall + SETTLED_NS * 1e-9))
        if sn_dc <= initial:
            raise BenchError(f"the DC level of a 1, {sn_dc:.3f} V, is not above row {row}'s initial {initial:.3f} V")
        reaches.append((at_fall - initial) / (sn_dc - initial) * 100)
    one, zero = greatest(ones), greatest(zeros)
    worst = greatest([one, zero])
    return {"write_ns": (worst.value, "ns"), "write_bound": (float(worst.bound), "flag"),
            "write1_ns": (one.value, "ns"), "wbound1": (float(one.bound), "flag"),
            "write0_ns": (zero.value, "ns"), "wbound0": (float(zero.bound), "flag"),
            "level1_v": (level, "V"), "sn_fall1_v": (min(falls), "V"), "sn_end1_v": (min(ends), "V"),
            "sn_dc1_v": (sn_dc, "V"), "reach_dc1_pct": (min(reaches), "%"),
            "vt0_v": (vt0, "V"), "vt_vsb1_v": (vt_biased, "V"), "gamma": (gamma, "V^0.5"),
            "level_hand_v": (by_hand, "V"), "level_hand_diff_mv": ((by_hand - level) * 1e3, "mV")}


# Read bench

READS = (("v(rwl0)", 1), ("v(rwl15)", 1), ("v(rwl0)", 0), ("v(rwl15)", 0))


def read_figures(folder, vdd):
    """Read access, read margins, VM and step time of one run of benches/column/read.sp."""
    folder = Path(folder)
    wave = read_columns(folder / "read.dat", ["time", "v(rwl0)", "v(rwl15)", "v(dout)", "rbl", "v(vm)"])
    t, dout, rbl, vm = wave["time"], wave["v(dout)"], wave["rbl"], wave["v(vm)"]

    # Pair each line's pulses, in time order, with the values the deck reads
    pulses = {name: [p[1] for p in word_line_pulses(t, wave[name], vdd, name.upper())] for name, _ in READS}
    for name, rises in pulses.items():
        expected = sum(1 for n, _ in READS if n == name)
        if len(rises) != expected:
            raise BenchError(f"{name} has {len(rises)} pulses, not {expected}")
    accesses, margins, errors = [], {0: [], 1: []}, 0
    taken = {name: 0 for name in pulses}
    vm_at = None
    for name, value in READS:
        rise = pulses[name][taken[name]]
        taken[name] += 1
        sample = rise + SAMPLE_NS * 1e-9
        if sample > t[-1]:
            raise BenchError(f"the read at {rise * 1e9:.3f} ns ends before its sampling instant")
        level = _interpolate(t, vm, sample)
        vm_at = level if vm_at is None else vm_at
        bitline = _interpolate(t, rbl, sample)
        margins[value].append(level - bitline if value else bitline - level)
        if (_interpolate(t, dout, sample) > vdd / 2) != bool(value):
            errors += 1
        if value:
            when = _cross(t, dout, vdd / 2, rise, sample, True)
            label = f"{name} at {rise * 1e9:.1f} ns"
            accesses.append(Bounded(SAMPLE_NS, True, label) if when is None
                            else Bounded((when - rise) * 1e9, False, label))
    access = greatest(accesses)
    out = {"read_ns": (access.value, "ns"), "read_bound": (float(access.bound), "flag"),
           "margin1_v": (min(margins[1]), "V"), "margin0_v": (min(margins[0]), "V"),
           "vm_v": (vm_at, "V"), "read_errors": (float(errors), "bits")}
    sweep = read_columns(folder / "iread.dat", ["v-sweep", "i_read"])
    out["iread_ua"] = (mean_current(sweep["v-sweep"], sweep["i_read"], vm_at, vdd) * 1e6, "uA")
    curve = read_columns(folder / "vtc.dat", ["v-sweep", "vt_out"])
    out["vm_vtc_v"] = (transfer_vm(curve["v-sweep"], curve["vt_out"]), "V")
    out["step_s_per_ns"] = (wall_seconds(folder) / (t[-1] * 1e9), "s/ns")
    return out


def transfer_vm(vin, vout):
    """VM from an inverter's transfer curve: the input level at which the output falls through it."""
    if len(vin) != len(vout) or len(vin) < 2:
        raise BenchError("the transfer curve needs as many outputs as inputs, two or more")
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise BenchError("the swept input does not rise from point to point")
    for k in range(len(vin) - 1):
        a, b = vout[k] - vin[k], vout[k + 1] - vin[k + 1]
        if a > 0 >= b:
            return vin[k] + (vin[k + 1] - vin[k]) * a / (a - b)
    raise BenchError(f"the transfer curve never falls through its input between {vin[0]:g} and {vin[-1]:g} V")


def mean_current(v, i, low, high):
    """The mean of a current over the swept levels from `low` to `high` V (trapezoids)."""
    if not low < high:
        raise BenchError(f"no swing to average over: {low:.3f} to {high:.3f} V")
    if not (v[0] <= low and high <= v[-1] + 1e-9):
        raise BenchError(f"{low:.3f} to {high:.3f} V lies outside the sweep, {v[0]:g} to {v[-1]:g} V")
    high = min(high, v[-1])
    points = [(low, _interpolate(v, i, low))] + [(a, b) for a, b in zip(v, i) if low < a < high]
    points.append((high, _interpolate(v, i, high)))
    area = sum((v1 - v0) * (i0 + i1) / 2 for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return area / (high - low)


def wall_seconds(folder):
    """Seconds between the deck's two wall-clock stamps."""
    stamps = []
    for name in ("wall_start.txt", "wall_stop.txt"):
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"no wall-clock stamp {path}")
        try:
            stamps.append(float(path.read_text().strip()))
        except ValueError:
            raise BenchError(f"{path} holds no number") from None
    if stamps[1] < stamps[0]:
        raise BenchError(f"the wall clock stops before it starts in {folder}")
    return stamps[1] - stamps[0]


# Hold bench

def hold_points(log_text):
    """{fall_ns: {hold_ns: sn_v}} from the hold_point lines of benches/column/hold.sp's log."""
    points = {}
    for line in log_text.splitlines():
        if not line.startswith("hold_point"):
            continue
        m = HOLD_POINT.match(line.strip())
        try:
            fall, hold, sn = (float(v) for v in m.groups())
        except (AttributeError, ValueError):
            raise BenchError(f"garbled hold line: {line.strip()!r}") from None
        if hold in points.setdefault(fall, {}):
            raise BenchError(f"hold {hold:g} ns at a {fall:g} ns fall is printed twice")
        points[fall][hold] = sn
    if not points:
        raise BenchError("the log holds no hold_point line")
    return points


def least_hold(sn_by_hold, fall):
    """The least swept hold (ns) from which every longer hold loses at most LOSS_MAX_V on the 1,
    against the 10 ns reference; and whether it is the shortest hold swept (the least may lie lower)."""
    if REFERENCE_HOLD_NS not in sn_by_hold:
        raise BenchError(f"no {REFERENCE_HOLD_NS:g} ns reference hold at a {fall:g} ns fall")
    reference = sn_by_hold[REFERENCE_HOLD_NS]
    holds = sorted(h for h in sn_by_hold if h != REFERENCE_HOLD_NS)
    if len(holds) < 2:
        raise BenchError(f"fewer than two holds swept at a {fall:g} ns fall")
    if reference - sn_by_hold[holds[-1]] > LOSS_MAX_V:
        raise BenchError(f"even a {holds[-1]:g} ns hold loses {(reference - sn_by_hold[holds[-1]]) * 1e3:.1f} mV "
                         f"at a {fall:g} ns fall")
    least_ok = holds[-1]
    for hold in reversed(holds):
        if reference - sn_by_hold[hold] > LOSS_MAX_V:
            break
        least_ok = hold
    return least_ok, least_ok == holds[0]


def hold_by_hand(folder, vdd, w_um, l_um):
    """The hold (ns) estimated from the last write of benches/column/hold.sp: how long WWL stays above
    MW's threshold after its 50 % fall, less wdrv's delay from WE's fall to WBL's; and those two."""
    folder = Path(folder)
    curve = read_columns(folder / "vth0.dat", ["v-sweep", "id_mw"])
    vt0 = threshold_gate(curve["v-sweep"], curve["id_mw"], w_um, l_um)
    wave = read_columns(folder / "drive.dat", ["time", "v(wwl0)", "v(we)", "wbl"])
    t, wwl = wave["time"], wave["v(wwl0)"]
    fall = word_line_pulses(t, wwl, vdd, "WWL0")[-1][2]
    off = _cross(t, wwl, vt0, fall, t[-1], False)
    we = _cross(t, wave["v(we)"], vdd / 2, fall, t[-1], False)
    if off is None or we is None:
        raise BenchError("WWL0 or WE does not fall in the last write")
    wbl = _cross(t, wave["wbl"], vdd / 2, we, t[-1], False)
    if wbl is None:
        raise BenchError("WBL does not follow WE down in the last write")
    return (off - fall) * 1e9 - (wbl - we) * 1e9, (off - fall) * 1e9, (wbl - we) * 1e9


def hold_figures(folder, vdd=None, w_um=None, l_um=None):
    """The least hold of WE and DIN of one run of benches/column/hold.sp, from its run.log, and with
    the supply and MW's size its hand estimate."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"no log {path}")
    points = hold_points(path.read_text(errors="replace"))
    found = {fall: least_hold(sn, fall) for fall, sn in sorted(points.items())}
    worst = greatest(Bounded(h, below, f"{fall:g} ns fall") for fall, (h, below) in found.items())
    out = {"hold_ns": (worst.value, "ns"), "hold_below_sweep": (float(worst.bound), "flag")}
    for fall, (hold, _) in found.items():
        reference = points[fall][REFERENCE_HOLD_NS]
        tag = f"{fall:g}".replace(".", "p")
        out[f"hold_fall{tag}_ns"] = (hold, "ns")
        out[f"loss_fall{tag}_mv"] = ((reference - points[fall][hold]) * 1e3, "mV")
    if vdd is not None:
        hand, mw_off, delay = hold_by_hand(folder, vdd, w_um, l_um)
        out.update({"hold_hand_ns": (hand, "ns"), "mw_off_ns": (mw_off, "ns"), "wdrv_delay_ns": (delay, "ns")})
    return out


# Hand calculation of read access: t = C_RBL x (VDD - VM) / I_read

# Zero-bias junction capacitance of the kit's hv devices, and its bias law
# C = C0 (1 + V / vbi)^-p, from sg13g2_moshv_parm.lib (cjorbot per area and
# cjorsti per length of STI edge, at the multipliers 1 of the typical corner).
JUNCTION = {"sg13_hv_nmos": {"area": (0.85856, 0.74373, 0.27424), "edge": (0.024557, 1.597, 0.16571)},
            "sg13_hv_pmos": {"area": (0.8095, 0.72606, 0.33078), "edge": (0.042583, 0.69819, 0.22409)}}


def _junction_ff(dev, area_um2, edge_um, reverse_v):
    (ca, va, pa), (ce, ve, pe) = JUNCTION[dev]["area"], JUNCTION[dev]["edge"]
    return area_um2 * ca * (1 + reverse_v / va) ** -pa + edge_um * ce * (1 + reverse_v / ve) ** -pe


def _is_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def _number(word, line):
    try:
        return spice_number(word)
    except BenchError:
        raise BenchError(f"bad number {word!r} in {line!r}") from None


def net_capacitance(netlist, net, cox, vdd, level):
    """The capacitance (fF) on NET of a flat extracted netlist, in three parts: wiring (every
    capacitor from a piece of NET to another net), gates (Cox W L of each device whose gate is on
    NET) and junctions (each drain or source on NET, at a reverse bias set by LEVEL, the net's
    mean level: LEVEL to the body of an NMOS, VDD - LEVEL to the body of a PMOS)."""
    wiring = gates = junctions = 0.0
    devices = 0
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        head = words[0][0].upper()
        if head == "C":
            if len(words) < 4:
                raise BenchError(f"capacitor line without a value: {line!r}")
            ends = [_is_net(n, net) for n in words[1:3]]
            if ends[0] != ends[1]:
                wiring += _number(words[3], line) * 1e15
        elif head == "X" and len(words) >= 6 and words[5] in JUNCTION:
            dev = words[5]
            size = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            try:
                w_um, l_um = _number(size["w"], line) * 1e6, _number(size["l"], line) * 1e6
            except KeyError:
                raise BenchError(f"device line without w and l: {line!r}") from None
            drain, gate, source = words[1:4]
            reverse = level if dev == "sg13_hv_nmos" else vdd - level
            if _is_net(gate, net):
                gates += cox[dev] * w_um * l_um
                devices += 1
            for node, area, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
                if _is_net(node, net):
                    if area not in size or edge not in size:
                        raise BenchError(f"device line without {area} and {edge}: {line!r}")
                    junctions += _junction_ff(dev, _number(size[area], line) * 1e12, _number(size[edge], line) * 1e6,
                                              reverse)
                    devices += 1
    if devices == 0:
        raise BenchError(f"no device touches net {net} in the netlist")
    return {"wiring_ff": wiring, "gate_ff": gates, "junction_ff": junctions,
            "total_ff": wiring + gates + junctions}


def read_by_hand(c_ff, vdd, vm, i_ua):
    """Time (ns) to discharge c_ff from VDD to VM at a mean current of i_ua."""
    if i_ua <= 0:
        raise BenchError(f"read current {i_ua} uA is not positive")
    if not 0 < vm < vdd:
        raise BenchError(f"VM {vm} V does not lie between 0 and VDD {vdd} V")
    return c_ff * 1e-15 * (vdd - vm) / (i_ua * 1e-6) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m linret.post.column",
                                     description="Print the figures of one run of a column bench.")
    parser.add_argument("bench", choices=["write", "read", "hold"])
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply, V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        folder, vdd = run_point(args.folder, args.vdd)
        record = Gc3tParams()
        if args.bench == "write":
            figures = write_figures(folder, vdd, record.w_write, record.l_write)
        elif args.bench == "read":
            figures = read_figures(folder, vdd)
        else:
            figures = hold_figures(folder, vdd, record.w_write, record.l_write)
        for name, (value, unit) in figures.items():
            print(f"{name} = {value:.6g} {unit}")
    except BenchError as err:
        print(f"column {args.bench}: {folder}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

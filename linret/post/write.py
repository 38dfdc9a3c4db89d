"""Write level and write time."""
import argparse
import math
import sys
from pathlib import Path

from ..ngspice import BenchError, read_columns
from .bounded import Bounded

# Constant-current threshold of MW, per square
THRESHOLD_A = 100e-9
REACH = 0.9
# SN's initial level is read where WWL is still below this share of VDD
START_SHARE = 0.05


def _increasing(name, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise BenchError(f"{name} does not rise from point to point")


def threshold_current(w_um, l_um):
    if w_um <= 0 or l_um <= 0:
        raise BenchError(f"MW of W {w_um} um and L {l_um} um")
    return THRESHOLD_A * w_um / l_um


def _threshold_of_sweep(sweep, swept, levels, current, w_um, l_um):
    """The threshold current of MW, once the sweep is checked."""
    if len(levels) != len(current) or len(levels) < 2:
        raise BenchError(f"{sweep} needs as many currents as {swept} levels, two or more")
    _increasing(f"the swept {swept} level", levels)
    return threshold_current(w_um, l_um)


def write_level(source, current, w_um, l_um):
    """The source level (V) at which MW's drain current falls through 100 nA x W/L as the source rises."""
    limit = _threshold_of_sweep("the write-level sweep", "source", source, current, w_um, l_um)
    for k in range(len(source) - 1):
        i0, i1 = current[k], current[k + 1]
        if i0 >= limit > i1:
            # Interpolate on log(I) where both currents are positive, as MW is in weak inversion here
            if i1 > 0:
                share = math.log(i0 / limit) / math.log(i0 / i1)
            else:
                share = (i0 - limit) / (i0 - i1)
            return source[k] + share * (source[k + 1] - source[k])
    raise BenchError(f"the write-level sweep of MW never falls through {limit * 1e9:.3g} nA "
                     f"between {source[0]:g} and {source[-1]:g} V")


def _cross(t, v, level, start, stop, rising):
    """The first time in [start, stop] at which v passes level in the given sense, or None."""
    for k in range(len(t) - 1):
        if t[k + 1] < start or t[k] > stop:
            continue
        a, b = v[k] - level, v[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            when = t[k] + (t[k + 1] - t[k]) * a / (a - b)
            if start <= when <= stop:
                return when
    return None


def word_line_pulses(t, wwl, vdd, name="WWL"):
    """(start, rise, fall) of every pulse of a word line: where it leaves VSS, and its 50 % crossings."""
    _increasing("time", t)
    half = vdd / 2
    rises = [k for k in range(len(t) - 1) if wwl[k] < half <= wwl[k + 1]]
    if not rises:
        raise BenchError(f"{name} never rises through 50 % of VDD")
    pulses = []
    for k in rises:
        rise = _cross(t, wwl, half, t[k], t[k + 1], True)
        fall = _cross(t, wwl, half, rise, t[-1], False)
        if fall is None:
            raise BenchError(f"{name} does not fall after its rise at {rise * 1e9:.3f} ns")
        low = [j for j in range(k + 1) if wwl[j] < START_SHARE * vdd]
        if not low:
            raise BenchError(f"{name} does not start its pulse at {rise * 1e9:.3f} ns from VSS")
        pulses.append((t[low[-1]], rise, fall))
    return pulses


def word_line_pulse(t, wwl, vdd):
    """(start, rise, fall) of the last WWL pulse."""
    return word_line_pulses(t, wwl, vdd)[-1]


def write_edge(t, wwl, sn, vdd, level, name, pulse=None):
    """One write's time (ns) to 90 % of the swing from SN's initial level to `level`,
    in `pulse` (start, rise, fall) or else in WWL's last pulse.

    A write that has not crossed when WWL falls is the pulse length, a lower bound.
    """
    if len(t) != len(wwl) or len(t) != len(sn):
        raise BenchError("the write waveforms differ in length")
    start, rise, fall = pulse or word_line_pulse(t, wwl, vdd)
    initial = sn[t.index(start)]
    rising = level > initial
    if abs(level - initial) < 1e-3:
        raise BenchError(f"SN starts the {name} write at {initial:.3f} V, on its write level {level:.3f} V")
    target = initial + REACH * (level - initial)
    when = _cross(t, sn, target, rise, fall, rising)
    if when is None:
        return Bounded((fall - rise) * 1e9, True, name), initial, target
    return Bounded((when - rise) * 1e9, False, name), initial, target


# Hand calculations: the write level from a fitted body effect, the write time quasi-statically

TWO_PHI_F = 0.8


def threshold_gate(gate, current, w_um, l_um):
    """The gate level (V) at which MW's drain current rises through 100 nA x W/L."""
    limit = _threshold_of_sweep("the gate sweep", "gate", gate, current, w_um, l_um)
    for k in range(len(gate) - 1):
        if current[k] < limit <= current[k + 1]:
            return gate[k] + (gate[k + 1] - gate[k]) * (limit - current[k]) / (current[k + 1] - current[k])
    raise BenchError(f"the gate sweep of MW never rises through {limit * 1e9:.3g} nA")


def body_effect(vt0, vt_biased, vsb, two_phi=TWO_PHI_F):
    """gamma (V^0.5) from the threshold at VSB = 0 and at VSB = vsb."""
    if vsb <= 0:
        raise BenchError(f"body bias {vsb} V is not positive")
    return (vt_biased - vt0) / (math.sqrt(two_phi + vsb) - math.sqrt(two_phi))


def level_by_hand(vdd, vt0, gamma, two_phi=TWO_PHI_F):
    """VDD - Vth(VSB) solved for the source level VSB that it gives."""
    level = vdd - vt0
    for _ in range(100):
        new = vdd - (vt0 + gamma * (math.sqrt(two_phi + max(level, 0.0)) - math.sqrt(two_phi)))
        if abs(new - level) < 1e-6:
            return new
        level = new
    raise BenchError(f"the write level by hand does not settle (VT0 {vt0:.3f} V, gamma {gamma:.3f})")


def quasi_static_ns(source, current, c_ff, start, target):
    """The time (ns) to charge c_ff from start to target by MW's DC current at each source level."""
    _increasing("the swept source level", source)
    if not source[0] <= start < target <= source[-1]:
        raise BenchError(f"{start:.3f} to {target:.3f} V lies outside the sweep, {source[0]:g} to {source[-1]:g} V")
    points = [(v, i) for v, i in zip(source, current) if start <= v <= target]
    points = [(start, _interpolate(source, current, start))] + points + [(target, _interpolate(source, current, target))]
    if any(i <= 0 for _, i in points):
        raise BenchError("MW carries no current somewhere between the start and the target")
    seconds = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return c_ff * 1e-15 * seconds * 1e9


def _interpolate(x, y, at):
    for k in range(len(x) - 1):
        if x[k] <= at <= x[k + 1]:
            return y[k] + (y[k + 1] - y[k]) * (at - x[k]) / (x[k + 1] - x[k])
    raise BenchError(f"{at} lies outside {x[0]} to {x[-1]}")


def balance_level(v, i):
    """The SN level (V) at which the current that the cell's devices leave on SN changes from
    charging to discharging: the first fall of the swept source's current through zero."""
    if len(v) != len(i) or len(v) < 2:
        raise BenchError("the balance sweep needs as many currents as levels, two or more")
    _increasing("the swept SN level", v)
    for k in range(len(v) - 1):
        if i[k] > 0 >= i[k + 1]:
            return v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1])
    raise BenchError(f"the current on SN never changes sign between {v[0]:g} and {v[-1]:g} V")


def figures(folder, vdd, w_um, l_um):
    """The write figures of one run folder, from sweep.dat, balance.dat and write.dat."""
    folder = Path(folder)
    sweep = read_columns(folder / "sweep.dat", ["v-sweep", "id_mw"])
    level = write_level(sweep["v-sweep"], sweep["id_mw"], w_um, l_um)
    balance = read_columns(folder / "balance.dat", ["v-sweep", "i_sn"])
    sn_dc = balance_level(balance["v-sweep"], balance["i_sn"])
    wave = read_columns(folder / "write.dat", ["time", "v(wwl)", "v(xw1.sn)", "v(xw0.sn)"])
    t, wwl = wave["time"], wave["v(wwl)"]
    one, initial1, target1 = write_edge(t, wwl, wave["v(xw1.sn)"], vdd, level, "0->1")
    zero, _, _ = write_edge(t, wwl, wave["v(xw0.sn)"], vdd, 0.0, "1->0")
    fall = word_line_pulse(t, wwl, vdd)[2]
    sn_fall1 = _interpolate(t, wave["v(xw1.sn)"], fall)
    if sn_dc <= initial1:
        raise BenchError(f"the DC level of a 1, {sn_dc:.3f} V, is not above SN's initial {initial1:.3f} V")
    return {"level1": (level, "V"), "write1": (one.value, "ns"), "wbound1": (float(one.bound), "flag"),
            "write0": (zero.value, "ns"), "wbound0": (float(zero.bound), "flag"),
            "sn_init1": (initial1, "V"), "target1": (target1, "V"), "sn_fall1": (sn_fall1, "V"),
            "sn_dc1": (sn_dc, "V"), "reach_dc1": ((sn_fall1 - initial1) / (sn_dc - initial1) * 100, "%")}


def dc_figures(folder, w_um, l_um, vsb=1.0):
    """VT0, the threshold at VSB = vsb, gamma and the write level by hand, from mw_dc.sp's curves."""
    folder = Path(folder)
    zero = read_columns(folder / "vth0.dat", ["v-sweep", "id_mw"])
    biased = read_columns(folder / "vth1.dat", ["v-sweep", "id_mw"])
    read_columns(folder / "charge.dat", ["v-sweep", "id_mw"])
    vt0 = threshold_gate(zero["v-sweep"], zero["id_mw"], w_um, l_um)
    vt_biased = threshold_gate(biased["v-sweep"], biased["id_mw"], w_um, l_um) - vsb
    return {"vt0": (vt0, "V"), "vt_vsb1": (vt_biased, "V"), "gamma": (body_effect(vt0, vt_biased, vsb), "V^0.5")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m linret.post.write",
                                     description="Print the write level and write times of one run folder.")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--w", type=float, required=True, help="MW's W, um")
    parser.add_argument("--l", type=float, required=True, help="MW's L, um")
    args = parser.parse_args(argv)
    try:
        for name, (value, unit) in figures(args.folder, args.vdd, args.w, args.l).items():
            print(f"{name} = {value:.6g} {unit}")
    except BenchError as err:
        print(f"write: {args.folder}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

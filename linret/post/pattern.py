"""Pattern bench."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells.gc3t import Gc3tParams
from ..grid import Grid
from ..ngspice import BenchError, read_columns, run_point, run_small_deck
from ..tech import TECH
from .bounded import Bounded, greatest
from .column import JUNCTION, mean_current, net_capacitance, read_by_hand as hand_ns
from .write import _cross, _interpolate, word_line_pulses, write_level

ROWS = COLUMNS = 16
SAMPLE_NS = 20.0        # the sampling instant after RWL crosses 50 %
REACH = 0.9

# Cycle timing in ns, 0.5 ns edges
EDGE = 0.5
FIRST = 2.0
WRITE_CYCLE = 13.0
READ_CYCLE = 27.0
WWL_RISE = 1.0          # WWL starts to rise this long after the cycle starts
PULSE = 10.0            # WWL high from 50 % to 50 %
HOLD = 0.5              # WE and DIN stay valid after WWL's 50 % fall
RWL_RISE = 1.0
RWL_FALL = 22.0
TSTEP = 0.1
TMAX = 0.2              # the step cap, from the step-cap study (docs/pattern.md)


def stored(row, column, inverse=False):
    """The checkerboard's bit: 1 where row and column add up to an even number."""
    return int((row + column) % 2 == 0) ^ int(inverse)


@dataclass(frozen=True)
class Cycle:
    """One write or read of the pattern: its rows, its start (ns) and the data of each column."""
    kind: str
    rows: tuple
    start: float
    data: tuple
    timed: bool


def schedule(rows=tuple(range(ROWS))):
    """The pattern's cycles in time order.

    Two opening writes put the inverse checkerboard into the even rows and then the odd rows,
    so that every write of the checkerboard and of its inverse flips its cell.
    """
    rows = tuple(rows)
    if not rows or len(set(rows)) != len(rows) or any(r not in range(ROWS) for r in rows):
        raise BenchError(f"rows {rows} are not distinct rows of 0 to {ROWS - 1}")
    cycles, t = [], FIRST
    for parity in (0, 1):
        group = tuple(r for r in rows if r % 2 == parity)
        if group:
            data = tuple(stored(group[0], c, inverse=True) for c in range(COLUMNS))
            cycles.append(Cycle("write", group, t, data, False))
            t += WRITE_CYCLE
    for inverse in (False, True):
        for r in rows:
            cycles.append(Cycle("write", (r,), t, tuple(stored(r, c, inverse) for c in range(COLUMNS)), True))
            t += WRITE_CYCLE
        for r in rows:
            cycles.append(Cycle("read", (r,), t, tuple(stored(r, c, inverse) for c in range(COLUMNS)), True))
            t += READ_CYCLE
    return cycles


def parse_rows(text):
    """Rows given as numbers separated by commas, such as 0,15."""
    try:
        return tuple(int(r) for r in text.split(","))
    except ValueError:
        raise BenchError(f"rows {text!r} are not numbers separated by commas") from None


def stop_time(cycles, tmax=TMAX):
    """The transient's end (ns), half a step off the step grid."""
    return cycles[-1].start + READ_CYCLE + min(TSTEP, tmax) / 2


# Deck

def _pwl(points):
    """A pwl source's points, from (ns, level) pairs in time order, the level 0 or 'vdd'."""
    words = ["0 0"]
    for t, level in points:
        words.append(f"{t:g}n {'{vdd}' if level else 0}")
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def _pulse(start, rise, high):
    """The four corners of a pulse that starts to rise at `start` and to fall at `high` ns."""
    return [(start + rise, 0), (start + rise + EDGE, 1), (start + high, 1), (start + high + EDGE, 0)]


def deck(rows=tuple(range(ROWS)), tmax=TMAX):
    """The text of benches/pattern.sp, or of a shorter deck over `rows` with another step cap (ns)."""
    cycles = schedule(rows)
    writes = [c for c in cycles if c.kind == "write"]
    reads = [c for c in cycles if c.kind == "read"]
    wwl = {r: [] for r in range(ROWS)}
    rwl = {r: [] for r in range(ROWS)}
    for c in writes:
        for r in c.rows:
            wwl[r] += _pulse(c.start, WWL_RISE, WWL_RISE + EDGE / 2 + PULSE - EDGE / 2)
    for c in reads:
        rwl[c.rows[0]] += _pulse(c.start, RWL_RISE, RWL_FALL)

    # WE falls HOLD after WWL's 50 % fall, and DIN changes on the same edge
    fall = WWL_RISE + PULSE + HOLD
    we = [p for c in writes for p in _pulse(c.start, 0.0, fall)]
    din = {0: [], 1: []}
    level = {0: 0, 1: 0}
    for c in writes:
        for parity in (0, 1):
            new = c.data[parity]
            if new != level[parity]:
                edge = c.start + fall - WRITE_CYCLE
                din[parity] += [(edge, level[parity]), (edge + EDGE, new)]
                level[parity] = new
    pre = [p for c in reads for p in _pulse(c.start, 0.0, RWL_FALL + EDGE)]

    end = stop_time(cycles, tmax)
    first = next(c for c in reads if c.data[0] == 1)
    shown = ", ".join(str(r) for r in rows)
    title = ("Pattern bench, generated by python -m linret.post.pattern --deck"
             if tuple(rows) == tuple(range(ROWS)) and tmax == TMAX else
             f"Pattern bench, rows {shown}, step cap {tmax:g} ns, generated by linret")
    out = [title, "", "VDD vdd 0 {vdd}", ""]
    out += ["* VM: a sense inverter with its input on its output", "XVM vm vm vdd 0 sense_inv", ""]
    out += [f"* Cycles: {len(writes)} writes of {WRITE_CYCLE:g} ns and {len(reads)} reads of {READ_CYCLE:g} ns;",
            f"* WWL high {PULSE:g} ns from 50 % to 50 %, WE and DIN held {HOLD:g} ns after its fall,",
            f"* DOUT sampled {SAMPLE_NS:g} ns after RWL crosses 50 %, precharge off only while RWL is high"]
    for r in range(ROWS):
        out.append(f"VWWL{r} wwl{r} 0 " + _pwl(wwl[r]))
    for r in range(ROWS):
        out.append(f"VRWL{r} rwl{r} 0 " + _pwl(rwl[r]))
    out.append("VWE we 0 " + _pwl(we))
    out.append("VPRE pre_n 0 " + _pwl(pre))
    out.append("VDINE din_e 0 " + _pwl(din[0]))
    out.append("VDINO din_o 0 " + _pwl(din[1]))
    out.append("")
    out.append("XDUT " + " ".join(f"wwl{r}" for r in range(ROWS)))
    out.append("+ " + " ".join(f"rwl{r}" for r in range(ROWS)))
    out.append("+ " + " ".join("din_e" if c % 2 == 0 else "din_o" for c in range(COLUMNS)))
    out.append("+ we pre_n")
    out.append("+ " + " ".join(f"dout{c}" for c in range(COLUMNS)))
    out.append("+ vdd 0 gcram16")
    out.append("")

    sn = [(r, c) for r in rows for c in range(COLUMNS)]
    saves = ([f"v(wwl{r})" for r in range(ROWS)] + [f"v(rwl{r})" for r in range(ROWS)]
             + [f"v(dout{c})" for c in range(COLUMNS)] + ["v(vm)"]
             + [f'"xdut.rbl[{c}]"' for c in range(COLUMNS)] + [f'"xdut.wbl[{c}]"' for c in range(COLUMNS)] + [f"v(xdut.xr{r}c{c}.sn)" for r, c in sn])
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", ""]
    out += ["* Save only what the figures need"]
    for k in range(0, len(saves), 8):
        out.append("save " + " ".join(saves[k:k + 8]))
    out += ["", "* Stop half a step off the step grid, because ngspice ended runs with",
            '* "Timestep too small" exactly on it',
            f"tran {TSTEP:g}n {end:g}n 0 {tmax:g}n", "rusage trantime tranpoints traniter", ""]
    out += ["* Name the probes"]
    out += [f'let rbl{c} = "xdut.rbl[{c}]"' for c in range(COLUMNS)]
    out += [f'let wbl{c} = "xdut.wbl[{c}]"' for c in range(COLUMNS)]
    out += [f"let sn_r{r}c{c} = v(xdut.xr{r}c{c}.sn)" for r, c in sn]
    for r in rows:
        out.append(f"wrdata write{r}.dat v(wwl{r}) " + " ".join(f"sn_r{r}c{c}" for c in range(COLUMNS)))
    out += ["wrdata wbl.dat " + " ".join(f"wbl{c}" for c in range(COLUMNS))]
    out += ["wrdata reads.dat " + " ".join(f"v(rwl{r})" for r in range(ROWS)) + " "
            + " ".join(f"v(dout{c})" for c in range(COLUMNS)) + " "
            + " ".join(f"rbl{c}" for c in range(COLUMNS)) + " v(vm)"]
    out += ["", f"* Give the hand calculation R{first.rows[0]}C0's SN as its read of a 1 starts",
            f"meas tran sn_read find v(xdut.xr{first.rows[0]}c0.sn) at={first.start:g}n"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


# Sweeps of single devices, run by the post script on the run's own models, so that ngspice
# does not solve the tile at each point

LEVEL_DECK = """Write level of one MW
{header}
.param w_write={w:g} l_write={l:g}
VMWD mwd 0 {vdd:g}
VMWS mws 0 {vdd:g}
XMWS mwd mwd mws 0 sg13_hv_nmos w={{w_write*1u}} l={{l_write*1u}} ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vmws {half:g} {vdd:g} 5m
let id_mw = -i(vmwd)
wrdata sweep.dat id_mw
.endc
.end
"""

READ_DECK = """Read current of MR and MS in series
{header}
.param w_storage={ws:g} l_storage={ls:g} w_read={wr:g} l_read={lr:g}
VIRB irb 0 {vdd:g}
VIRG irg 0 {vdd:g}
VISN isn 0 {sn:.6g}
XMRI irb irg ix 0 sg13_hv_nmos w={{w_read*1u}} l={{l_read*1u}} ng=1 m=1
XMSI ix isn 0 0 sg13_hv_nmos w={{w_storage*1u}} l={{l_storage*1u}} ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc virb 0 {vdd:g} 5m
let i_read = -i(virb)
wrdata iread.dat i_read
.endc
.end
"""
def model_header(folder):
    """The model, option, temperature and supply lines at the head of the run's deck, and the supply."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    lines = path.read_text(errors="replace").splitlines()
    if ".include cells.spice" not in lines:
        raise BenchError(f"{path} does not include cells.spice")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(l.startswith(".lib") and "cornerMOShv.lib" in l for l in header):
        raise BenchError(f"{path} names no MOS corner before its cells")
    supplies = [l for l in header if l.startswith(".param vdd=")]
    if not supplies or not any(l.startswith(".temp ") for l in header):
        raise BenchError(f"{path} gives no supply or temperature before its cells")
    try:
        vdd = float(supplies[-1].split("=", 1)[1])
    except ValueError:
        raise BenchError(f"{path}: {supplies[-1]!r} gives no number") from None
    return "\n".join(header), vdd


def level_sweep(folder):
    """Sweep one MW of the record alone at the run's corner, into sweep.dat."""
    header, vdd = model_header(folder)
    record = Gc3tParams()
    run_small_deck(folder, "level", LEVEL_DECK.format(header=header, w=record.w_write, l=record.l_write,
                                                      vdd=vdd, half=vdd / 2))


def read_sweep(folder):
    """Sweep MR and MS of the record in series at the run's corner, MS's gate at the SN level that
    the deck printed as sn_read, into iread.dat."""
    header, vdd = model_header(folder)
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"no log {log}")
    found = re.findall(r"^sn_read\s*=\s*(\S+)", log.read_text(errors="replace"), flags=re.MULTILINE)
    try:
        sn = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{log} gives no sn_read") from None
    record = Gc3tParams()
    run_small_deck(folder, "iread", READ_DECK.format(header=header, vdd=vdd, sn=sn, ws=record.w_storage,
                                                     ls=record.l_storage, wr=record.w_read, lr=record.l_read))


# Figures

def _expected_pulses(cycles, kind, row):
    return [c for c in cycles if c.kind == kind and row in c.rows]


def write_times(folder, vdd, level, cycles, rows):
    """Every timed write of the pattern as a Bounded time (ns) and the lowest SN of a 1 at WWL's fall.

    A write that has not reached 90 % of its swing when WWL falls fails the run.
    """
    times, falls = [], []
    for r in rows:
        names = [f"v(wwl{r})"] + [f"sn_r{r}c{c}" for c in range(COLUMNS)]
        wave = read_columns(Path(folder) / f"write{r}.dat", ["time"] + names)
        t = wave["time"]
        pulses = word_line_pulses(t, wave[f"v(wwl{r})"], vdd, f"WWL{r}")
        wanted = _expected_pulses(cycles, "write", r)
        if len(pulses) != len(wanted):
            raise BenchError(f"WWL{r} has {len(pulses)} pulses, not {len(wanted)}")
        for (start, rise, fall), cycle in zip(pulses, wanted):
            if not cycle.timed:
                continue
            for c in range(COLUMNS):
                sn, value = wave[f"sn_r{r}c{c}"], cycle.data[c]
                goal_level = level if value else 0.0
                initial = sn[t.index(start)]
                if abs(goal_level - initial) < 1e-3:
                    raise BenchError(f"R{r}C{c} starts its write of a {value} at {initial:.3f} V, on its write level")
                target = initial + REACH * (goal_level - initial)
                when = _cross(t, sn, target, rise, fall, goal_level > initial)
                if when is None:
                    raise BenchError(f"R{r}C{c}: the write of a {value} has reached {_interpolate(t, sn, fall):.3f} V "
                                     f"when WWL{r} falls, short of its 90 % level {target:.3f} V")
                times.append((value, Bounded((when - rise) * 1e9, False, f"R{r}C{c} {1 - value}->{value}")))
                if value:
                    falls.append(_interpolate(t, sn, fall))
    if not times:
        raise BenchError("the pattern times no write")
    return times, min(falls)


def reads(folder, vdd, cycles):
    """Read access of every read of a 1, read margins, bit errors and the bits read.

    A read of a 1 whose DOUT has not crossed 50 % by the sampling instant fails the run.
    """
    names = ([f"v(rwl{r})" for r in range(ROWS)] + [f"v(dout{c})" for c in range(COLUMNS)]
             + [f"rbl{c}" for c in range(COLUMNS)] + ["v(vm)"])
    wave = read_columns(Path(folder) / "reads.dat", ["time"] + names)
    t = wave["time"]
    accesses, margins, errors, bits = [], {0: [], 1: []}, 0, []
    for r in sorted({c.rows[0] for c in cycles if c.kind == "read"}):
        pulses = word_line_pulses(t, wave[f"v(rwl{r})"], vdd, f"RWL{r}")
        wanted = _expected_pulses(cycles, "read", r)
        if len(pulses) != len(wanted):
            raise BenchError(f"RWL{r} has {len(pulses)} pulses, not {len(wanted)}")
        for phase, ((_, rise, _), cycle) in enumerate(zip(pulses, wanted)):
            sample = rise + SAMPLE_NS * 1e-9
            if sample > t[-1]:
                raise BenchError(f"the read of row {r} at {rise * 1e9:.3f} ns ends before its sampling instant")
            vm = _interpolate(t, wave["v(vm)"], sample)
            for c in range(COLUMNS):
                value, dout = cycle.data[c], wave[f"v(dout{c})"]
                level = _interpolate(t, dout, sample)
                read = int(level > vdd / 2)
                errors += read != value
                bits.append((phase, r, c, value, read))
                bitline = _interpolate(t, wave[f"rbl{c}"], sample)
                margins[value].append(vm - bitline if value else bitline - vm)
                if value:
                    when = _cross(t, dout, vdd / 2, rise, sample, True)
                    if when is None:
                        raise BenchError(f"R{r}C{c}: the read of a 1 leaves DOUT{c} at {level:.3f} V "
                                         f"{SAMPLE_NS:g} ns after RWL{r} rises, below 50 %")
                    accesses.append(Bounded((when - rise) * 1e9, False, f"R{r}C{c}"))
    if not accesses or not margins[0]:
        raise BenchError("the pattern reads no 1 or no 0")
    return accesses, min(margins[1]), min(margins[0]), errors, bits, _interpolate(t, wave["v(vm)"], t[-1])


def figures(folder, vdd, rows=tuple(range(ROWS))):
    """The figures of one run of the pattern deck, and the bits read."""
    folder = Path(folder)
    record = Gc3tParams()
    cycles = schedule(rows)
    sweep = read_columns(folder / "sweep.dat", ["v-sweep", "id_mw"])
    level = write_level(sweep["v-sweep"], sweep["id_mw"], record.w_write, record.l_write)
    times, fall1 = write_times(folder, vdd, level, cycles, rows)
    accesses, margin1, margin0, errors, bits, vm = reads(folder, vdd, cycles)
    write1 = greatest(b for v, b in times if v == 1)
    write0 = greatest(b for v, b in times if v == 0)
    worst_write, worst_read = greatest([write1, write0]), greatest(accesses)
    out = {"bit_errors": (float(errors), "bits"), "write_ns": (worst_write.value, "ns"),
           "write1_ns": (write1.value, "ns"), "write0_ns": (write0.value, "ns"),
           "read_ns": (worst_read.value, "ns"), "margin1_v": (margin1, "V"), "margin0_v": (margin0, "V"),
           "vm_v": (vm, "V"), "level1_v": (level, "V"), "sn_fall1_v": (fall1, "V"),
           "writes_timed": (float(len(times)), "writes"), "reads_sampled": (float(len(bits)), "reads")}
    return out, {"write": worst_write.which, "write1": write1.which, "write0": write0.which,
                 "read": worst_read.which}, bits


def read_by_hand(folder, vdd, column=5, rows=tuple(range(ROWS))):
    """Read access by C_RBL x dV / I_read on one column of the extracted tile in a run folder: the
    parts of C_RBL, dV, I_read, the hand figure and the slowest simulated read of a 1 on that column."""
    folder = Path(folder)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    tile = re.search(r"^\.subckt\s+gcram16\s.*?^\.ends\b", netlist.read_text(errors="replace"),
                     flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not tile:
        raise BenchError(f"{netlist} holds no gcram16 subcircuit")
    values, _, _ = figures(folder, vdd, rows)
    vm = values["vm_v"][0]
    sweep = read_columns(folder / "iread.dat", ["v-sweep", "i_read"])
    i_ua = mean_current(sweep["v-sweep"], sweep["i_read"], vm, vdd) * 1e6
    grid = Grid.load(TECH)
    cox = {dev: grid.device(dev).cox_ff_um2 for dev in JUNCTION}
    c = net_capacitance(tile.group(0), f"rbl[{column}]", cox, vdd, (vdd + vm) / 2)
    accesses = reads(folder, vdd, schedule(rows))[0]
    simulated = greatest(b for b in accesses if b.which.endswith(f"C{column}"))
    return {**c, "dv_v": vdd - vm, "iread_ua": i_ua, "hand_ns": hand_ns(c["total_ff"], vdd, vm, i_ua),
            "simulated_ns": simulated.value, "simulated_cell": simulated.which}


def write_bits(path, bits):
    """The bits read against those written, one line a sampled DOUT."""
    lines = ["phase,row,column,written,read"] + [",".join(str(v) for v in b) for b in bits]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m linret.post.pattern",
                                     description="Print the figures of one run of the pattern bench, or its deck.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply, V (default: $SIGNOFF_VDD)")
    parser.add_argument("--rows", help="the rows of a shorter deck, such as 0,15 (default: all 16)")
    parser.add_argument("--deck", action="store_true", help="print the deck instead")
    parser.add_argument("--hand", action="store_true", help="print the read-access hand calculation instead")
    parser.add_argument("--tmax", type=float, default=TMAX, help=f"the deck's step cap, ns (default {TMAX:g})")
    args = parser.parse_args(argv)
    try:
        rows = parse_rows(args.rows) if args.rows else tuple(range(ROWS))
        if args.deck:
            if not args.tmax > 0:
                raise BenchError(f"step cap {args.tmax:g} ns is not positive")
            sys.stdout.write(deck(rows, args.tmax))
            return 0
        folder, vdd = run_point(args.folder, args.vdd)
        if args.hand:
            read_sweep(folder)
            for name, value in read_by_hand(folder, vdd, rows=rows).items():
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name}: {value}")
            return 0
        level_sweep(folder)
        values, worst, bits = figures(folder, vdd, rows)
        write_bits(Path(folder) / "bits.csv", bits)
        for name, (value, unit) in values.items():
            print(f"{name} = {value:.6g} {unit}")
        print(f"worst write {worst['write']}, worst read {worst['read']}")
    except BenchError as err:
        print(f"pattern: {args.folder or os.environ.get('SIGNOFF_DIR', '')}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

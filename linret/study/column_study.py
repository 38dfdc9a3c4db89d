"""Column characterisation runs and tables."""
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..grid import Grid
from ..ngspice import BenchError, parse_figures
from ..post.bounded import Bounded, greatest, least
from ..post.column import JUNCTION, net_capacitance, read_by_hand
from ..tech import TECH
from . import results

REPO = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gcram.toml"
BENCHES = ("column_write", "column_read", "column_hold")
NETLISTS = ("schematic", "extracted")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# The typical point (the config's tt corner) and the corners at both supply and temperature ends
TYPICAL = ("tt", 3.3, 27.0)
ENDS = [(p, v, t) for p in PROCESSES for v in (3.0, 3.6) for t in (-40.0, 125.0)]
FIELDS = ["netlist", "bench", "process", "vdd", "temp", "figure", "value", "unit"]
FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)(?:_temp_(-?[0-9]+(?:\.[0-9]*)?))?(?:_vdd_([0-9]+(?:\.[0-9]*)?))?$")


def point_of(folder_name, corner_vdd, corner_temp):
    """(process, vdd, temp) of a signoff run folder such as ss_temp_-40.0_vdd_3.0; a value the
    folder name leaves out is the corner's own."""
    m = FOLDER.match(folder_name)
    if not m:
        raise BenchError(f"run folder {folder_name!r} names no corner")
    process, temp, vdd = m.groups()
    return process, float(vdd) if vdd else corner_vdd, float(temp) if temp else corner_temp


def collect(folder, netlist, bench):
    """Result rows of one run folder, from its post.log."""
    folder = Path(folder)
    process, vdd, temp = point_of(folder.name, *TYPICAL[1:])
    log = folder / "post.log"
    if not log.is_file():
        raise BenchError(f"{folder}: no post.log (the run or its post script failed)")
    return [{"netlist": netlist, "bench": bench, "process": process, "vdd": vdd, "temp": temp,
             "figure": name, "value": value, "unit": unit}
            for name, (value, unit) in parse_figures(log.read_text(errors="replace"), log).items()]


def write_results(path, rows):
    results.write(path, FIELDS, rows)


def read_results(path):
    """{(netlist, bench, process, vdd, temp): {figure: value}} from results.csv."""
    return results.read(path, FIELDS)


# Runs

def _sim(bench, netlist, where):
    command = ["signoff", "sim", CONFIG, bench] + where + (["--schematic"] if netlist == "schematic" else [])
    start = time.time()
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    return " ".join(command), done, time.time() - start


def study_run(study, benches=BENCHES, netlists=NETLISTS, log=print):
    """Every bench on both netlists at the typical point and the 20 ends, into a new STUDY.

    Returns the lines of runs.txt; a run without its figures is listed as failed.
    """
    study = results.new_folder(study)
    rows, lines, failed = [], [], []
    for netlist in netlists:
        for bench in benches:
            for where in (["--corner", "tt"], ["--at", "vdd=3.0,3.6", "--at", "temp=-40,125"]):
                command, done, wall = _sim(bench, netlist, where)
                log(f"{command}: exit {done.returncode}, {wall:.0f} s")
                lines.append(f"{command}: exit {done.returncode}, wall {wall:.0f} s")
                (study / "logs").mkdir(exist_ok=True)
                tag = f"{netlist}_{bench}_{'tt' if where[0] == '--corner' else 'ends'}"
                (study / "logs" / f"{tag}.txt").write_text(done.stdout + done.stderr)
                runs = REPO / "build" / "signoff" / f"gcram.sim.{bench}" / "spec" / bench
                kept = study / netlist / bench
                kept.mkdir(parents=True, exist_ok=True)
                for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
                    shutil.copytree(folder, kept / folder.name, dirs_exist_ok=True,
                                    ignore=shutil.ignore_patterns("*.raw", "cells.spice", "*.dat"))
                    # Keep the data of the typical point for the hand calculations
                    if folder.name == "tt":
                        for data in folder.glob("*.dat"):
                            shutil.copy(data, kept / folder.name / data.name)
                        if (folder / "cells.spice").is_file():
                            shutil.copy(folder / "cells.spice", kept / folder.name / "cells.spice")
    for netlist in netlists:
        for bench in benches:
            kept = study / netlist / bench
            folders = sorted(p for p in kept.iterdir() if p.is_dir())
            for folder in folders:
                try:
                    rows += collect(folder, netlist, bench)
                except BenchError as err:
                    failed.append(f"{netlist} {bench}: {err}")
            if len(folders) != len(ENDS) + 1:
                failed.append(f"{netlist} {bench}: {len(folders)} run folders, not {len(ENDS) + 1}")
    write_results(study / "results.csv", rows)
    return lines, failed


# Tables

def points(table, netlist, bench):
    """The typical point first, then the ends by process, supply and temperature; every one present."""
    keys = [TYPICAL] + ENDS
    missing = [k for k in keys if (netlist, bench) + k not in table]
    if missing:
        raise BenchError(f"results lack {netlist} {bench} at {', '.join(f'{p} {v:g} V {t:g} degC' for p, v, t in missing)}")
    return [(k, table[(netlist, bench) + k]) for k in keys]


def _get(figures, name, where):
    if name not in figures:
        raise BenchError(f"results lack the figure {name} at {where}")
    return figures[name]


def _flag(figures, name, where):
    flag = _get(figures, name, where)
    if flag not in (0.0, 1.0):
        raise BenchError(f"flag {name} is {flag:g} at {where}, not 0 or 1")
    return flag == 1.0


def _where(key):
    process, vdd, temp = key
    return f"{process}, {vdd:g} V, {temp:g} degC"


def write_rows(table, netlist):
    """Per point: the two writes (Bounded), the write level, SN at the fall and after, the DC share."""
    out = []
    for key, f in points(table, netlist, "column_write"):
        w = _where(key)
        out.append((key, Bounded(_get(f, "write1_ns", w), _flag(f, "wbound1", w), "0->1"),
                    Bounded(_get(f, "write0_ns", w), _flag(f, "wbound0", w), "1->0"),
                    _get(f, "level1_v", w), _get(f, "sn_fall1_v", w), _get(f, "sn_end1_v", w),
                    _get(f, "reach_dc1_pct", w), _get(f, "sn_dc1_v", w)))
    return out


def worst_write(table, netlist):
    """The greatest write time over every point and both edges, and where."""
    items = []
    for key, one, zero, *_ in write_rows(table, netlist):
        items += [Bounded(b.value, b.bound, f"{b.which} at {_where(key)}") for b in (one, zero)]
    return greatest(items)


def read_rows(table, netlist):
    out = []
    for key, f in points(table, netlist, "column_read"):
        w = _where(key)
        out.append((key, Bounded(_get(f, "read_ns", w), _flag(f, "read_bound", w), ""),
                    _get(f, "margin1_v", w), _get(f, "margin0_v", w), _get(f, "vm_v", w),
                    _get(f, "read_errors", w), _get(f, "step_s_per_ns", w), _get(f, "vm_vtc_v", w)))
    return out


def worst_read(table, netlist):
    """The greatest read access, the least margin of each value and the read errors, each with where."""
    rows = read_rows(table, netlist)
    access = greatest(Bounded(r[1].value, r[1].bound, _where(r[0])) for r in rows)
    margin1 = least(Bounded(r[2], False, _where(r[0])) for r in rows)
    margin0 = least(Bounded(r[3], False, _where(r[0])) for r in rows)
    return access, margin1, margin0, sum(r[5] for r in rows)


def hold_rows(table, netlist):
    out = []
    for key, f in points(table, netlist, "column_hold"):
        w = _where(key)
        out.append((key, Bounded(_get(f, "hold_ns", w), _flag(f, "hold_below_sweep", w), ""),
                    _get(f, "hold_fall0p5_ns", w), _get(f, "hold_fall2_ns", w),
                    _get(f, "loss_fall0p5_mv", w), _get(f, "loss_fall2_mv", w), _get(f, "hold_hand_ns", w)))
    return out


def worst_hold(table, netlist):
    """The greatest least hold over every point, and where."""
    # A hold flagged below the sweep may lie lower, so it ranks after an equal one found
    return max((Bounded(r[1].value, r[1].bound, _where(r[0])) for r in hold_rows(table, netlist)),
               key=lambda b: (b.value, not b.bound))


def _ns(b):
    return f"{'>= ' if b.bound else ''}{b.value:.2f}"


def _hold_ns(b):
    return f"{'<= ' if b.bound else ''}{b.value:.2f}"


def report(study):
    """The study's tables in Markdown, from results.csv: one set for each netlist and bench it holds."""
    table = read_results(Path(study) / "results.csv")
    nets = [n for n in NETLISTS if any(k[0] == n for k in table)]
    if not nets:
        raise BenchError(f"{study}/results.csv holds no run")
    parts = []
    for netlist in nets:
        benches = {k[1] for k in table if k[0] == netlist}
        unknown = benches - set(BENCHES)
        if unknown:
            raise BenchError(f"{study}/results.csv holds an unknown bench {', '.join(sorted(unknown))}")
        if "column_write" in benches:
            parts.append(f"Write ({netlist}), WWL high 10 ns\n")
            parts.append("| corner | 0 -> 1, ns | 1 -> 0, ns | write level of a 1, V | SN at WWL fall, V "
                         "| SN 2 ns later, V | share of the DC swing, % | DC level, V |")
            parts.append("|---|---|---|---|---|---|---|---|")
            for key, one, zero, level, fall, end, share, dc in write_rows(table, netlist):
                parts.append(f"| {_where(key)} | {_ns(one)} | {_ns(zero)} | {level:.3f} | {fall:.3f} | {end:.3f} "
                             f"| {share:.1f} | {dc:.3f} |")
            worst = worst_write(table, netlist)
            parts.append(f"\nWorst write: {_ns(worst)} ns ({worst.which}).\n")
        if "column_read" in benches:
            parts.append(f"Read ({netlist}), sampled 20 ns after RWL crosses 50 %\n")
            parts.append("| corner | access, ns | margin of a 1, V | margin of a 0, V | VM, V "
                         "| VM from the transfer curve, V | errors | step, s/ns |")
            parts.append("|---|---|---|---|---|---|---|---|")
            for key, access, m1, m0, vm, errors, step, vtc in read_rows(table, netlist):
                parts.append(f"| {_where(key)} | {_ns(access)} | {m1:.3f} | {m0:.3f} | {vm:.3f} | {vtc:.3f} "
                             f"| {errors:.0f} | {step:.4f} |")
            access, m1, m0, errors = worst_read(table, netlist)
            parts.append(f"\nWorst access {_ns(access)} ns ({access.which}); least margin of a 1 "
                         f"{m1.value:.3f} V ({m1.which}), of a 0 {m0.value:.3f} V ({m0.which}); "
                         f"{errors:.0f} read errors.\n")
        if "column_hold" in benches:
            parts.append(f"Hold of WE and DIN after WWL falls ({netlist}), at most 10 mV lost on a 1\n")
            parts.append("| corner | least hold, ns | at a 0.5 ns fall, ns | at a 2 ns fall, ns "
                         "| loss there (0.5 ns), mV | loss there (2 ns), mV | by hand, ns |")
            parts.append("|---|---|---|---|---|---|---|")
            for key, hold, h05, h2, l05, l2, hand in hold_rows(table, netlist):
                parts.append(f"| {_where(key)} | {_hold_ns(hold)} | {h05:.2f} | {h2:.2f} | {l05:.1f} | {l2:.1f} "
                             f"| {hand:.2f} |")
            worst = worst_hold(table, netlist)
            parts.append(f"\nGreatest least hold: {_hold_ns(worst)} ns ({worst.which}).\n")
    return "\n".join(parts)


def hand_report(study):
    """The read-access hand calculation at the typical point of the extracted column, in Markdown."""
    study = Path(study)
    folder = study / "extracted" / "column_read" / "tt"
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist {netlist}")
    if not (folder / "post.log").is_file():
        raise BenchError(f"{folder}: no post.log (the run or its post script failed)")
    figures = {k: v for k, (v, _) in parse_figures((folder / "post.log").read_text(errors="replace"),
                                                    folder / "post.log").items()}
    vdd = TYPICAL[1]
    vm, i_ua = _get(figures, "vm_v", "tt"), _get(figures, "iread_ua", "tt")
    simulated = Bounded(_get(figures, "read_ns", "tt"), _flag(figures, "read_bound", "tt"), "tt")
    grid = Grid.load(TECH)
    cox = {dev: grid.device(dev).cox_ff_um2 for dev in JUNCTION}
    # Keep the column subcircuit only: the deck's VM replica (a sense_inv) has a port named RBL too
    column = re.search(r"^\.subckt\s+column\s.*?^\.ends\b", netlist.read_text(errors="replace"),
                       flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not column:
        raise BenchError(f"{netlist} holds no column subcircuit")
    c = net_capacitance(column.group(0), "rbl", cox, vdd, (vdd + vm) / 2)
    hand = read_by_hand(c["total_ff"], vdd, vm, i_ua)
    ratio = simulated.value / hand
    lines = ["| part | value |", "|---|---|",
             f"| C_RBL, wiring (extracted capacitors) | {c['wiring_ff']:.2f} fF |",
             f"| C_RBL, gates on RBL (Cox W L) | {c['gate_ff']:.2f} fF |",
             f"| C_RBL, drain junctions on RBL | {c['junction_ff']:.2f} fF |",
             f"| C_RBL, total | {c['total_ff']:.2f} fF |",
             f"| dV = VDD - VM | {vdd - vm:.3f} V |",
             f"| I_read, mean from VM to VDD | {i_ua:.1f} uA |",
             f"| C_RBL x dV / I_read | {hand:.3f} ns |",
             f"| read access, simulated | {_ns(simulated)} ns |",
             f"| simulated / hand | {ratio:.2f} |"]
    if simulated.bound or not 0.5 <= ratio <= 2.0:
        lines.append("\nThe two differ by more than a factor of 2.")
    return "\n".join(lines)

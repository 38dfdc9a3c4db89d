"""gc3t sizing study."""
import json
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import gds
from ..cells import gc3t
from ..grid import Grid
from ..ngspice import BenchError, Corner, read_columns, run_deck
from ..post import write
from ..post.bounded import Bounded, least
from ..tech import TECH
from . import results
from .figures import (bounded, is_set, meets_max, meets_min, retention, retention_estimate_us, sn_capacitance,
                      worse_supply, write_time)

REPO = Path(__file__).resolve().parents[2]
BENCHES = REPO / "benches" / "sizing"
PERIPHERY = REPO / "benches" / "review" / "provisional_cells.sp"

LIMITS = REPO / "signoff" / "gcram.limits.toml"


def spec_limit(row, bound, path=LIMITS):
    """The `bound` ("min" or "max") of the specification's row `row`, from the limits file."""
    try:
        spec = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as err:
        raise BenchError(f"{path}: no specification rows can be read ({err})") from None
    found = [r for r in spec if r.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get(bound), (int, float)):
        raise BenchError(f"{path}: no single row {row} with a number for {bound}")
    return found[0][bound]


RETENTION_MIN_US = spec_limit("retention", "min")
STRETCH_MIN_US = spec_limit("retention_stretch", "min")
WRITE_MAX_NS = spec_limit("write_time", "max")
AREA_MAX_UM2 = spec_limit("bitcell_area", "max")

DECKS = {
    "hold": ({"vm": "V", "crit1": "V", "crit0": "V", "sn1_start": "V", "sn0_start": "V", "sn1_end": "V",
              "sn0_end": "V", "ret1": "us", "ret0": "us", "bound1": "flag", "bound0": "flag"}, ("tx1", "tx0")),
    "write_read": ({"sn_dc1": "V", "sn_dc0": "V", "sn_w1": "V", "sn_w0": "V", "write1": "ns", "write0": "ns",
                    "read1": "ns", "wbound1": "flag", "wbound0": "flag", "rbound1": "flag", "dv1_20ns": "V",
                    "dv0_20ns": "V", "iread": "uA", "reach1": "%", "write1_long": "us", "lbound1": "flag",
                    "sn_1us": "V", "write1_1us": "ns"},
                   ("tw1", "tw0", "tr1", "tl1")),
    "leak": ({"ileak_hi": "pA", "ileak_mid": "pA", "ileak_lo": "pA"}, ()),
    "write": ({}, ()),
    "mw_dc": ({}, ()),
}
NETLISTS = ("schematic", "extracted")
HOT = 125
HOLD_CORNERS = [Corner(p, v, HOT) for p in ("ff", "tt", "ss", "sf", "fs") for v in (3.0, 3.6)]
WRITE_CORNERS = [Corner(p, v, t) for p in ("ss", "tt", "ff", "sf", "fs") for v in (3.0, 3.6) for t in (-40, HOT)]
SLOW_WRITE = [Corner("ss", 3.0, -40), Corner("ss", 3.0, HOT)]
HANDCALC_CORNER = Corner("ff", 3.0, HOT)
WRITE_HANDCALC_CORNER = Corner("ss", 3.0, -40)
DEFAULT = gc3t.Gc3tParams().name()
FULL_CORNERS_L_WRITE = 0.9   # write and read at every corner for the candidates of this write L


def candidates():
    """The study's full-length candidates: write L x storage L, and the storage capacitor beside the
    shortest storage device and beside the 1.5 um one (those over the area limit are refused by gc3t)."""
    full = [gc3t.Gc3tParams(l_write=lw, l_storage=ls) for lw in (0.9, 1.2, 1.8) for ls in (1.0, 1.5, 2.0)]
    full += [gc3t.Gc3tParams(l_write=lw, l_storage=1.0, cs_extra=cs) for lw in (0.9, 1.2, 1.8) for cs in (2.5, 5.0)]
    full += [gc3t.Gc3tParams(l_write=lw, l_storage=1.5, cs_extra=2.5) for lw in (0.9, 1.2)]
    return full


def halved(params):
    """The write_l_halved fault's cell: the write L halved in the record, layout and schematic alike."""
    return replace(params, l_write=round(params.l_write / 2, 3))


@dataclass(frozen=True)
class Job:
    cell: str
    netlist: str      # "schematic" or "extracted"
    deck: str
    corner: Corner
    params: tuple = ()

    @property
    def folder(self):
        return Path("runs") / self.cell / self.netlist / f"{self.deck}_{self.corner.name}"


def build_cells(study, records):
    """Write every candidate that fits into STUDY/build; return {name: record} and {name: why it does not fit}."""
    grid = Grid.load(TECH)
    built, refused = {}, {}
    for record in records:
        name = record.name()
        try:
            cell = gc3t.build(grid, record)
        except ValueError as err:
            refused[name] = str(err)
            continue
        gds.write_views(cell, grid, study / "build")
        built[name] = record
    return built, refused


def extract(study, names):
    """`signoff extract` on every built cell, from a configuration of the study's own."""
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH")
    config = study / "signoff" / "study.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(f'"{n}"' for n in sorted(names))
    config.write_text('# Written by linret.study.sizing: the study\'s cells, for `signoff extract`.\n'
                      'kind = "analog"\nkit = "ihp-sg13g2"\n[library]\n'
                      f'cells = [{cells}]\nlayout = "build/gds/{{cell}}.gds"\n'
                      'schematic = "build/spice/{cell}.spice"\n')
    result = subprocess.run(["signoff", "extract", "signoff/study.toml"], cwd=study,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"signoff extract failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    for name in names:
        if not (study / "build" / "extracted" / f"{name}.spice").is_file():
            raise BenchError(f"signoff extract wrote no netlist for {name}")


def netlist_path(study, job):
    folder = "spice" if job.netlist == "schematic" else "extracted"
    return study / "build" / folder / f"{job.cell}.spice"


def mw_params(record):
    return (("w_write", record.w_write), ("l_write", record.l_write))


def run_job(study, job, solver="klu"):
    expected, may_miss = DECKS[job.deck]
    params = dict(job.params)
    figures = run_deck(BENCHES / f"{job.deck}.sp", study / job.folder, job.corner, netlist_path(study, job),
                       PERIPHERY, expected, may_miss, params, solver)
    # Read the write level and write times from the waveforms the deck wrote
    if job.deck == "write":
        more = write.figures(study / job.folder, job.corner.vdd, params["w_write"], params["l_write"])
        figures.update({k: v for k, (v, _) in more.items()})
    elif job.deck == "mw_dc":
        more = write.dc_figures(study / job.folder, params["w_write"], params["l_write"])
        figures.update({k: v for k, (v, _) in more.items()})
    return [{"cell": job.cell, "netlist": job.netlist, "deck": job.deck, "process": job.corner.process,
             "vdd": job.corner.vdd, "temp": job.corner.temp, "figure": k, "value": v} for k, v in figures.items()]


def run_all(study, jobs, workers, solver="klu"):
    rows, failed = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, study, job, solver): job for job in jobs}
        for future, job in futures.items():
            try:
                rows += future.result()
            except BenchError as err:
                failed.append(f"{job.cell} {job.netlist} {job.deck} {job.corner.name}: {err}")
    return rows, failed


FIELDS = ["cell", "netlist", "deck", "process", "vdd", "temp", "figure", "value"]


def write_results(path, rows):
    results.write(path, FIELDS, rows)


def read_results(path):
    """{(cell, netlist, deck, process, vdd, temp): {figure: value}} from results.csv."""
    return results.read(path, FIELDS)


def _save(study, rows, built, refused, full):
    """results.csv and cells.json of a study, which the tables read back."""
    write_results(study / "results.csv", rows)
    (study / "cells.json").write_text(json.dumps(
        {"built": {n: r.values() for n, r in built.items()}, "refused": refused, "full": full}, indent=1))


def _built_and_extracted(study):
    """Every candidate and its halved twin built and extracted into a new STUDY."""
    study = results.new_folder(study)
    records = []
    for record in candidates():
        records += [record, halved(record)]
    built, refused = build_cells(study, records)
    full = [r.name() for r in candidates() if r.name() in built]
    extract(study, list(built))
    return study, built, refused, full


def study_run(study, workers, solver="klu"):
    """Build, extract and run the whole study into STUDY; the study folder must be new or empty."""
    study, built, refused, full = _built_and_extracted(study)
    jobs = [Job(name, net, "hold", c) for name in built for net in NETLISTS for c in HOLD_CORNERS]
    jobs += [Job(name, net, deck, c, mw_params(built[name]) if deck == "write" else ())
             for name in full for net in NETLISTS for c in SLOW_WRITE for deck in ("write_read", "write")]
    jobs += [Job(name, "extracted", deck, c, mw_params(built[name]) if deck == "write" else ())
             for name in full for c in WRITE_CORNERS for deck in ("write_read", "write")
             if c not in SLOW_WRITE and built[name].l_write == FULL_CORNERS_L_WRITE]
    rows, failed = run_all(study, jobs, workers, solver)
    # The hand calculation's leakage runs hold SN between the levels of the hold run at its corner.
    holds = {}
    for r in rows:
        if r["netlist"] == "extracted" and r["deck"] == "hold" and Corner(r["process"], r["vdd"], r["temp"]) == HANDCALC_CORNER:
            holds.setdefault(r["cell"], {})[r["figure"]] = r["value"]
    leak_jobs = [Job(name, "extracted", "leak", HANDCALC_CORNER,
                     (("v_hi", holds[name]["sn1_start"]), ("v_lo", holds[name]["crit1"])))
                 for name in full if name in holds]
    more, more_failed = run_all(study, leak_jobs, workers, solver)
    rows += more
    failed += more_failed
    _save(study, rows, built, refused, full)
    return failed


# The report's tables, from results.csv and cells.json.

def _row(cells):
    return "| " + " | ".join(str(c) for c in cells) + " |"


def _table(head, rows):
    return "\n".join([_row(head), _row(["---"] * len(head))] + [_row(r) for r in rows])


class Figures(dict):
    """One run's figures; asking for one that the run lacks fails with one line naming both."""

    def __init__(self, values, run):
        super().__init__(values)
        self.run = run

    def __missing__(self, name):
        raise BenchError(f"results.csv lacks the figure {name} of {self.run}")


def figures_of(table, name, netlist, deck, corner):
    """The figures of one run in the results, or one line saying which run is missing."""
    f = table.get((name, netlist, deck, corner.process, corner.vdd, corner.temp))
    if f is None:
        raise BenchError(f"no {deck} run of {name} ({netlist}) at {corner.name}")
    return Figures(f, f"the {deck} run of {name} ({netlist}) at {corner.name}")


def worst_retention(table, cell, netlist, corners=HOLD_CORNERS):
    """The least retention of a cell over the corners, with the corner that gave it; a missing run fails."""
    found = []
    for c in corners:
        ret = retention(figures_of(table, cell, netlist, "hold", c))
        found.append(Bounded(ret.value, ret.bound, f"{ret.which} at {c.process} {c.vdd:g} V"))
    return least(found)


def _load(study):
    study = Path(study)
    table = read_results(study / "results.csv")
    try:
        cells = json.loads((study / "cells.json").read_text())
        built, full = cells["built"], cells["full"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise BenchError(f"{study / 'cells.json'} can't be read: {err}") from None
    fields = set(gc3t.Gc3tParams().values())
    for name in full:
        if name not in built:
            raise BenchError(f"{study / 'cells.json'}: {name} is listed but its record is not")
    for name, record in built.items():
        if not isinstance(record, dict) or set(record) != fields:
            raise BenchError(f"{study / 'cells.json'}: the record of {name} is not a gc3t record")
    return table, built, full, cells.get("refused", {})


def report(study):
    table, built, full, refused = _load(study)
    grid = Grid.load(TECH)
    out = []
    # Candidates.
    rows = []
    for name in full + sorted(set(built) - set(full)):
        v = built[name]
        cell = gc3t.build(grid, gc3t.Gc3tParams(**{k: float(x) for k, x in v.items()}))
        l_cap = gc3t.storage_cap_length(grid, cell.params) / 1000
        rows.append([name, f"{v['w_write']} / {v['l_write']}", f"{v['w_storage']} / {v['l_storage']}",
                     f"{v['cs_extra']} fF, L {l_cap:g}" if l_cap else "none",
                     f"{cell.width / 1000:.3f} x {cell.height / 1000:.3f}", f"{cell.area_um2:.3f}",
                     "met" if cell.area_um2 <= AREA_MAX_UM2 else "**over**"])
    out.append(f"Candidates (um; area against bitcell_area, {AREA_MAX_UM2:g} um2)\n\n" + _table(
        ["cell", "MW W / L", "MS W / L", "MC", "size", "area um2", "bitcell_area"], rows))
    if refused:
        out.append("Not built:\n\n" + "\n".join(f"- {n}: {why}" for n, why in refused.items()))
    # Retention, worst corner.
    rows = []
    for name in full:
        twin = halved(gc3t.Gc3tParams(**{k: float(x) for k, x in built[name].items()})).name()
        sch, ext = worst_retention(table, name, "schematic"), worst_retention(table, name, "extracted")
        half = worst_retention(table, twin, "extracted") if twin in built else None
        half_sch = worst_retention(table, twin, "schematic") if twin in built else None
        rows.append([name, f"{sch.text()} ({sch.which})", f"{ext.text()} ({ext.which})",
                     "met" if meets_min(ext, RETENTION_MIN_US) else "**unmet**",
                     "met" if meets_min(ext, STRETCH_MIN_US) else "unmet",
                     f"{twin}: {half_sch.text()} / {half.text()} ({half.which})" if half else "not built",
                     ("caught on the lumped periphery" if not meets_min(half, RETENTION_MIN_US)
                      else "**escapes**") if half else "-"])
    out.append("Retention at 125 degC, least over ff, tt, ss, sf, fs at 3.0 and 3.6 V (us)\n\n" + _table(
        ["cell", "schematic", "extracted", ">= 200 us", ">= 1000 us", "write L halved: schematic / extracted",
         "write_l_halved"], rows))
    # Supply ends at tt and ff.
    rows = []
    for name in full:
        row = [name]
        for process in ("tt", "ff"):
            f30 = figures_of(table, name, "extracted", "hold", Corner(process, 3.0, HOT))
            f36 = figures_of(table, name, "extracted", "hold", Corner(process, 3.6, HOT))
            r30, r36 = retention(f30), retention(f36)
            row += [r30.text(), r36.text(), worse_supply(r30, r36)]
            if process == "tt":
                # Where neither crosses, the level left at the end of the hold still ranks the ends.
                row.append(" / ".join(f"{(f['sn1_end'] - f['crit1']) * 1000:.0f}" for f in (f30, f36)))
        rows.append(row)
    out.append("Supply ends at 125 degC, extracted (us; the last stored-1 level of the 4 ms hold above its "
               "critical level, mV)\n\n" + _table(
        ["cell", "tt 3.0 V", "tt 3.6 V", "worse at tt", "tt, SN 1 at 4 ms over critical, 3.0 / 3.6 V",
         "ff 3.0 V", "ff 3.6 V", "worse at ff"], rows))
    # Write and read at the slow corner.
    writes, reads = [], []
    for name in full:
        for net in NETLISTS:
            for c in SLOW_WRITE:
                f = figures_of(table, name, net, "write_read", c)
                w = write_time(f)
                held = bounded(f, "write1_long", "lbound1")
                one = bounded(f, "write1", "wbound1")
                writes.append([name, net, f"{c.temp:g}", one.text(2), f"{f['reach1']:.1f}", f"{f['sn_dc1']:.3f}",
                               held.text(2), f"{f['write1_1us']:.2f}", f"{f['write0']:.2f}",
                               "met" if meets_max(w, WRITE_MAX_NS) else "**unmet**"])
                read = bounded(f, "read1", "rbound1")
                reads.append([name, net, f"{c.temp:g}", f"{f['sn_w1']:.3f}", f"{f['iread']:.1f}",
                              f"{f['dv1_20ns']:.3f}", f"{f['dv0_20ns'] * 1000:.1f}", read.text(2)])
    out.append("Write at ss, 3.0 V: DR9 definition, 15 ns WWL pulse\n\n" + _table(
        ["cell", "netlist", "degC", "0->1 ns", "reached at WWL fall, % of DC swing", "SN DC level V",
         "0->1 with WWL held, us", "0->1 to 90 % of the 1 us level, ns", "1->0 ns", "write_time by DR9"], writes))
    out.append("Write at ss, 3.0 V: DR9r, 10 ns WWL pulse\n\n" + revised_write_rows(table, full, full, NETLISTS))
    out.append("Read at ss, 3.0 V: 40 fF of RBL, sampled 20 ns after RWL crosses 50 %\n\n" + _table(
        ["cell", "netlist", "degC", "SN of a 1 V", "read current uA", "RBL fall, a 1, V",
         "RBL fall, a 0, mV", "read access ns"], reads))
    # Hand calculation.
    rows = []
    c = HANDCALC_CORNER
    cox = grid.device(gc3t.DEVICE).cox_ff_um2
    for name in full:
        hold = figures_of(table, name, "extracted", "hold", c)
        leak = figures_of(table, name, "extracted", "leak", c)
        netlist = (Path(study) / "build" / "extracted" / f"{name}.spice").read_text()
        cap = sn_capacitance(netlist, cox)
        est = retention_estimate_us(cap["total_ff"], hold["sn1_start"], hold["crit1"], leak["ileak_mid"])
        sim = hold["ret1"]
        rows.append([name, f"{cap['gate_ff']:.2f}", f"{cap['wiring_ff']:.2f}", f"{cap['total_ff']:.2f}",
                     f"{hold['sn1_start']:.3f}", f"{hold['crit1']:.3f}", f"{leak['ileak_mid']:.2f}",
                     f"{est:.0f}", f"{sim:.0f}{' (bound)' if hold['bound1'] else ''}", f"{est / sim:.2f}"])
    out.append(f"Hand calculation of a stored 1 at {c.process}, {c.vdd:g} V, {c.temp:g} degC, extracted\n\n" + _table(
        ["cell", "C gate fF", "C wiring fF", "C fF", "SN start V", "SN critical V", "I_off at mid-level pA",
         "C dV / I us", "simulated us", "ratio"], rows))
    return "\n\n".join(out)


def corner_table(study, name, netlist="extracted", corners=HOLD_CORNERS):
    """Retention of one cell at every hold corner: both values, levels and the verdicts."""
    table = _load(study)[0]
    rows = []
    for c in corners:
        f = figures_of(table, name, netlist, "hold", c)
        one = bounded(f, "ret1", "bound1", "1")
        zero = bounded(f, "ret0", "bound0", "0")
        rows.append([c.process, f"{c.vdd:g}", f"{f['vm']:.3f}", f"{f['crit1']:.3f}", f"{f['crit0']:.3f}",
                     f"{f['sn1_start']:.3f}", f"{f['sn0_start']:.3f}", one.text(), zero.text()])
    return _table(["corner", "VDD V", "VM V", "critical 1 V", "critical 0 V", "SN 1 start V", "SN 0 start V",
                   "retention 1 us", "retention 0 us"], rows)


def write_corner_table(study, name, netlist="extracted"):
    """Write and read of one cell at every write corner."""
    table = _load(study)[0]
    rows = []
    for c in WRITE_CORNERS:
        f = figures_of(table, name, netlist, "write_read", c)
        one = bounded(f, "write1", "wbound1")
        read = bounded(f, "read1", "rbound1")
        rows.append([c.process, f"{c.vdd:g}", f"{c.temp:g}", one.text(2), f"{f['reach1']:.1f}",
                     f"{f['write1_1us']:.2f}", f"{f['write0']:.2f}", f"{f['sn_w1']:.3f}", f"{f['iread']:.1f}",
                     read.text(2)])
    return _table(["corner", "VDD V", "degC", "0->1 ns (DR9)", "reached %", "0->1 to 1 us level ns", "1->0 ns",
                   "SN of a 1 V", "read current uA", "read access ns"], rows)


def write_attempts():
    """Stronger write devices than the candidates', for the 0 -> 1 write by DR9's definition."""
    return [gc3t.Gc3tParams(w_write=0.6), gc3t.Gc3tParams(w_write=1.0), gc3t.Gc3tParams(l_write=0.45),
            gc3t.Gc3tParams(w_write=1.0, l_write=0.45)]


def attempts_run(study, workers):
    """Write and read of write_attempts() at the slow write corners, schematic level, into a new STUDY."""
    study = results.new_folder(study)
    built, refused = build_cells(study, write_attempts())
    if refused:
        raise BenchError(f"write attempts not built: {refused}")
    jobs = [Job(name, "schematic", "write_read", c) for name in built for c in SLOW_WRITE]
    rows, failed = run_all(study, jobs, workers)
    _save(study, rows, built, {}, list(built))
    return failed


def attempts_table(study):
    table, built, full, _ = _load(study)
    rows = []
    for name in full:
        for c in SLOW_WRITE:
            f = figures_of(table, name, "schematic", "write_read", c)
            one = bounded(f, "write1", "wbound1")
            rows.append([name, f"{built[name]['w_write']} / {built[name]['l_write']}", f"{c.temp:g}", one.text(2),
                         f"{f['reach1']:.1f}", f"{f['sn_dc1']:.3f}", f"{f['write1_1us']:.2f}", f"{f['write0']:.2f}"])
    return _table(["cell", "MW W / L", "degC", "0->1 ns (DR9)", "reached %", "SN DC level V",
                   "0->1 to 1 us level ns", "1->0 ns"], rows)


# The write time to the write level of a 1 (design review DR9r)

def revised_write_rows(table, names, full, netlists=("extracted",)):
    """Each cell's write at ss, 3.0 V, -40 and 125 degC, with the old DR9 figure beside it where it was run."""
    rows = []
    for name in names:
        for net in netlists:
            for c in SLOW_WRITE:
                f = figures_of(table, name, net, "write", c)
                one = bounded(f, "write1", "wbound1", "0->1")
                zero = bounded(f, "write0", "wbound0", "1->0")
                old = "not run"
                if name in full:
                    g = figures_of(table, name, net, "write_read", c)
                    old = f"{bounded(g, 'write1', 'wbound1').text(2)} ({g['reach1']:.1f} %)"
                rows.append([name, net, f"{c.temp:g}", f"{f['level1']:.3f}", f"{f['sn_fall1']:.3f}", one.text(2),
                             zero.text(2), f"{f['reach_dc1']:.1f}",
                             "met" if meets_max(write_time(f), WRITE_MAX_NS) else "**unmet**", old])
    return _table(["cell", "netlist", "degC", "write level of a 1 V", "SN at WWL fall V", "0->1 ns", "1->0 ns",
                   "share of the DC swing at WWL fall %", f"write_time (<= {WRITE_MAX_NS:g} ns)",
                   "old figure: 0->1 ns by DR9, 15 ns pulse (reached %)"], rows)


def revised_write_corner_table(table, name, netlist="extracted"):
    """The revised write of one cell at every write corner."""
    rows = []
    for c in WRITE_CORNERS:
        f = figures_of(table, name, netlist, "write", c)
        one = bounded(f, "write1", "wbound1", "0->1")
        zero = bounded(f, "write0", "wbound0", "1->0")
        rows.append([c.process, f"{c.vdd:g}", f"{c.temp:g}", f"{f['level1']:.3f}", f"{f['sn_fall1']:.3f}",
                     f"{(f['level1'] - f['sn_fall1']) * 1000:.0f}", one.text(2), zero.text(2),
                     f"{f['sn_dc1']:.3f}", f"{f['reach_dc1']:.1f}"])
    return _table(["corner", "VDD V", "degC", "write level of a 1 V", "SN at WWL fall V", "level - SN mV",
                   "0->1 ns", "1->0 ns", "DC level with WWL high V", "share of the DC swing %"], rows)


def write_handcalc_table(study, table, name, netlist="extracted"):
    """The write level against VDD - Vth(VSB) with a fitted body effect, and the 0 -> 1 write against the
    quasi-static charge of SN by MW's DC current."""
    c = WRITE_HANDCALC_CORNER
    f = figures_of(table, name, netlist, "write", c)
    dc = figures_of(table, name, netlist, "mw_dc", c)
    hand_level = write.level_by_hand(c.vdd, dc["vt0"], dc["gamma"])
    folder = Path(study) / Job(name, netlist, "mw_dc", c).folder
    curve = read_columns(folder / "charge.dat", ["v-sweep", "id_mw"])
    netlist_text = netlist_path(Path(study), Job(name, netlist, "mw_dc", c)).read_text()
    cap = sn_capacitance(netlist_text, Grid.load(TECH).device(gc3t.DEVICE).cox_ff_um2)
    hand_ns = write.quasi_static_ns(curve["v-sweep"], curve["id_mw"], cap["total_ff"], f["sn_init1"],
                                         f["target1"])
    return _table(["item", "hand calculation", "simulated", "difference"], [
        ["VT0 V (100 nA x W/L, VSB 0)", f"{dc['vt0']:.3f}", "", ""],
        ["Vth at VSB 1 V", f"{dc['vt_vsb1']:.3f}", "", ""],
        [f"gamma V^0.5 (2 phiF {write.TWO_PHI_F:g} V)", f"{dc['gamma']:.3f}", "", ""],
        ["write level of a 1 V", f"{hand_level:.3f}", f"{f['level1']:.3f}",
         f"{(hand_level - f['level1']) * 1000:+.0f} mV"],
        [f"0->1 write ns (C {cap['total_ff']:.2f} fF, {f['sn_init1']:.3f} to {f['target1']:.3f} V)",
         f"{hand_ns:.2f}", f"{f['write1']:.2f}", f"ratio {hand_ns / f['write1']:.2f}"]])


def writes_run(study, workers, solver="klu"):
    """Rerun of the write under DR9r on every extracted cell, beside the old deck, into a new STUDY."""
    study, built, refused, full = _built_and_extracted(study)
    jobs = [Job(name, "extracted", "write", c, mw_params(built[name])) for name in built for c in SLOW_WRITE]
    jobs += [Job(name, "extracted", "write_read", c) for name in full for c in SLOW_WRITE]
    jobs += [Job(DEFAULT, "extracted", "write", c, mw_params(built[DEFAULT]))
             for c in WRITE_CORNERS if c not in SLOW_WRITE]
    jobs.append(Job(DEFAULT, "extracted", "mw_dc", WRITE_HANDCALC_CORNER, mw_params(built[DEFAULT])))
    rows, failed = run_all(study, jobs, workers, solver)
    _save(study, rows, built, refused, full)
    return failed


def writes_table(study):
    table, built, full, _ = _load(study)
    twins = sorted(set(built) - set(full), key=lambda n: (float(built[n]["l_write"]), n))
    return "\n\n".join([
        "Write at ss, 3.0 V, extracted: DR9r, 10 ns WWL pulse; the candidates\n\n" +
        revised_write_rows(table, full, full),
        "The halved twins and the shorter write devices\n\n" + revised_write_rows(table, twins, full),
        f"{DEFAULT} at every write corner, extracted\n\n" + revised_write_corner_table(table, DEFAULT),
        f"Hand calculations of {DEFAULT} at {WRITE_HANDCALC_CORNER.name}, extracted\n\n" +
        write_handcalc_table(study, table, DEFAULT)])


# Two runs of the write decks side by side

WRITE_TIMES = {"write": ("write1", "write0"), "write_read": ("write1", "write0", "write1_long", "write1_1us")}
WRITE_FLAGS = {"write": ("wbound1", "wbound0"), "write_read": ("wbound1", "wbound0", "lbound1")}


def _write_runs(table, where):
    runs = {key: f for key, f in table.items() if key[2] in WRITE_TIMES}
    if not runs:
        raise BenchError(f"{where} holds no run of the write decks")
    return runs


def compare_writes(first, second, within_pct=1.0):
    """The write times of every run of the write decks in two studies, the greatest difference of each
    figure first, and the runs that differ by more than `within_pct` % or in a bound flag.

    Returns (table text, misses). A run that only one study holds is a miss."""
    a = _write_runs(read_results(Path(first) / "results.csv"), first)
    b = _write_runs(read_results(Path(second) / "results.csv"), second)
    worst, misses = {}, []
    for key in sorted(set(a) ^ set(b)):
        misses.append(f"{key[2]} of {key[0]} ({key[1]}) at {Corner(*key[3:]).name}: only in "
                      f"{first if key in a else second}")
    both = sorted(set(a) & set(b))
    if not both:
        raise BenchError(f"{first} and {second} hold no run of the write decks in common")
    for key in both:
        cell, netlist, deck = key[:3]
        run = f"{deck} of {cell} ({netlist}) at {Corner(*key[3:]).name}"
        fa = Figures(a[key], f"the {run} in {first}")
        fb = Figures(b[key], f"the {run} in {second}")
        for name in WRITE_FLAGS[deck]:
            if is_set(fa, name) != is_set(fb, name):
                misses.append(f"{run}: {name} is {fa[name]:g} against {fb[name]:g}")
        for name in WRITE_TIMES[deck]:
            if fa[name] <= 0 or fb[name] <= 0:
                raise BenchError(f"{run}: {name} is {fa[name]:g} against {fb[name]:g}, not a time")
            diff = (fb[name] - fa[name]) / fa[name] * 100
            if (deck, name) not in worst or abs(diff) > abs(worst[(deck, name)][0]):
                worst[(deck, name)] = (diff, run)
            if abs(diff) > within_pct:
                misses.append(f"{run}: {name} {fa[name]:.4g} against {fb[name]:.4g} ({diff:+.2f} %)")
    rows = [[deck, name, f"{diff:+.3f}", run] for (deck, name), (diff, run) in worst.items()]
    text = (f"{len(both)} runs of the write decks in both studies\n\n" +
            _table(["deck", "figure", "greatest difference %", "run"], rows))
    return text, misses


def beside_table(studies, deck="write", corner=SLOW_WRITE[0], netlist="extracted"):
    """The write times of one deck at one corner, a row a cell and a column a study, each as its
    figure or its bound; the cells are those of the first study, and a run another study lacks fails."""
    tables = [read_results(Path(s) / "results.csv") for s in studies]
    names = sorted({key[0] for key in tables[0] if key[1:] == (netlist, deck, corner.process, corner.vdd,
                                                                corner.temp)})
    if not names:
        raise BenchError(f"{studies[0]} holds no {deck} run at {corner.name}")
    rows = []
    for name in names:
        row = [name]
        for value, flag in (("write1", "wbound1"), ("write0", "wbound0")):
            for study, table in zip(studies, tables):
                f = figures_of(table, name, netlist, deck, corner)
                row.append(bounded(f, value, flag).text(3))
        rows.append(row)
    head = ["cell"] + [f"{edge} ns, {Path(s).name}" for edge in ("0->1", "1->0") for s in studies]
    return _table(head, rows)

"""Run time of the tile's VSS network."""
import json
import re
import shutil
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..ngspice import BenchError, figure_lines, run_batch, spice_number, void
from ..study.results import new_folder

REPO = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gcram.toml"
DECK = REPO / "benches" / "pattern.sp"
NAME = "supply_rate"
BENCH = "rate"
CORNER = "ss"
COPIES = ("signed", "joined")
FILES = ("run.sp", "cells.spice", ".spiceinit")
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(.*)$")
MEASURE_AT = re.compile(r"^\.?meas\s+tran\s.*\bat=(\S+)", re.IGNORECASE)
RUSAGE = re.compile(r"^Transient (analysis time|timepoints|iterations) = (\S+)$")
RUSAGE_KEYS = ("analysis time", "timepoints", "iterations")
# Stop half a step off the step grid, as benches/pattern.sp does, because
# ngspice ended runs with "Timestep too small" exactly on it.
MARGIN_NS = 0.05
TIMEOUT_S = 3600


@dataclass(frozen=True)
class Run:
    """One ngspice run of a copy: its transient's time (s), timepoints and iterations."""
    copy: str
    pair: int
    seconds: float
    points: int
    iterations: int

    @property
    def ms_per_iteration(self):
        return self.seconds / self.iterations * 1e3


# Deck

def cut_deck(text, stop_ns):
    """The deck with its transient ending at `stop_ns` + 0.05 ns and without the measures
    at a time past that."""
    if stop_ns <= 0:
        raise BenchError(f"stop {stop_ns:g} ns is not positive")
    end_ns = stop_ns + MARGIN_NS
    lines = text.splitlines()
    trans = [n for n, line in enumerate(lines) if TRAN.match(line.strip())]
    if len(trans) != 1:
        raise BenchError(f"the deck holds {len(trans)} transient lines, not one")
    step, stop, rest = TRAN.match(lines[trans[0]].strip()).groups()
    if end_ns > spice_number(stop) * 1e9 + 1e-6:
        raise BenchError(f"stop {stop_ns:g} ns lies past the deck's own stop {stop}")
    lines[trans[0]] = f"tran {step} {end_ns:.6g}n{rest}"

    kept = []
    for number, line in enumerate(lines, start=1):
        at = MEASURE_AT.match(line.strip())
        if at:
            try:
                at_ns = spice_number(at.group(1)) * 1e9
            except BenchError:
                raise BenchError(f"deck line {number}: measure time {at.group(1)!r} is not a SPICE number") from None
            if at_ns > end_ns + 1e-6:
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# VSS pieces

def vss_piece(node):
    return node == "VSS" or node.startswith("VSS__")


def _check_resistor(words, number):
    if len(words) < 4:
        raise BenchError(f"netlist line {number}: resistor {words[0]} needs two nodes and a value")
    try:
        spice_number(words[3])
    except BenchError:
        raise BenchError(f"netlist line {number}: resistor value {words[3]!r} is not a SPICE number") from None


def vss_counts(text):
    """(resistors with both ends on VSS, VSS node names) of a netlist."""
    resistors, nodes = 0, set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes.update(w for w in words[1:] if vss_piece(w))
        if words[0][0] in "Rr":
            _check_resistor(words, number)
            resistors += vss_piece(words[1]) and vss_piece(words[2])
    return resistors, len(nodes)


def join_vss(text):
    """The netlist with every VSS piece joined into VSS and the resistors between pieces dropped,
    and {copy: (resistors on VSS, VSS nodes)} of the netlist and of the joined one."""
    signed = vss_counts(text)
    if not signed[1]:
        raise BenchError("the netlist holds no VSS node")

    out = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or not any(vss_piece(w) for w in words[1:]):
            out.append(line)
            continue
        words = words[:1] + ["VSS" if vss_piece(w) else w for w in words[1:]]
        if words[0][0] in "Rr" and words[1] == words[2]:
            continue
        out.append(" ".join(words))
    joined_text = "\n".join(out) + "\n"

    # Count again on the result
    joined = vss_counts(joined_text)
    if joined != (0, 1):
        raise BenchError(f"the joined netlist keeps {joined[0]} resistors on VSS and {joined[1]} VSS nodes")
    return joined_text, {"signed": signed, "joined": joined}


# ngspice logs

def error_line(text):
    """The first line of an ngspice log that voids its run, or None.

    A singular matrix in the operating point that dynamic gmin stepping then solves
    does not void a timing run: the transient starts from the solved point. The same
    warning anywhere else does.
    """
    lines = [line.strip() for line in text.splitlines()]
    for k, line in enumerate(lines):
        if void(line):
            if "singular matrix" in line and recovered(lines[k + 1:]):
                continue
            return line
    return None


def recovered(after):
    """Whether the lines after a singular-matrix warning show gmin stepping completing
    before the transient begins."""
    for line in after:
        if line == "Note: Dynamic gmin stepping completed":
            return True
        if line.startswith("Initial Transient Solution") or "Transient" in line or void(line):
            return False
    return False


def parse_rusage(text):
    """{seconds, points, iterations} of the transient, from the lines that `rusage trantime
    tranpoints traniter` prints."""
    bad = error_line(text)
    if bad:
        raise BenchError(f"ngspice: {bad}")
    found = {}
    for line in text.splitlines():
        m = RUSAGE.match(line.strip())
        if m:
            if m.group(1) in found:
                raise BenchError(f"'Transient {m.group(1)}' is printed twice")
            found[m.group(1)] = m.group(2)
    missing = [f"'Transient {k}'" for k in RUSAGE_KEYS if k not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line")
    try:
        out = {"seconds": float(found["analysis time"]), "points": int(found["timepoints"]),
               "iterations": int(found["iterations"])}
    except ValueError:
        raise BenchError(f"garbled transient figures: {found}") from None
    if out["iterations"] <= 0:
        raise BenchError(f"the transient took {out['iterations']} iterations")
    return out


# Runs

def run_ngspice(folder, log_name):
    """The transient's figures of `ngspice -b run.sp` in `folder`, logged to `log_name` there."""
    log = Path(folder) / log_name
    rc, text = run_batch(folder, "run.sp", log_name, TIMEOUT_S)
    if rc != 0:
        bad = error_line(text)
        raise BenchError(f"{log}: ngspice exited {rc}" + (f": {bad}" if bad else ""))
    try:
        return parse_rusage(text)
    except BenchError as err:
        raise BenchError(f"{log}: {err}") from None


def run_pairs(root, pairs, log=print):
    """Runs of the signed and the joined copy under `root`, one after the other, `pairs` times."""
    runs = []
    for pair in range(1, pairs + 1):
        for copy in COPIES:
            run = Run(copy, pair, **run_ngspice(Path(root) / copy, f"run_{pair}.log"))
            log(f"pair {pair} {copy}: {run.seconds:.1f} s, {run.iterations} iterations, "
                f"{run.ms_per_iteration:.1f} ms an iteration")
            runs.append(run)
    return runs


# Figures

def median(values):
    """The median; of an even count, the mean of the middle two."""
    if not values:
        raise BenchError("no runs to take a median of")
    return statistics.median(values)


def ratio(signed, joined):
    """How many times slower an iteration is on the signed copy than on the joined one."""
    if joined <= 0 or signed <= 0:
        raise BenchError(f"ms per iteration {signed:g} and {joined:g} are not both positive")
    return signed / joined


def summary(runs):
    """(name, value, unit) of the medians of both copies and their ratio."""
    by_copy = {copy: [r for r in runs if r.copy == copy] for copy in COPIES}
    if not by_copy["signed"] or len(by_copy["signed"]) != len(by_copy["joined"]):
        raise BenchError(f"the runs are not in pairs: {len(by_copy['signed'])} signed, {len(by_copy['joined'])} joined")
    seconds = {copy: median([r.seconds for r in group]) for copy, group in by_copy.items()}
    ms = {copy: median([r.ms_per_iteration for r in group]) for copy, group in by_copy.items()}
    return [("signed_s", f"{seconds['signed']:.2f}", "s"), ("joined_s", f"{seconds['joined']:.2f}", "s"),
            ("signed_ms_per_iteration", f"{ms['signed']:.3f}", "ms"),
            ("joined_ms_per_iteration", f"{ms['joined']:.3f}", "ms"),
            ("ratio", f"{ratio(ms['signed'], ms['joined']):.3f}", "x")]


# The study

def config_text(deck):
    return (f'include = "{CONFIG}"\nname = "{NAME}"\n\n[[bench]]\nname = "{BENCH}"\n'
            f"deck = {json.dumps(str(deck))}\nminutes = 60\n")


def first_run(rundir, log=print):
    """The run folder of a signoff sim of rate.toml; its files must all be new."""
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH")
    run = REPO / "build" / "signoff" / f"{NAME}.sim.{BENCH}"
    folder = run / "spec" / BENCH / CORNER
    command = ["signoff", "sim", str(rundir / "rate.toml"), BENCH, "--corner", CORNER]
    log(f"{' '.join(command)}, into {folder}")
    start = time.time()

    # Let it exit non-zero, because the deck prints no figure for signoff to read
    with open(rundir / "signoff.log", "w") as out:
        subprocess.run(command, cwd=REPO, stdout=out, stderr=subprocess.STDOUT)
    log(f"signoff sim took {time.time() - start:.0f} s")

    for path in [folder / "run.log"] + [folder / name for name in FILES[:2]] + [run / "spice" / ".spiceinit"]:
        if not path.is_file():
            raise BenchError(f"signoff sim left no {path}; see {rundir / 'signoff.log'}")
        if path.stat().st_mtime < start - 1:
            raise BenchError(f"{path} is older than this run; see {rundir / 'signoff.log'}")
    bad = error_line((folder / "run.log").read_text(errors="replace"))
    if bad:
        raise BenchError(f"{folder / 'run.log'}: ngspice: {bad}")
    if ".include cells.spice" not in (folder / "run.sp").read_text(errors="replace").splitlines():
        raise BenchError(f"{folder / 'run.sp'} does not include cells.spice")
    return folder, run / "spice" / ".spiceinit"


def make_copies(rundir, folder, spiceinit):
    """The signed and the joined copy of the first run under `rundir`, and their VSS counts."""
    joined_text, counts = join_vss((folder / "cells.spice").read_text(errors="replace"))
    for copy in COPIES:
        target = rundir / copy
        target.mkdir()
        shutil.copy(folder / "run.sp", target / "run.sp")
        shutil.copy(spiceinit, target / ".spiceinit")
        if copy == "signed":
            shutil.copy(folder / "cells.spice", target / "cells.spice")
        else:
            (target / "cells.spice").write_text(joined_text)
    return counts


def measure(rundir, pairs, stop_ns, log=print):
    """The figure lines of a study into a new RUNDIR; rate.txt is written only when every step passed."""
    if pairs < 1:
        raise BenchError(f"{pairs} pairs: give at least one")
    rundir = Path(rundir).resolve()
    if rundir.exists() and not rundir.is_dir():
        raise BenchError(f"{rundir} is not a folder")
    commit = ngspice.commit(REPO)
    deck = cut_deck(DECK.read_text(), stop_ns)
    rundir = new_folder(rundir)

    # Deck and configuration
    (rundir / "rate.sp").write_text(deck)
    (rundir / "rate.toml").write_text(config_text(rundir / "rate.sp"))

    folder, spiceinit = first_run(rundir, log)
    counts = make_copies(rundir, folder, spiceinit)
    for copy in COPIES:
        log(f"{copy}: {counts[copy][0]} resistors with both ends on VSS, {counts[copy][1]} VSS nodes")

    runs = run_pairs(rundir, pairs, log)
    figures = summary(runs)
    for copy in COPIES:
        figures += [(f"{copy}_vss_resistors", str(counts[copy][0]), "resistors"),
                    (f"{copy}_vss_nodes", str(counts[copy][1]), "nodes")]
    figures += [("pairs", str(pairs), "pairs"), ("stop", f"{stop_ns + MARGIN_NS:.6g}", "ns"),
                ("commit", commit, "")]
    lines = figure_lines(figures)

    # Write rate.txt whole or not at all
    partial = rundir / "rate.txt.part"
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(rundir / "rate.txt")
    return lines

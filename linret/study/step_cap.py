"""Step-cap study of the pattern bench."""
import argparse
import re
import sys
from pathlib import Path

from ..cells.gc3t import Gc3tParams
from ..ngspice import BenchError, read_columns
from ..post.pattern import figures, parse_rows, reads, schedule, write_times
from ..post.write import write_level

CAPS = ("0p01", "0p1", "0p2", "0p5", "1")
REFERENCE = "0p01"
LIMIT_PCT = 1.0
RUSAGE = re.compile(r"^Transient (analysis time|timepoints|iterations) = (\S+)", re.MULTILINE)


def timings(folder, vdd, rows):
    """{edge: ns} of every timed write and every read of a 1 in one run."""
    folder = Path(folder)
    record = Gc3tParams()
    cycles = schedule(rows)
    sweep = read_columns(folder / "sweep.dat", ["v-sweep", "id_mw"])
    level = write_level(sweep["v-sweep"], sweep["id_mw"], record.w_write, record.l_write)
    times, _ = write_times(folder, vdd, level, cycles, rows)
    accesses = reads(folder, vdd, cycles)[0]
    out = {f"write {b.which}": b.value for _, b in times}
    out.update({f"read {b.which}": b.value for b in accesses})
    return out


def deviation(reference, other):
    """(percent, edge) of the largest difference of `other` from `reference`, over the same edges."""
    if not reference:
        raise BenchError("the reference run times no edge")
    if set(reference) != set(other):
        raise BenchError(f"the runs time different edges: {sorted(set(reference) ^ set(other))[:3]}")
    worst = max(reference, key=lambda k: abs(other[k] - reference[k]) / reference[k])
    return abs(other[worst] - reference[worst]) / reference[worst] * 100, worst


def rusage(log):
    """(seconds, points, iterations) of a run's transient, from its log."""
    found = {name: float(value) for name, value in RUSAGE.findall(Path(log).read_text(errors="replace"))}
    if len(found) != 3:
        raise BenchError(f"{log} does not give the transient's time, points and iterations")
    return found["analysis time"], int(found["timepoints"]), int(found["iterations"])


def change(reference, value):
    """The change of a figure from its reference, in percent."""
    if reference <= 0:
        raise BenchError(f"reference figure {reference} is not positive")
    return (value - reference) / reference * 100


def coarsest(changes):
    """The coarsest cap before the first whose write_ns or read_ns moves more than 1 %, from
    (cap, write change, read change) rows that run from the finest cap to the coarsest."""
    kept = None
    for cap, write, read in changes:
        if abs(write) > LIMIT_PCT or abs(read) > LIMIT_PCT:
            break
        kept = cap
    if kept is None:
        raise BenchError("even the finest cap moves a figure by more than 1 %")
    return kept


def report(study, vdd, rows):
    """The study's table in Markdown, and the coarsest cap that keeps write_ns and read_ns within 1 %."""
    study = Path(study)
    runs = {}
    for cap in CAPS:
        folder = study / cap
        if not folder.is_dir():
            raise BenchError(f"no run folder {folder}")
        runs[cap] = (timings(folder, vdd, rows), figures(folder, vdd, rows)[0], rusage(folder / "run.log"))
    reference, (_, base, _) = runs[REFERENCE][0], runs[REFERENCE]
    lines = ["| step cap, ns | write_ns | change | read_ns | change | largest change of one write | "
             "of one read | transient, s | points | iterations |", "|---|---|---|---|---|---|---|---|---|---|"]
    changes = []
    for cap in CAPS:
        times, values, (seconds, points, iterations) = runs[cap]
        w = deviation({k: v for k, v in reference.items() if k.startswith("write")},
                      {k: v for k, v in times.items() if k.startswith("write")})
        r = deviation({k: v for k, v in reference.items() if k.startswith("read")},
                      {k: v for k, v in times.items() if k.startswith("read")})
        write, read = values["write_ns"][0], values["read_ns"][0]
        dw, dr = change(base["write_ns"][0], write), change(base["read_ns"][0], read)
        changes.append((cap.replace("p", "."), dw, dr))
        lines.append(f"| {cap.replace('p', '.')} | {write:.4f} | {dw:+.2f} % | {read:.4f} | {dr:+.2f} % | "
                     f"{w[0]:.2f} % ({w[1].split(' ', 1)[1]}) | {r[0]:.2f} % ({r[1].split(' ', 1)[1]}) | "
                     f"{seconds:.1f} | {points} | {iterations} |")
    return "\n".join(lines), coarsest(changes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m linret.study.step_cap",
                                     description="Compare the pattern bench's delays at each step cap with a 10 ps run.")
    parser.add_argument("study")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rows", default="0,15")
    args = parser.parse_args(argv)
    try:
        table, kept = report(args.study, args.vdd, parse_rows(args.rows))
        print(table)
        print(f"\ncoarsest cap that keeps write_ns and read_ns within {LIMIT_PCT:g} % of the 10 ps run: {kept} ns")
    except BenchError as err:
        print(f"step_cap: {args.study}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

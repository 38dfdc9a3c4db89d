"""Step-cap study of the pattern bench."""
import argparse
import re
import sys
from pathlib import Path

from .ngspice import BenchError
from .pattern import figures, schedule, write_times, reads
from .write import read_columns, write_level
from ..cells.gc3t import Gc3tParams

CAPS = ("0p01", "0p1", "0p5", "1")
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


def report(study, vdd, rows):
    """The study's table in Markdown, and the coarsest cap that keeps both delays within 1 %."""
    study = Path(study)
    runs = {}
    for cap in CAPS:
        folder = study / cap
        if not folder.is_dir():
            raise BenchError(f"no run folder {folder}")
        runs[cap] = (timings(folder, vdd, rows), figures(folder, vdd, rows)[0], rusage(folder / "run.log"))
    reference = runs[REFERENCE][0]
    lines = ["| step cap, ns | write_ns | read_ns | largest write change | largest read change | "
             "transient, s | points | iterations |", "|---|---|---|---|---|---|---|---|"]
    kept = REFERENCE
    for cap in CAPS:
        times, values, (seconds, points, iterations) = runs[cap]
        w = deviation({k: v for k, v in reference.items() if k.startswith("write")},
                      {k: v for k, v in times.items() if k.startswith("write")})
        r = deviation({k: v for k, v in reference.items() if k.startswith("read")},
                      {k: v for k, v in times.items() if k.startswith("read")})
        if w[0] <= LIMIT_PCT and r[0] <= LIMIT_PCT:
            kept = cap
        lines.append(f"| {cap.replace('p', '.')} | {values['write_ns'][0]:.4f} | {values['read_ns'][0]:.4f} | "
                     f"{w[0]:.3f} % ({w[1].split(' ', 1)[1]}) | {r[0]:.3f} % ({r[1].split(' ', 1)[1]}) | "
                     f"{seconds:.1f} | {points} | {iterations} |")
    return "\n".join(lines), kept.replace("p", ".")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m linret.bench.step_cap",
                                     description="Compare the pattern bench's delays at each step cap with a 10 ps run.")
    parser.add_argument("study")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rows", default="0,15")
    args = parser.parse_args(argv)
    try:
        try:
            rows = tuple(int(r) for r in args.rows.split(","))
        except ValueError:
            raise BenchError(f"rows {args.rows!r} are not numbers separated by commas") from None
        table, kept = report(args.study, args.vdd, rows)
        print(table)
        print(f"\ncoarsest cap within {LIMIT_PCT:g} % of the 10 ps run: {kept} ns")
    except BenchError as err:
        print(f"step_cap: {args.study}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

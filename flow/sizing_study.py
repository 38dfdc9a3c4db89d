"""gc3t sizing study."""
import argparse
import os
import sys
import time
from pathlib import Path

from linret import ngspice
from linret.ngspice import BenchError
from linret.study import sizing


def versions():
    lib = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    rev = next((l.strip("* \n") for l in lib.open() if "Revision" in l), "no revision line") if lib.is_file() else "none"
    return ngspice.commit(sizing.REPO), ngspice.version(), rev


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing_study")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run")
    run.add_argument("study")
    run.add_argument("--jobs", type=int, default=4)
    run.add_argument("--solver", choices=("klu", "sparse"), default="klu")
    tables = sub.add_parser("tables")
    tables.add_argument("study")
    attempts = sub.add_parser("attempts")
    attempts.add_argument("study")
    attempts.add_argument("--jobs", type=int, default=4)
    attempts_table = sub.add_parser("attempts-table")
    attempts_table.add_argument("study")
    corners = sub.add_parser("corners")
    corners.add_argument("study")
    corners.add_argument("cell")
    corners.add_argument("--netlist", choices=("schematic", "extracted"), default="extracted")
    writes = sub.add_parser("writes", help="the write under DR9r on every extracted cell (new STUDY)")
    writes.add_argument("study")
    writes.add_argument("--jobs", type=int, default=4)
    writes.add_argument("--solver", choices=("klu", "sparse"), default="klu")
    writes_table = sub.add_parser("writes-table")
    writes_table.add_argument("study")
    compare = sub.add_parser("compare", help="the write times of two studies, within 1 %")
    compare.add_argument("first")
    compare.add_argument("second")
    beside = sub.add_parser("beside", help="write.sp's write times at ss, 3.0 V of studies side by side")
    beside.add_argument("studies", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command in ("run", "attempts", "writes"):
            if not 1 <= args.jobs <= 8:
                raise BenchError(f"--jobs {args.jobs}: give 1 to 8")
            start = time.time()
            commit, spice, rev = versions()
            solver = getattr(args, "solver", "klu")
            if args.command == "attempts":
                failed = sizing.attempts_run(args.study, args.jobs)
            else:
                run = {"run": sizing.study_run, "writes": sizing.writes_run}[args.command]
                failed = run(args.study, args.jobs, solver)
            lines = [f"commit: {commit}", f"ngspice: {spice}", f"cornerMOShv.lib: {rev}", f"solver: {solver}",
                     f"jobs: {args.jobs}, wall: {time.time() - start:.0f} s", f"failed runs: {len(failed)}"]
            lines += failed
            (Path(args.study) / "runs.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(lines))
            return 1 if failed else 0
        if args.command == "compare":
            text, misses = sizing.compare_writes(args.first, args.second)
            print(text)
            print(f"\n{len(misses)} runs differ by more than 1 % or in a bound flag")
            print("\n".join(misses))
            return 1 if misses else 0
        if args.command == "beside":
            for corner in sizing.SLOW_WRITE:
                print(f"write.sp at {corner.name}, extracted\n\n{sizing.beside_table(args.studies, corner=corner)}\n")
            return 0
        if args.command == "writes-table":
            print(sizing.writes_table(args.study))
        elif args.command == "attempts-table":
            print(sizing.attempts_table(args.study))
        elif args.command == "corners":
            print(sizing.corner_table(args.study, args.cell, args.netlist))
            print()
            print(sizing.write_corner_table(args.study, args.cell, args.netlist))
        else:
            print(sizing.report(args.study))
    except BenchError as err:
        print(f"sizing_study: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

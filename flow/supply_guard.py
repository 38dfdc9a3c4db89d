"""IR and electromigration guard of the tile's supplies."""
import argparse
import sys
from pathlib import Path

# Import this tree's linret, because the venv's development install may point at another tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from linret.ngspice import BenchError    # noqa: E402
from linret.checks import supply               # noqa: E402
from linret.tech import TechError              # noqa: E402


def progress(line):
    print(f"supply_guard: {line}", flush=True)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"supply_guard: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="supply_guard",
                    description="Worst IR drop and electromigration margin of the tile's "
                                "supplies in an extracted netlist.")
    parser.add_argument("netlist", help="flat extracted netlist of gcram16")
    parser.add_argument("--design", required=True, choices=sorted(supply.DESIGNS),
                        help="supply network: tree (drawn now) or mesh (the earlier one)")
    parser.add_argument("rundir", help="a new or empty folder outside the repository")
    args = parser.parse_args(argv)
    try:
        lines, paths, failed = supply.guard(args.netlist, args.design, args.rundir, progress)
    except (BenchError, TechError, OSError) as err:
        print(f"supply_guard: {err}", file=sys.stderr)
        return 1
    print("\n".join(f"path {line}" for line in paths))
    print("\n".join(lines))
    if failed:
        print(f"supply_guard: fails: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

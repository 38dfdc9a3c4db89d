"""Simulation cost of the tile's VSS network."""
import argparse
import sys
from pathlib import Path

# Import this tree's linret, because the venv's development install may point at another tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from linret.ngspice import BenchError    # noqa: E402
from linret.checks import rate                 # noqa: E402


def progress(line):
    print(f"supply_rate: {line}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="supply_rate",
                                     description="Time the pattern bench on the extracted tile with its VSS "
                                                 "network as extracted and joined into one node.")
    parser.add_argument("rundir", help="a new or empty folder outside the repository")
    parser.add_argument("--pairs", type=int, default=5, help="runs of each copy, in turn (default 5)")
    parser.add_argument("--stop", type=float, default=60.0, help="simulated time in ns (default 60)")
    args = parser.parse_args(argv)
    try:
        lines = rate.measure(args.rundir, args.pairs, args.stop, progress)
    except (BenchError, OSError) as err:
        print(f"supply_rate: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

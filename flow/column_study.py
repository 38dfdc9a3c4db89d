"""Column characterisation study."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

from linret import ngspice
from linret.ngspice import BenchError
from linret.study import column_study


def versions():
    signoff = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip() or "unknown"
    return ngspice.commit(column_study.REPO), signoff, ngspice.version()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_study")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="every column bench on both netlists into a new STUDY folder")
    run.add_argument("study")
    run.add_argument("--bench", action="append", choices=column_study.BENCHES,
                     help="only this bench (again for more)")
    run.add_argument("--netlist", action="append", choices=column_study.NETLISTS,
                     help="only this netlist (again for more)")
    tables = sub.add_parser("tables", help="the tables of a STUDY in Markdown")
    tables.add_argument("study")
    hand = sub.add_parser("hand", help="the read-access hand calculation of a STUDY")
    hand.add_argument("study")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            start = time.time()
            commit, signoff, spice = versions()
            lines, failed = column_study.study_run(args.study, tuple(args.bench or column_study.BENCHES),
                                                   tuple(args.netlist or column_study.NETLISTS))
            head = [f"commit: {commit}", f"signoff: {signoff}", f"ngspice: {spice}",
                    f"wall: {time.time() - start:.0f} s", f"failed runs: {len(failed)}"]
            text = "\n".join(head + failed + lines) + "\n"
            (Path(args.study) / "runs.txt").write_text(text)
            print(text, end="")
            return 1 if failed else 0
        if args.command == "tables":
            print(column_study.report(args.study))
        else:
            print(column_study.hand_report(args.study))
    except BenchError as err:
        print(f"column_study: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

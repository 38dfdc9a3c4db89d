"""Own rule check of the built GDS files."""
import sys
from pathlib import Path

from linret.checks import rules
from linret.checks.command import Parser, check_each, count, shown

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"


def main(argv=None):
    parser = Parser(prog="rulecheck", description="LU.b and the space beside wide lines, measured on GDS files",
                    epilog="Exits 1 when a figure is past its limit or a GDS file cannot be read, else 0.")
    parser.add_argument("gds", nargs="*", help="GDS files (default: every build/gds/*.gds)")
    args = parser.parse_args(argv)

    # Collect the files
    paths = [Path(name) for name in args.gds] or sorted(BUILT.glob("*.gds"))
    if not paths:
        print(f"rulecheck: error: no GDS file in {shown(BUILT)}; run make gds first", file=sys.stderr)
        return 1
    try:
        rules.tech_rules()
    except (ValueError, OSError) as err:
        print(f"rulecheck: error: {err}", file=sys.stderr)
        return 1

    # Measure each file
    past = 0
    failed_files = set()

    def add(name, reports, seconds):
        nonlocal past
        for report in reports:
            print("\n".join(rules.report_lines(report, seconds)), flush=True)
            past += len(report.failed)
            if report.failed:
                failed_files.add(name)

    unreadable = check_each("rulecheck", paths, rules.check_file, rules.RuleCheckError, add)

    # Summary
    if past or unreadable:
        problems = []
        if past:
            problems.append(f"{count(past, 'figure')} past a limit in {count(len(failed_files), 'file')}")
        if unreadable:
            problems.append(f"{count(unreadable, 'file')} unreadable")
        print(f"rulecheck: FAIL, {count(len(paths), 'file')}, {', '.join(problems)}")
        return 1
    print(f"rulecheck: {count(len(paths), 'file')}, 0 past a limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Guard ring check of built GDS files."""
import sys
from pathlib import Path

from linret.checks import rings
from linret.checks.command import Parser, check_each, count

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "build" / "gds" / "gcram16.gds"


def main(argv=None):
    parser = Parser(prog="ringcheck", description="ptap rings around N+ Activ and ntap rings around N-wells, "
                                                  "checked on GDS files",
                    epilog="Exits 1 when a ring is missing, open, uncontacted or too close, or a GDS file "
                           "cannot be read, else 0.")
    parser.add_argument("gds", nargs="*", help="GDS files (default: build/gds/gcram16.gds)")
    args = parser.parse_args(argv)

    # Read the limits
    paths = [Path(name) for name in args.gds] or [TILE]
    try:
        rings.tech_limits()
    except (ValueError, OSError) as err:
        print(f"ringcheck: error: {err}", file=sys.stderr)
        return 1
    print(f"ringcheck: {count(len(paths), 'file')}, limits from {rings.TECH}", flush=True)

    # Check each file
    totals = dict(rings=0, failed_rings=0, regions=0, loose_shapes=0, wells=0, loose_wells=0)
    def add(name, report, seconds):
        print("\n".join(rings.report_lines(report, seconds)), flush=True)
        totals["rings"] += len(report.rings)
        totals["failed_rings"] += len(report.failed_rings)
        totals["regions"] += len(report.regions)
        totals["loose_shapes"] += report.loose_shapes
        totals["wells"] += len(report.wells)
        totals["loose_wells"] += report.loose_wells

    unreadable = check_each("ringcheck", paths, rings.check_file, rings.RingCheckError, add)

    # Summary
    found = (f"{count(len(paths), 'file')}, {count(totals['rings'], 'ring')}, "
             f"{count(totals['regions'], 'N+ region')}, {count(totals['wells'], 'N-well')}")
    problems = []
    if totals["failed_rings"]:
        problems.append(f"{count(totals['failed_rings'], 'ring')} failing")
    if totals["loose_shapes"]:
        problems.append(f"{totals['loose_shapes']} N+ Activ in no ptap ring")
    if totals["loose_wells"]:
        problems.append(f"{count(totals['loose_wells'], 'N-well')} in no ntap ring")
    if unreadable:
        problems.append(f"{count(unreadable, 'file')} unreadable")
    if problems:
        print(f"ringcheck: FAIL, {found}, {', '.join(problems)}")
        return 1
    print(f"ringcheck: {found}, every one held and clear")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""linret command line."""
import argparse
import sys
from dataclasses import replace

from . import gds
from .cells import CELLS, bit_array, gcram16
from .grid import Grid
from .prim import examples
from .tech import TECH

# Every cell of the library that `linret build` makes, with its parameter changes.
LIBRARY = [("pin_probe", {}), ("gc3t", {}), ("gc3t", {"l_write": 0.45}), ("gc3t", {"cs_extra": 3.0}),
           ("wdrv", {}), ("rbl_pre", {}), ("sense_inv", {}), ("column", {})]


def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def whole(text):
    try:
        value = int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not 1 or more")
    return value


def make(name, changes, out):
    """Build one cell and write its GDS (read back) and schematic; return the cell."""
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}: linret builds {', '.join(sorted(CELLS))}")
    module = CELLS[name]
    grid = Grid.load(TECH)
    record = module.PARAMS()
    unknown = set(changes) - set(record.__dataclass_fields__)
    if unknown:
        raise ValueError(f"cell {name} has no parameter {', '.join(sorted(unknown))}")
    cell = module.build(grid, replace(record, **changes))
    return cell, gds.write_views(cell, grid, out)


class Parser(argparse.ArgumentParser):
    """Reports bad input in one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = Parser(prog="linret", description="SG13G2 3.3 V layout generator",
                    formatter_class=argparse.RawDescriptionHelpFormatter,
                    epilog="examples:\n  linret cell gc3t --wl 0.45 --cs-extra 0\n"
                           "  linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv\n"
                           "  linret tile --placement tests/cases/array16.csv\n"
                           "  linret build")
    sub = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    one = sub.add_parser("cell", help="build one cell")
    one.add_argument("name")
    one.add_argument("--wl", type=number, help="gc3t: write device gate length, um")
    one.add_argument("--cs-extra", type=number, help="gc3t: extra storage-node capacitance, fF")
    one.add_argument("--out", default="build", help="output folder (layout in OUT/gds, schematic in OUT/spice)")
    arrayed = sub.add_parser("array", help="build an array of one cell from a placement file (docs/array.md)")
    arrayed.add_argument("--cell", required=True, help="the arrayed cell: gc3t")
    arrayed.add_argument("--rows", required=True, type=whole, help="rows of cells")
    arrayed.add_argument("--cols", required=True, type=whole, help="columns of cells")
    arrayed.add_argument("--placement", required=True, help="placement file: cell,row,col,x_um,y_um,orient")
    arrayed.add_argument("--out", default="build", help="output folder (layout in OUT/gds, schematic in OUT/spice)")
    tiled = sub.add_parser("tile", help="build the gcram16 tile around the array of a placement file (docs/tile.md)")
    tiled.add_argument("--placement", default=gcram16.PLACEMENT,
                       help=f"placement file of the 16 x 16 array (default {gcram16.PLACEMENT})")
    tiled.add_argument("--out", default="build", help="output folder (layout in OUT/gds, schematic in OUT/spice)")
    every = sub.add_parser("build", help="build every cell of the library")
    every.add_argument("--out", default="build", help="output folder (layout in OUT/gds, schematic in OUT/spice)")
    args = parser.parse_args(argv)
    try:
        if args.command == "cell":
            changes = {}
            if args.wl is not None:
                changes["l_write"] = args.wl
            if args.cs_extra is not None:
                changes["cs_extra"] = args.cs_extra
            if changes and args.name != "gc3t":
                raise ValueError(f"--wl and --cs-extra are gc3t options, not {args.name}'s")
            jobs = [(args.name, changes)]
        elif args.command in ("array", "tile"):
            grid = Grid.load(TECH)
            if args.command == "array":
                cell = bit_array.build(grid, args.cell, args.rows, args.cols, args.placement)
            else:
                cell = gcram16.build(grid, args.placement)
            jobs = []
        else:
            jobs = LIBRARY
        made = [make(name, changes, args.out) for name, changes in jobs]
        if args.command in ("array", "tile"):
            made.append((cell, cell.write(grid, args.out)))
        if args.command == "build":
            grid = Grid.load(TECH)
            made += [(cell, cell.write(grid, args.out)) for cell in examples.build(grid)]
        for cell, manifest in made:
            print(f"{cell.name}: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um = {cell.area_um2:.3f} um2, "
                  f"{len(manifest['cells'])} cells, {gds.BACKEND_SHORT}")
    except (ValueError, RuntimeError, OSError) as err:
        print(f"linret: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Grid index tables of a cell."""
import sys
from dataclasses import replace

from laygo2.object.physical import Instance, Pin

from linret.geometry import box_of
from linret.cells import CELLS
from linret.grid import Grid
from linret.tech import TECH


def tables(cell, grid, routing="m1m2"):
    rg = grid.routing_grid(routing)
    vertical, horizontal = rg.vlayer[0][0], rg.hlayer[0][0]
    m1, m2 = grid.tracks[horizontal], grid.tracks[vertical]
    step = grid.manufacturing
    lines = [f"{cell.name}: {cell.width} x {cell.height} nm = {cell.width // m2.pitch} {m2.metal} pitches "
             f"x {cell.height // m1.pitch} {m1.metal} pitches", "",
             "| template | placement index [m, n] | origin, nm |", "|---|---|---|"]
    pins = []
    for item in cell.design.elements.values():
        if isinstance(item, Instance):
            x, y = (int(v) for v in item.xy.tolist())
            lines.append(f"| {item.cellname} | [{x // step}, {y // step}] | ({x}, {y}) |")
        elif isinstance(item, Pin):
            pins.append(item)
    lines += ["", f"| port | metal | tracks on {routing} [m, n] to [m, n] | box, nm |", "|---|---|---|---|"]
    for pin in pins:
        x0, y0, x1, y1 = box_of(pin)
        metal = pin.layer[0]
        if metal == vertical:
            ends = [((x0 + x1) // 2, y0), ((x0 + x1) // 2, y1)]
        else:
            ends = [(x0, (y0 + y1) // 2), (x1, (y0 + y1) // 2)]
        mn = []
        for x, y in ends:
            m, n = m2.index(x), m1.index(y)
            if m is None or n is None:
                raise ValueError(f"{cell.name}: port {pin.netname} ends at ({x}, {y}) nm, off the {routing} tracks")
            mn.append(f"[{m}, {n}]")
        lines.append(f"| {pin.netname} | {metal} | {mn[0]} to {mn[1]} | ({x0}, {y0}, {x1}, {y1}) |")
    return "\n".join(lines)


def main(argv):
    args = list(argv)
    changes = {}
    if len(args) == 3 and args[1] == "--wl":
        changes["l_write"] = args.pop()
        args.pop()
    if len(args) != 1:
        print("grid_table: usage: python flow/grid_table.py CELL [--wl UM]", file=sys.stderr)
        return 2
    name = args[0]
    try:
        if name not in CELLS:
            raise ValueError(f"unknown cell {name!r}")
        grid = Grid.load(TECH)
        module = CELLS[name]
        print(tables(module.build(grid, replace(module.PARAMS(), **changes)), grid))
    except (ValueError, TypeError) as err:
        print(f"grid_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""IR drop and electromigration of the tile's supplies."""
import csv
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy

from ..ngspice import KIT, BenchError, figure_lines, kit_spiceinit, parse_log, run_batch, spice_number, void
from ..post.column import JUNCTION, net_capacitance
from ..study.results import new_folder
from ..cells import gcram16
from ..cells.bit_array import GROUP
from ..cells.gcram16 import STACK_ROWS, STRAP_TRACKS
from ..grid import Grid

VSS, VDD = "VSS", "VDD"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
CELL_NET = re.compile(r"^XR(\d+)C(\d+)_(\w+)$")
VOLTS = 3.6
IR_LIMIT_V = 0.030
TIE_V = 1e-12
CORNER, TEMP = "ff", -40
READ_S = 21.5e-9
WRITE_S = 11e-9
LEF = Path(KIT) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TECH = "sg13g2_hv"
TIMEOUT_S = 600
REPO = Path(__file__).resolve().parents[2]


def net_of(node):
    """The net of a piece: the part of its name before "__", in capitals."""
    return node.split("__", 1)[0].upper()


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    return path.read_text(errors="replace")


def elements(text, name):
    """(line number, words) of every element line of a flat netlist."""
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] == "+":
            raise BenchError(f"{name} line {number}: continuation lines are not read")
        yield number, words


def two_node_value(words, number, name, what):
    """The value of a resistor line, which must hold two nodes and a SPICE number."""
    if len(words) < 4:
        raise BenchError(f"{name} line {number}: {what} {words[0]} needs two nodes and a value")
    try:
        return spice_number(words[3])
    except BenchError:
        raise BenchError(f"{name} line {number}: {what} value {words[3]!r} is not a SPICE number") from None


# Network

class Resistor(NamedTuple):
    name: str
    a: str
    b: str
    ohms: float
    line: int


@dataclass
class Network:
    """The resistors of one net and every piece of the net that the netlist names."""
    net: str
    nodes: list
    resistors: list

    def __post_init__(self):
        self.index = {node: i for i, node in enumerate(self.nodes)}


def parse(text, net, name="netlist"):
    """The resistor network of `net` in a flat netlist."""
    net = net.upper()
    nodes, seen, resistors = [], set(), []
    for number, words in elements(text, name):
        if words[0][0] in "Rr":
            ohms = two_node_value(words, number, name, "resistor")
            if net_of(words[1]) == net and net_of(words[2]) == net:
                if ohms <= 0:
                    raise BenchError(f"{name} line {number}: resistor {words[0]} of {words[3]} ohms")
                resistors.append(Resistor(words[0], words[1], words[2], ohms, number))
        for node in words[1:5] if words[0][0] in "Xx" else words[1:3]:
            if net_of(node) == net and node not in seen:
                seen.add(node)
                nodes.append(node)
    if not nodes:
        raise BenchError(f"{name}: no piece of net {net}")
    return Network(net, nodes, resistors)


class Solution:
    """Node drops (V) of one DC solve and the current (A) of every resistor, a to b.

    The currents run toward the source, which is their true direction on VSS; on VDD they
    run the other way.
    """

    def __init__(self, network, source, volts):
        self.network = network
        self.source = source
        self.volts = volts
        a = numpy.array([network.index[r.a] for r in network.resistors], dtype=int)
        b = numpy.array([network.index[r.b] for r in network.resistors], dtype=int)
        ohms = numpy.array([r.ohms for r in network.resistors])
        self.currents = (volts[a] - volts[b]) / ohms if len(ohms) else numpy.zeros(0)
        self.outflow = numpy.zeros(len(network.nodes))
        numpy.add.at(self.outflow, a, self.currents)
        numpy.add.at(self.outflow, b, -self.currents)

    def drop(self, node):
        return float(self.volts[self.network.index[node]])

    def leaving(self, node):
        """The current that leaves `node` through its resistors."""
        return float(self.outflow[self.network.index[node]])

    def resistor_currents(self):
        """(resistor, A from a to b) of every resistor of the network."""
        return list(zip(self.network.resistors, (float(i) for i in self.currents)))


def reachable(network, source):
    neighbours = {node: [] for node in network.nodes}
    for r in network.resistors:
        neighbours[r.a].append(r.b)
        neighbours[r.b].append(r.a)
    seen, stack = {source}, [source]
    while stack:
        for nxt in neighbours[stack.pop()]:
            if nxt not in seen:
                seen.add(nxt)
                stack.append(nxt)
    return seen


def solve(network, source, loads):
    """The drops of every node for DC `loads` {node: A}, with `source` held at 0.

    A load on VSS is the current that flows into the net at its node; one on
    VDD is the current drawn out of it. Both give a positive drop.
    """
    if source not in network.index:
        raise BenchError(f"net {network.net}: no source node {source}")
    for node in loads:
        if node not in network.index:
            raise BenchError(f"net {network.net}: load on {node}, which is not a piece of the net")
    seen = reachable(network, source)
    lost = [node for node in network.nodes if node not in seen]
    if lost:
        more = f" and {len(lost) - 1} more" if len(lost) > 1 else ""
        raise BenchError(f"net {network.net}: piece {lost[0]}{more} cannot be reached from {source}")

    # Conductance matrix
    size = len(network.nodes)
    a = numpy.array([network.index[r.a] for r in network.resistors], dtype=int)
    b = numpy.array([network.index[r.b] for r in network.resistors], dtype=int)
    g = numpy.array([1.0 / r.ohms for r in network.resistors])
    matrix = numpy.zeros((size, size))
    numpy.add.at(matrix, (a, a), g)
    numpy.add.at(matrix, (b, b), g)
    numpy.add.at(matrix, (a, b), -g)
    numpy.add.at(matrix, (b, a), -g)
    rhs = numpy.zeros(size)
    for node, amps in loads.items():
        rhs[network.index[node]] += amps
    keep = numpy.array([i for i in range(size) if i != network.index[source]], dtype=int)
    volts = numpy.zeros(size)
    if len(keep):
        # Scale by the diagonal, because the netlists hold resistors from 0.04 ohm to 1e15 ohm
        reduced = matrix[numpy.ix_(keep, keep)]
        scale = 1.0 / numpy.sqrt(numpy.diag(reduced))
        try:
            x = numpy.linalg.solve(reduced * scale[:, None] * scale[None, :], rhs[keep] * scale)
        except numpy.linalg.LinAlgError as err:
            raise BenchError(f"net {network.net}: the DC solve failed: {err}") from None
        volts[keep] = x * scale
    return Solution(network, source, volts)


def worst(solution, nodes):
    """(node, V) of the largest drop over `nodes`; the first of drops equal within TIE_V.

    Drops that are equal in exact arithmetic differ in their last bits by the
    machine's LAPACK, so a bare comparison would pick either.
    """
    if not nodes:
        raise BenchError(f"net {solution.network.net}: no nodes to check")
    found = None
    for node in nodes:
        volts = solution.drop(node)
        if found is None or volts > found[1] + TIE_V:
            found = (node, volts)
    return found


def ir_pass(volts, limit=IR_LIMIT_V):
    return volts <= limit


# Devices

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float    # um
    l: float    # um
    line: int

    @property
    def kind(self):
        return MODELS[self.model]

    def ends(self, net):
        """The pieces of the drain and source that lie on `net`."""
        return [node for node in (self.drain, self.source) if net_of(node) == net]

    def joins(self, one, other):
        return {net_of(self.drain), net_of(self.source)} == {one, other}

    def pieces(self, net):
        return [node for node in (self.drain, self.gate, self.source, self.bulk) if net_of(node) == net]

    def size(self):
        return self.model, self.w, self.l


def devices(text, name="netlist"):
    found = []
    for number, words in elements(text, name):
        if words[0][0] not in "Xx":
            continue
        if len(words) < 6:
            raise BenchError(f"{name} line {number}: device {words[0]} needs four nodes and a model")
        if words[5] not in MODELS:
            raise BenchError(f"{name} line {number}: device {words[0]} of model {words[5]} is not read")
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        sizes = []
        for key in ("w", "l"):
            if key not in params:
                raise BenchError(f"{name} line {number}: device {words[0]} has no {key}=")
            try:
                sizes.append(round(spice_number(params[key]) * 1e6, 6))
            except BenchError:
                raise BenchError(f"{name} line {number}: device {words[0]} {key}={params[key]} "
                                 "is not a SPICE number") from None
        found.append(Device(words[0], words[5], *words[1:5], *sizes, number))
    return found


@dataclass
class Tile:
    """The devices that load the supplies, by cell and by column."""
    rows: int
    cols: int
    storage: dict       # (row, col): MS
    read: dict          # (row, col): MR
    pull_down: dict     # col: [wdrv output nmos]
    pull_up: dict       # col: [wdrv output pmos]
    precharge: dict     # col: [precharge pmos]
    periphery: list

    def cell_vss(self, row, col):
        return self.storage[row, col].ends(VSS)[0]


def one_end(device, net, name):
    ends = device.ends(net)
    if len(ends) != 1:
        raise BenchError(f"{name} line {device.line}: device {device.name} has {len(ends)} ends on {net}, not one")
    return device


def find_tile(found, name="netlist"):
    storage, read = {}, {}
    for device in found:
        cell = CELL_NET.match(net_of(device.gate))
        if device.kind == "nmos" and cell and cell.group(3) == "SN":
            key = int(cell.group(1)), int(cell.group(2))
            if key in storage:
                raise BenchError(f"{name} line {device.line}: a second storage device {device.name} "
                                 f"for XR{key[0]}C{key[1]}")
            storage[key] = one_end(device, VSS, name)
    if not storage:
        raise BenchError(f"{name}: no storage device (an nmos with its gate on XRnCm_SN)")
    rows = max(r for r, _ in storage) + 1
    cols = max(c for _, c in storage) + 1
    for r in range(rows):
        for c in range(cols):
            if (r, c) not in storage:
                raise BenchError(f"{name}: no storage device for XR{r}C{c}")
    for device in found:
        for end in (device.drain, device.source):
            cell = CELL_NET.match(net_of(end))
            if device.kind == "nmos" and cell and cell.group(3) == "X":
                key = int(cell.group(1)), int(cell.group(2))
                if device.joins(f"XR{key[0]}C{key[1]}_X", f"RBL[{key[1]}]"):
                    read[key] = device
    for key in storage:
        if key not in read:
            raise BenchError(f"{name}: no read device for XR{key[0]}C{key[1]}")

    # Column periphery
    columns = {"pull_down": {}, "pull_up": {}, "precharge": {}}
    for c in range(cols):
        wanted = {"pull_down": lambda d: d.kind == "nmos" and d.joins(f"WBL[{c}]", VSS),
                  "pull_up": lambda d: d.kind == "pmos" and d.joins(f"WBL[{c}]", VDD),
                  "precharge": lambda d: d.kind == "pmos" and d.joins(f"RBL[{c}]", VDD)
                  and net_of(d.gate) == "PRE_N"}
        for role, test in wanted.items():
            columns[role][c] = [d for d in found if test(d)]
            if not columns[role][c]:
                raise BenchError(f"{name}: column {c} has no {role.replace('_', ' ')} device")
    periphery = [d for d in found
                 if not any(CELL_NET.match(net_of(n)) for n in (d.drain, d.gate, d.source, d.bulk))]
    return Tile(rows, cols, storage, read, periphery=periphery, **columns)


# Peak currents

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root)


def peak_deck(root, singles, stacks):
    """A deck that prints the drain current of every single device and of every MR-MS stack,
    each at |Vgs| = |Vds| = 3.6 V, as peak_0, peak_1 and so on."""
    lines = ["Supply guard peak currents",
             f".lib {root / KIT / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOShv.lib'} mos_{CORNER}",
             f".temp {TEMP}", ".option klu", f"vsup sup 0 {VOLTS:g}"]
    k = 0
    for model, w, l in singles:
        if MODELS[model] == "nmos":
            lines += [f"vi{k} sup d{k} 0", f"XM{k} d{k} sup 0 0 {model} w={w:g}u l={l:g}u ng=1 m=1"]
        else:
            lines += [f"vi{k} d{k} 0 0", f"XM{k} d{k} 0 sup sup {model} w={w:g}u l={l:g}u ng=1 m=1"]
        k += 1
    for (mr_model, mr_w, mr_l), (ms_model, ms_w, ms_l) in stacks:
        lines += [f"vi{k} sup d{k} 0", f"XM{k} d{k} sup x{k} 0 {mr_model} w={mr_w:g}u l={mr_l:g}u ng=1 m=1",
                  f"XS{k} x{k} sup 0 0 {ms_model} w={ms_w:g}u l={ms_l:g}u ng=1 m=1"]
        k += 1
    lines += [".control", "op"]
    for i in range(k):
        lines += [f"let p{i} = i(vi{i})", f'echo "peak_{i} = $&p{i} A"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", k


def run_peaks(rundir, singles, stacks):
    """[A] of the deck's figures, run with ngspice in `rundir`."""
    root = pdk_root()
    spiceinit = kit_spiceinit()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    deck, count = peak_deck(root, singles, stacks)
    folder = Path(rundir)
    (folder / "peak.sp").write_text(deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    log = folder / "peak.log"
    rc, text = run_batch(folder, "peak.sp", "peak.log", TIMEOUT_S)
    if rc != 0:
        bad = next((line.strip() for line in text.splitlines()
                    if void(line)), None)
        raise BenchError(f"{log}: ngspice exited {rc}" + (f": {bad}" if bad else ""))
    try:
        figures = parse_log(text, {f"peak_{i}": "A" for i in range(count)})
    except BenchError as err:
        raise BenchError(f"{log}: {err}") from None
    amps = [figures[f"peak_{i}"] for i in range(count)]
    for i, value in enumerate(amps):
        if not value > 0:
            raise BenchError(f"{log}: peak_{i} = {value:g} A is not a positive current")
    return amps


def peak_currents(rundir, tile, log=print):
    """{size: A} of every loading device size and {(MR size, MS size): A} of every read stack."""
    singles = sorted({d.size() for role in (tile.pull_down, tile.pull_up, tile.precharge)
                      for column in role.values() for d in column})
    stacks = sorted({(tile.read[key].size(), tile.storage[key].size()) for key in tile.storage})
    amps = run_peaks(rundir, singles, stacks)
    single = dict(zip(singles, amps))
    stack = dict(zip(stacks, amps[len(singles):]))
    for (model, w, l), value in single.items():
        log(f"{model} w={w:g}u l={l:g}u: {value * 1e6:.1f} uA")
    for (mr, ms), value in stack.items():
        log(f"read stack MR w={mr[1]:g}u l={mr[2]:g}u, MS w={ms[1]:g}u l={ms[2]:g}u: {value * 1e6:.1f} uA")
    return single, stack


# IR guard

@dataclass
class Drop:
    """The worst drop of one net, where it lies and what loaded the net."""
    net: str
    volts: float
    node: str
    device: str
    amps: float
    row: object
    solution: Solution

    @property
    def ohms(self):
        return self.volts / self.amps if self.amps else math.inf

    @property
    def ok(self):
        return ir_pass(self.volts)


def checked_pieces(tile, net):
    """{piece: device} of the pieces the IR guard reads on `net`: every cell's MS source
    piece (VSS) and every piece of a periphery device."""
    found = {}
    if net == VSS:
        for (r, c), ms in sorted(tile.storage.items()):
            found.setdefault(ms.ends(VSS)[0], f"{ms.name} (MS of XR{r}C{c})")
    for device in tile.periphery:
        for piece in device.pieces(net):
            found.setdefault(piece, device.name)
    if not found:
        raise BenchError(f"no device piece on {net} to check")
    return found


def add_loads(pairs):
    loads = {}
    for node, amps in pairs:
        loads[node] = loads.get(node, 0.0) + amps
    return loads


def stack_current(tile, stack, key):
    return stack[tile.read[key].size(), tile.storage[key].size()]


def ir_vss(network, tile, single, stack):
    """The worst VSS drop with one row reading and every column writing, over every row."""
    writes = [(d.ends(VSS)[0], single[d.size()]) for c in range(tile.cols) for d in tile.pull_down[c]]
    checked = checked_pieces(tile, VSS)
    found = None
    for r in range(tile.rows):
        reads = [(tile.cell_vss(r, c), stack_current(tile, stack, (r, c))) for c in range(tile.cols)]
        loads = add_loads(writes + reads)
        solution = solve(network, VSS, loads)
        node, volts = worst(solution, list(checked))
        if found is None or volts > found.volts:
            found = Drop(VSS, volts, node, checked[node], sum(loads.values()), r, solution)
    return found


def ir_vdd(network, tile, single):
    """The worst VDD drop with every column writing and precharging."""
    loads = add_loads((d.ends(VDD)[0], single[d.size()]) for c in range(tile.cols)
                      for d in tile.pull_up[c] + tile.precharge[c])
    checked = checked_pieces(tile, VDD)
    solution = solve(network, VDD, loads)
    node, volts = worst(solution, list(checked))
    return Drop(VDD, volts, node, checked[node], sum(loads.values()), None, solution)


# Average currents

def cox_of(grid):
    return {dev: grid.device(dev).cox_ff_um2 for dev in JUNCTION}


def bit_lines(text, tile, prefix, cox, name="netlist"):
    """[{part: fF}] of each column's bit line: wiring, gates and junctions, the junctions at the
    mean level of a full swing."""
    found = []
    for c in range(tile.cols):
        try:
            found.append(net_capacitance(text, f"{prefix.lower()}[{c}]", cox, VOLTS, VOLTS / 2))
        except BenchError as err:
            raise BenchError(f"{name}: {err}") from None
    return found


def largest(parts):
    """(column, parts) of the bit line of the greatest total; the first of equal ones."""
    column = max(range(len(parts)), key=lambda c: (parts[c]["total_ff"], -c))
    return column, parts[column]


def read_currents(network, tile, rbl):
    """{(row, col): A} that leaves each cell's MS source piece with its row reading 1s back to
    back, one row at a time, and the greatest current into the VSS port."""
    cells, port = {}, 0.0
    for r in range(tile.rows):
        loads = {tile.cell_vss(r, c): rbl[c] * VOLTS / READ_S for c in range(tile.cols)}
        solution = solve(network, VSS, loads)
        for c in range(tile.cols):
            cells[r, c] = solution.leaving(tile.cell_vss(r, c))
        port = max(port, -solution.leaving(VSS))
    return cells, port


def column_currents(vss, vdd, tile, rbl, wbl):
    """{(net, col): A} that leaves each write driver's supply pieces with every column writing
    and reading back to back, and {net: A} into each supply port."""
    drivers, ports = {}, {}
    for net, network, role in ((VSS, vss, tile.pull_down), (VDD, vdd, tile.pull_up)):
        loads = add_loads((d.ends(net)[0], (wbl[c] + rbl[c]) * VOLTS / (WRITE_S + READ_S) / len(role[c]))
                          for c in range(tile.cols) for d in role[c])
        solution = solve(network, net, loads)
        for c in range(tile.cols):
            drivers[net, c] = sum(solution.leaving(piece) for piece in {d.ends(net)[0] for d in role[c]})
        ports[net] = -solution.leaving(net)
    return drivers, ports


# Electromigration

class PathRow(NamedTuple):
    name: str
    layer: str
    amount: float   # um of width, or cuts
    amps: float


class Checked(NamedTuple):
    name: str
    layer: str
    amount: float
    amps: float
    limit: float
    margin: float

    @property
    def ok(self):
        return self.margin >= 1.0


@dataclass(frozen=True)
class Design:
    """A VSS network of the tile, as its path table describes it."""
    rows_per_piece: object      # None: the whole column on one strap
    via4: bool                  # Via4 cuts join each strap piece to a Metal5 strap
    spine: bool                 # a Metal4 spine joins the Metal5 VSS straps
    stack_cuts: int = 1         # Via2 and Via3 cuts of a write driver rail's stack
    top: bool = False           # TopMetal1 straps join the VDD Metal5 straps


# The tree is the network drawn now: GROUP rows on each Metal4 piece, a Metal5 strap across
# every piece, a Metal4 spine at the left edge, three-cut Via2 and Via3 in the write drivers'
# stacks and TopMetal1 VDD straps. The mesh is the earlier network, a Metal4 strap the length
# of each column, kept for the side-by-side figures.
DESIGNS = {"tree": Design(GROUP, True, True, len(STACK_ROWS), True), "mesh": Design(None, False, False)}


@dataclass(frozen=True)
class Dimensions:
    """Wire widths and cut sides (um) of the supply paths (TopMetal1's only with a drawn tile), the
    Via4 cuts of a strap crossing, the spine's width (um) and Via4 cuts under one Metal5 strap, and
    the TopVia1 cuts of a TopMetal1 strap onto one Metal5 strap (None without a drawn tile)."""
    width: dict
    cut: dict
    via4_cuts: int
    spine_width: object = None
    spine_cuts: object = None
    top_cuts: object = None

    @property
    def layers(self):
        return sorted(self.width) + sorted(self.cut)


def spine(grid, tile):
    """(width in um, Via4 cuts under one Metal5 strap) of the Metal4 VSS spine as `tile` draws it."""
    first, last = tile.layout_info["spine"]
    px = grid.tracks["Metal2"].pitch

    # Measure the drawn rectangle, the one Metal4 shape over both end tracks of the spine
    found = []
    for rect in tile.design.rects.values():
        (x0, _), (x1, _) = (tuple(point) for point in rect.xy)
        if rect.layer[0] == "Metal4" and x0 <= first * px and last * px <= x1:
            found.append(x1 - x0)
    if len(found) != 1:
        raise BenchError(f"{tile.name}: {len(found)} Metal4 shapes over the spine tracks {first} to {last}, not one")
    return found[0] / 1000, (last - first + 1) * (2 * STRAP_TRACKS + 1)


def top_straps(tile):
    """(width in um, TopVia1 cuts onto one Metal5 strap) of the narrowest TopMetal1 strap that `tile`
    draws, and of the fewest cuts on a strap of that width."""
    spans = tile.layout_info.get("top_straps") or []
    if not spans:
        raise BenchError(f"{tile.name}: no TopMetal1 straps")
    found = []
    for x0, x1 in spans:
        cuts = []
        for rect in tile.design.rects.values():
            (a, b), (c, _) = (tuple(point) for point in rect.xy)
            if rect.layer[0] == "TopVia1" and x0 <= a and c <= x1:
                cuts.append(b)
        if not cuts:
            raise BenchError(f"{tile.name}: no TopVia1 cut under the TopMetal1 strap from {x0} to {x1} nm")
        found.append(((x1 - x0) / 1000, cuts.count(min(cuts))))
    return min(found)


def dimensions(grid, tile=None):
    """The widths and cuts as the cells draw them: rails and straps on their tracks, a Metal5
    strap 2 STRAP_TRACKS Metal1 pitches plus a Metal5 track wide, and the spine and TopMetal1
    straps of `tile` if given."""
    tracks = grid.tracks
    width = {"Metal1": tracks["Metal1"].width / 1000, "Metal4": tracks["Metal4"].width / 1000,
             "Metal5": (2 * STRAP_TRACKS * tracks["Metal1"].pitch + tracks["Metal5"].width) / 1000}
    cut = {via: grid.vias[via].size / 1000 for via in ("Via1", "Via2", "Via3", "Via4")}
    if tile is None:
        return Dimensions(width, cut, 2 * STRAP_TRACKS + 1)
    spine_width, spine_cuts = spine(grid, tile)
    top_width, top_cuts = top_straps(tile)
    width["TopMetal1"] = top_width
    cut["TopVia1"] = grid.rule("TV1.a") / 1000
    return Dimensions(width, cut, 2 * STRAP_TRACKS + 1, spine_width, spine_cuts, top_cuts)


def drawn_tile(grid):
    return gcram16.build(grid, REPO / gcram16.PLACEMENT)


def lef_densities(path, layers):
    """{layer: (TYPE, DCCURRENTDENSITY AVERAGE)} of `layers` in a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no technology LEF {path}")
    kinds, values, layer = {}, {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue

        # Take a layer's head only, because PROPERTYDEFINITIONS and VIA blocks hold LAYER lines too
        if layer is None:
            if len(words) == 2 and words[0] == "LAYER":
                layer = words[1]
            continue
        if words[0] == "END" and words[1:] == [layer]:
            layer = None
        elif words[0] == "TYPE" and len(words) > 1:
            kinds[layer] = words[1]
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            try:
                if words[3:] != [";"]:
                    raise ValueError
                values[layer] = float(words[2])
            except (ValueError, IndexError):
                raise BenchError(f"{path} line {number}: DCCURRENTDENSITY AVERAGE of {layer} "
                                 "is not one figure") from None
    found = {}
    for name in layers:
        if name not in values:
            raise BenchError(f"{path}: no DCCURRENTDENSITY AVERAGE for {name}")
        found[name] = (kinds.get(name), values[name])
    return found


def current_limits(path, dims):
    """{layer: A} per um of width on a routing layer and per cut on a cut layer.

    The LEF's figure for a cut layer is read as mA per um2 of cut area.
    """
    limits = {}
    for layer, (kind, value) in lef_densities(path, dims.layers).items():
        if kind == "ROUTING":
            limits[layer] = value * 1e-3
        elif kind == "CUT":
            if layer not in dims.cut:
                raise BenchError(f"no cut size for {layer}")
            limits[layer] = value * dims.cut[layer] ** 2 * 1e-3
        else:
            raise BenchError(f"{path}: layer {layer} is of TYPE {kind}, not ROUTING or CUT")
    return limits


def path_table(design, dims, cells, drivers, ports):
    """The supply paths of a design's network and their average currents."""
    table = []
    for (r, c), amps in sorted(cells.items()):
        table.append(PathRow(f"cell XR{r}C{c} rail", "Metal1", dims.width["Metal1"], amps))
        table += [PathRow(f"cell XR{r}C{c} stack", via, 1, amps) for via in ("Via1", "Via2", "Via3")]

    # Strap pieces of the array; the mesh has one a column. Reads never overlap, so a piece
    # carries one cell's read at a time: the largest of its cells, not their sum.
    rows = max(r for r, _ in cells) + 1
    cols = max(c for _, c in cells) + 1
    group = design.rows_per_piece or rows
    for c in range(cols):
        for start in range(0, rows, group):
            end = min(start + group, rows) - 1
            amps = max(cells[r, c] for r in range(start, end + 1))
            table.append(PathRow(f"strap C{c} R{start}-{end}", "Metal4", dims.width["Metal4"], amps))
            if design.via4:
                table.append(PathRow(f"strap C{c} R{start}-{end}", "Via4", dims.via4_cuts, amps))

    # Write drivers and the tile
    for (net, c), amps in sorted(drivers.items(), key=lambda item: (item[0][1], item[0][0])):
        table.append(PathRow(f"wdrv{c} {net}", "Metal4", dims.width["Metal4"], amps))
        table.append(PathRow(f"wdrv{c} {net} stack", "Via1", 1, amps))
        table += [PathRow(f"wdrv{c} {net} stack", via, design.stack_cuts, amps) for via in ("Via2", "Via3")]
        table.append(PathRow(f"wdrv{c} {net} strap", "Via4", dims.via4_cuts, amps))
    for net, amps in sorted(ports.items()):
        table.append(PathRow(f"tile {net}", "Metal5", dims.width["Metal5"], amps))

    # Spine of the tree
    if design.spine:
        if dims.spine_width is None:
            raise BenchError("no spine dimensions for a design with a spine")
        table.append(PathRow("spine VSS", "Metal4", dims.spine_width, ports[VSS]))
        # Take the whole tile's VSS current for the cuts under one strap, because the share of
        # each strap is not solved for
        table.append(PathRow("spine VSS strap", "Via4", dims.spine_cuts, ports[VSS]))

    # TopMetal1 VDD straps. Take the whole tile's VDD current for one strap and its cuts onto one
    # Metal5 strap, because the share of each is not solved for
    if design.top:
        if "TopMetal1" not in dims.width:
            raise BenchError("no TopMetal1 dimensions for a design with TopMetal1 straps")
        table.append(PathRow("top VDD", "TopMetal1", dims.width["TopMetal1"], ports[VDD]))
        table.append(PathRow("top VDD strap", "TopVia1", dims.top_cuts, ports[VDD]))
    return table


def em(table, limits):
    """Each path with its limit (A) and margin, limit over current."""
    checked = []
    for row in table:
        if row.layer not in limits:
            raise BenchError(f"no current limit for {row.layer}")
        limit = limits[row.layer] * row.amount
        amps = abs(row.amps)
        checked.append(Checked(row.name, row.layer, row.amount, amps, limit, limit / amps if amps else math.inf))
    return checked


def least(checked):
    """The path of least margin; the first of equal margins."""
    if not checked:
        raise BenchError("no paths to check")
    found = checked[0]
    for row in checked[1:]:
        if row.margin < found.margin:
            found = row
    return found


def kind_of(row):
    return re.sub(r"\d+", "#", row.name), row.layer


def worst_of_each_kind(checked):
    kinds = {}
    for row in checked:
        kinds.setdefault(kind_of(row), []).append(row)
    return [least(rows) for rows in kinds.values()]


# The guard

def write_resistors(path, solution):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["resistor", "a", "b", "ohms", "current_A"])
        for r, amps in solution.resistor_currents():
            writer.writerow([r.name, r.a, r.b, f"{r.ohms:g}", f"{amps:.6g}"])


def write_paths(path, checked):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["path", "layer", "width_um_or_cuts", "current_A", "limit_A", "margin"])
        for row in checked:
            writer.writerow([row.name, row.layer, f"{row.amount:g}", f"{row.amps:.6g}", f"{row.limit:.6g}",
                             f"{row.margin:.4g}"])


def path_line(row):
    metal = row.layer.startswith(("Metal", "TopMetal"))
    amount = f"{row.amount:g} um" if metal else f"{row.amount:g} cut" + "s" * (row.amount != 1)
    return (f"{row.name:<20} {row.layer:<9} {amount:<9} {row.amps * 1e6:8.2f} uA of {row.limit * 1e6:8.2f} uA, "
            f"margin {row.margin:.2f}")


def guard(netlist, design, rundir, log=print):
    """(result lines, path lines, failed guards) of one netlist; rundir must be new or empty."""
    if design not in DESIGNS:
        raise BenchError(f"design {design!r}: give {' or '.join(DESIGNS)}")
    root = pdk_root()
    lef = root / LEF
    name = Path(netlist).name
    text = read_netlist(netlist)
    rundir = new_folder(rundir)

    # Networks and devices
    vss, vdd = parse(text, VSS, name), parse(text, VDD, name)
    log(f"{name}: VSS {len(vss.resistors)} resistors on {len(vss.nodes)} pieces, "
        f"VDD {len(vdd.resistors)} resistors on {len(vdd.nodes)} pieces")
    tile = find_tile(devices(text, name), name)
    log(f"{tile.rows} x {tile.cols} cells, {len(tile.periphery)} periphery devices")
    grid = Grid.load(TECH)
    dims = dimensions(grid, drawn_tile(grid) if DESIGNS[design].spine else None)
    if dims.spine_width is not None:
        log(f"spine {dims.spine_width:g} um of Metal4, {dims.spine_cuts} Via4 cuts under each strap")
        log(f"TopMetal1 VDD straps {dims.width['TopMetal1']:g} um wide, {dims.top_cuts} TopVia1 cuts onto each "
            "VDD Metal5 strap")
    limits = current_limits(lef, dims)

    # Peak currents and IR
    log(f"peak currents at {CORNER}, {TEMP} degC, {VOLTS:g} V in {rundir}")
    single, stack = peak_currents(rundir, tile, log)
    log(f"IR: {tile.rows} solves of VSS, one of VDD")
    drops = [ir_vss(vss, tile, single, stack), ir_vdd(vdd, tile, single)]
    write_resistors(rundir / "ir_vss_resistors.csv", drops[0].solution)
    write_resistors(rundir / "ir_vdd_resistors.csv", drops[1].solution)

    # Average currents and EM
    cox = cox_of(grid)
    parts = {bit_line: bit_lines(text, tile, bit_line, cox, name) for bit_line in ("RBL", "WBL")}
    for bit_line, columns in parts.items():
        log(f"C_{bit_line} by column at {VOLTS:g} V about {VOLTS / 2:g} V: "
            + " ".join(f"{p['total_ff']:.2f}" for p in columns) + " fF")
        column, worst_parts = largest(columns)
        log(f"C_{bit_line} of column {column}: wiring {worst_parts['wiring_ff']:.2f}, "
            f"gates {worst_parts['gate_ff']:.2f}, junctions {worst_parts['junction_ff']:.2f}, "
            f"total {worst_parts['total_ff']:.2f} fF")
    rbl, wbl = ([p["total_ff"] * 1e-15 for p in parts[bit_line]] for bit_line in ("RBL", "WBL"))
    log(f"EM: {tile.rows} solves of VSS reading, one of each supply writing")
    cells, read_port = read_currents(vss, tile, rbl)
    drivers, ports = column_currents(vss, vdd, tile, rbl, wbl)
    ports[VSS] = max(ports[VSS], read_port)
    checked = em(path_table(DESIGNS[design], dims, cells, drivers, ports), limits)
    write_paths(rundir / "em_paths.csv", checked)
    lowest = least(checked)

    # Figures
    per_column = {role: max(sum(single[d.size()] for d in getattr(tile, role)[c]) for c in range(tile.cols))
                  for role in ("pull_down", "pull_up", "precharge")}
    figures = [("design", design, ""),
               ("i_read_ua", f"{max(stack.values()) * 1e6:.1f}", "uA"),
               ("i_wn_ua", f"{per_column['pull_down'] * 1e6:.1f}", "uA"),
               ("i_wp_ua", f"{per_column['pull_up'] * 1e6:.1f}", "uA"),
               ("i_pre_ua", f"{per_column['precharge'] * 1e6:.1f}", "uA")]
    for drop in drops:
        low = drop.net.lower()
        figures += [(f"ir_{low}_mv", f"{drop.volts * 1e3:.2f}", "mV"), (f"ir_{low}_node", drop.node, ""),
                    (f"ir_{low}_device", drop.device, "")]
        if drop.row is not None:
            figures.append((f"ir_{low}_row", str(drop.row), ""))
        figures += [(f"ir_{low}_ma", f"{drop.amps * 1e3:.2f}", "mA"),
                    (f"ir_{low}_ohm", f"{drop.ohms:.3f}", "ohm")]
    for bit_line, columns in parts.items():
        low = bit_line.lower()
        column, worst_parts = largest(columns)
        figures += [(f"c_{low}_min_ff", f"{min(p['total_ff'] for p in columns):.2f}", "fF"),
                    (f"c_{low}_max_ff", f"{worst_parts['total_ff']:.2f}", "fF"),
                    (f"c_{low}_max_column", str(column), ""),
                    (f"c_{low}_wiring_ff", f"{worst_parts['wiring_ff']:.2f}", "fF"),
                    (f"c_{low}_gate_ff", f"{worst_parts['gate_ff']:.2f}", "fF"),
                    (f"c_{low}_junction_ff", f"{worst_parts['junction_ff']:.2f}", "fF")]
    figures += [("i_read_avg_ua", f"{max(rbl) * VOLTS / READ_S * 1e6:.2f}", "uA"),
                ("i_column_avg_ua", f"{max(r + w for r, w in zip(rbl, wbl)) * VOLTS / (WRITE_S + READ_S) * 1e6:.2f}",
                 "uA"),
                ("em_tile_vss_ua", f"{ports[VSS] * 1e6:.1f}", "uA"),
                ("em_tile_vdd_ua", f"{ports[VDD] * 1e6:.1f}", "uA"),
                ("em_margin", f"{lowest.margin:.2f}", "x"), ("em_path", f"{lowest.name} {lowest.layer}", ""),
                ("em_current_ua", f"{lowest.amps * 1e6:.2f}", "uA"), ("em_limit_ua", f"{lowest.limit * 1e6:.2f}", "uA")]

    failed = [f"ir_{d.net.lower()}_mv {d.volts * 1e3:.2f} over {IR_LIMIT_V * 1e3:g} mV" for d in drops if not d.ok]
    if not lowest.ok:
        failed.append(f"em_margin {lowest.margin:.2f} under 1.0 on {lowest.name} {lowest.layer}")
    return figure_lines(figures), [path_line(row) for row in worst_of_each_kind(checked)], failed

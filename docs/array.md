# The gc3t array and its placement file

gc3t_array16 is the 16 x 16 block of gain cells that the gcram16 tile holds (docs/tile.md). Each gc3t is placed
by reference on a 2.100 x 6.300 um slot, so the bit lines WBL and RBL run
through each column on Metal2 tracks 1 and 3, the word lines WWL and RWL run
through each row in GatPoly. Each cell's VSS rail stops a Metal2 track short
of its left and right edges, so the rails of cells side by side never touch.
The array adds a Metal4 VSS strap piece for every four rows of a column, on
the column's track 2 (0.840 um from its left edge, between the bit lines),
with a via stack onto each of its four rails. The pieces of a column stop a
Metal1 track short of each other, so each cell reaches VSS by its own stack
and each piece only where the tile's Metal5 strap crosses it (docs/tile.md,
section Supply network). The array adds no tap cells: every gc3t carries its
own ptap (see "Substrate ties").

You build it from a placement file:

    linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv

which writes build/gds/gc3t_array16.gds, its manifest and
build/spice/gc3t_array16.spice (`--out DIR` writes under DIR instead). `make
gds` runs it, and also builds gc3t_array4, a 4 x 4 array whose odd rows are
mirrored (tests/cases/array4_mirror.csv), so that `signoff run` checks the
mirrored arrangement too. Both are cells of signoff/gcram.toml, with drc, lvs
and pex ("rc"), and both pass them (run A1 below).

![gc3t_array4: four rows of four gc3t, rows 1 and 3 mirrored](gc3t_array4.png)

The picture is flow/png.py build/gds/gc3t_array4.gds (a step of `make png`)
at 31418da, where each cell's rail stops short of its edges, each column has
one strap piece, and each stack's Metal3 runs along its strap.

## Ports

| port | layer and place | one per |
|---|---|---|
| WWL0 .. WWL15 | Metal1 pin of the last column's cell, right edge | row |
| RWL0 .. RWL15 | Metal1 pin of the last column's cell, right edge | row |
| WBL0 .. WBL15 | Metal2 track 1 of the column, over row 0's cell, from the bottom edge | column |
| RBL0 .. RBL15 | Metal2 track 3 of the column, over row 0's cell, from the bottom edge | column |
| VSS | Metal4 strap pieces on track 2 of each column, four rows each, a Metal1 pitch inside the rows they serve | four rows of a column (one net, joined by the tile's Metal5 straps) |

The schematic names each cell XR{row}C{col}, so XR3C5 is the cell of row 3
and column 5, on WBL5, RBL5, WWL3 and RWL3. Rows count from the bottom edge
and columns from the left edge.

## The placement file

One line per placed cell, after a header line:

    cell,row,col,x_um,y_um,orient
    gc3t,0,0,0,0,R0
    gc3t,0,1,2.1,0,R0

| field | what it holds |
|---|---|
| cell | the arrayed cell, the same as `--cell`; linret arrays gc3t |
| row, col | the slot, counted from 0 at the bottom-left corner |
| x_um, y_um | the lower-left corner of the cell's slot in um, whatever its orientation: col x 2.1 and row x 6.3 for gc3t |
| orient | R0, or MX (mirrored about x, so its ptap and rail lie at the slot's top) |

Lines that are empty or begin with `#` are skipped. Fields are split at commas,
with spaces around them stripped; there is no quoting.
tests/cases/array16.csv (every row R0) and tests/cases/array4_mirror.csv are
written by `flow/placement.py [--rows N --cols N --mirror]`; a test compares
them with its output.

`linret array` reads and checks the whole file before it draws anything, and
stops at the first fault with one line that names the file and the line (or,
for a slot that no line fills, the slot). Nothing is written then:

| fault | what you see |
|---|---|
| a slot placed twice | `FILE, line 4: row 0, col 0 is placed twice (first on line 2)` |
| a slot that no line places | `FILE: no line places row 3, col 3 (15 of the 16 cells of 4 x 4)` |
| a row or column outside `--rows` x `--cols` (an extra cell) | `FILE, line 18: row 4 is outside the array's rows 0 to 3` |
| a corner that is not its slot's, or off the 5 nm grid | `FILE, line 3: x_um 2.0 is not col 1's corner 2.1 um (gc3t is 2.1 um wide)` |
| an unknown orientation | `FILE, line 3: unknown orientation 'R45': use one of R0, MX, MY, R180` |
| MY or R180 | `FILE, line 3: orientation MY moves gc3t's bit lines off their tracks; gc3t takes R0 or MX` |
| two orientations in one row | `FILE, line 4: row 0 takes MX here and R0 on line 2; gc3t's word lines run edge to edge, so a row takes one orientation` |
| an unknown cell, or another cell than `--cell` | `FILE, line 5: unknown cell 'gc3x': linret builds ...` |
| a garbled line | `FILE, line 6: 5 fields, not the 6 of cell,row,col,x_um,y_um,orient`, `row 'one' is not a whole number` |
| a wrong or missing header | `FILE, line 1: header '...' is not cell,row,col,x_um,y_um,orient` |
| an empty file | `FILE: empty: no header line cell,row,col,x_um,y_um,orient` |
| bytes that are not UTF-8 | `FILE, line 3: not UTF-8 text (byte 0xff)` |
| a file that cannot be read | `FILE: no such placement file`, `is a folder`, `cannot read the placement file (Permission denied)` |

Because every corner must be its slot's, no two cells overlap and none lies
outside the array's boundary. tests/test_array.py plants each of these faults.

## How the cells are placed

Cells of one orientation that fill a block of slots (whole runs of a row, and
rows next to each other with the same runs) become one GDS array reference,
so gc3t_array16 holds a single 16 x 16 array reference of gc3t and
gc3t_array4 one reference a row. Nothing is flattened: the GDS holds one gc3t
definition. A test flattens the array and compares it, layer by layer, with
the same cells placed one by one.

Mirroring: gc3t allows R0 and MX. A mirror about y would move WBL from
Metal2 track 1 to track 4, off the periphery's tracks, so the file may not ask
for it. Mirrored rows share nothing here: gc3t lies wholly under its own
ThickGateOx cover, so its ptap sits TGO.a (270 nm) inside the edge and its
VSS rail one track above it, and two mirrored neighbours face each other with
two ptaps 540 nm apart (and two MW devices likewise on the other side). The
array therefore gains no area by mirroring, and array16.csv keeps every row
R0, the stacking that the column study extracted (docs/study/column.md); every
MW then faces the next row's ptap.

## Substrate ties

Every gc3t holds its ptap under its VSS rail, so the array passes LU.b without
tap rows or columns. The worst point is the top edge of MW's Activ in the top
row, where no row above brings its ptap closer:

| quantity | value | from |
|---|---|---|
| top of gc3t's ptap Activ | 0.570 um above the cell's bottom edge | gc3t's GDS (Activ 0.270 to 0.570 um) |
| top of MW's Activ | 5.720 um above the cell's bottom edge | gc3t's GDS (Activ 4.140 to 5.720 um, x 0.340 to 0.640 um) |
| MW's x range inside the ptap's (0.270 to 1.830 um) | yes | so the distance is vertical |
| hand calculation, top row | 5.720 - 0.570 = **5.150 um** | |
| any lower row | 3.000 um, halfway between two ptaps 6.000 um apart (0.570 + 3.000 = 3.570 um lies in the MS and MR strip) | |
| LU.b limit | 20 um | the kit's rule |

`make rulecheck` measures the same figure on the drawn GDS (docs/rulecheck.md):
in run A1 it printed `LU.b 5.150 um ... worst point (25.540, 100.220) um` for
gc3t_array16, the top edge of MW's Activ in row 15 (15 x 6.300 + 5.720 =
100.220 um; x = 12 x 2.100 + 0.340 um, one of the 16 equal columns), equal
to the hand calculation to the nm. gc3t_array4, whose top row is mirrored, gives 5.150 um too:
there the mirrored top row's MW faces the row below's MW, and each is 5.150 um
from its own ptap. The test
test_array::test_rulecheck_finds_the_hand_calculated_worst_point builds
gc3t_array16 and holds the script's figure and worst point to this
calculation.

## Measured

Run A1: a fresh clone of ed25f62, `make venv gds`, then the client's command
five times with `/usr/bin/time`, `make rulecheck`, and `signoff run
signoff/gcram.toml` whole (SIGNOFF OPEN: everything but the open spec rows
passed, gc3t_array16 and gc3t_array4 among the drc, lvs and pex items), on
this machine's 8 cores with nothing else running.

| figure | value | run |
|---|---|---|
| `linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv`, wall time | 1.18 to 1.22 s in five runs (goal: under 5 s), of which starting Python and importing linret take 0.67 s | A1 |
| GDS of gc3t_array16 | 76,260 bytes: 10 cells (gc3t, its three templates, the contact and via cells, the array with one array reference of gc3t and 768 via references); the same array flattened by KLayout is 1,219,844 bytes | A1 |
| schematic of gc3t_array16 | 10,324 bytes, 256 instances | A1 |
| size | 33.600 x 100.800 um = 3386.880 um2 | A1, signoff figure gc3t_array16.area_um2 |
| area per bit | 13.230 um2, the same as gc3t alone (2.100 x 6.300 um): no tap rows or columns | A1 |
| extracted netlist ("rc") | 768 devices, 21,048 resistors, 12,487 capacitors, 2,094 nodes; 714.3 fF of wiring capacitance (signoff figure gc3t_array16.wiring_fF) | A1 |
| `make rulecheck` on all 18 built GDS files | 4.2 s with the build step; gc3t_array16's own measurement 0.131 s | A1 |

# The gcram16 tile

gcram16 is the 16 x 16 gain-cell memory that linret hands over. It holds the
array gc3t_array16 and, in each of its 16 columns, one write driver (wdrv)
below the array and one precharge (rbl_pre) and one sense inverter
(sense_inv) above it. Every word line is a pin; the tile has no row decoder.
You write a row by raising its WWL for 10 ns with WE high and DIN set, and you
read it by releasing PRE_N, raising its RWL and sampling DOUT.

    linret tile --placement tests/cases/array16.csv

writes build/gds/gcram16.gds, its manifest and build/spice/gcram16.spice
(`--out DIR` writes under DIR). `make gds` runs it. The placement file is the
array's (docs/array.md) and must place 16 rows of 16 gc3t; any other file
stops with one line that names it, and nothing is written.

![gcram16: the write drivers at the bottom, the array, the precharge and sense row at the top](gcram16.png)

The picture is `flow/png.py build/gds/gcram16.gds docs/gcram16.png` (a step
of `make png`) at 31418da, byte for byte the file committed with this page.

## Ports

| port | direction | layer and place |
|---|---|---|
| WWL[0] .. WWL[15] | in | Metal3, right edge, on the row's WWL track |
| RWL[0] .. RWL[15] | in | Metal3, right edge, on the row's RWL track |
| DIN[0] .. DIN[15] | in | Metal2, bottom edge, on the column's track 3 |
| WE | in | Metal3, left edge |
| PRE_N | in | Metal3, left edge |
| DOUT[0] .. DOUT[15] | out | Metal2, top edge, on the column's track 1 |
| VDD | supply | Metal5 straps from the left edge to the right edge |
| VSS | supply | Metal5 straps from the left edge to the right edge |

Each pin is a shape on the metal's pin datatype (Metal2 10/2, Metal3 30/2,
Metal5 67/2) under a label on its text datatype (10/25, 30/25, 67/25), drawn
in the top cell. The schematic's port order is the order of the table.

The top cell also carries text labels that name nets without making them
ports, so that a bench can probe them by name even when a layout fault stops
LVS from matching:

| label | on | where |
|---|---|---|
| RBL[0] .. RBL[15] | Metal2 | the column's read bit line, halfway up the array |
| WBL[0] .. WBL[15] | Metal2 | the column's write bit line, halfway up the array |
| XR0C0_SN, XR0C15_SN, XR15C0_SN, XR15C15_SN | Metal1 | the storage node of the four corner cells |

The schematic names the cell of row r and column c XR{r}C{c}, so a deck
probes v(xdut.xr0c0.sn); signoff names the extracted node xdut.xr0c0_sn, as the
label does. The retention bench will label the other storage nodes.

## How it is built

The tile stacks three blocks, each placed by reference inside its guard
rings:

| block | inside | rings | size with its rings |
|---|---|---|---|
| XD | 16 wdrv in one array reference, a strip at the left where WE climbs to Metal3 | ptap on VSS, then ntap on VDD | 42.840 x 18.480 um |
| XA | gc3t_array16, a strip at the right where each word line climbs to Metal3 | ptap on VSS | 37.800 x 103.320 um |
| XS | 16 rbl_pre and 16 sense_inv above them, a strip at the left where PRE_N climbs to Metal3 | ptap on VSS, then ntap on VDD | 42.840 x 19.740 um |

The blocks are placed so that their columns line up on the same Metal2
tracks. WBL and RBL cross the 0.42 um gap between two blocks on Metal2; the
supply straps of the blocks stay apart there and meet only on Metal5 (section
Supply network). Nothing is flattened: the GDS holds one gc3t definition and
one of each periphery cell.

### Guard rings

`prim.guard_ring` draws every ring (Activ, contacts and Metal1 all round,
pSD under a ptap ring, N-well under an ntap ring), at the kit's spacing from
the cell it holds. With `join=True` a ring takes a net that is already a port
of that cell and meets it with a via stack where the port's pins cross it, so
the ptap rings sit on VSS and the ntap rings on VDD. A pin that reaches one
edge of the inner cell is carried out through the ring on that side only.

The periphery cells hold an NMOS and a PMOS within one 2.1 um column, so no
ring can pass between their devices without moving their gates onto metal.
Each periphery block is therefore held in a ptap ring that encloses its NMOS
and its N-wells, and that ring in an ntap ring with its own N-well. The cells'
own ntap rows tie the periphery wells; the outer ntap ring is not in those
wells. The array is NMOS only and sits in a ptap ring.

`make ringcheck` (docs/ringcheck.md) reads the tile and prints what holds
each region. In `make check` of `bash .ci/run` in a fresh clone of 25dfd9d it
found 5 rings, all closed and contacted:

| region | held by | least space from the ring, um |
|---|---|---|
| the array's 512 N+ Activ shapes | ptap ring of XA | 1.030 to N+ Activ (Act.b 0.210), 0.690 to GatPoly (0.430) |
| the wdrv row's 32 N+ Activ and its N-well | ptap ring of XD, inside the ntap ring of XD | 1.450 to N+ Activ, 0.780 to GatPoly, 0.690 to the N-well (NW.f1 0.620) |
| the rbl_pre and sense_inv rows' 16 N+ Activ and two N-wells | ptap ring of XS, inside the ntap ring of XS | 1.450 to N+ Activ, 1.190 to GatPoly, 0.690 to the N-wells |
| every block's ptap ring (outer ntap rings) | ntap rings of XD and XS | 1.800 to the ptap (NW.e1 + NW.f1 1.240), 2.790 to the N-wells (NW.e1 + NW.b1 2.420) |

Two of these follow from the drawing: the array's word lines run in GatPoly to the array's
left edge, and `prim.guard_ring` puts the ring's centre line a whole number of
Metal2 pitches out, ceil((430 + 150) / 420) = 2 pitches, so the ring's Activ
begins 840 - 150 = 690 nm from the array, the GatPoly figure. MW's Activ
begins 340 nm (TGO.c) inside gc3t's left edge, so N+ Activ lies 690 + 340 =
1030 nm from the ring.

### Supply network

The supply is drawn as a tree wherever a mesh buys nothing, because
signoff's "rc" netlist of the tile, not its devices, sets the run time of
every bench.

| layer | net | what | width |
|---|---|---|---|
| Metal1 | VSS | a rail in each gc3t, a track short of each cell edge, so that cells side by side do not touch | 0.22 um |
| Metal4 | VSS | in the array, a strap piece for every 4 rows of a column on track 2, with a via stack (one cut each of Via1 to Via3) onto each of its four rails | 0.20 um |
| Metal5 | VSS | a strap across the middle of each group of 4 array rows (4 straps), with three Via4 onto every strap piece under it | 1.04 um |
| Metal4 | VSS | a strap a column in XD and in XS, with a via stack onto every VSS rail of the periphery cells and onto the block's ptap ring | 0.20 um |
| Metal5 | VSS | one strap over XD and one over XS, with three Via4 onto every VSS strap of the block | 1.04 um |
| Metal4 | VSS | a spine at the left edge, bottom to top, between the left VDD side bar and the first column, with three Via4 a track onto every VSS Metal5 strap | 4.42 um |
| Metal4 | VDD | a strap a column in XD and in XS, with a via stack onto every VDD rail and onto the block's ntap ring | 0.20 um |
| Metal4 | VDD | a side bar at each edge, bottom to top, joining the VDD of XD and XS | 1.90 um |
| Metal5 | VDD | one strap over XD and one over XS, edge to edge | 1.04 um |
| TopMetal1 | VDD | a strap each side of the array, from XD's VDD Metal5 strap to XS's, 0.84 um inside the tile's edge; the left one ends 3.36 um and the right one 0.84 um short of the array, with four and five TopVia1 onto each VDD Metal5 strap | 3.78 and 4.62 um |

A strap's via stack has one Via1 cut on the rail, a Metal2 and a Metal3 stub
along the strap from the track below the rail to the track above, and Via2
and Via3 cuts on the rail's track; in XD, the write drivers' block, it has
them on the tracks either side too, three of each. No stub crosses a bit
line, and no TopMetal1 lies over one.

The VDD and VSS pins are the Metal5 straps, so you can feed the tile from
either side edge. The array's supply reaches the rest of the tile only
through its four Metal5 straps. No Metal4 strap crosses the gap between two
blocks, the array's ptap ring meets VSS at one place (the top of the first
column's top strap piece), and the spine is the only join between the
Metal5 VSS straps. The periphery keeps its continuous rails and its rings
joined at every strap crossing, because those paths carry the write
drivers' current (see the IR figures below). The TopMetal1 straps carry
XS's precharge current to the VDD pin over XD. The array cell alone
(gc3t_array16) has 64 strap pieces that only the tile joins in metal; its
own LVS passes with them joined through the cells' ties.

#### Variants

Each row is the tile with one supply network, extracted by signoff (`signoff
extract signoff/gcram.toml gcram16`, the same "rc" netlist that `signoff run`
simulates). The rate is the first 60 ns of benches/pattern.sp at ss, 3.0 V,
125 degC, one thread, KLU, on that netlist and on a copy with every VSS piece
joined into one node, by `flow/supply_rate.py DIR` (signed and joined runs in
turn, the median of each). IR and electromigration are `flow/supply_guard.py
NETLIST --design tree|mesh DIR` (below). The tile is 47.880 x 142.380 um =
6817.2 um2 in every row.

| variant | VSS resistors / nodes | VDD resistors / nodes | ms an iteration, signed / joined | ratio | worst IR, VSS / VDD | least EM margin |
|---|---|---|---|---|---|---|
| V0, the mesh of 89c25e6: every rail edge to edge, a Metal4 strap a column with a stack on every rail, through all three blocks, 4 Metal5 VSS straps over the array | 32644 / 683 | 1288 / 145 | 59.3 / 10.9 (S2) | 5.44 | 22.88 / 41.07 mV | 2.28 |
| V1, gc3t rails cut at the cell edges and one Metal5 VSS strap over the array instead of four, otherwise V0 | 6675 / 562 | 1288 / 145 | 21.9 / 10.5 (P1) | 2.07 | 22.91 / 41.07 mV | not evaluated |
| V2, V1 with the periphery rails cut too, every ring joined at one crossing only, and that one Metal5 VSS strap the tile's only one (none over XD and XS) | 4621 / 519 | 391 / 132 | 17.9 / 10.0 (P1) | 1.78 | 46.72 / 41.56 mV | not evaluated |
| V3, 4-row strap pieces under 4 Metal5 straps, the left side bar on VSS as the spine, periphery rails cut, rings joined once | 3438 / 502 | 381 / 130 | 15.1 / 11.3 (P1) | 1.34 | 33.59 / 68.20 mV | not evaluated |
| V4, V3 with one piece a column under one Metal5 strap | 3198 / 512 | 381 / 130 | 14.7 / 9.5 (P1) | 1.54 | 46.78 / 68.20 mV | not evaluated |
| V5 (a3daab6): V3's array, a separate 4.42 um spine, both side bars on VDD, the periphery as in V0 | 4499 / 526 | 1288 / 145 | 17.0 / 10.5 (S3) | 1.62 | 22.69 / 41.07 mV | 2.30 |
| V6 (12c327f): V5 with four TopMetal1 VDD straps 4.20 um wide over the array, centred on the left edges of columns 2, 6, 10 and 14, and three Via2 and Via3 cuts in every stack of XD and XS | 4306 / 518 | 1774 / 152 | not timed | | 22.42 / 23.93 mV | 2.25 |
| **V7, kept (31418da)**: V5 with the two TopMetal1 VDD straps beside the array, three Via2 and Via3 cuts in XD's stacks, and every stack's Metal3 along its strap | 4421 / 525 | 1531 / 156 | 17.6 / 10.7 (S4) | **1.64** | 22.42 / 26.13 mV | 2.30 |

Runs: S2, S3 and S4 are five pairs each on an otherwise idle machine, S2 on
a clone of 89c25e6, S3 on the layout of a3daab6 and S4 on the layout of
31418da (the tree then held uncommitted edits of docs/ only); run S1, five
pairs of V0 beside other runs, gave 51.2 against 10.0 ms (5.11 times). P1 is
one pair, made while other runs shared the machine, so its ratios can be off
by 10 to 20 % (the joined copy alone took 9.5 to 11.3 ms an iteration from
run to run; in S4, 10.0 to 11.2 ms). V1 to V4 are edits of linret/cells made
for these runs; they are not kept in the tree. A further variant, whose
4-row pieces meet in pairs under two Metal5 straps, gave 3874 VSS resistors
but 25.29 mV of VSS drop, weaker than V0, and was not timed. V6's one pair
was started beside the test suite and stopped; its VSS network differs from
V7's by the Metal3 of the periphery's stacks.

V5 and the mesh miss the 30 mV VDD guard (41.07 mV, see IR drop below). V6
mends it with TopMetal1, but its pattern run (run P4, `signoff run
signoff/gcram.toml` of the tree at 12c327f, all 20 ends) read 2.40 % slower
than the mesh at tt, 3.6 V, -40 degC (read_ns 0.427 against 0.417 ns): the
TopMetal1 over the array and the extra Via2 and Via3 cuts of XS's stacks
beside the read bit lines added up to 0.72 fF to C_RBL. V7 takes both away
from the read bit lines. The steps, each extracted and solved by `flow/supply_guard.py` on its
own build (probes Q1 to Q3 are edits on the way from V6 to V7, not kept):

| step | C_RBL, column 0 / columns 3 to 11 | worst VDD drop |
|---|---|---|
| V5 (a3daab6) | 33.90 / 33.66 fF | 41.07 mV |
| V6 (12c327f): TopMetal1 over the array | 34.27 / 34.08 to 34.38 fF | 23.93 mV |
| Q1: TopMetal1 beside the array, 0.84 um clear of it each side | 34.20 / 33.86 fF | 24.69 mV |
| Q2: Q1 with the left strap 3.36 um clear | 34.17 / 33.86 fF | 24.65 mV |
| Q3: Q2 with every stack's Metal3 along its strap, not across the bit lines | 34.11 / 33.80 fF | 24.65 mV |
| V7 (31418da): Q3 with one Via2 and Via3 cut in XS's stacks | **33.93 / 33.62 fF** | 26.13 mV |

V7 is kept: it holds the IR and electromigration guards (below) and every
pattern figure within 1 % but write0_ns at one or two ends, where the 0.2 ns step
and not the network makes the difference (section Pattern figures); its bit
lines carry what V5's did, and it is no slower to simulate than V5 (S3 and
S4 agree within their spread). Like V5 it misses the 1.3 target, and the pending row
linret:supply:rate carries its ratio. The reason is the way the "rc"
netlist is reduced. signoff keeps every node that touches a device and
turns each removed node's star of resistors into a mesh of its neighbours.
Every storage device's source is such a node, and it hangs off a strap
through its own via stack, so each strap piece becomes a clique of its cells
and each Metal5 crossing a hub tied to them. With every VSS piece joined,
the sources sit on node 0 and none of this reaches the matrix. Joining only
the array's VSS pieces in V5's netlist of run S3 took 15.8 s of transient
against 22.4 s as signed and 14.3 s joined, and joining only the periphery's
took 21.4 s (probe P2: one run each, the four side by side), so the array
holds about four fifths of the remaining cost. Smaller pieces (2 rows) gave
more resistors, not fewer (6802 against 4708 on a sibling of V5 with two more
Metal5 VSS straps over XD), because the hubs then merge along the Metal5
straps.

#### IR drop

`flow/supply_guard.py` solves the extracted VSS and VDD networks at DC. The
source is the net's port node, where the benches tie the supply (on V7,
VSS lies on the XD Metal5 strap at x = 23.9 um and VDD on XD's VDD strap).
The loads are the peak currents at ff, -40 degC, 3.6 V from a small ngspice
deck of one device of each size with Vgs = Vds = 3.6 V:

| load | device | peak current | where |
|---|---|---|---|
| a full row reading | MR and MS in series | 307.8 uA a cell | the MS source of each of the row's 16 cells |
| all columns writing a 0 | wdrv output nmos | 744.5 uA a column | its source on VSS |
| all columns writing a 1 | wdrv output pmos, two fingers | 632.0 uA a column | its sources on VDD |
| all columns precharging | rbl_pre pmos | 316.0 uA a column | its source on VDD |

Every row is solved in turn as the reading row, and the worst node is
reported. Run G4 is `flow/supply_guard.py build/extracted/gcram16.spice
--design tree DIR` on `signoff extract signoff/gcram.toml gcram16` of the
build of 31418da (V7); runs G2 and G1 are the same on 12c327f (V6) and
a3daab6 (V5), and run G3 is the script of 12c327f with `--design mesh` on
the extraction of a clone of 89c25e6 (V0), which prints the figures of run
G0 of a3daab6 to the last digit. The IR figures of V1 to V4 in the variant
table come from the script of a3daab6 on each variant's netlist.

| figure | V7 (kept, G4) | V6 (G2) | V5 (G1) | V0 (mesh, G3) | limit |
|---|---|---|---|---|---|
| VSS: worst drop, node | 22.42 mV, MS of R12C15 (row 12 reading) | 22.42 mV, MS of R12C15 | 22.69 mV, the wdrv output nmos of column 0 | 22.88 mV, a wdrv output nmos (row 0 reading) | 30 mV |
| VSS: total load, effective resistance | 16.84 mA, 1.332 Ohm | 16.84 mA, 1.332 Ohm | 16.84 mA, 1.347 Ohm | 16.84 mA, 1.359 Ohm | |
| VDD: worst drop, node | **26.13 mV**, the rbl_pre pmos of column 0 | 23.93 mV, the wdrv output pmos of column 0 | 41.07 mV, the rbl_pre pmos of column 0 | 41.07 mV, an rbl_pre pmos | 30 mV |
| VDD: total load, effective resistance | 15.17 mA, 1.722 Ohm | 15.17 mA, 1.578 Ohm | 15.17 mA, 2.708 Ohm | 15.17 mA, 2.708 Ohm | |

V7 and V6 hold both guards; V5 and the mesh miss the VDD one. On V7 every
rbl_pre pmos lies at 25.73 to 26.13 mV and the write drivers' output pmos at
17.80 to 24.65 mV. A second simulation gives the VSS figure: ngspice's
operating point of V5's VSS resistors with the same loads as current sources
and the port on node 0 (probe I1, reading row 2) put the worst node at
22.688 mV, as the solve did to the printed digits.

Hand figure for the worst VSS node of V5. Its nmos has three diffusion
contacts of 17 Ohm (the kit's Magic extraction rules), so the contacts alone
drop 744.5 uA x 5.67 Ohm = 4.2 mV, and the solve steps by 4.2 mV (22.7 to
18.5 mV) from the device to its Metal1. The XD Metal5 strap carries columns
0 to 7 (8 x 744.5 uA, spread over 2.1 um steps of 0.178 Ohm) and the
array's 4.9 mA from the spine over the 15.4 um from column 0 to the port:
0.178 Ohm x 0.7445 mA x 36 + 1.30 Ohm x 4.9 mA = 11.2 mV by hand against 9.2
to 10.3 mV solved on that strap near column 0.

Hand figure for the worst VDD node of V7, column 0's rbl_pre pmos (316 uA),
from the kit's Magic figures (contacts 17 Ohm, Via1 to Via4 9 Ohm a cut,
TopVia1 2.2 Ohm a cut, Metal4 and Metal5 88 and TopMetal1 18 mOhm a square).
XS's 5.06 mA of precharge current is taken as half to each side:

| part | resistance | current | drop |
|---|---|---|---|
| the pmos: two source contacts, then Metal1 to the ntap rail | 8.5 Ohm | 0.316 mA | 2.7 mV |
| its rail's stack, one cut each of Via1 to Via3 | 27 Ohm | 0.316 mA | 8.5 mV |
| the strap's three Via4 | 3 Ohm | 0.316 mA | 0.9 mV |
| XS's Metal5 VDD strap from column 0 (x = 9.66 um) to the left TopMetal1 strap (x = 2.73 um) | 0.58 Ohm | 2.53 mA | 1.5 mV |
| the left TopMetal1 strap, 123.5 um between the VDD Metal5 straps (32.7 squares, 0.59 Ohm) and four TopVia1 at each end (0.55 Ohm), beside the left side bar (5.7 Ohm) | 1.30 Ohm | 2.53 mA | 3.3 mV |
| XD's Metal5 VDD strap from x = 2.73 um to the port at 23.94 um | 1.79 Ohm | 2.53 mA | 4.5 mV |
| the same strap, carrying the write current of columns 0 to 6 (632 uA each) from the port | 0.14 to 0.18 Ohm a step | 4.42 mA falling to 0.63 mA | 3.0 mV |
| **sum** | | | **24.4 mV** |

The solve gives 26.13 mV, 7 % over the hand figure, which takes the split
of XS's current as even and leaves out the Metal1 of the rail between the
device and its stack. Without the TopMetal1 straps, on V5, XS's current
reached XD through the two side bars alone (5.7 Ohm each), 14.5 mV for the
two halves, and the pmos stood at 41.07 mV.

#### Electromigration

Average currents at 3.6 V, with each path loaded by its own worst sustained
activity, against the kit's technology LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE: 1
mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 on
each cut of Via1 to Via4 and 1.4 on TopVia1, read as mA per um2 of the cut,
so 14.44 uA a 0.19 um cut and 247 uA a 0.42 um TopVia1):

- a cell's rail and stack: sixteen 1s of one row read back to back, C_RBL x
  3.6 V / 21.5 ns a read, with C_RBL of each column from its extracted
  wiring, gates and junctions (33.93 fF on column 0 of V7: 22.58 wiring,
  6.87 gates, 4.48 junctions), so 5.68 uA;
- a strap piece, its Via4 and the write drivers' straps: back-to-back writes
  and reads, (C_WBL + C_RBL) x 3.6 V / (11 + 21.5) ns a column, 6.29 uA on
  V7; a piece carries one cell's read at a time, because reads never
  overlap;
- the Metal5 straps, the spine and the TopMetal1 straps: the whole tile,
  100.4 uA on V7, all of it in the narrower TopMetal1 strap and its four
  TopVia1, because the script does not solve each strap's share.

| path | layer | V7 current / limit (G4) | margin | V0 current / limit (G3) | margin |
|---|---|---|---|---|---|
| a cell's rail | Metal1, 0.22 um | 5.68 / 220 uA | 38.7 | 5.67 / 220 uA | 38.8 |
| a cell's stack | Via1 to Via3, one cut | 5.68 / 14.44 uA | 2.54 | 5.67 / 14.44 uA | 2.54 |
| a strap piece (V0: a column strap) | Metal4, 0.20 um | 5.68 / 400 uA | 70.4 | 5.67 / 400 uA | 70.5 |
| a strap piece's Via4 | Via4, 3 cuts | 5.68 / 43.3 uA | 7.6 | | |
| a wdrv's strap stack, Via1 | Via1, one cut | 6.29 / 14.44 uA | **2.30** | 6.33 / 14.44 uA | **2.28** |
| a wdrv's strap stack, Via2 and Via3 | 3 cuts each (V0: one) | 6.29 / 43.3 uA | 6.89 | 6.33 / 14.44 uA | 2.28 |
| the tile's Metal5 strap | Metal5, 1.04 um | 100.4 / 2080 uA | 20.7 | 101.0 / 2080 uA | 20.6 |
| the spine | Metal4, 4.42 um | 100.4 / 8840 uA | 88.1 | | |
| the spine's Via4 under one strap | Via4, 33 cuts | 100.4 / 476.5 uA | 4.75 | | |
| a TopMetal1 strap | TopMetal1, 3.78 um | 100.4 / 56700 uA | 565 | | |
| its TopVia1 onto one Metal5 strap | TopVia1, 4 cuts | 100.4 / 988 uA | 9.84 | | |

The script does not list XS's stacks, which keep one cut of each via. By
hand, an rbl_pre's VDD stack recharges its column's RBL after each read,
33.93 fF x 3.6 V / 21.5 ns = 5.68 uA through one cut, a margin of 2.54, the
same as a cell's stack.

The least margin is 2.30 on V7 (2.30 on V5 in run G1, 2.25 on V6 in run G2)
and 2.28 on V0, at the single Via1 cut that joins a write driver's rail to
its strap stack. By hand, column 14 draws (23.08 + 33.72) fF x 3.6 V / 32.5
ns = 6.29 uA and a cell of column 0 33.93 fF x 3.6 V / 21.5 ns = 5.68 uA, as
the script prints. These averages leave out the sense inverter's and the
write driver's own switching. The tile_step run of the mesh (run T2) drew
5.41 pC from VDD, 0.34 pC a column for one write and one read, all of it
included; at 32.5 ns a cycle that is 10.4 uA, and the least margin would be
1.39, still above 1.0.

#### Pattern figures

The pattern bench ran at all 20 ends on V7 in run CI7 (`bash .ci/run` in a
fresh clone of 31418da, 8 cores): no bit error in 512 reads at any end, and
against the table of run CI2 on the mesh (page "The pattern bench"):

| figure | largest change at any end, worse direction | where |
|---|---|---|
| write_ns, write1_ns | +0.58 % (0.868 against 0.863 ns) | tt, 3.6 V, -40 degC |
| write0_ns | **+1.26 %** (0.483 against 0.477 ns); next +0.71 % | sf, 3.0 V, 125 degC; tt, 3.6 V, -40 degC |
| read_ns | +0.57 % (0.530 against 0.527 ns) | tt, 3.0 V, -40 degC |
| margin1_v | 0.00 % | |
| margin0_v | -0.28 % | sf, 3.6 V, -40 degC, and two more ends |

Every figure stays within 1 % but write0_ns at one end, the slowest write of
a 0, which is not a row of the specification (write_time is write_ns, met
4.8 times over). The same layout runs again move it: run CI11 (`bash
.ci/run` in a fresh clone of 596bd89, 8 cores, whose layout is 31418da's)
gave write0_ns 0.286 ns at tt, 3.6 V, -40 degC (+1.06 %; 0.285 in CI7) beside
0.483 ns at sf, 3.0 V, 125 degC, so the 1 % is missed at one or two ends
from run to run; its write_ns there was 0.869 ns (+0.70 %). V5 missed it at two ends in run CI5 (+1.90 % at tt, 3.6 V,
-40 degC and +1.22 % at sf, 3.0 V, 125 degC), and V6 (run P4) at two ends
too, with read_ns 2.40 % slower. A write of a 0 takes about 1.5 steps of the
bench's 0.2 ns cap, and the step-cap study found that figure moving by up
to 5.3 % with the cap alone (page "The pattern bench", section "Step cap").
Probe P3 ran CI5's deck of tt, 3.6 V, -40 degC on V5 with a 0.05 ns cap up to
870 ns (rows 0 to 14 written in both passes): there the slowest write of a 0
is 0.2597 ns (row 14) and the median 0.2593 ns, so the rows differ by under
0.5 ps and the 5 ps that rows 10 and 14 stood above the median at 0.2 ns come
from the step. Probe P5 ran CI7's deck of sf, 3.0 V, 125 degC whole with a
0.05 ns cap, one thread, on V7's netlist and on the mesh's (signoff's
extraction of a clone of 89c25e6), each on a core of its own beside run
CI8 (`ngspice -b run.sp` with the run's .spiceinit, then `.venv/bin/python
-m linret.bench.pattern FOLDER --vdd 3.0`): write0_ns is 0.4592 ns on V7
against 0.4596 ns on the mesh (27560 time
points each; 1302 and 4284 s of transient), write_ns 2.0638 against 2.0648
ns, read_ns 0.9423 against 0.9402 ns (+0.22 %), margin0_v 1.4371 against
1.4405 V, no bit error on either. At that cap V7 writes a 0 as fast as the
mesh, and the 6 ps of the 0.2 ns runs (0.483 against 0.477 ns) come from the
step. The miss of the 1 % guard, which is taken at the bench's 0.2 ns cap,
stays listed as linret:supply:write0.

CI7's table of the 20 ends is `flow/pattern_figures.py
build/signoff/gcram/spec/pattern --table` on its run folders. CI8, the same
commit pinned to two cores, prints the same table but for 1 ps at four ends
(write0_ns 0.297 ns at fs, 3.0 V, -40 degC and 0.439 ns at tt, 3.6 V, 125
degC; read_ns 0.605 ns at ff, 3.6 V, 125 degC; write_ns 1.024 ns at sf, 3.0
V, -40 degC) and some slowest cells named in its last column.

| end | write_ns | write1_ns | write0_ns | read_ns | margin1_v | margin0_v | bit_errors | slowest write, read | transient, s |
|---|---|---|---|---|---|---|---|---|---|
| ff_temp_-40_vdd_3.0 | 0.974 | 0.974 | 0.294 | 0.471 | 1.430 | 1.556 | 0 | R2C1 0->1, R0C0 | 475 |
| ff_temp_-40_vdd_3.6 | 0.836 | 0.836 | 0.273 | 0.352 | 1.749 | 1.831 | 0 | R2C1 0->1, R0C0 | 554 |
| ff_temp_125_vdd_3.0 | 1.984 | 1.984 | 0.465 | 0.756 | 1.503 | 1.487 | 0 | R15C14 0->1, R0C0 | 513 |
| ff_temp_125_vdd_3.6 | 1.679 | 1.679 | 0.416 | 0.604 | 1.809 | 1.778 | 0 | R15C14 0->1, R0C0 | 508 |
| fs_temp_-40_vdd_3.0 | 0.991 | 0.991 | 0.296 | 0.496 | 1.371 | 1.614 | 0 | R5C14 0->1, R1C0 | 501 |
| fs_temp_-40_vdd_3.6 | 0.850 | 0.850 | 0.278 | 0.390 | 1.674 | 1.907 | 0 | R0C1 0->1, R0C0 | 462 |
| fs_temp_125_vdd_3.0 | 2.005 | 2.005 | 0.471 | 0.857 | 1.447 | 1.536 | 0 | R15C14 0->1, R1C0 | 457 |
| fs_temp_125_vdd_3.6 | 1.695 | 1.695 | 0.430 | 0.655 | 1.740 | 1.844 | 0 | R15C14 0->1, R1C0 | 459 |
| sf_temp_-40_vdd_3.0 | 1.025 | 1.025 | 0.308 | 0.602 | 1.480 | 1.504 | 0 | R2C1 0->1, R1C0 | 505 |
| sf_temp_-40_vdd_3.6 | 0.882 | 0.882 | 0.287 | 0.444 | 1.807 | 1.771 | 0 | R13C14 0->1, R0C0 | 518 |
| sf_temp_125_vdd_3.0 | 2.053 | 2.053 | 0.483 | 0.924 | 1.550 | 1.437 | 0 | R14C1 0->1, R1C0 | 502 |
| sf_temp_125_vdd_3.6 | 1.727 | 1.727 | 0.447 | 0.674 | 1.861 | 1.724 | 0 | R15C14 0->1, R1C0 | 495 |
| ss_temp_-40_vdd_3.0 | 1.039 | 1.039 | 0.312 | 0.660 | 1.423 | 1.558 | 0 | R15C14 0->1, R1C0 | 432 |
| ss_temp_-40_vdd_3.6 | 0.901 | 0.901 | 0.290 | 0.476 | 1.735 | 1.843 | 0 | R2C1 0->1, R1C0 | 438 |
| ss_temp_125_vdd_3.0 | 2.079 | 2.079 | 0.487 | 1.058 | 1.495 | 1.477 | 0 | R14C1 0->1, R1C0 | 426 |
| ss_temp_125_vdd_3.6 | 1.755 | 1.755 | 0.453 | 0.787 | 1.794 | 1.780 | 0 | R15C14 0->1, R1C0 | 423 |
| tt_temp_-40_vdd_3.0 | 1.000 | 1.000 | 0.305 | 0.530 | 1.425 | 1.560 | 0 | R1C14 0->1, R0C0 | 393 |
| tt_temp_-40_vdd_3.6 | 0.868 | 0.868 | 0.285 | 0.418 | 1.739 | 1.840 | 0 | R8C1 0->1, R0C0 | 422 |
| tt_temp_125_vdd_3.0 | 2.026 | 2.026 | 0.477 | 0.881 | 1.498 | 1.488 | 0 | R15C14 0->1, R1C0 | 413 |
| tt_temp_125_vdd_3.6 | 1.710 | 1.710 | 0.440 | 0.664 | 1.800 | 1.785 | 0 | R15C14 0->1, R1C0 | 412 |

## Size

| part | area, um2 | share |
|---|---|---|
| the array, 256 gc3t of 2.100 x 6.300 um | 3386.9 | 50 % |
| the periphery cells, 16 x (wdrv, rbl_pre, sense_inv) | 776.2 | 11 % |
| rings, word-line and control strips, gaps and side bars | 2654.1 | 39 % |
| the tile, 47.880 x 142.380 um | 6817.2 | |

The tile's size is as `linret tile` printed it and signoff's figure
gcram16.area_um2 gave it in `make check` at 25dfd9d; the parts follow from
the cells' sizes.

That is **26.6 um2 a bit** with the periphery, against the plan's goal of
12 um2 a bit. The bitcell alone takes 13.23 um2, so the goal cannot be met
with this gc3t; the rings and their spacing cost more than the periphery
cells themselves.

## Sign-off

`signoff run signoff/gcram.toml` checks gcram16 with drc, lvs and pex
("rc"), and it passes all three at 31418da in run CI7 (LVS: 912 devices and
68 ports match; pex: 1149 fF and 7761 resistors of wiring, against 1115 fF
and 7596 resistors on V5 at a3daab6 and 1112 fF and 35741 resistors on the
mesh of 25dfd9d; the two TopMetal1 straps, 1048 um2 with 516 um of edge,
come to about 32 fF by the kit's LEF figures of 5.64 aF/um2 and 50.8 aF/um,
most of the 34 fF added). `make rulecheck` measures LU.b at 3.380 um
on the tile, and `make ringcheck` finds its 5 rings closed and contacted, as
before. The tile is 47.880 x 142.380 um, as before.

Three faults run on the tile. The patches of rbl_contact_removed and
ring_missing were made again on the code of 31418da, and run CI7 caught each
of the three:

| fault | what it plants | caught by |
|---|---|---|
| rbl_contact_removed | tests/faults/rbl_contact_removed.patch leaves out the tile's Metal2 join of RBL[5] between the array and its precharge | lvs:gcram16 (645 nets in the layout, 644 in the schematic; rbl[5] with its 16 read devices unmatched) |
| ring_missing | tests/faults/ring_missing.patch draws XD with its ptap ring only, so the wdrv row's N-well has no ntap ring; the patched tile still passes the kit's DRC and LVS (scratch run at 25dfd9d) | `make ringcheck` ("no closed ntap ring") |
| pin_wrong_texttype | tests/faults/pin_wrong_texttype.sh moves the DIN[3] label in the built GDS from 10/25 to 10/28 (MET2NORCX in the kit's Magic rules, which reads no label there); a build step, so nothing to make again | lvs:gcram16 (DIN[3] has no label on a drawn shape) |

The tile's pins are on Metal2, Metal3 and Metal5, so pin_wrong_texttype
moves a Metal2 label to Metal2's noqrc datatype, the twin of the 8/28 that the
pin study showed on Metal1. Two scratch LVS runs of the tile alone at 25dfd9d
failed it both with DIN[3] on 10/28 and on 8/28.

### Density

The kit's density rules are left out of the tile's drc in signoff/gcram.toml.
A run with `density = true` on gcram16 misses 8 rules. Run T8 is a
configuration of gcram16 alone, with that one line added, run by `signoff run
density.toml --only drc` on the build of 31418da (V7); runs T7, T6 and T3
are the same on 12c327f (V6), a3daab6 (V5) and the mesh of 25dfd9d.

| layer | rule | density, T8 (V7) | T7 (V6) | T6 (V5) | T3 (mesh) | kit's range |
|---|---|---|---|---|---|---|
| Activ | AFil.g | 20.36 % | 20.36 % | 20.36 % | 20.36 % | 35 to 55 % |
| GatPoly | | 21.51 % | 21.51 % | 21.51 % | 21.51 % | at least 15 % (met) |
| Metal1 | M1.j | 13.05 % | 13.05 % | 13.05 % | 13.50 % | 35 to 60 % |
| Metal2 | M2.j | 13.69 % | 13.75 % | 13.67 % | 13.75 % | 35 to 60 % |
| Metal3 | M3.j | 2.16 % | 2.29 % | 1.77 % | 1.85 % | 35 to 60 % |
| Metal4 | M4.j | 25.36 % | 25.36 % | 25.36 % | 16.41 % | 35 to 60 % |
| Metal5 | M5.j | 5.84 % | 5.84 % | 5.84 % | 5.84 % | 35 to 60 % |
| TopMetal1 | TM1.c | 15.37 % | 30.74 % (met) | 0.00 % | 0.00 % | 25 to 70 % |
| TopMetal2 | TM2.c | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 25 to 70 % |

The power grid does not meet them, so the tile needs fill
(linret:cell:gcram16_fill stays open with T8's figures). The spine raises
Metal4; the rails that stop short of the cell edges lower Metal1. V6's
TopMetal1 over the array met TM1.c on its own, but cost read time (section
Supply network); fill over the array has to be weighed against C_RBL the
same way.

## Extracted size and simulation time

This section was measured on the mesh of 25dfd9d, before the supply network
above was drawn; the section Supply network gives the rate of the network as
it is now.

The tile_step bench (benches/tile/step.sp) writes a checkerboard into row 0
and its inverse into row 15, each with WWL high 10 ns and WE held 0.5 ns,
and then reads both rows, DOUT sampled 20 ns after RWL crosses 50 %, in
100.05 ns of transient at a 0.1 ns step cap, one thread, KLU. No row of the
specification uses it; you run it with

    signoff sim signoff/gcram.toml tile_step --corner tt

| figure | extracted ("rc", run T2) | schematic (run T4) |
|---|---|---|
| netlist | 960 MOS, 2764 nodes, 35741 resistors, 14570 capacitors | 960 MOS |
| resistors on VSS | 32644 of the 35741 | |
| transient time (ngspice `rusage trantime`) | 160.3 s | 12.0 s |
| time points | 1103 | 1112 |
| **wall time per simulated ns** | **1.60 s** (0.145 s a step) | 0.12 s |
| SN after the writes (corner cells) | 2.204 V for a 1; -0.135 and -0.143 V for a 0 | 2.209 V; -0.162 V |
| DOUT at the sampling instant | 3.300 V for a stored 1, below 5 uV for a stored 0; all four reads right | the same |

Runs, each in a fresh clone of 25dfd9d after `bash .ci/run`, the machine
otherwise idle: T2 is the command above, T4 the same with `--schematic`.
The nodes and elements were counted from T2's netlist
(build/signoff/gcram.sim.tile_step/spec/tile_step/tt/cells.spice); signoff's
pex reports the same 35741 resistors for the tile. One run gives one
rate; how much it moves from run to run was not measured at a commit.

The extracted tile runs 13 times slower than its schematic, and 4.6 to 8
times slower per ns than the plan's estimate of 0.2 to 0.35 s. The cause is
the VSS mesh. Magic's resistance extraction gives VSS (rails, straps, rings
and the Metal5 grid) 32644 resistors. The array alone already has 19704,
because its 16 straps cross the 16 rails (gc3t_array16's pex netlist of
`make check` in the same clone of 25dfd9d), where the 16-cell column, one
strap on 19 rails, has 170 (its netlist in the column study's run K3 at
b0b6626). Two probes show
where the time goes, and neither is a sign-off figure:

| probe | what changed | result |
|---|---|---|
| VSS joined | every VSS piece of T2's netlist joined into one node, the same deck run directly with ngspice | 26.3 s of transient, 6.1 times less; SN of a 1 2.203585 V against 2.203581 V, write current peak within 0.6 % |
| no Metal5 VSS over the array | the tree of 25dfd9d with the four XA entries taken out of STRAPS in linret/cells/gcram16.py, then `signoff run` on a scratch configuration of gcram16 alone with `--only lvs,pex` | 30935 resistors, 27838 on VSS; not kept |

So the lever is the array's own VSS grid, not the tile's straps.

### Budget

The plan's budget table, at 1.60 s a simulated ns of the mesh, came to about
1100 core-minutes, 2.3 hours on 8 cores and 9 on 2. The supply network above
cuts the time per iteration from 59.3 to 17.6 ms (runs S2 and S4), and
docs/ci.md gives CI's measured time on 8 cores and pinned to two. No row,
value, cell or point is cut to fit.

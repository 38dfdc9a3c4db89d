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
of `make png`) at a3daab6, byte for byte the file committed with this page.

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

The VDD and VSS pins are the Metal5 straps, so you can feed the tile from
either side edge. The array's supply reaches the rest of the tile only
through its four Metal5 straps. No Metal4 strap crosses the gap between two
blocks, the array's ptap ring meets VSS at one place (the top of the first
column's top strap piece), and the spine is the only join between the
Metal5 VSS straps. The periphery keeps its continuous rails and its rings
joined at every strap crossing, because those paths carry the write
drivers' current (see the IR figures below). The array cell alone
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
| **V5, kept**: V3's array, a separate 4.42 um spine, both side bars on VDD, the periphery as in V0 | 4499 / 526 | 1288 / 145 | 17.0 / 10.5 (S3) | **1.62** | 22.69 / 41.07 mV | 2.30 |

Runs: S2 and S3 are five pairs each on an otherwise idle machine, S2 on a
clone of 89c25e6 and S3 on the layout of a3daab6; run S1, five pairs of V0
beside other runs, gave 51.2 against 10.0 ms (5.11 times). P1 is one pair, made
while other runs shared the machine, so its ratios can be off by 10 to 20 %
(the joined copy alone took 9.5 to 11.3 ms an iteration from run to run).
V1 to V4 are edits of linret/cells made for these runs; they are not kept
in the tree. A sixth variant, whose 4-row pieces meet in pairs under two
Metal5 straps, gave 3874 VSS resistors but 25.29 mV of VSS drop, weaker than
V0, and was not timed.

V5 is kept: it is the fastest variant that holds every guard that V0 holds
(V3 is faster but fails the 30 mV VSS guard, and its VDD drop is 27 mV worse
than V0's). It misses the 1.3 target, and the pending row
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
source is the net's port node, where the benches tie the supply (on V5,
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
reported. Run G1 is `flow/supply_guard.py build/extracted/gcram16.spice
--design tree DIR` on `signoff extract signoff/gcram.toml gcram16` of
a3daab6; run G0 is the same with `--design mesh` on the extraction of
89c25e6. The IR figures of V1 to V4 in the variant table come from the same
script on each variant's netlist (its EM table describes only V0 and V5).

| figure | V5 (kept, G1) | V0 (mesh, G0) | limit |
|---|---|---|---|
| VSS: worst drop, node | 22.69 mV, the wdrv output nmos of column 0 | 22.88 mV, a wdrv output nmos | 30 mV |
| VSS: total load, effective resistance | 16.84 mA, 1.347 Ohm | 16.84 mA, 1.359 Ohm | |
| VDD: worst drop, node | 41.07 mV, an rbl_pre pmos | 41.07 mV, an rbl_pre pmos | 30 mV (missed) |
| VDD: total load, effective resistance | 15.17 mA, 2.708 Ohm | 15.17 mA, 2.708 Ohm | |

A second simulation gives the same figure: ngspice's operating point of the
same VSS resistors with the same loads as current sources and the port on
node 0 (probe I1, reading row 2) puts the worst node at 22.688 mV, as the
solve does to the printed digits.

Hand figure for the worst VSS node. Its nmos has three diffusion contacts of
17 Ohm (the kit's Magic extraction rules), so the contacts alone drop 744.5
uA x 5.67 Ohm = 4.2 mV, and the solve steps by 4.2 mV (22.7 to 18.5 mV) from
the device to its Metal1. The XD Metal5 strap carries columns 0 to 7 (8 x
744.5 uA, spread over 2.1 um steps of 0.178 Ohm) and the array's 4.9 mA
from the spine over the 15.4 um from column 0 to the port: 0.178 Ohm x
0.7445 mA x 36 + 1.30 Ohm x 4.9 mA = 11.2 mV by hand against 9.2 to 10.3 mV
solved on that strap near column 0.

The VDD guard is missed by both networks, by the same 41.07 mV, because the
supply network was not changed on VDD. Half of it lies inside the cells: the
rbl_pre and wdrv pmos reach their ntap rail through single Via1 cuts of 9
Ohm and the rail reaches its strap through single Via1 to Via3 cuts. The rest
is XS's precharge current (5.1 mA) reaching the VDD port on XD through the
side bars. The pending row linret:supply:ir_vdd carries it.

#### Electromigration

Average currents at 3.6 V, with each path loaded by its own worst sustained
activity, against the kit's technology LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE: 1
mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 on each cut, read as mA
per um2 of a 0.19 um cut, so 14.44 uA a cut):

- a cell's rail and stack: sixteen 1s of one row read back to back, C_RBL x
  3.6 V / 21.5 ns a read, with C_RBL of each column from its extracted
  wiring, gates and junctions (33.90 fF on column 0: 22.55 wiring, 6.87
  gates, 4.48 junctions), so 5.68 uA;
- a strap piece, its Via4 and the write drivers' straps: back-to-back writes
  and reads, (C_WBL + C_RBL) x 3.6 V / (11 + 21.5) ns a column, 6.28 uA; a
  piece carries one cell's read at a time, because reads never overlap;
- the Metal5 straps and the spine: the whole tile, 100.3 uA.

| path | layer | V5 current / limit (G1) | margin | V0 current / limit (G0) | margin |
|---|---|---|---|---|---|
| a cell's rail | Metal1, 0.22 um | 5.68 / 220 uA | 38.8 | 5.67 / 220 uA | 38.8 |
| a cell's stack | Via1 to Via3, one cut | 5.68 / 14.44 uA | 2.54 | 5.67 / 14.44 uA | 2.54 |
| a strap piece (V0: a column strap) | Metal4, 0.20 um | 5.68 / 400 uA | 70.5 | 5.67 / 400 uA | 70.5 |
| a strap piece's Via4 | Via4, 3 cuts | 5.68 / 43.3 uA | 7.6 | | |
| a wdrv's VDD strap stack | Via1 to Via3, one cut | 6.28 / 14.44 uA | **2.30** | 6.33 / 14.44 uA | **2.28** |
| the tile's Metal5 strap | Metal5, 1.04 um | 100.3 / 2080 uA | 20.7 | 101.0 / 2080 uA | 20.6 |
| the spine | Metal4, 4.42 um | 100.3 / 8840 uA | 88.1 | | |
| the spine's Via4 under one strap | Via4, 33 cuts | 100.3 / 476.5 uA | 4.75 | | |

The least margin is 2.30 on V5 and 2.28 on V0, at the single cuts that join
a write driver's VDD rail to its strap. By hand, column 1 draws (23.05 +
33.68) fF x 3.6 V / 32.5 ns = 6.28 uA and a cell of column 0 33.90 fF x 3.6
V / 21.5 ns = 5.68 uA, as the script prints. These averages leave out the
sense inverter's and the write driver's own switching. The tile_step run of
the mesh (run T2) drew 5.41 pC from VDD, 0.34 pC a column for one write and
one read, all of it included; at 32.5 ns a cycle that is 10.4 uA, and the
least margin would be 1.39, still above 1.0.

#### Pattern figures

The pattern bench ran at all 20 ends on V5 in run CI5 (`bash .ci/run` in a
fresh clone of a3daab6, 8 cores): no bit error in 512 reads at any end, and
against the table of run CI2 on the mesh (page "The pattern bench"):

| figure | largest change at any end, worse direction | where |
|---|---|---|
| write_ns, write1_ns | +0.38 % | sf, 3.6 V, -40 degC |
| write0_ns | **+1.90 %** (0.288 against 0.283 ns), and +1.22 % (0.483 against 0.477 ns) | tt, 3.6 V, -40 degC, and sf, 3.0 V, 125 degC |
| read_ns | +0.59 % | ff, 3.0 V, 125 degC, and tt, 3.0 V, -40 degC |
| margin1_v | -0.02 % | |
| margin0_v | -0.26 % | ff, 3.0 V, 125 degC |

Every figure stays within 1 % but write0_ns at two ends, the slowest write
of a 0, which is not a row of the specification (write_time is write_ns,
met 4.8 times over). At both ends the cells of rows 14 and 10 that write a 0
in the inverse pass set it, within 0.2 ps of each other, while the median
write of a 0 at tt, 3.6 V, -40 degC is 0.2832 ns, the mesh's worst. A write of a 0 takes
about 1.5 steps of the bench's 0.2 ns cap, and the step-cap study found that
figure moving by up to 5.3 % with the cap alone (page "The pattern bench",
section "Step cap"). Probe P3 ran CI5's deck of that end on V5 with a 0.05 ns
cap up to 870 ns (rows 0 to 14 written in both passes): there the slowest
write of a 0 is 0.2597 ns (row 14) and the median 0.2593 ns, so the rows
differ by under 0.5 ps and the 5 ps that rows 10 and 14 stand above the
median at 0.2 ns come from the step. The mesh was not run at 0.05 ns, so the
two networks are not compared at that cap. The miss of the 1 % guard is
listed as linret:supply:write0.

CI5's table of the 20 ends is `flow/pattern_figures.py
build/signoff/gcram/spec/pattern --table` on its run folders. Run CI6, the
same commit on two cores, prints the same table but for 1 ps at two ends
(write0_ns 0.308 ns at sf, 3.0 V, -40 degC; write_ns 0.898 ns at ss, 3.6 V,
-40 degC).

| end | write_ns | write1_ns | write0_ns | read_ns | margin1_v | margin0_v | bit_errors | slowest write, read | transient, s |
|---|---|---|---|---|---|---|---|---|---|
| ff_temp_-40_vdd_3.0 | 0.974 | 0.974 | 0.293 | 0.471 | 1.430 | 1.557 | 0 | R2C1 0->1, R0C0 | 415 |
| ff_temp_-40_vdd_3.6 | 0.836 | 0.836 | 0.273 | 0.352 | 1.749 | 1.832 | 0 | R6C1 0->1, R0C0 | 433 |
| ff_temp_125_vdd_3.0 | 1.984 | 1.984 | 0.466 | 0.756 | 1.503 | 1.487 | 0 | R15C2 0->1, R0C0 | 397 |
| ff_temp_125_vdd_3.6 | 1.680 | 1.680 | 0.414 | 0.605 | 1.809 | 1.779 | 0 | R15C2 0->1, R0C0 | 409 |
| fs_temp_-40_vdd_3.0 | 0.992 | 0.992 | 0.295 | 0.496 | 1.371 | 1.614 | 0 | R1C2 0->1, R1C0 | 395 |
| fs_temp_-40_vdd_3.6 | 0.851 | 0.851 | 0.278 | 0.390 | 1.674 | 1.907 | 0 | R0C1 0->1, R0C0 | 406 |
| fs_temp_125_vdd_3.0 | 2.005 | 2.005 | 0.471 | 0.857 | 1.447 | 1.536 | 0 | R15C2 0->1, R1C0 | 382 |
| fs_temp_125_vdd_3.6 | 1.695 | 1.695 | 0.430 | 0.655 | 1.740 | 1.844 | 0 | R15C2 0->1, R1C0 | 396 |
| sf_temp_-40_vdd_3.0 | 1.023 | 1.023 | 0.309 | 0.602 | 1.480 | 1.504 | 0 | R4C1 0->1, R1C0 | 422 |
| sf_temp_-40_vdd_3.6 | 0.882 | 0.882 | 0.287 | 0.444 | 1.807 | 1.772 | 0 | R13C2 0->1, R0C0 | 421 |
| sf_temp_125_vdd_3.0 | 2.053 | 2.053 | 0.483 | 0.923 | 1.550 | 1.437 | 0 | R14C1 0->1, R1C0 | 403 |
| sf_temp_125_vdd_3.6 | 1.727 | 1.727 | 0.447 | 0.675 | 1.861 | 1.724 | 0 | R15C2 0->1, R1C0 | 400 |
| ss_temp_-40_vdd_3.0 | 1.040 | 1.040 | 0.312 | 0.660 | 1.423 | 1.558 | 0 | R1C2 0->1, R0C0 | 404 |
| ss_temp_-40_vdd_3.6 | 0.897 | 0.897 | 0.290 | 0.476 | 1.735 | 1.843 | 0 | R0C1 0->1, R1C0 | 428 |
| ss_temp_125_vdd_3.0 | 2.080 | 2.080 | 0.487 | 1.058 | 1.495 | 1.477 | 0 | R14C1 0->1, R1C0 | 411 |
| ss_temp_125_vdd_3.6 | 1.755 | 1.755 | 0.454 | 0.787 | 1.794 | 1.780 | 0 | R15C2 0->1, R1C0 | 418 |
| tt_temp_-40_vdd_3.0 | 1.000 | 1.000 | 0.305 | 0.530 | 1.425 | 1.560 | 0 | R1C2 0->1, R0C0 | 410 |
| tt_temp_-40_vdd_3.6 | 0.862 | 0.862 | 0.288 | 0.419 | 1.739 | 1.841 | 0 | R13C2 0->1, R0C0 | 412 |
| tt_temp_125_vdd_3.0 | 2.026 | 2.026 | 0.477 | 0.881 | 1.498 | 1.488 | 0 | R15C2 0->1, R1C0 | 413 |
| tt_temp_125_vdd_3.6 | 1.709 | 1.709 | 0.440 | 0.664 | 1.800 | 1.785 | 0 | R15C2 0->1, R1C0 | 421 |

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
("rc"), and it passes all three at a3daab6 in run CI5 (LVS: 912 devices and
68 ports match; pex: 1115 fF and 7596 resistors of wiring, against 1112 fF
and 35741 resistors on the mesh of 25dfd9d). `make rulecheck` measures LU.b
at 3.380 um on the tile, and `make ringcheck` finds its 5 rings closed and
contacted, as before.

Three faults run on the tile. Their patches were made again on the code of
a3daab6, and run CI5 caught each:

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
A run with `density = true` on gcram16 misses 8 rules. Run T6 is a
configuration of gcram16 alone, with that one line added, run by `signoff run
density.toml --only drc` on the build of a3daab6; run T3, the same on the mesh
of 25dfd9d, is beside it.

| layer | rule | density, T6 | density, T3 (mesh) | kit's range |
|---|---|---|---|---|
| Activ | AFil.g | 20.36 % | 20.36 % | 35 to 55 % |
| GatPoly | | 21.51 % | 21.51 % | at least 15 % (met) |
| Metal1 | M1.j | 13.05 % | 13.50 % | 35 to 60 % |
| Metal2 | M2.j | 13.67 % | 13.75 % | 35 to 60 % |
| Metal3 | M3.j | 1.77 % | 1.85 % | 35 to 60 % |
| Metal4 | M4.j | 25.36 % | 16.41 % | 35 to 60 % |
| Metal5 | M5.j | 5.84 % | 5.84 % | 35 to 60 % |
| TopMetal1 | TM1.c | 0.00 % | 0.00 % | 25 to 70 % |
| TopMetal2 | TM2.c | 0.00 % | 0.00 % | 25 to 70 % |

The power grid does not meet them, so the tile needs fill
(linret:cell:gcram16_fill stays open with T6's figures). The spine raises
Metal4; the rails that stop short of the cell edges lower Metal1.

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
cuts the time per iteration from 59.3 to 17.0 ms (runs S2 and S3), and
docs/ci.md gives CI's measured time on 8 cores and pinned to two. No row,
value, cell or point is cut to fit.

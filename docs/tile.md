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
of `make png`) at 6edf4e1, byte for byte the file committed with this page.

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
tracks. WBL and RBL cross the 0.42 um gap between two blocks on Metal2, and the
VSS straps on Metal4. Nothing is flattened: the GDS holds one gc3t definition
and one of each periphery cell.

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

### Supply grid

| layer | net | what | width |
|---|---|---|---|
| Metal4 | VSS | one strap a column on track 2, bottom edge to top edge through all three blocks, with a via stack onto every VSS rail and onto the ptap rings | 0.20 um |
| Metal4 | VDD | one strap a column on track 4 in XD and XS, with a via stack onto every VDD rail and onto the ntap rings | 0.20 um |
| Metal4 | VDD | a side bar at each edge, bottom to top, joining the VDD of XD and XS | 1.90 um |
| Metal5 | VSS | two straps over XD and XS and four over the array, edge to edge | 1.04 um |
| Metal5 | VDD | one strap over XD and one over XS, edge to edge | 1.04 um |

Three Via4 join each Metal5 strap to each Metal4 line of its net that it
crosses. The VDD and VSS pins are the Metal5 straps, so you can feed the tile
from either side edge.

The grid was sized against the tile_step bench (below), which writes 16
columns at once and reads 16 at once on the extracted tile at tt (run T2):
the VDD current peaks at 2.15 mA in the write and 2.12 mA in the read, and
averages 54.1 uA over the 100 ns. One column's strap carries its sixteenth of
that, 0.13 mA. By the extraction's sheet resistance (88 mOhm per square on
Metal4 and Metal5, typical, from the kit's Magic extraction rules), the whole
2.15 mA peak through one Metal5 strap from one edge to the other would drop
2.15 mA x 4.05 Ohm = 8.7 mV, and one column's peak through its 0.2 um strap
over the height of XD (18.48 um, 8.1 Ohm) 1.1 mV.

Electromigration is judged on the average current. The kit's technology LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE)
allows 1 mA per um of width on Metal1, 2 mA per um on Metal2 to Metal5 and
0.4 on each of Via1 to Via4. Read as mA per um2 of cut, 0.4 allows 14.4 uA
through one 0.19 um cut; read as mA per cut, 400 uA; the table takes the
stricter. The extracted tile_step run moves 5.41 pC from VDD, in which every
column charges its WBL once and recharges its RBL once, 0.34 pC a column. If
every write charged WBL and every read recharged RBL, back to back at the
fastest pin timing (a write of 11 ns and a read of 21.5 ns), a column would
average at most 0.34 pC / 32.5 ns = 10.4 uA, and the tile 167 uA.

| path | carries | average, at most | limit |
|---|---|---|---|
| Metal4 strap of a column, 0.20 um | one column | 10.4 uA | 400 uA |
| Metal5 strap, 1.04 um | the whole tile | 167 uA | 2080 uA |
| Metal1 rail of a cell, 0.22 um | one cell's column | 10.4 uA | 220 uA |
| one cut of a rail's via stack | one column's write or read charge | 10.4 uA | 14.4 uA |

The single cuts of the via stacks, which join each rail to its strap, have
the least margin, a factor of 1.4 at the stricter reading.

The supply charge has a hand check. The same bench on the schematic (run T4)
averages 30.4 uA, so the extracted wiring adds (54.1 - 30.4) uA x 100.05 ns =
2.37 pC. Over the run each column charges its WBL, its RBL (after the read of
a 1), its NB and its DOUT once from VDD. Their extracted wiring capacitance,
summed over the 16 columns, is 339.6 fF (WBL), 359.3 fF (RBL), 49.8 fF (NB)
and 36.4 fF (DOUT), and at a full 3.3 V swing that is 2.59 pC. The hand figure
is 9 % above the simulation, as it should be, because RBL does not fall the
whole way in the 24 ns of a read.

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
("rc"), and it passes all three at 25dfd9d (LVS: 912 devices and 68 ports
match; wiring 1112 fF). `make rulecheck` measures LU.b at 3.380 um on the
tile.

Three faults run on the tile:

| fault | what it plants | caught by |
|---|---|---|
| rbl_contact_removed | tests/faults/rbl_contact_removed.patch leaves out the tile's Metal2 join of RBL[5] between the array and its precharge | lvs:gcram16 |
| ring_missing | tests/faults/ring_missing.patch draws XD with its ptap ring only, so the wdrv row's N-well has no ntap ring; the patched tile still passes the kit's DRC and LVS (scratch run at 25dfd9d) | `make ringcheck` ("no closed ntap ring") |
| pin_wrong_texttype | tests/faults/pin_wrong_texttype.sh moves the DIN[3] label in the built GDS from 10/25 to 10/28 (MET2NORCX in the kit's Magic rules, which reads no label there) | lvs:gcram16 |

The tile's pins are on Metal2, Metal3 and Metal5, so pin_wrong_texttype
moves a Metal2 label to Metal2's noqrc datatype, the twin of the 8/28 that the
pin study showed on Metal1. Two scratch LVS runs of the tile alone at 25dfd9d
failed it both with DIN[3] on 10/28 and on 8/28.

### Density

The kit's density rules are left out of the tile's drc in signoff/gcram.toml.
A run with `density = true` on gcram16 misses 8 rules. That is run T3: a copy
of signoff/gcram.toml with that one line added, run by
`signoff run density.toml --only drc` in the clone of 25dfd9d.

| layer | rule | density | kit's range |
|---|---|---|---|
| Activ | AFil.g | 20.36 % | 35 to 55 % |
| GatPoly | | 21.51 % | at least 15 % (met) |
| Metal1 | M1.j | 13.50 % | 35 to 60 % |
| Metal2 | M2.j | 13.75 % | 35 to 60 % |
| Metal3 | M3.j | 1.85 % | 35 to 60 % |
| Metal4 | M4.j | 16.41 % | 35 to 60 % |
| Metal5 | M5.j | 5.84 % | 35 to 60 % |
| TopMetal1 | TM1.c | 0.00 % | 25 to 70 % |
| TopMetal2 | TM2.c | 0.00 % | 25 to 70 % |

The power grid does not meet them, so the tile needs fill
(linret:cell:gcram16_fill stays open with these figures).

## Extracted size and simulation time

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

The plan's budget table, with the measured rate in place of its estimate:

| item | floor of simulated time | per run at 1.60 s/ns | runs | core-minutes |
|---|---|---|---|---|
| pattern | 1.04 us | 28 min | 20 | 555 |
| retention, writes and reads | 0.2 us, plus 1600 hold steps at 0.145 s | 5.3 min plus 3.9 min | 10 | 92 |
| retention mismatch samples | as above | 9.2 min | 40 | 368 |
| write_l_halved | one retention run | 9.2 min | 1 | 9 |
| Liberty, per corner | 0.6 us | 16 min | 5 | 80 |

That is about 1100 core-minutes, 2.3 hours on 8 cores and 9 hours on 2, past
the 120 minutes at which CI is stopped. The step-cap study of the pattern
bench and the VSS grid above are the levers. The pattern bench keeps a 0.2 ns
cap and measured its own runs (page "The pattern bench", and docs/ci.md for
CI's time). No row, value, cell or point is cut to fit.

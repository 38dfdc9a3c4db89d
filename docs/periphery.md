# Column periphery: wdrv, rbl_pre, sense_inv and the study column

Each bitcell column of the tile has three periphery cells. wdrv drives the
write bit line WBL from DIN while WE is high. rbl_pre precharges the read bit
line RBL to VDD while PRE_N is low. sense_inv turns RBL into DOUT. All devices
are sg13_hv_nmos and sg13_hv_pmos (3.3 V, thick oxide), drawn by linret's own
templates. The study cell `column` stacks wdrv, 16 gc3t, rbl_pre and
sense_inv by reference, so you can simulate one column from its extracted
netlist.

    from linret import Grid
    from linret.cells import wdrv, column
    g = Grid.load('sg13g2_hv')
    d = wdrv.build(g, wdrv.WdrvParams(nf_out_p=3))
    c = column.build(g)
    c.write(g, 'build')          # build/gds/column.gds and build/spice/column.spice

From the shell, `linret cell wdrv` (and rbl_pre, sense_inv, column) builds one
cell at its default record, and `linret build` builds all of them.

## What every periphery cell shares

Every periphery cell is exactly one column pitch wide and a whole number of
420 nm pitches high, so it abuts the array. The pitch and the bit-line tracks
are read from gc3t at its default record (`gc3t.build(grid)`), never typed in.
At the default gc3t the pitch is 2100 nm, WBL lies on Metal2 track 1 (x = 420
nm) and RBL on Metal2 track 3 (x = 1260 nm).

Each cell carries its own ptap under the VSS rail and its own ntap under the
VDD rail, so it passes LU.a and LU.b alone. The NMOS devices sit above the
ptap, the PMOS devices in an N-well below the ntap, and the well runs from edge
to edge so that copies placed side by side share it.

| track | use in every cell |
|---|---|
| Metal1 track 1 | VSS rail over the ptap, edge to edge |
| Metal1 track over the ntap | VDD rail, edge to edge |
| Metal2 track 1 (WBL track) | WBL in wdrv, DOUT in sense_inv |
| Metal2 track 2 | VSS or VDD rows that do not touch their tap, down or up to their rail |
| Metal2 track 3 (RBL track) | RBL in rbl_pre and sense_inv, DIN in wdrv |
| Metal2 track 4 | NB in wdrv; kept free near the VDD rail for the column's supply stack |

The gates of a cell are joined by poly spines. A spine runs vertically Gat.b /
2 inside the left edge (and in wdrv a second one inside the right edge), is
Gat.a wide, and widens to a contact pad only below the N-well, where its input
track crosses it.

The edges obey these rules, so that a cell is legal against gc3t's top edge
and against its bottom edge (the array may mirror rows):

- Activ stays at least 270 nm (TGO.a) inside the top and bottom edges, and the
  N-well at least 350 nm, so that NW.d1 and NW.f1 (0.62 um) hold against the
  neighbour's Activ.
- On a top or bottom edge, Metal2 is drawn only for the line that continues
  there; any other Metal2 ends at least Mn.b inside.
- ThickGateOx covers the whole cell. The rails, WE and PRE_N run edge to edge;
  every other shape keeps half the kit spacing from the left and right edges.

## wdrv: the write driver

NB = NAND(DIN, WE), and the output inverter drives WBL = not NB. So WBL follows
DIN while WE is high and is held at VSS while WE is low.

| device | role | W / L, um | fingers | gate | drain | source |
|---|---|---|---|---|---|---|
| XNA | NAND2, upper series NMOS | 1.00 / 0.45 | 1 | DIN | NB | NA |
| XNB | NAND2, lower series NMOS | 1.00 / 0.45 | 1 | WE | NA | VSS |
| XPA | NAND2 pull-up | 0.80 / 0.40 | 1 | DIN | NB | VDD |
| XPB | NAND2 pull-up | 0.80 / 0.40 | 1 | WE | NB | VDD |
| XNO | output inverter | 1.00 / 0.45 | 1 | NB | WBL | VSS |
| XPO | output inverter | 0.80 / 0.40 | 2 | NB | WBL | VDD |

| pin | metal | track | extent |
|---|---|---|---|
| DIN | Metal2 | vertical track 3 (x = 1260 nm) | bottom edge to horizontal track 11 (y = 4620 nm) |
| WE | Metal1 | horizontal track 12 (y = 5040 nm) | left edge to right edge |
| WBL | Metal2 | vertical track 1 (x = 420 nm) | horizontal track 3 (y = 1260 nm) to the top edge |
| VDD | Metal1 | horizontal track 23 (y = 9660 nm), over the ntap | left edge to right edge |
| VSS | Metal1 | horizontal track 1 (y = 420 nm), over the ptap | left edge to right edge |

DIN uses the RBL track because RBL does not reach below the array. It ends
more than 6 um under wdrv's top edge.

| band, bottom to top | y, nm | what lies there |
|---|---|---|
| ptap | 270 to 570 | the substrate tie under the VSS rail |
| XNO | 780 to 1910 | VSS row strapped to the ptap; the NB gate, contacted right of the strip; WBL row, Via1 onto track 1 |
| XNB and XNA | 2120 to 3950 | one strip from the bottom: NB row (Via1 onto track 4), the DIN gate, NA, the WE gate, VSS row (Via1 onto track 2, down to the rail) |
| gap | 3950 to 5310 | the DIN bar on track 11 from the DIN pin to the right spine's contact; WE on track 12 with the left spine's contact; the N-well begins at 4690 |
| XPB and XPA | 5310 to 7170 | one strip from the bottom: NB row, the WE gate (XPB), VDD row (Via1 onto track 2, up to the rail), the DIN gate (XPA), NB row |
| XPO | 7380 to 9240 | VDD row, NB gate, WBL row (Via1 onto track 1), NB gate, VDD row strapped to the ntap; both gates contacted right of the strip |
| ntap | 9510 to 9810 | the N-well tie under the VDD rail; the N-well ends at 10430 |

The NAND stack is drawn with its WE gate on top, so that the left spine (WE)
joins it to XPB's gate straight across the gap. The right spine (DIN) passes
the ends of both WE gates at Gat.b and joins the two DIN gates. NB leaves on
Metal2 track 4 and reaches the gates of XNO and XPO through contacts right of
their strips.

## rbl_pre: the read-bitline precharge

One PMOS pulls RBL to VDD while PRE_N is low. Its VSS port only ties the
cell's own ptap.

| device | role | W / L, um | fingers | gate | drain | source |
|---|---|---|---|---|---|---|
| XP | precharge | 0.80 / 0.40 | 1 | PRE_N | RBL | VDD |

| pin | metal | track | extent |
|---|---|---|---|
| PRE_N | Metal1 | horizontal track 3 (y = 1260 nm) | left edge to right edge |
| RBL | Metal2 | vertical track 3 (x = 1260 nm) | bottom edge to top edge |
| VDD | Metal1 | horizontal track 8 (y = 3360 nm), over the ntap | left edge to right edge |
| VSS | Metal1 | horizontal track 1 (y = 420 nm), over the ptap | left edge to right edge |

| band, bottom to top | y, nm | what lies there |
|---|---|---|
| ptap | 270 to 570 | the substrate tie under the VSS rail |
| PRE_N | 1150 to 1370 | the PRE_N track, with the spine's contact at its left end; the N-well begins at 1190 |
| XP | 1810 to 2890 | RBL row (Via1 onto track 3), the PRE_N gate joined to the left spine, VDD row strapped to the ntap |
| ntap | 3210 to 3510 | the N-well tie under the VDD rail; the N-well ends at 4130 |

With more fingers the rows alternate, VDD on the top row. Every RBL row takes a
Via1 onto the bit line, and the lower VDD rows reach the rail on track 2.

## sense_inv: the sense inverter

A static inverter from RBL to DOUT. Its switching point is set by the ratio of
XP to XN.

| device | role | W / L, um | fingers | gate | drain | source |
|---|---|---|---|---|---|---|
| XN | pull-down | 1.00 / 0.45 | 1 | RBL | DOUT | VSS |
| XP | pull-up | 0.80 / 0.40 | 3 | RBL | DOUT | VDD |

| pin | metal | track | extent |
|---|---|---|---|
| RBL | Metal2 | vertical track 3 (x = 1260 nm) | bottom edge to horizontal track 6 (y = 2520 nm) |
| DOUT | Metal2 | vertical track 1 (x = 420 nm) | horizontal track 3 (y = 1260 nm) to the top edge |
| VDD | Metal1 | horizontal track 15 (y = 6300 nm), over the ntap | left edge to right edge |
| VSS | Metal1 | horizontal track 1 (y = 420 nm), over the ptap | left edge to right edge |

| band, bottom to top | y, nm | what lies there |
|---|---|---|
| ptap | 270 to 570 | the substrate tie under the VSS rail |
| XN | 780 to 1910 | VSS row strapped to the ptap, the RBL gate, DOUT row (Via1 onto track 1) |
| gap | 1910 to 3150 | RBL on track 6: the left spine's contact, a Metal1 bar and Via1 onto the RBL track; the N-well begins at 2530 |
| XP | 3150 to 5790 | from the bottom: DOUT row, gate, VDD row (Via1 onto track 2, up to the rail), gate, DOUT row, gate, VDD row strapped to the ntap; DOUT rows take Via1 onto track 1 |
| ntap | 6150 to 6450 | the N-well tie under the VDD rail; the N-well ends at 7070 |

## column: one column for the study

| instance | cell | origin, nm | height, nm |
|---|---|---|---|
| XW | wdrv | (0, 0) | 10920 |
| XC0 to XC15 | gc3t | (0, 10920 + 6300 k) for XC*k* | 6300 each |
| XP | rbl_pre | (0, 111720) | 4620 |
| XS | sense_inv | (0, 116340) | 7560 |

Every instance is a reference in R0, placed on the previous one's top edge, and
the GDS holds one gc3t definition. WBL and RBL continue by abutment on tracks 1
and 3. XC0 sits next to wdrv. The schematic (linret/schematics/column.spice)
holds the filled subcircuits of the four cells and one line per bitcell,
`XC<k> WBL WWL<k> RBL RWL<k> VSS gc3t`.

| port | metal | track | extent |
|---|---|---|---|
| WWL*k* | Metal1 | horizontal track 38 + 15*k* | vertical track 4 to the right edge (gc3t's own pin) |
| RWL*k* | Metal1 | horizontal track 34 + 15*k* | vertical track 4 to the right edge (gc3t's own pin) |
| DIN | Metal2 | vertical track 3 | bottom edge to horizontal track 11 |
| WE | Metal1 | horizontal track 12 | left edge to right edge |
| PRE_N | Metal1 | horizontal track 269 | left edge to right edge |
| DOUT | Metal2 | vertical track 1 | horizontal track 280 to the top edge |
| VDD | Metal4 | vertical track 4 (x = 1680 nm) | bottom edge to top edge |
| VSS | Metal4 | vertical track 2 (x = 840 nm) | bottom edge to top edge |

The port order is WWL0 to WWL15, RWL0 to RWL15, DIN, WE, PRE_N, DOUT, VDD,
VSS. Each port is drawn in the top cell on the same shape as the child's pin.
WBL and RBL carry text labels in the top cell, halfway up the array, so the
benches can probe them by name.

The supplies join inside the column. A Metal4 strap runs the full height on
track 2 for VSS and on track 4 for VDD. On each of the 19 VSS rails (16 gc3t,
three periphery cells) and the three VDD rails a stack of Via1, Via2 and Via3
joins the rail to its strap. The Metal2 and Metal3 pieces of each stack run
two pitches along the strap, from the track below the rail to the track
above, to meet Mn.d; since 31418da neither crosses a bit line (before it the
Metal3 piece ran across the strap, half over WBL and RBL). The column's
netlist keeps wire resistance
(`parasitics = "rc"` in signoff/gcram.toml).

## Sizes and what they may become

The records are frozen dataclasses, one per module: `WdrvParams`,
`RblPreParams`, `SenseInvParams` (linret/cells/wdrv.py, rbl_pre.py,
sense_inv.py) and `ColumnParams` (linret/cells/column.py). W is per finger and
`nf_*` counts parallel fingers (`m=` in the schematic). The default record
gives the bare cell name. A changed value goes into the name (`wdrv_nf_out_p3`,
`column_rows8`). The sizes may change after the circuit simulations. Each cell
is drawn from its record, so a new size needs no edit of the layout code.

| record | field | default | largest that fits the pitch | set by |
|---|---|---|---|---|
| WdrvParams | w_nand_n | 1.00 | 1.18 | XNB's gate end Gat.b clear of the DIN spine |
| WdrvParams | w_nand_p | 0.80 | 0.86 | NW.c1 on both sides |
| WdrvParams | w_out_n | 1.00 | 1.30 | room for XNO's gate contact |
| WdrvParams | w_out_p | 0.80 | 0.86 | NW.c1 on both sides |
| WdrvParams | nf_out_p, l_n, l_p | 2, 0.45, 0.40 | - | - |
| RblPreParams | w_p | 0.80 | 0.86 | NW.c1 on both sides |
| RblPreParams | nf_p, l_p | 1, 0.40 | - | - |
| SenseInvParams | w_n | 1.00 | 1.42 | its ThickGateOx inside the right edge |
| SenseInvParams | w_p | 0.80 | 0.86 | NW.c1 on both sides |
| SenseInvParams | nf_n, l_n, nf_p, l_p | 1, 0.45, 3, 0.40 | - | - |
| ColumnParams | rows | 16 | - | - |

Every W and L must also lie in the device model's range (W 0.30 to 10 um,
L from 0.45 um for the NMOS and 0.40 um for the PMOS, up to 10 um). For a
wider PMOS, use more fingers. A size that does not fit stops the build with one
line naming the value and the limit, and nothing is written:

    linret: error: rbl_pre: w_p = 0.9 um is wider than the 0.86 um that NW.c1 leaves in a 2.1 um pitch; use more fingers

Longer gates and more fingers make a cell taller by whole pitches. The width
never changes.

| cell | size | area, um2 |
|---|---|---|
| wdrv | 2.100 x 10.920 um (5 x 26 pitches) | 22.932 |
| rbl_pre | 2.100 x 4.620 um (5 x 11 pitches) | 9.702 |
| sense_inv | 2.100 x 7.560 um (5 x 18 pitches) | 15.876 |
| column | 2.100 x 123.900 um (5 x 295 pitches) | 260.190 |

These are the default records as drawn at commit 4091e9c, printed by
`linret build`.

## Sign-off of the cells

`signoff run signoff/gcram.toml --only drc,lvs,pex`, on the files of commit
4091e9c before they were committed: drc, lvs and pex pass on all four cells.
lvs matches 6 devices and 5 ports on wdrv, 1 and 4 on rbl_pre, 2 and 4 on
sense_inv, and 57 devices and 38 ports on column. The column's extracted
netlist carries 74.77 fF and 324 resistors of wiring. tests/test_periphery.py
holds the pitch, the tracks, the taps, each width limit with a case just past
it, the names, and the column's schematic and GDS.

## Pictures

![wdrv](wdrv.png) ![rbl_pre](rbl_pre.png) ![sense_inv](sense_inv.png)

Drawn by `make png` (flow/png.py) from the layouts of 4091e9c; docs/column.png
was drawn again at 31418da, where the gc3t rails stop short of the cell edges
and each strap stack's Metal3 runs along its strap.
It shows the whole column at the same width, which makes it a thin strip.

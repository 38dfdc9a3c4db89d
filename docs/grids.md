# Grids: how a cell is placed and wired

`Grid.load("sg13g2_hv")` builds laygo2's own grid objects (laygo2.object.grid)
from the tech file alone. Templates are placed on the placement grid by index;
ports and the wires between templates run on the routing grids by track index.
This page shows gc3t in those indices.

## The grids

| grid | laygo2 object | pitch | metals and direction | at the crossings |
|---|---|---|---|---|
| placement | PlacementGrid | 5 nm both ways (the kit's manufacturing grid, read once from the tech file) | - | - |
| m1m2 | RoutingGrid | 420 nm both ways | Metal1 horizontal, 220 nm wide; Metal2 vertical, 200 nm wide | via_Via1 |
| m2m3 | RoutingGrid | 420 nm both ways | Metal2 vertical; Metal3 horizontal, 200 nm wide | via_Via2 |
| m3m4 | RoutingGrid | 420 nm both ways | Metal3 horizontal; Metal4 vertical, 200 nm wide | via_Via3 |
| m4m5 | RoutingGrid | 420 nm both ways | Metal4 vertical; Metal5 horizontal, 200 nm wide (the tile's supply straps) | via_Via4 |

Track k of every metal lies k x 420 nm from the cell origin. A placement index
[m, n] is the point (5m, 5n) nm. The via templates take their cut size and
enclosures from the rules that the tech file names for each via (Via1: V1.a,
V1.c, V1.c1, Mn.c, Mn.c1), so the Via1 enclosure has one source.

Every length that linret takes from a caller passes through `linret.nm()`. A
length that is not a whole nm, or lies off the manufacturing grid, is refused
with the value named.

## gc3t in indices

Printed by `python flow/grid_table.py gc3t` at commits f7eb404 and f8d0ad9,
the same at both, with each template's role and the area added here (tech file
sg13g2_hv, default record: write W/L 0.30/0.90 um, storage W/L 1.00/1.50 um,
read W/L 1.00/0.45 um, the sizing of "gc3t sizing at the worst corners").
The script takes a cell name and, for gc3t, `--wl UM` for another write
length (`python flow/grid_table.py CELL [--wl UM]`). A port is given by its two
ends, where [m, n] is the crossing of vertical track m and horizontal track n.
A port whose ends are not track crossings stops the script with one line
naming it.

gc3t: 2100 x 6300 nm = 5 Metal2 pitches x 15 Metal1 pitches (13.230 um2).

| template | placement index [m, n] | origin, nm |
|---|---|---|
| ptap_l1560 | [54, 54] | (270, 270) |
| hv_nmos_stack_w1000_l1500_450 (MS, MR) | [142, 210] | (710, 1050) |
| hv_nmos_w300_l900_nf1 (MW) | [68, 828] | (340, 4140) |
| via_Cont_GatPoly_y (SN on the MS gate) | [98, 428] | (490, 2140) |
| via_Cont_GatPoly_x (RWL) | [386, 672] | (1930, 3360) |
| via_Cont_GatPoly_x (WWL) | [386, 1008] | (1930, 5040) |
| via_Via1 (RBL onto MR's drain strip) | [252, 756] | (1260, 3780) |
| via_Via1 (WBL onto MW's drain strip) | [84, 1114] | (420, 5570) |

| port | metal | tracks on m1m2, [m, n] to [m, n] | box, nm |
|---|---|---|---|
| VSS | Metal1 | [0, 1] to [5, 1] | (0, 310, 2100, 530) |
| RWL | Metal1 | [4, 8] to [5, 8] | (1680, 3250, 2100, 3470) |
| WWL | Metal1 | [4, 12] to [5, 12] | (1680, 4930, 2100, 5150) |
| RBL | Metal2 | [3, 0] to [3, 15] | (1160, 0, 1360, 6300) |
| WBL | Metal2 | [1, 0] to [1, 15] | (320, 0, 520, 6300) |

The bit lines run from the bottom edge to the top edge on Metal2 tracks 1 and
3; the VSS rail runs edge to edge on Metal1 track 1; each word-line pin is a
Metal1 track segment from the crossing with Metal2 track 4 to the right edge.
A cell placed beside gc3t, or above it, meets these on the same tracks. The
`--wl 0.45` cell (gc3t_wl0p45) is 5 x 14 pitches (2100 x 5880 nm) with the
same tracks; only MW and WBL's via move (to [68, 880] and [84, 1076]). A cell
with `--cs-extra` has its storage capacitor MC below MS on the same strip and
grows by whole pitches; its word-line pins move up by as many tracks.

Each port is drawn by `Canvas.pin`: the wire from `Design.route`, the same box
from `RoutingGrid.pin` on the metal's pin purpose, and a label on its text
purpose at the box's centre. pin_probe draws its three ports by the same call
(Metal1 tracks [0, 1] to [3, 1], [1, 3] to [2, 3] and [2, 4] to [3, 4]).

## What lies off the tracks

The placement grid holds the parts that land on a device rather than on a
crossing: a word-line contact sits on its pin's Metal1 track (n = 8, 12) but
at an x under the pin segment, not on a Metal2 track; each Via1 sits on its
bit line's Metal2 track (m = 1, 3) at the height of the device's drain contact
row, not on a Metal1 track. Inside the cell, four kinds of shape are drawn
from rule values with `Canvas.rect`, as a template's inside is: the Metal1
straps from the VSS rail to MS's source contacts and from MW's SN contacts to
the MS gate contact (both vertical, while Metal1 tracks run horizontal), the
Metal1 strips over the MR and MW drain contacts out to their Via1, and the
GatPoly word lines from edge to edge (with `--cs-extra`, also MC's gate
extension and the GatPoly strap that joins it to the MS gate); and the ThickGateOx that covers the
whole cell. Of these only the word lines and ThickGateOx reach the cell edge,
and they abut the same layer in an array.

## Backend of each part

Each build manifest (build/gds/CELL.manifest.json, key `backend`) names these:

| part | backend |
|---|---|
| grids | laygo2 0.6.9 (laygo2.object.grid: PlacementGrid, RoutingGrid) |
| placement | laygo2 0.6.9 (Design.place on the placement grid) |
| routing | laygo2 0.6.9 (Design.route, Design.via, RoutingGrid.pin on the routing grids) |
| shapes from rule values | linret Canvas.rect and Canvas.label (template insides, in-cell straps), as laygo2 0.6.9 Rect and Text |
| writer | gdstk 1.0.2 |

Every laygo2 call that linret makes served as called; no part is drawn on
klayout.db. Two settings make laygo2's routing fit the kit: the routing grids
use an extension of 0 at each wire end (a wire ends on its last crossing, where
the via's own pad gives the end enclosure, and a wire drawn edge to edge ends
on the cell edge), and an extension of half the wire width for a zero-length
wire. laygo2's own GDS export is not used: linret's writer checks each
coordinate and label and reads the file back.

# gc3t: the three-transistor gain cell

gc3t stores a bit as charge on the gate of MS (the storage node SN). MW writes
WBL onto SN while WWL is high. MR connects MS's drain to RBL while RWL is high,
so a stored 1 discharges the precharged RBL. All three devices are
sg13_hv_nmos (3.3 V, thick oxide). The sizes below are the choice of the
study "gc3t sizing at the worst corners", which gives the reasons and the
figures.

## Devices

| device | role | W / L, um | gate | drain | source |
|---|---|---|---|---|---|
| MW | write | 0.30 / 0.90 | WWL | WBL | SN |
| MS | storage | 1.00 / 1.50 | SN | X | VSS |
| MR | read | 1.00 / 0.45 | RWL | RBL | X |
| MC | storage capacitor, only with `--cs-extra` | 1.00 / set by the value | SN | VSS | VSS |

The write L of the record, 0.90 um, is the sizing study's choice (page "gc3t
sizing at the worst corners"). Halved, as the write_l_halved fault draws it,
it gives 0.45 um, still on the 5 nm grid and at the model's minimum (design
review DR10). A test holds the default at that value.

## Pins

Every pin is on a track of the Metal1/Metal2 routing grid (420 nm pitch). The
grid and the full placement table are on the page "Grids: how a cell is placed
and wired".

| pin | metal | track | extent |
|---|---|---|---|
| WBL | Metal2 | vertical track 1 (x = 420 nm) | bottom edge to top edge |
| RBL | Metal2 | vertical track 3 (x = 1260 nm) | bottom edge to top edge |
| VSS | Metal1 | horizontal track 1 (y = 420 nm), over the cell's ptap | left edge to right edge |
| RWL | Metal1 | horizontal track 8 (y = 3360 nm) | vertical track 4 to the right edge |
| WWL | Metal1 | horizontal track 12 (y = 5040 nm) | vertical track 4 to the right edge |

## Floor plan

The cell is drawn upright. Its boundary is the array pitch, a whole number of
track pitches each way (Metal2 pitches across, Metal1 and Metal3 pitches up),
so the bit lines, the VSS rail and the word-line pins meet a neighbour on the
same tracks. The bands below run from the bottom edge to the top edge.

| band | what lies there | layer and track |
|---|---|---|
| ptap | the cell's own substrate tie, so LU.b holds for the cell alone | Activ under the VSS rail (Metal1 track) |
| MC, only with `--cs-extra` | MC's gate on SN, joined to the MS gate left of the strip, with a second row of VSS contacts below it | GatPoly; Metal1 strap to the rail |
| MS source | VSS contacts, a Metal1 strap down to the rail | Metal1 |
| MS gate | SN, its poly contact left of the strip | GatPoly, Cont |
| X | MS's drain and MR's source, an uncontacted diffusion | Activ |
| MR gate | the RWL poly line, full cell width, contacted under the RWL pin | GatPoly; RWL pin on a Metal1 track |
| MR drain | RBL contacts, Via1 onto the RBL track | Metal1, Via1; RBL on a Metal2 track |
| MW source | SN contacts, a Metal1 strap down to the MS gate contact | Metal1 |
| MW gate | the WWL poly line, full cell width, contacted under the WWL pin | GatPoly; WWL pin on a Metal1 track |
| MW drain | WBL contacts, Via1 onto the WBL track | Metal1, Via1; WBL on a Metal2 track |

## Area

| cell | at 9e784ba (on tracks, provisional sizes) | now | limit (bitcell_area) |
|---|---|---|---|
| gc3t | 2.100 x 5.460 um = 11.466 um2 (MS 1.00 / 1.00) | 2.100 x 6.300 um = 13.230 um2 (MS 1.00 / 1.50) | <= 15 um2: met |
| gc3t_wl0p45 | 2.100 x 5.040 um = 10.584 um2 | 2.100 x 5.880 um = 12.348 um2 | (not a row) |
| gc3t_cs3 (`--cs-extra 3`) | not built | 2.100 x 7.140 um = 14.994 um2 | (not a row; gc3t refuses a capacitor that takes the cell past 15 um2) |

Runs: `python -m linret build --out DIR` at each commit (the printed line of
each cell); "now" is commit 91aa620, where signoff's figures are
gc3t.area_um2 = 13.23, gc3t_wl0p45.area_um2 = 12.348 and gc3t_cs3.area_um2 =
14.994 in `bash .ci/run` on a fresh clone.

The width is five Metal2 pitches (2100 nm); the height is a whole number of
420 nm pitches, 15 for the default cell, 14 for the `--wl 0.45` cell and 17 for
gc3t_cs3. The longer storage device added two pitches to the default cell.

## The storage capacitor (`--cs-extra N`)

`--cs-extra N` adds a MOS capacitor MC of N fF: an sg13_hv_nmos of the storage
width with its gate on SN and both diffusions on VSS, drawn on the MS/MR strip
below MS. MC's drain is MS's source contact row; its own source is a second
VSS contact row under the same Metal1 strap to the rail. Its gate leaves the
strip to the left and a GatPoly strap joins it to the MS gate, Gat.d clear of
the strip. N is MC's oxide capacitance at the typical corner, Cox W L with
Cox = 4.650 fF/um2 (epsroxo x eps0 / toxo of the kit's model card, toxo
7.4256 nm), and L rounded up to the 5 nm grid. Below the device's threshold
(a stored 0) the capacitance seen at SN is lower.

| N, fF | MC W / L, um | cell | area, um2 |
|---|---|---|---|
| under 2.0925 | - | refused: MC would be shorter than 0.45 um | - |
| 2.0925 | 1.00 / 0.45 | 2.100 x 7.140 um | 14.994 |
| 3 (gc3t_cs3, signed off) | 1.00 / 0.65 | 2.100 x 7.140 um | 14.994 |
| 3.72 | 1.00 / 0.80 | 2.100 x 7.140 um | 14.994 |
| 3.73 and over | - | refused: 2.100 x 7.560 um = 15.876 um2, over bitcell_area | - |

A value that does not fit stops the build with one line and writes nothing
(`linret: error: gc3t --cs-extra 3.73: the storage capacitor makes the cell
2.100 x 7.560 um = 15.876 um2, over the 15.0 um2 of the bitcell_area row`).
Tests hold both edges (tests/test_cells.py, tests/test_cli.py).

![gc3t_cs3](../gc3t_cs3.png)

## Sign-off of the cell

`bash .ci/run` in a fresh clone of 91aa620 (`signoff run signoff/gcram.toml`
whole): drc, lvs and pex pass on gc3t, gc3t_wl0p45, gc3t_cs3 and pin_probe;
faults 2 of 2 (off_grid, pin_wrong_texttype); bitcell_area met at 13.23 um2.
The verdict is SIGNOFF OPEN: the specification rows that need the benches and
the tile are on the pending list.

## Pictures

![gc3t](../gc3t.png)

Drawn by `make png` (flow/png.py on build/gds/gc3t.gds and gc3t_cs3.gds,
KLayout 0.30.12 Python module) at a3daab6: Metal2 bit lines (hatched, grey) on
tracks 1 and 3, the VSS rail (a track short of each cell edge since a3daab6) and the word-line pins (blue) on Metal1 tracks.

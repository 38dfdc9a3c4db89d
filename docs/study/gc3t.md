# gc3t: the three-transistor gain cell

gc3t stores a bit as charge on the gate of MS (the storage node SN). MW writes
WBL onto SN while WWL is high. MR connects MS's drain to RBL while RWL is high,
so a stored 1 discharges the precharged RBL. All three devices are
sg13_hv_nmos (3.3 V, thick oxide). The sizes below are provisional until the
sizing study ("gc3t sizing study at the worst corners"); signoff/pending
carries that row.

## Devices

| device | role | W / L, um | gate | drain | source |
|---|---|---|---|---|---|
| MW | write | 0.30 / 0.90 | WWL | WBL | SN |
| MS | storage | 1.00 / 1.00 | SN | X | VSS |
| MR | read | 1.00 / 0.45 | RWL | RBL | X |

The write L of the record is 0.90 um, a multiple of 10 nm, so that the halved
cell of the write_l_halved fault (0.45 um) is on the 5 nm grid and at the
model's minimum (design review DR10). A test holds the default at that value.

## Pins

Every pin is on a track of the Metal1/Metal2 routing grid (420 nm pitch). The
grid and the full placement table are on the page "Grids: how a cell is placed
and wired".

| pin | metal | track | extent |
|---|---|---|---|
| WBL | Metal2 | vertical track 1 (x = 420 nm) | bottom edge to top edge |
| RBL | Metal2 | vertical track 3 (x = 1260 nm) | bottom edge to top edge |
| VSS | Metal1 | horizontal track 1 (y = 420 nm), over the cell's ptap | left edge to right edge |
| RWL | Metal1 | horizontal track 6 (y = 2520 nm) | vertical track 4 to the right edge |
| WWL | Metal1 | horizontal track 10 (y = 4200 nm) | vertical track 4 to the right edge |

## Area before and after the cell went on tracks

| cell | before, at 298f0fe | after, at 9e784ba | change | limit (bitcell_area) |
|---|---|---|---|---|
| gc3t | 2.090 x 5.220 um = 10.910 um2 | 2.100 x 5.460 um = 11.466 um2 | +0.556 um2 (+5.1 %) | < 15 um2: met |
| gc3t_wl0p45 | 2.090 x 4.770 um = 9.969 um2 | 2.100 x 5.040 um = 10.584 um2 | +0.615 um2 (+6.2 %) | (not a row) |

Runs: `python -m linret build --out DIR` in a checkout of each commit (the
printed line of each cell). signoff's figure `gc3t.area_um2` is 11.466 in
`bash .ci/run` (which runs `signoff run signoff/gcram.toml` whole) in a fresh
clone of 9e784ba.

The width grows 10 nm to five Metal2 pitches (2100 nm). The height grows to a
whole number of 420 nm pitches: Metal1 and Metal3 share the pitch, so the
height steps by 420 nm, and the stack and MW move up only as far as RWL's and
WWL's contacts need to sit on a Metal1 track. The default cell is 13 pitches
high, the `--wl 0.45` cell 12.

## Sign-off of the cell

`bash .ci/run` in a fresh clone of 9e784ba, 8 cores (`signoff run
signoff/gcram.toml` whole, 8 s wall): drc, lvs and pex pass on gc3t,
gc3t_wl0p45 and pin_probe; faults 2 of 2 (off_grid, pin_wrong_texttype);
bitcell_area met at 11.466 um2. The verdict is SIGNOFF OPEN: the specification rows that need the
benches and the tile are on the pending list.

## Picture

![gc3t](../gc3t.png)

Drawn by `make png` (flow/png.py on build/gds/gc3t.gds, KLayout 0.30.12 Python
module) at 9e3776f with uncommitted changes that drew no cell: Metal2 bit lines (hatched, grey) on tracks 1 and 3, the VSS
rail and the word-line pins (blue) on Metal1 tracks.

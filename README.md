# linret

SG13G2 3.3 V layout primitives (sg13_hv_nmos, sg13_hv_pmos) and the
three-transistor gain-cell eDRAM built from them, on the ihp-sg13g2 kit. linret
draws its own devices on the kit's grid, writes hierarchical GDS at 1 nm through
laygo2 objects and gdstk, and fills each cell's schematic from the same
parameter record as its layout, never from the layout.

## Set up and run on a fresh machine

    make                        # makes .venv, installs linret into it, builds every cell
    . .venv/bin/activate        # puts `linret` on the PATH
    linret cell gc3t --wl 0.45 --cs-extra 0
    linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv
    linret tile --placement tests/cases/array16.csv
    make ringcheck              # linret's own guard-ring check of the gcram16 tile
    make rulecheck              # linret's own LU.b and wide-line space figures on every built GDS
    .venv/bin/python -m linret.checks.decks benches   # every deck ties VSS to node 0 and leaves the solver to KLU
    make sim                    # the pattern bench at tt's four ends on the extracted tile (each run 7 minutes in CI5)
    make check                  # tests, builds, ringcheck, rulecheck, and `signoff run signoff/gcram.toml` whole

`make` installs the pinned packages of pyproject.toml and linret itself into
.venv, linret as a development install of this tree, so `linret` runs this
tree's code from any folder and writes into ./build there (`--out` elsewhere).
Without activating, call `.venv/bin/linret`.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the faults |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 | linret; `make` installs the pinned packages of pyproject.toml into .venv |
| the kit under `$PDK_ROOT/ihp-sg13g2` | layers, rules, models |

The last line of `signoff run` is the verdict. Only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason; that list is printed by CI.

## Cells

| cell | what it is | built by |
|---|---|---|
| gc3t | gain-cell bitcell: MW write, MS storage, MR read, own ptap; sizes from the sizing study; 5 x 15 track pitches (2.100 x 6.300 um) | `linret cell gc3t [--wl UM] [--cs-extra FF]` |
| gc3t_wl0p45 | gc3t with a 0.45 um write device (the client's short-L cell); 2.100 x 5.880 um | `linret cell gc3t --wl 0.45` |
| gc3t_cs3 | gc3t with a 3 fF MOS storage capacitor; 2.100 x 7.140 um | `linret cell gc3t --cs-extra 3` |
| pin_probe | one device; proves the Metal1 pin pair and a text-only inner label by LVS | `linret cell pin_probe` |
| wdrv | write driver: a NAND2 of DIN and WE and an inverter onto WBL, own ptap and ntap; 2.100 x 10.920 um | `linret cell wdrv` |
| rbl_pre | RBL precharge PMOS, gate PRE_N, own ptap and ntap; 2.100 x 4.620 um | `linret cell rbl_pre` |
| sense_inv | sense inverter RBL to DOUT, own ptap and ntap; 2.100 x 7.560 um | `linret cell sense_inv` |
| column | the study column: wdrv, 16 gc3t, rbl_pre and sense_inv by reference, Metal4 supply straps; 2.100 x 123.900 um | `linret cell column` |
| gc3t_array16 | 16 x 16 gc3t by one array reference, a Metal4 VSS strap piece for every four rows of a column; 33.600 x 100.800 um, 13.230 um2 a bit (docs/array.md) | `linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv` |
| gc3t_array4 | 4 x 4 gc3t with rows 1 and 3 mirrored (MX), so that the mirrored arrangement is signed off; 8.400 x 25.200 um | `linret array --cell gc3t --rows 4 --cols 4 --placement tests/cases/array4_mirror.csv` |
| gcram16 | the tile: gc3t_array16 with a wdrv, an rbl_pre and a sense_inv a column, each block in guard rings, a supply network drawn as a tree (Metal4 strap pieces, Metal5 straps, a Metal4 VSS spine, four TopMetal1 VDD straps), pins on the edges; 47.880 x 142.380 um, 26.6 um2 a bit (docs/tile.md) | `linret tile --placement tests/cases/array16.csv` |
| mirror_nmos_1to4_w2_l0p6_dum and seven more | the primitives' example cells: a mirror, two pairs, an array and four guard rings (see Primitives) | `linret build` |

`linret build` builds all of them but the arrays and the tile, and `make` runs
it, the two `linret array` commands and `linret tile`. An array's placement file holds one line per
cell, `cell,row,col,x_um,y_um,orient`; docs/array.md gives the format and
what `linret array` refuses. Bad input stops
with one line naming it, and nothing half-written is left under build/: a
cell's GDS, manifest and schematic are renamed into place together. The
manifest names the backend of each part (laygo2 grids, placement and routing;
gdstk writer). Cells are placed on laygo2 grids and wired on routing tracks:
see docs/grids.md. The page "Column periphery" (docs/periphery.md) describes
the periphery cells and the column. `--cs-extra N` draws a MOS capacitor of N
fF on SN; at the default sizes it takes 2.0925 to 3.72 fF, and a value outside
that stops with one line (under the shortest device, or over the 15 um2 of
bitcell_area).

## Primitives

    from linret import Grid, prim
    g = Grid.load('sg13g2_hv')
    m = prim.mirror(g, dev='sg13_hv_nmos', ratio='1:4', l=0.6, dummies=True)
    p = prim.pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='ABBA')
    r = prim.guard_ring(g, around=p, kind='ptap')
    r.write(g, 'build')          # build/gds/NAME.gds and build/spice/NAME.spice

| call | returns |
|---|---|
| `prim.mirror(g, dev, ratio, l, w=2.0, dummies=True)` | a current mirror, units interdigitated for the ratio; ports REF OUT S B |
| `prim.pair(g, dev, w, l, pattern='ABBA', dummies=True)` | two devices in a common-centroid pattern ('ABBA', 'AB/BA'); ports DA DB GA GB S B |
| `prim.array(g, dev, w, l, rows=1, cols=4, dummies=True)` | a grid of equal devices with their own drains; ports D0 .. G S B |
| `prim.guard_ring(g, around, kind, net=None, join=False)` | the cell inside a closed ptap or ntap ring at the kit's spacing; `join=True` puts the ring on a port of the cell |

Each is a cell with ports, a boundary, a schematic and a GDS, placeable in
another cell. The page "Layout primitives" in docs/primitives says how each
is drawn, what it refuses, and the example cells' sizes and pictures. The
pair's centroid offset, which signoff does not judge, is measured from the GDS
by `.venv/bin/python -m linret.checks.centroid GDS CELL`.

## Benches on the tile

| bench | deck | what it measures | page |
|---|---|---|---|
| pattern | benches/pattern.sp (generated by `python -m linret.post.pattern --deck`) | write_time, read_access and pattern_errors at the 20 ends, by `signoff run`; `make sim` runs it at tt | docs/pattern.md |
| tile_step | benches/tile/step.sp | the extracted tile's time per simulated ns; no row uses it | docs/tile.md |

Since the supply network was drawn as a tree (a3daab6; its VDD redrawn at
31418da), a pattern run takes 6.5 to 9.2 minutes of transient beside seven
others, and with its 20 runs CI takes 26 minutes on 8 cores and 73 minutes
pinned to two (runs CI7 and CI8, docs/ci.md); on the mesh before it, CI took
74 minutes on 8 cores (run CI4).

## Studies

| study | page | run (from the tree's root, after `make venv`) |
|---|---|---|
| gc3t sizing at the worst corners | docs/study/gc3t-sizing.md | `.venv/bin/python flow/sizing_study.py run DIR --jobs 6`, then `tables DIR`, `corners DIR gc3t`; the write under DR9r: `writes DIR2 --jobs 6`, then `writes-table DIR2`; the same on Sparse 1.3 with `--solver sparse` into DIR3 and DIR4, then `compare DIR DIR3` and `compare DIR2 DIR4`; every DIR is a new folder outside the tree |
| the 16-cell column: write, read, hold, over corners, schematic and extracted | docs/study/column.md | `make gds`, then `.venv/bin/python flow/column_study.py run DIR`, `tables DIR` and `hand DIR`; DIR is a new folder outside the tree, and the runs go through `signoff sim` |
| the pattern bench's step cap against a 10 ps run | docs/pattern.md | `make gds`, then `flow/step_cap.sh DIR` (rows 0 and 15 at ss, 3.0 V, 125 degC; DIR a new folder) |
| which Metal1 datatypes name a net | docs/study/pins.md | `PY="$PWD/.venv/bin/python" bash flow/pin_study.sh .` |
| the supply network's cost in simulation: the tile's "rc" netlist against a copy with VSS joined into one node | docs/tile.md, section Supply network | `make gds`, then `.venv/bin/python flow/supply_rate.py DIR` (five pairs of the first 60 ns of the pattern bench at ss, 3.0 V, 125 degC; DIR a new folder outside the tree) |
| IR drop and electromigration of the extracted supplies | docs/tile.md, sections IR drop and Electromigration | `signoff extract signoff/gcram.toml gcram16`, then `.venv/bin/python flow/supply_guard.py build/extracted/gcram16.spice --design tree DIR` (DIR a new folder outside the tree) |

## Layout

    linret/         units, tech/ (sg13g2_hv.yaml), grid, cell, placement (placement files),
                    templates/, cells/ (gc3t, the periphery, the column, bit_array, gcram16), prim/
                    (the primitives and their example cells), checks/ (the pair's centroid offset,
                    the rule script's measurements, the ring check, the decks' ground and solver check,
                    the supply's simulation cost, IR drop and electromigration),
                    schematics/ (SPICE templates, package data), gds writer, cli,
                    ngspice (the runner and its output readers, shared by the two below),
                    post/ (the post scripts of the benches that signoff runs: pattern, column, write),
                    study/ (the sizing, column and step-cap studies, their figures and results files)
    signoff/        gcram.toml, gcram.limits.toml (the locked specification), pending
    tests/          pytest; tests/cases (the project's inputs: placement files, netlists);
                    tests/faults (planted bugs: patches and build steps)
    benches/        ngspice decks: the second review's runs (review/), the sizing study's (sizing/),
                    the column study's (column/), the tile's step time (tile/), the pattern bench
                    (pattern.sp, generated); VSS on node 0 and KLU in every one
    flow/           scripts used by make and the studies (png, placement files, ringcheck, rulecheck, pin
                    study, review runs, grid table, sizing and column studies, the step-cap study,
                    the pattern bench's figures, the supply's rate and guards)
    docs/           grids, primitives, the column periphery, the array, the tile, the pattern bench, the ring check,
                    the rule script, studies,
                    the review tables, CI timing, layout pictures

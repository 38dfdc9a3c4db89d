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
    make check                  # tests, builds, and runs `signoff run signoff/gcram.toml` whole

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
| gc3t | gain-cell bitcell: MW write, MS storage, MR read, own ptap; 5 x 13 track pitches (2.100 x 5.460 um) | `linret cell gc3t [--wl UM] [--cs-extra FF]` |
| gc3t_wl0p45 | gc3t with a 0.45 um write device (the client's short-L cell) | `linret cell gc3t --wl 0.45` |
| pin_probe | one device; proves the Metal1 pin pair and a text-only inner label by LVS | `linret cell pin_probe` |

`linret build` builds all of them (it is what `make` runs). Bad input stops
with one line naming it, and nothing half-written is left under build/: a
cell's GDS, manifest and schematic are renamed into place together. The
manifest names the backend of each part (laygo2 grids, placement and routing;
gdstk writer). Cells are placed on laygo2 grids and wired on routing tracks:
see docs/grids.md. `--cs-extra` other than 0 is not built yet (pending).

## Layout

    linret/         units, tech/ (sg13g2_hv.yaml), grid, cell, templates/, cells/,
                    schematics/ (SPICE templates, package data), gds writer, cli
    signoff/        gcram.toml, gcram.limits.toml (the locked specification), pending
    tests/          pytest; tests/faults (planted bugs: patches and build steps)
    benches/        ngspice decks (the second review's runs)
    flow/           scripts used by make and the studies (png, pin study, review runs, grid table)
    docs/           grids, studies, the review tables, CI timing, layout pictures

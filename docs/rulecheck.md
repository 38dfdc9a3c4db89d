# Own rule check

`make rulecheck` measures two kinds of layout rules on every GDS file that the
build writes and prints each figure beside its limit. The kit's DRC deck also
checks these rules, but it only flags a shape and gives no figure. For LU.b it
also passes a whole N+ Activ shape when any part of it touches its grown tie.
The rule check measures every point instead, so a long strip tied at one end
fails at its far end.

The measuring code is in linret/checks/rules.py and the command is
flow/rulecheck.py. Layers and rule values are read from the tech file,
linret/tech/sg13g2_hv.yaml.

## Running it

```
make rulecheck
```

This builds the library first (`make gds`) and then checks every
build/gds/*.gds. You can also check some files of your own:

```
.venv/bin/python flow/rulecheck.py build/gds/gc3t.gds build/gds/gc3t_array16.gds
```

`make check` runs the rule check after the build and before sign-off, and
logs how long it took.

The command exits 0 when every figure of every file is within its limit. It
exits 1 when any figure is past its limit, or when a GDS file cannot be read.
A missing, empty or garbled file, or one that holds no cell, gets one error line
that names the file. It is never skipped.

## What it measures

Every top cell of each file is flattened and measured alone. Ties or metal
in a neighbouring cell that is not placed in that top cell do not count.

### Latch-up reach (LU.b)

N+ Activ and the substrate ties are derived from the drawn layers the same way
the kit's deck derives nactiv and ptap:

| Derived layer | Drawn layers |
|---|---|
| N+ Activ | Activ (1/0), not under pSD (14/0) or nSD block (7/21), outside NWell (31/0) and PWell block (46/21) |
| tie | Activ under pSD, outside NWell and PWell block |

The nSD drawing layer (7/0) is not read. linret's cells draw no nSD, so bare
Activ outside an NWell counts as N+ Activ. A pSD tie inside an NWell is not a
tie.

The figure is the greatest straight-line distance from any point of N+ Activ
to the nearest tie. It must be at most 20 um. The worst point is printed with
the figure, so you can see which strip reaches too far.

The search is a branch and bound over the N+ Activ pieces. Each piece gets a
lower bound, the distance at its corners, and an upper bound that no point of
the piece can exceed. The piece with the greatest upper bound is split in two
until the two bounds of the whole cell lie within 1 nm of each other. If the
limit lies between them, the search goes on. If it still cannot decide, the
figure fails and its line says "undecided" with both bounds. Ties are kept in
square buckets, so each distance reads only the ties near its point. The
16 x 16 gain-cell array (256 ties) took 0.131 s in run A1 (docs/array.md:
`make rulecheck` in a fresh clone of ed25f62).

A cell without N+ Activ (a PMOS-only cell) prints "no N+ Activ" and passes. A
cell with N+ Activ but no tie fails with "N+ Activ, no pSD tie".

### Space beside a wide line

Each of these rules sets a larger space next to a wide line where the two run
side by side for long enough. The values come from the tech file:

| Figure | Metal (GDS) | Line wider than | Parallel run more than | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.30 um | 1.0 um | 0.22 um |
| M1.f | Metal1 (8/0) | 10.0 um | 10.0 um | 0.60 um |
| M2.e to M5.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 um | 1.0 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um |
| TM2.bR | TopMetal2 (134/0) | 5.0 um | 50.0 um | 5.0 um |

The wide part of a metal is the metal sized down and then up by half the
rule's width. A line exactly as wide as the rule's width vanishes, so only
wider lines are wide. The figure is the least space between a wide part and
other metal of the same layer, taken only where the parallel run is more than
the rule's run. The search reaches up to twice the rule's space. Each rule gets
its own figure, so a 0.5 um space beside a 12 um strap fails M2.f even when
M2.e finds a 0.3 um space elsewhere and passes.

Other metal includes the rest of the same polygon. A wide arm and a narrow arm
of one U-shaped polygon are measured across the notch between them. A two-layer
check in KLayout skips edges of a polygon that overlaps the wide part, so the
narrow rest of each polygon is checked as a layer of its own.

A layer with no wide part prints "no wide line". A wide part with nothing
within twice the space prints "nothing within" that distance. Both pass.

## Output

Each file is reported as soon as it is done. A head line gives the file, the
top cell and the time the file took. One line per figure follows, and one
summary line ends the run. This is gc3t in run A1 (`make rulecheck` in a fresh
clone of ed25f62), with eight "no wide line" lines left out:

```
build/gds/gc3t.gds  gc3t  0.002 s
  LU.b    5.150 um                 limit <= 20.000 um   pass  worst point (0.340, 5.720) um
  M1.e    nothing within 0.440 um  limit >= 0.220 um    pass
  M1.f    no wide line             limit >= 0.600 um    pass
  M2.e    no wide line             limit >= 0.240 um    pass
  ...
  TM2.bR  no wide line             limit >= 5.000 um    pass
rulecheck: 18 files, 0 past a limit
```

A space figure gives the middle of the least space ("at"). A failing run ends
with a line that counts the figures past a limit and the files that could not
be read. This is the second file of
`.venv/bin/python -m pytest -s tests/test_rulecheck.py -k fails_when_one_file_fails`
at f41d767 (a strip whose far end lies 20.1 um from its tie, and a 0.395 um
Metal2 line 0.235 um from another over 1.005 um), "no wide line" lines left out:

```
.../far.gds  top  0.001 s
  LU.b    20.100 um                limit <= 20.000 um   FAIL  worst point (0.000, 20.400) um
  M2.e    0.235 um                 limit >= 0.240 um    FAIL  at (2.502, 0.512) um
  ...
rulecheck: FAIL, 2 files, 2 figures past a limit in 1 file
```

Error lines go to standard error, one per file; the test
`-k "bad_gds_in_one_line and empty"` at f41d767 printed
`rulecheck: error: GDS file .../empty.gds is empty` and ended with
`rulecheck: FAIL, 2 files, 1 file unreadable`.

## What it does not measure

- Any rule other than LU.b and the ones in the table above. The kit's deck,
  run by `signoff run`, checks the rest, LU.a included.
- DigiSub. The kit's PWell also leaves out the edge of a DigiSub region, and
  the rule check does not read that layer.
- Whether a tie is contacted or reaches VSS. Any pSD Activ outside an NWell
  counts as a tie.
- Inductors. The kit leaves shapes under its inductor layer out of TM2.bR, and
  the rule check does not.
- Pin, filler, slit and text purposes of the metals. Only the drawing purpose is
  read.
- A space beside a wide line that is more than twice the rule's space, or
  whose parallel run is at most the rule's run.

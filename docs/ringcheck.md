# Guard ring check

Every NMOS region of the tile is placed inside a closed ptap ring, and every
N-well inside a closed ntap ring. `make ringcheck` reads the tile's GDS and
fails when a ring is missing, open, not contacted to Metal1 or too close to
what it holds. A layout with a ring left out can still pass the kit's DRC, so
the rings are checked on their own.

The checking code is in linret/checks/rings.py and the command is
flow/ringcheck.py. Layer numbers and rule values are read from the tech file,
linret/tech/sg13g2_hv.yaml.

## Running it

```
make ringcheck
```

This checks build/gds/gcram16.gds, which `make gds` writes. You can also check
files of your own, for example a primitive's ring cell:

```
.venv/bin/python flow/ringcheck.py build/gds/array_nmos_2x2_w1_l0p5_dum_ptapring.gds
```

The command exits 0 when every ring passes and every N+ Activ shape and N-well
is held by a ring. It exits 1 on any failing ring, on N+ Activ or an N-well
that no ring holds, and on a file that it cannot use. A missing file, a file
that is not GDS, a file of no cell or of more than one top cell, and a file
with no shapes or no Activ each get one error line that names the file. No
file is skipped.

## What it checks

The top cell of each file is flattened and checked alone. Only the drawing
purpose of each layer is read.

### Derived layers

| Derived layer | Drawn layers |
|---|---|
| N-well | NWell (31/0), merged |
| ptap | Activ (1/0) under pSD (14/0), outside NWell |
| ntap | Activ inside NWell, not under pSD |
| N+ Activ | Activ outside NWell, not under pSD |
| P+ Activ in a well | Activ under pSD, inside NWell |

linret's cells draw no nSD, so bare Activ outside an N-well counts as N+
Activ, as in the rule check (docs/rulecheck.md).

### Rings

A ring is a merged ptap or ntap polygon with a hole. It is closed because it
has a hole. A tap polygon without a hole is reported as an open ring when its
bounding box holds N+ Activ or an N-well (or P+ Activ, for an ntap), because
that is what a ring with a gap cut in one side looks like. Straight tap strips
hold nothing in their box and are not reported.

Every ring must be contacted to Metal1:

- it carries at least one Cont (6/0),
- every contact that overlaps the ring lies wholly under Metal1 (8/0),
- the part of Metal1 that covers the ring's Activ is itself a closed loop
  around each hole of the ring.

An ntap ring is "filled" when its own N-well covers its whole hole, as linret
draws it around a cell whose body is an ntap. Otherwise the well is a ring of
its own around the Activ.

### What each ring must hold

Every N+ Activ shape must lie inside the hole of a closed ptap ring. The
shapes are grouped into N+ regions by the innermost ring that holds them, and
each region gets one line. A shape in no ring is a failing region of its own.
The first five such shapes are printed with their places and the rest are
counted.

Every N-well must pass one of these:

- it contains a filled ntap ring whose hole holds every P+ Activ of the well,
- it lies inside the hole of a closed ntap ring,
- it is the ring-shaped well of an ntap ring and holds no P+ Activ.

A well that joins a ring's own well without filling its hole, and holds P+
Activ outside the hole, fails.

### Spaces

Each closed ring is measured from its Activ to every shape of the layers below
that overlaps its hole, nested rings included. The limits are sums of the
kit's rules, read from the tech file:

| Ring | Space to | Rules | Limit |
|---|---|---|---|
| ptap | N+ Activ | Act.b | 0.21 um |
| ptap | GatPoly (5/0) | pSD.c1 + pSD.j1 | 0.43 um |
| ptap | N-well | NW.f1 | 0.62 um |
| ntap, ring-shaped well | N+ Activ | NW.e1 + NW.d1 | 1.24 um |
| ntap, ring-shaped well | another N-well | NW.e1 + NW.b1 | 2.42 um |
| ntap, ring-shaped well | ptap | NW.e1 + NW.f1 | 1.24 um |
| ntap, filled | P+ Activ | Act.b | 0.21 um |
| ntap, filled | pSD | pSD.d | 0.18 um |

The least space of each kind is printed beside its limit, or "none" when the
hole holds no such shape. Spaces are Euclidean, so a corner facing a corner is
measured along the diagonal. A shape that touches or overlaps the ring has a
space of 0. A space below its limit fails the ring, and the failure gives the
middle of the least space.

## Output

A first line gives the number of files. Each file is reported as soon as it is
done, with a head line (the file, the top cell and the time it took), one line
per ring, one line per N+ region and one line per N-well. One summary line ends
the run. This is a test tile of an ntap ring around a ptap ring around an NMOS
and a PMOS well, printed by
`.venv/bin/python -m pytest -s tests/test_ringcheck.py -k command_passes`:

```
ringcheck: 1 file, limits from sg13g2_hv
.../tile.gds  top  0.004 s
  ring 1  ntap  (0.000, 0.000) to (16.000, 12.000) um  closed  108 contacts  Metal1 closed  holds 1 N+ Activ, 1 N-well, 1 ptap  spaces N+ Activ 2.800 >= 1.240, N-well 2.900 >= 2.420, ptap 1.500 >= 1.240 um  pass
  ring 2  ptap  (1.800, 1.800) to (14.200, 10.200) um  closed  76 contacts  Metal1 closed  holds 1 N+ Activ, 1 N-well  spaces N+ Activ 1.000 >= 0.210, GatPoly 1.500 >= 0.430, N-well 1.100 >= 0.620 um  pass
  N+ region 1  (3.100, 4.000) to (4.600, 5.000) um  1 N+ Activ  held by ring 2  pass
  N-well 1  (8.200, 3.200) to (11.300, 5.800) um  held by ring 1  pass
  N-well 2  (-0.620, -0.620) to (16.620, 12.620) um  well of ring 1  pass
ringcheck: 1 file, 2 rings, 1 N+ region, 2 N-wells, every one held and clear
```

Rings are numbered from the largest box down, so an outer ring comes before
the rings inside it. A filled ntap ring is shown as "ntap filled", and its well
is "held by ring N, its well filling the hole".

A failing ring ends its line with FAIL and what is wrong. A failing run ends
with a line that counts the failing rings, the N+ Activ and N-wells in no ring
and the files that could not be read. These are the second and third files of
`-k fails_when_a_ring_fails` (N+ Activ 0.205 um inside a ptap ring, and an
NMOS and a PMOS well with no ring at all):

```
.../close.gds  top  0.001 s
  ring 1  ptap  (0.000, 0.000) to (12.000, 10.000) um  closed  84 contacts  Metal1 closed  holds 2 N+ Activ  spaces N+ Activ 0.205 < 0.210, GatPoly 3.520 >= 0.430, N-well none >= 0.620 um  FAIL  N+ Activ 0.205 < 0.210 um (Act.b) at (0.402, 4.500) um
  N+ region 1  (0.505, 4.000) to (8.500, 5.000) um  2 N+ Activ  held by ring 1  pass
.../loose.gds  top  0.000 s
  N+ Activ  (0.000, 0.000) to (1.500, 1.000) um  in no closed ptap ring  FAIL
  N-well 1  (4.200, -0.800) to (7.300, 1.800) um  in no closed ntap ring  FAIL
ringcheck: FAIL, 3 files, 2 rings, 3 N+ regions, 1 N-well, 1 ring failing, 1 N+ Activ in no ptap ring, 1 N-well in no ntap ring
```

Other failures of a ring read "open", "no contacts", "1 of 44 contacts not
under Metal1" and "Metal1 not closed". Error lines go to standard error, one per file, for
example `ringcheck: error: GDS file .../empty.gds is empty`.

## What it does not check

- The kit's own spacing rules between shapes that are not a ring and what it
  holds. `signoff run` checks those by DRC.
- Whether a ring reaches its net (VSS or VDD) above Metal1, or which net it is.
- Spaces from a ring to shapes outside it, and between two rings side by side.
- nSD, PWell block, nSD block and ThickGateOx. Every N+ and P+ is derived from
  Activ, pSD and NWell alone.
- Pin, filler and text purposes. A ring drawn only on a pin purpose is not seen.
- Latch-up reach (LU.a, LU.b). `make rulecheck` measures LU.b.

# Layout primitives: mirror, common-centroid pair, device array, guard ring

linret's primitives draw matched devices on the placement and routing grids
(plan, section 4.1) and return cells. Each cell has ports, a boundary, a
schematic filled from the same parameters (templates `prim_*.spice`) and a GDS
(`cell.write(g, out)`), and it can be placed in another cell.

    from linret import Grid, prim
    g = Grid.load('sg13g2_hv')
    m = prim.mirror(g, dev='sg13_hv_nmos', ratio='1:4', l=0.6, dummies=True)
    p = prim.pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='ABBA')
    r = prim.guard_ring(g, around=p, kind='ptap')

All lengths are in um. The devices are sg13_hv_nmos and sg13_hv_pmos.

## Calls

| call | draws |
|---|---|
| `prim.mirror(g, dev, ratio, l, w=2.0, dummies=True)` | ratio 'R:O': R reference and O output units of W = w on one strip, a palindrome from the centre where the counts allow ('1:4' is O O R O O); all gates on the reference drain |
| `prim.pair(g, dev, w, l, pattern='ABBA', dummies=True)` | devices A and B of W = w each, units placed by the pattern from the bottom up; '/' starts the next strip to the right ('AB/BA') |
| `prim.array(g, dev, w, l, rows=1, cols=4, dummies=True)` | rows x cols devices of W = w, each one unit, one strip per column; device k = row x cols + col has its own drain |
| `prim.guard_ring(g, around, kind, net=None, join=False)` | `around` placed by reference inside a closed ptap or ntap ring at the kit's spacing; with `join=True` the ring is on `net`, a port of `around` |

## Ports

| cell | port | net |
|---|---|---|
| mirror | REF | the reference drains and every gate (the diode connection) |
| mirror | OUT | the output drains |
| pair | DA, DB | the drains of A and of B |
| pair | GA, GB | the gates of A and of B |
| array | D0 .. Dn-1 | the drain of device k, counted from the bottom left |
| array | G | every gate |
| mirror, pair, array | S | the sources, and the gate and both diffusions of every dummy |
| mirror, pair, array | B | the body tie |
| guard ring | the inner cell's ports | the same nets as in the inner cell |
| guard ring | the ring's net, only when the ring is a net of its own | VSS for a ptap ring, VDD for an ntap ring, or `net`, pinned in Metal1 on the ring's bottom side |

## How they are drawn

- A **unit** is two gate fingers that share the unit's drain row, with a
  source row on either side; neighbouring units share a source row. A strip is
  one Activ column drawn by the mos template, with a contact row at every
  diffusion. The gradient that the placement cancels runs along the strip.
  A mirror's palindrome gives the reference and the output one centroid, so
  both see the same linear gradient.
- A **dummy** finger ends each strip at both ends when `dummies=True`. Its
  gate and both diffusions are on S, so it is off (Vgs = 0) in NMOS and PMOS.
- **Gates** are contacted beside the strip, on one of the two Metal2 gate
  tracks that flank it: A's on the left and B's on the right in a pair, every
  gate on both sides in a mirror and an array. **Rows** are strapped in Metal1
  to their Metal2 track among the strip's middle tracks. Every Metal2 track of
  a strip runs the same span (from below the lowest via to the top bus), and
  every port has a Metal3 bus across the whole cell, so A and B have the same
  track count, the same track length and the same via count.
- The **body tie** (ptap for NMOS, ntap in the cell's N-well for PMOS) runs on
  a Metal1 rail under the strips and reaches its bus B by a Metal2 track at each
  side of the cell, so both outer gate tracks have the same neighbour. A strip
  that reaches more than 20 um from it (LU.a in an N-well, LU.b in the
  substrate) gets a second tie above it; a strip whose middle lies more than
  20 um from both ties is refused.
- The **guard ring** is tap Activ, the tap's height wide, with a contact row
  along each side and Metal1 over it: P+ in pSD for a ptap ring, N+ in an
  N-well (NW.e1 on both sides of the Activ) for an ntap ring. Its horizontal
  sides are centred on Metal1 tracks and its vertical sides on Metal2 tracks.
  The inner cell's origin lies on a track crossing, so its tracks are the ring
  cell's tracks. The ring's distance to the inner cell is read from that
  cell's shapes: Act.b to its Activ; for a ptap ring NW.f1 to its N-wells and
  pSD.j1 (beyond the ring's pSD.c1) to its gates; for an ntap ring NW.d1 to
  its Activ and NW.b1 to its N-wells, from the ring's own well (NW.e1 beyond
  its Activ). Each side then moves out to the next track. A ring
  that ties the inner cell's own body (ptap around an NMOS cell, ntap around a
  PMOS cell) takes that body's name and is joined to its bus by Via1 and Via2;
  an ntap ring then fills the inside with N-well. The inner cell's ports run on
  their Metal2 to Metal4 tracks across the ring to the ring cell's edge, on each
  side that the inner pin reaches. With `join=True` the ring takes `net`, which
  must be a port of the inner cell, and a via stack from the ring's Metal1 meets
  each of that port's pins where it crosses the ring (the gcram16 tile puts its
  ptap rings on VSS and its ntap rings on VDD so, docs/tile.md).

### Floor plan of a mirror, pair or array

The whole cell lies under ThickGateOx, and a PMOS cell under one N-well. Every
shape lies inside the boundary. From the bottom edge to the top edge:

| band | what lies there |
|---|---|
| body tie | ptap for NMOS, ntap for PMOS, on a Metal1 rail |
| strips | left to right: a body track, the strips side by side with one empty track between them, a body track |
| second tie, only past 20 um | a second tie and its rail above the strips |
| buses | one Metal3 bus per port, edge to edge |

## Example cells

Built by `make gds` (`linret build`), judged by `signoff run signoff/gcram.toml`.
Sizes from `.venv/bin/python -m linret build` at commit c82f1ff.

| cell | call | size (um) | area (um2) | picture |
|---|---|---|---|---|
| mirror_nmos_1to4_w2_l0p6_dum | `prim.mirror(g, dev='sg13_hv_nmos', ratio='1:4', l=0.6, dummies=True)` | 3.360 x 14.700 | 49.392 | mirror_nmos_1to4_w2_l0p6_dum.png |
| pair_pmos_abba_w2_l1 | `prim.pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='ABBA')` | 3.360 x 18.060 | 60.682 | pair_pmos_abba_w2_l1.png |
| pair_pmos_abba_w2_l1_ptapring | `prim.guard_ring(g, around=p, kind='ptap')`, p the pair above | 5.880 x 20.580 | 121.010 | pair_pmos_abba_w2_l1_ptapring.png |
| array_pmos_1x1_w1_l0p5_ntapring | `prim.guard_ring(g, around=prim.array(g, dev='sg13_hv_pmos', w=1.0, l=0.5, rows=1, cols=1, dummies=False), kind='ntap')` | 5.460 x 7.980 | 43.571 | array_pmos_1x1_w1_l0p5_ntapring.png |
| array_nmos_2x2_w1_l0p5_dum | `prim.array(g, dev='sg13_hv_nmos', w=1.0, l=0.5, rows=2, cols=2, dummies=True)` | 5.880 x 9.660 | 56.801 | array_nmos_2x2_w1_l0p5_dum.png |
| pair_nmos_ab_ba_w2_l0p5 | `prim.pair(g, dev='sg13_hv_nmos', w=2.0, l=0.5, pattern='AB/BA')` | 5.880 x 9.240 | 54.331 | pair_nmos_ab_ba_w2_l0p5.png |
| mirror_nmos_1to4_w2_l0p6_dum_ntapring | `prim.guard_ring(g, around=m, kind='ntap')`, m the mirror above: a well ring of its own net VDD | 7.560 x 18.900 | 142.884 | mirror_nmos_1to4_w2_l0p6_dum_ntapring.png |
| array_nmos_2x2_w1_l0p5_dum_ptapring | `prim.guard_ring(g, around=a, kind='ptap')`, a the array above: the ring ties its body B | 7.560 x 11.340 | 85.730 | array_nmos_2x2_w1_l0p5_dum_ptapring.png |

The first three cells are the calls at the top of this page. The four rings
cover each case of `prim.guard_ring`: a ptap ring of its own net (around the
PMOS pair), an ntap ring that ties the inner body (one PMOS device), an ntap
ring of its own net (around the NMOS mirror) and a ptap ring that ties the
inner body (around the NMOS array).

The pictures are made by `make png` (the kit's layer colours, every level of
the hierarchy shown) at commit c82f1ff.

Sign-off at commit c82f1ff (`signoff run signoff/gcram.toml`): drc, lvs and pex
pass on all eight cells; the fault ring_spacing_cut, which moves every ring one
track in, fails drc on pair_pmos_abba_w2_l1_ptapring with NW.f1 (NWell space to
a substrate tie inside ThickGateOx, 0.62 um) at four places, as it must.

## Centroid offset of a pair

signoff does not judge where A and B lie. The project's check
`linret.checks.centroid` reads the GDS, flattens the cell, connects GatPoly,
Cont, Metal1 to Metal4 and their vias (klayout.db LayoutToNetlist), finds the
gates (GatPoly over Activ) connected to the labels GA and GB, and reports the
distance between the two area-weighted centroids. Dummies are on S and are not
counted.

Activ is not a conductor here, so a contact on diffusion does not join two
gates. A label is a text shape on a metal's text or pin purpose (Metal1 to
Metal4, the pairs read from the tech file, such as 8/25 and 8/2 for Metal1). It
names the net of the metal drawing under its origin, and a label over no metal
is an error. Every conductor island labelled N counts as net N, because the
check does not look for opens (LVS does).

    .venv/bin/python -m linret build
    .venv/bin/python -m linret.checks.centroid build/gds/pair_pmos_abba_w2_l1.gds pair_pmos_abba_w2_l1

The command prints one line and exits 0. A check that cannot run prints one
line (`centroid: error: ...`) and exits 1, and no figure. The record that
`linret.checks.centroid.centroid_offset` returns holds these figures, the
first three once for each net:

| figure | unit | meaning |
|---|---|---|
| x_nm, y_nm | nm | area-weighted centroid of the net's gates |
| area_nm2 | nm2 | total gate area of the net |
| count | 1 | gate regions of the net (one per GatPoly over Activ) |
| offset_nm | nm | distance between the two nets' centroids |

A pair whose two gate areas differ is a finding. The record says so
(`areas_equal`) and the command prints both areas.

| cell | pattern | gates A / B | gate area A / B (um2) | offset (nm) | hand calculation (nm) |
|---|---|---|---|---|---|
| pair_pmos_abba_w2_l1 | ABBA | 4 / 4 | 2.0 / 2.0 | 0.0 | 0 |
| pair_nmos_ab_ba_w2_l0p5 | AB/BA | 4 / 4 | 1.0 / 1.0 | 0.0 | 0 |
| pair_pmos_abba_w2_l1_ptapring | ABBA, in its ring | 4 / 4 | 2.0 / 2.0 | 0.0 | 0 |
| pair_pmos_aabb_w2_l1 | AABB (not common-centroid) | 4 / 4 | 2.0 / 2.0 | 5520.0 | 5520 |

Run at commit c82f1ff; the AABB cell by

    .venv/bin/python -c "from linret import Grid, prim; g = Grid.load('sg13g2_hv'); prim.pair(g, dev='sg13_hv_pmos', w=2.0, l=1.0, pattern='AABB').write(g, 'OUT')"
    .venv/bin/python -m linret.checks.centroid OUT/gds/pair_pmos_aabb_w2_l1.gds pair_pmos_aabb_w2_l1

Hand calculation for AABB: a finger of L = 1.0 um steps L + 2 Cnt.f + Cnt.a =
1.00 + 0.22 + 0.16 = 1.38 um along the strip, so a unit of two fingers steps
2.76 um. A's units sit at unit positions 0 and 1 (centroid 0.5), B's at 2 and
3 (centroid 2.5): 2 units = 5.52 um = 5520 nm apart, along y only. The check
gives A at y = 5640 nm and B at 11160 nm, 5520 nm apart. ABBA and AB/BA are
symmetric by construction, so 0 nm. The tests (tests/test_prim.py and
tests/test_centroid.py) hold these cases, both orders, and a missing, garbled
or unlabelled input, which fails.

## What the primitives refuse

Each refusal is one line naming the input; the call writes nothing.

| input | refused because |
|---|---|
| ratio '1:0', '0:4', 'a:b', '1:4:2', '1.5:4' | not two whole numbers of one or more |
| pattern 'ABB', 'ABCA', 'AB/B', 'AB//BA' | unequal counts of A and B, a letter other than A and B, strips of unequal length, an empty strip |
| dev 'nokit_nmos' | not a device of the sg13g2_hv tech file |
| l off the 5 nm grid, or outside the model's range | the grid conversion and the model range (sg13_hv_nmos 0.45 to 10 um, sg13_hv_pmos 0.40 to 10 um) |
| sg13_hv_pmos with L under 0.45 um | the gate pad (Via1's Metal1 pad, 0.21 um across) keeps M1.b from the contact rows only from L = 0.45 um |
| w that does not split into fingers of the grid, or fingers under 0.30 um | pair: w / (2 x units) per finger; mirror and array: w / 2 |
| around that is not a linret cell; kind other than 'ptap' or 'ntap' | |
| around with a port that has no pin on a Metal2 to Metal4 track reaching an edge | the port could not cross the ring; gc3t's Metal1 word lines and a ring whose own net is on Metal1 are such ports |
| net that is already a port of around, without join=True; join=True with a net that is not a port, or around a body the ring ties | the ring would short a port, or has nothing to join |
| a strip reaching more than 20 um from both ties | latch-up rules LU.a and LU.b |

## Not done

- signoff's drc does not catch an N+ Activ shape that reaches past 20 um of its
  substrate tie when part of it lies within (LU.b; see the pending list); the
  primitives' own reach check stands in.
- The extracted wiring of A and B is not tabulated here; only the drawn
  wiring is held equal (tests/test_prim.py). No simulation of the primitives
  was run.
- A mirror whose two counts are both odd ('1:3') has no palindrome on one
  strip; its two odd units sit side by side at the centre, half a unit off.
- An ntap ring around a cell that holds both N-well and NMOS devices keeps
  NW.b1 from every well of that cell; no such cell is built, so that case has
  not been through drc.

# Pin study: which Metal1 datatypes name a net

pin_probe carries one sg13_hv_nmos (W/L 0.30/0.45 um). Its ports G, S and VSS are
drawn as every cell draws a port: a Metal1 track segment on drawing (8/0), the same
box on pin (8/2) and a label on text (8/25) at the box's centre. The drain D is an
inner net with a Metal1 box and a text label only. This study moves the G label over
every Metal1 datatype that the tech file names and lets LVS judge whether the label
still names the gate net. LVS checks connectivity only: no corner applies.

The label is moved in the built GDS, not in the cell's source: linret's GDS writer
refuses a label off its metal's text pair, so a build cannot carry it. For each case
the tree is built as drawn (`linret build`), then flow/move_label.py (gdstk, no
KLayout) moves the G label in pin_probe's top cell to that datatype. Its position
and text stay; the study checks that no other label changed. The control of
DR4 removes the D label the same way.

flow/move_label.py is run as `python flow/move_label.py GDS LABEL LAYER/DATATYPE`,
or with `--remove` in place of the pair to delete the label. The label must be
in the top cell exactly once. A bad input stops the script with one line and
leaves the file as it was.

## Ports of pin_probe

The ports lie on tracks of the Metal1/Metal2 routing grid.

| port | Metal1 track segment | pin shape (8/2) |
|---|---|---|
| G | over the gate contact, right of the device, from a Metal2 track crossing to the right edge | yes |
| S | over the source contacts, one pitch long | yes |
| VSS | the rail over the ptap, edge to edge | yes |
| D (inner net, not a port) | Metal1 over the drain contacts, no track | no, a text label alone |

## Running the study

    PY="$PWD/.venv/bin/python" bash flow/pin_study.sh [TREE]

| argument or variable | meaning | default |
|---|---|---|
| TREE | a linret tree to copy | a fresh clone of this repository |
| PY | the Python that builds; a path must be absolute, because the runs are made in a copy of the tree | python3 |
| LOCK | a folder of locked sign-off files to copy into the tree | none (the tree's signoff/gcram.limits.toml is already the locked copy) |

The runs are made in series in one temporary tree, and one row is printed per
run. A build, label move or sign-off run that cannot run stops the study with a
non-zero exit, because a crash is no result.

## Runs

| run | command | commit | tools | time |
|---|---|---|---|---|
| R1 | `PY="$PWD/.venv/bin/python" bash flow/pin_study.sh .` from the repository's root: a copy of the working tree, build/ and .venv/ left out; no lock folder, so the tree's signoff/gcram.limits.toml stands | 7b94165379d4fbf92fa3d4f366182535afa2940e with uncommitted changes (flow/move_label.py new, flow/pin_study.sh rewritten, edits of others in progress in tests/, signoff/ and the Makefile; linret/ as committed) | signoff 1.6c, Magic 8.3 revision 629, Netgen 1.5.321; gdstk 1.0.2 for the move | 22 s wall; 12 builds, 11 label moves, 12 LVS runs and 2 extractions in series |
| R2 | the fault's build step `make gds && .venv/bin/python flow/move_label.py build/gds/pin_probe.gds G 8/28`, then `signoff run signoff/gcram.toml --only lvs -v`; then `make gds` (as drawn) and the same LVS again; in a copy of the working tree | same, with uncommitted changes | same | build step 0.7 s; LVS 0.8 s; build as drawn and LVS 1.6 s |
| R3 | `signoff run signoff/gcram.toml` (whole), the fault's build step `make gds && bash tests/faults/pin_wrong_texttype.sh` (which runs the move of R2) | 9e3776f with uncommitted changes (the fault configuration and script, flow/move_label.py, docs; no cell drawing changed) | signoff 1.6c | 9.8 s wall on 8 cores; faults 4 s |
| R4 | `make png` (flow/png.py on build/gds/CELL.gds) | 9e3776f, same uncommitted changes | KLayout 0.30.12 (Python module) | under 2 s each |

A run just before R1, on the same working tree named by its absolute path, printed
the same rows in 26 s. An earlier form of the study rewrote the G label's line
in the cell's source, before the writer refused such a label; at 0e64da2, 04c3752
and d1ec2de, with the labels at other points of their pads, it printed the same
verdicts as R1.

## Result

| Metal1 datatype | purpose | label names the net | LVS of pin_probe | run | line printed |
|---|---|---|---|---|---|
| 8/0 | drawing | yes | pass | R1 | `signoff: pass pin_probe: 1 devices and 3 ports match` |
| 8/2 | pin | yes | pass | R1 | `signoff: pass pin_probe: 1 devices and 3 ports match` |
| 8/20 | mask | no | fail | R1 | `signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/20; ...)` |
| 8/22 | filler | **yes** | pass | R1 | `Moving label "label3x" from m1fill to metal1 in cell flat.` |
| 8/23 | nofill | yes | pass | R1 | `Moving label "label3x" from obsm1 to metal1 in cell flat.` |
| 8/24 | slit | yes | pass | R1 | `Moving label "label3x" from space to metal1 in cell flat.` |
| 8/25 | text | yes | pass | R1 | `signoff: pass pin_probe: 1 devices and 3 ports match` |
| 8/26 | OPC | no | fail | R1 | `signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/26; ...)` |
| 8/28 | noqrc | no | fail | R1 | `signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/28; ...)` |
| 8/29 | res | yes | pass | R1 | `Moving label "label3x" from rmetal1 to metal1 in cell flat.` |

signoff copies the layout with its labels renamed `label0x`, `label1x`, ...; the
study finds the G label's new name by its position. `label3x` above is the G label.
The full output of R1 closes this document.

- A label names the Metal1 net on 8/0, 8/2, 8/22, 8/23, 8/24, 8/25 and 8/29. On
  8/22, 8/23, 8/24 and 8/29 Magic's GDS input reads the label onto its layers
  m1fill, obsm1, space and rmetal1 and moves it to metal1; the gate node of Magic's
  netlist then carries the label's name.
- A label names nothing on 8/20, 8/26 and 8/28. signoff refuses the port before
  the match, and Magic's own netlist leaves the gate node unnamed (`a_32_290#`).
  The two agree.
- signoff's message says that a label lies on type 25. The runs show that it
  accepts the six other naming datatypes as well.
- The fill datatype 8/22 **does** name the net on this machine. The plan ("linret:
  architecture", section 4.2, GDS discipline) assumed that fill 8/22 names nothing.
  That assumption is wrong here: a label moved to 8/22 is no fault that LVS can see.

## The fault pin_wrong_texttype

The fault moves the G label from text (8/25) to noqrc (8/28), a datatype that names
no net in R1. It was a patch of the G label line of the pin_probe generator. The
writer now refuses that label, so the fault is a build step instead:
`make gds && bash tests/faults/pin_wrong_texttype.sh`, a script whose first lines
say that it is a deliberate test bug and which runs
`.venv/bin/python flow/move_label.py build/gds/pin_probe.gds G 8/28`. It builds the
tree as drawn and moves the G label in the built GDS; nothing else in the file
changes. This answers finding DR8 of the design review ("Design review of the
linret plan"): the fault uses a kit-named datatype that LVS shows names nothing.

| check | run | result |
|---|---|---|
| the build step | R2 | exit 0; `move_label: build/gds/pin_probe.gds: label G of pin_probe at (1.050, 1.680) on 8/25 moved to 8/28` |
| LVS of pin_probe with the fault | R2 | `fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/28; a label lies on its metal's layer, with type 25)`; gc3t and gc3t_wl0p45 pass |
| LVS after the tree is built again as drawn | R2 | `pass pin_probe: 1 devices and 3 ports match` |
| signoff's faults check | R3 | `pass pin_wrong_texttype: caught by lvs:pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/28; a label lies on its metal's layer, with type 25)`; faults 2 of 2 with off_grid |

## DR4: a text label names an inner net without making it a port

Finding DR4 of the design review needs inner nets that a probe can name under a
layout fault, with no extra port. pin_probe's drain shows it.

| case | LVS of pin_probe | drain node in Magic's netlist | drain in the extracted netlist |
|---|---|---|---|
| D label on text (8/25), as drawn | pass, 1 device and 3 ports (G S VSS) | `label3x`, the D label | `d` |
| control: D label removed from the built GDS | pass, 1 device and 3 ports | `a_68_380#`, unnamed | `d` |

- The text label names the drain node in Magic's netlist; without it the node is
  unnamed. LVS matches 3 ports in both cases: the label makes no port.
- `signoff extract signoff/gcram.toml pin_probe` writes the extracted netlist
  with `.subckt pin_probe G S VSS` and `X0 d G S VSS sg13_hv_nmos ... w=0.3u
  l=0.45u pre_layout=0`. The drain net is named `d`, in lower case; the schematic
  names it `D`. The control gives the same `d`, so this netlist takes the drain's
  name through the match with the schematic, not from the layout label. The
  label's effect shows only in Magic's netlist above.

## Figures

| figure | cell | extent | image | made by |
|---|---|---|---|---|
| ![pin_probe](../pin_probe.png) | pin_probe | 1.260 x 2.520 um | 800 x 1600 px, 44 kB | R4 on the tree as drawn |
| ![gc3t](../gc3t.png) | gc3t | 2.100 x 5.460 um | 800 x 1600 px, 88 kB | R4 on the tree as drawn |

Colours and stipples are the kit's layer properties; every hierarchy level is
shown.

## Limits of this study

| limit | what follows |
|---|---|
| the label is moved in the built GDS | the writer's manifest beside the GDS still counts the label on 8/25; neither the study nor signoff reads it. |
| Metal1 only | Metal2 to Metal4 carry the same purposes in the tech file; their labels are not tested here. |
| one extractor: Magic with Netgen, as signoff runs them | the kit's KLayout LVS deck may read the datatypes otherwise; it was not run. |
| one label moved at a time, on a port | an inner-net label on 8/20, 8/26 or 8/28 was not run. |

## Output of R1

```
pin_study: copy of .; no lock found; the tree's own limits stand

G label on each Metal1 purpose, moved in the built GDS (ports G S VSS; pin shapes unchanged)
purpose | GDS pair | LVS pin_probe | gate node in Magic's netlist | line
drawing | 8/0 | PASS | label0x (the G label) | signoff: pass pin_probe: 1 devices and 3 ports match
pin | 8/2 | PASS | label0x (the G label) | signoff: pass pin_probe: 1 devices and 3 ports match
mask | 8/20 | FAIL | a_32_290# (unnamed) | signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/20; a label lies on its metal's layer, with type 25)
filler | 8/22 | PASS | label3x (the G label) | Moving label "label3x" from m1fill to metal1 in cell flat.
nofill | 8/23 | PASS | label3x (the G label) | Moving label "label3x" from obsm1 to metal1 in cell flat.
slit | 8/24 | PASS | label3x (the G label) | Moving label "label3x" from space to metal1 in cell flat.
text | 8/25 | PASS | label2x (the G label) | signoff: pass pin_probe: 1 devices and 3 ports match
OPC | 8/26 | FAIL | a_32_290# (unnamed) | signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/26; a label lies on its metal's layer, with type 25)
noqrc | 8/28 | FAIL | a_32_290# (unnamed) | signoff: fail pin_probe: the port G has no label on a drawn shape of the top cell (its text at (1.05,1.68) is on 8/28; a label lies on its metal's layer, with type 25)
res | 8/29 | PASS | label3x (the G label) | Moving label "label3x" from rmetal1 to metal1 in cell flat.

Inner drain label D (text only, no pin shape)
case | GDS pair | LVS pin_probe | drain node in Magic's netlist | line
D as drawn | 8/25 | PASS | label3x (the D label) | signoff: pass pin_probe: 1 devices and 3 ports match
extracted netlist (as drawn): .subckt pin_probe G S VSS / X0 d G S VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
control, D label removed | - | PASS | a_68_380# (no label) | signoff: pass pin_probe: 1 devices and 3 ports match
extracted netlist (no D label): .subckt pin_probe G S VSS / X0 d G S VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
```

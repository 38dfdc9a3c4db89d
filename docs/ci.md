# CI: what it runs and how long it takes

`bash .ci/run` checks the tools, makes .venv, and runs `make check` with an
empty HOME: the tests, every cell and the tile, the ring check of the tile
(`make ringcheck`), the rule script (`make rulecheck`), then
`signoff run signoff/gcram.toml` whole.
It fails when any of them fails, and prints signoff/pending at the end.

## Measured on this machine

Runs: `bash .ci/run` in a fresh clone of commit 9a5af99 in /tmp, with
`env -i` (PATH and PDK_ROOT only), HOME set to a folder that does not exist,
CI=true, standard input closed. No shared folder lies beside the clone, so
signoff's lock check had nothing to compare (N/A); in the working tree, beside
the shared folder, it passes. The 2-core run pins the same command to two cores
with `taskset -c 0,1`. Times are wall-clock seconds as the script, the
Makefile and signoff print them.

| step | 8 cores | 2 cores |
|---|---|---|
| tool check | 0 s | 0 s |
| .venv: pinned packages from PyPI, then linret installed (develop) | 17 s | 15 s |
| tests (758, pytest; five of them run the sizing decks in ngspice) | 49 s | 45 s |
| build of the four gc3t and pin_probe cells, the periphery, the column, the eight primitive examples and the two arrays, with read-back | 3 s | 3 s |
| `make rulecheck` on the 18 built GDS files | 2 s | 1 s |
| `signoff run`: drc (18 cells) | 6 s | 13 s |
| `signoff run`: lvs (18 cells) | 2 s | 9 s |
| `signoff run`: pex (18 cells, column and gc3t_array16 "rc") | 4 s | 11 s |
| `signoff run`: faults off_grid, ring_spacing_cut, pin_wrong_texttype | 14 s | 21 s |
| `signoff run` whole | 21 s | 35 s |
| whole `.ci/run` | 92 s | 99 s |

Each column is one run.

Runs at 948d636, the gcram16 tile added (the same command, 8 cores, and
pinned to two with `taskset -c 0,1`):

| step | 8 cores | 2 cores |
|---|---|---|
| .venv | 13 s | 14 s |
| tests (868) | 47 s | 48 s |
| build, the tile included | 5 s | 5 s |
| `make ringcheck` on the tile | 0 s | 1 s |
| `make rulecheck` on the 19 built GDS files | 2 s | 1 s |
| `signoff run`: drc (19 cells) | 8 s | 16 s |
| `signoff run`: lvs (19 cells) | 3 s | 11 s |
| `signoff run`: pex (19 cells, column, gc3t_array16 and gcram16 "rc") | 6 s | 16 s |
| `signoff run`: faults off_grid, ring_spacing_cut, pin_wrong_texttype, rbl_contact_removed, ring_missing | 25 s | 40 s |
| `signoff run` whole | 33 s | 56 s |
| whole `.ci/run` | 100 s | 125 s |

Both verdicts: SIGNOFF OPEN, the five specification rows that need the
pattern and retention benches on the pending list.

A later run on 8 cores, the same command in a fresh
clone of 4da3c47 (VSS on node 0 and KLU in every deck, the deck check added):
802 tests in 42 s, `signoff run` 19 s, `make check` done at 78 s, SIGNOFF OPEN.

The verdict of both runs: SIGNOFF OPEN, everything that failed (the five
specification rows that need benches and the tile) on the pending list.

CI does not run the sizing study: it took 1607 s with six runs at once, and
its rerun of the write under DR9r 63 s (the study "gc3t sizing at the worst
corners", section "Runs", R1 and R4). The tests run each
of its five decks on the gc3t schematic at one corner. Nor does CI run the
column study, 559 s on 8 cores on KLU (page "Column study", run K3): no row of the
specification uses its benches, so `signoff run` leaves them out, and
`signoff sim` runs them.

Run CI2 at be21a4d, the pattern bench added (the same command, 8 cores, in a
fresh clone; two probe runs of about 5 minutes ran beside its last wave):

| step | 8 cores |
|---|---|
| .venv | 17 s |
| tests (905) | 67 s |
| build | 6 s |
| `make ringcheck` and `make rulecheck` | 2 s |
| `signoff run`: drc, lvs and pex (19 cells) | 21 s |
| `signoff run`: the 20 pattern runs on the extracted tile, 8 at a time | 4816 s |
| `signoff run`: faults (5) | 26 s |
| `signoff run` whole | 4842 s |
| whole `.ci/run` | 4934 s (82 min) |

Verdict: SIGNOFF OPEN, the two retention rows on the pending list; write_time,
read_access and pattern_errors met at all 20 ends (page "The pattern bench").

Each pattern run took 1349 to 1564 s of transient on one core, with 7782 to
8285 time points and 22118 to 24172 Newton iterations, so 61 to 66 ms an
iteration (55 ms for a run alone, page "The pattern bench", section "Run
time"). The 20 runs go in three waves of 8, 8 and 4 on 8 cores, so the
pattern bench alone holds CI for about 80 minutes.

Run CI4 at 5347a5f, the same command on 8 cores in a fresh clone with the
bench's two DC sweeps moved out of the tile deck: tests (918) 62 s, build 5 s,
`signoff run` 4365 s (the spec group 4334 s, faults 30 s), whole `.ci/run`
4449 s (74 min), SIGNOFF OPEN on the two retention rows. Its pattern runs took
1383 to 1532 s of transient and 1390 to 1541 s each in all.

CI on 2 cores was not run: it would take ten waves of two runs, about four
hours by the run times above, past the 120 minutes at which CI is stopped.
The pending row linret:review6:case5 carries both overruns.

Runs CI5 and CI6 at a3daab6, with the supply network drawn as a tree (page
"The gcram16 tile", section Supply network): the same command in a fresh
clone, on 8 cores (CI5) and pinned to two with `taskset -c 0,1` (CI6).

| step | CI5, 8 cores | CI6, 2 cores |
|---|---|---|
| .venv | 16 s | 14 s |
| tests (1000) | 81 s | 78 s |
| build | 6 s | 5 s |
| `make ringcheck` and `make rulecheck` | 2 s | 2 s |
| `signoff run`: drc, lvs and pex (19 cells) | 9, 3 and 7 s | 17, 12 and 19 s |
| `signoff run`: the 20 pattern runs on the extracted tile | 1250 s | 4106 s |
| `signoff run`: faults (5) | 28 s | 44 s |
| `signoff run` whole | 1279 s | 4151 s |
| whole `.ci/run` | 1384 s (23 min) | 4250 s (71 min) |

Both verdicts: SIGNOFF OPEN, the two retention rows on the pending list;
write_time, read_access and pattern_errors met at all 20 ends, faults 5 of
5. In CI5 each pattern run took 382 to 433 s of transient, eight at once,
against 1383 to 1532 s in CI4; in CI6, two at a time in ten waves, 373 to 430 s.

Runs CI7 and CI8 at 31418da, with the tree's VDD redrawn (two TopMetal1
straps beside the array; page "The gcram16 tile", section Supply network):
the same command in a fresh clone, on 8 cores (CI7) and pinned to two with
`taskset -c 0,1` (CI8). Beside CI7's first pattern wave, a density drc of
the tile and `make png` ran for about a minute in the working tree; beside
CI8, two single-thread ngspice probes (probe P5 of the tile page) ran pinned
to cores 2 and 3.

| step | CI7, 8 cores | CI8, 2 cores |
|---|---|---|
| .venv | 13 s | 15 s |
| tests (1017) | 82 s | 90 s |
| build | 5 s | 6 s |
| `make ringcheck` and `make rulecheck` | 2 s | 2 s |
| `signoff run`: drc, lvs and pex (19 cells) | 10, 3 and 6 s | 16, 12 and 18 s |
| `signoff run`: the 20 pattern runs on the extracted tile | 1419 s | 4225 s |
| `signoff run`: faults (5) | 26 s | 46 s |
| `signoff run` whole | 1445 s | 4271 s |
| whole `.ci/run` | 1547 s (26 min) | 4384 s (73 min) |

Both verdicts: SIGNOFF OPEN, the two retention rows on the pending list;
write_time, read_access and pattern_errors met at all 20 ends, faults 5 of
5. In CI7 each pattern run took 393 to 554 s of transient, eight at once;
in CI8, two at a time in ten waves, 382 to 429 s.

Run CI14 at 3b8652a, the bench package split and the sizing decks mended (no
change to the tile, the pattern bench or signoff/gcram.toml but the post
scripts' module paths): the same command in a fresh clone, pinned to two cores
with `taskset -c 0,1`. For its first 75 minutes the sizing-study runs R14 to
R18 (page "gc3t sizing at the worst corners") and the full tests loaded the
other six cores, so it is no clean measure of CI on a 2-core machine.

| step | CI14, 2 cores |
|---|---|
| .venv | 23 s |
| tests (1052) | 138 s |
| build | 10 s |
| `make ringcheck` and `make rulecheck` | 4 s |
| `signoff run`: drc, lvs and pex (19 cells) | 19, 26 and 30 s |
| `signoff run`: the 20 pattern runs on the extracted tile | 6125 s |
| `signoff run`: faults (5) | 71 s |
| `signoff run` whole | 6197 s |
| whole `.ci/run` | 6373 s (106 min) |

Verdict: SIGNOFF OPEN, the two retention rows on the pending list, faults 5 of
5. Its pattern runs took 576 to 637 s of transient in the eight waves beside
the study runs, 656 and 672 s in the wave beside the full tests, and 513 to
602 s in the last two waves, with nothing else running, against 382 to 429 s
in CI8. The pattern deck and the tile's netlist did not change, so the last
two waves point to a slower machine than CI8's, not to the change.
The pending row linret:review6:case5 gives both runs.

Runs CI17 and CI18 at 7623f4a (documents and one printed word of the sizing
study's tables; no change to the tile, the benches or signoff/gcram.toml): the
same command in a fresh clone on 8 cores (CI17), then in another fresh clone
pinned to two with `taskset -c 0,1` (CI18), started after CI17 ended, with
nothing else running on the machine.

| step | CI17, 8 cores | CI18, 2 cores |
|---|---|---|
| .venv | 21 s | 16 s |
| tests (1053) | 124 s | 95 s |
| build | 9 s | 9 s |
| `make ringcheck` and `make rulecheck` | 2 s | 3 s |
| `signoff run`: drc, lvs and pex (19 cells) | 12, 5 and 9 s | 19, 12 and 16 s |
| `signoff run`: the 20 pattern runs on the extracted tile | 1506 s | 5679 s |
| `signoff run`: faults (5) | 29 s | 64 s |
| `signoff run` whole | 1536 s | 5743 s |
| whole `.ci/run` | 1693 s (28 min) | 5867 s (98 min) |

Both verdicts: SIGNOFF OPEN, the two retention rows on the pending list,
faults 5 of 5. CI18 is this machine's 2-core figure with the other cores idle.
The single pattern runs' transient times were not read: both clones were
removed before this section was written.

## Against the plan's budget

The plan ("linret: architecture", section 8) budgets about 52 minutes of CI on
8 cores once every bench runs on the extracted tile, and the pattern issue
asks for 60 minutes. Before the supply network was redrawn, the pattern bench
alone held CI for 74 minutes on 8 cores (run CI4; 82 in run CI2), and a
2-core machine could not have finished it before CI is stopped. At a3daab6 it
took 23 minutes on 8 cores (CI5) and 71 minutes on 2 (CI6); at 31418da it
takes 26 minutes on 8 cores (CI7) and 73 minutes on 2 (CI8). On this
machine, which runs the bench about a third slower, it took 28 and
98 minutes at 7623f4a (CI17, CI18). The retention bench and Liberty will add
to both.

Three things set the time, each measured:

- An iteration of the extracted tile costs 17.6 ms alone, against 59.3 ms on
  the mesh and 10.7 ms with every VSS piece joined into one node (runs S4 and
  S2, page "The gcram16 tile", section Supply network). That is 1.64 times the
  joined copy, not the 1.3 that the plan's 2-core budget takes; the pending
  row linret:supply:rate carries it.
- The step cap: 0.2 ns is the coarsest that keeps write_ns and read_ns within
  1 % of a 10 ps run (page "The pattern bench", section "Step cap"); a 1 ns cap
  would take about 40 % less time and overstate read access by 7 %.
- Since CI2 the post script sweeps MW in a small deck of its own on the run's
  models, in under a second, and the hand calculation does the same for the
  read current, so the tile is solved only in its transient.

No row, value, cell or point is cut to fit.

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

## Against the plan's budget

The plan ("linret: architecture", section 8) budgets about 52 minutes of CI on
8 cores once the benches run on the extracted tile. CI runs no bench yet: its
100 s of tests, build, ring and rule checks and sign-off (8 cores, at 948d636)
are the build and check part alone. The extracted tile now has a measured
rate, 1.60 s per simulated ns at tt on one thread (page "The gcram16 tile",
run T2), 4.6 to 8 times the plan's estimate. With it the benches need about
1100 core-minutes: 2.3 hours on 8 cores and 9 hours on 2, past the 120
minutes at which CI is stopped. The tile page gives the table and the two
levers (the pattern bench's step cap and the array's VSS grid); the pending
row linret:review6:case5 carries the overrun until the benches set their
budgets.

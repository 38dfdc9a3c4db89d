# CI: what it runs and how long it takes

`bash .ci/run` checks the tools, makes .venv, and runs `make check` with an
empty HOME: the tests, every cell, then `signoff run signoff/gcram.toml` whole.
It fails when any of them fails, and prints signoff/pending at the end.

## Measured on this machine

Runs: `bash .ci/run` in a fresh clone of commit d3ff8ba in /tmp, with
`env -i` (PATH and PDK_ROOT only), HOME set to a folder that does not exist,
CI=true, standard input closed. No shared folder lies beside the clone, so
signoff's lock check had nothing to compare (N/A); in the working tree, beside
the shared folder, it passes. The 2-core run pins the same command to two cores
with `taskset -c 0,1`. Times are wall-clock seconds as the script, the
Makefile and signoff print them.

| step | 8 cores | 2 cores |
|---|---|---|
| tool check | 0 s | 1 s |
| .venv: pinned packages from PyPI, then linret installed (develop) | 15 s | 13 s |
| tests (350, pytest; three of them run the sizing decks in ngspice) | 29 s | 29 s |
| build of the four gc3t and pin_probe cells and the eight primitive examples, with read-back | 1 s | 1 s |
| `signoff run`: drc (12 cells) | 5 s | 9 s |
| `signoff run`: lvs, pex (12 cells) | 1 s each | 4 s each |
| `signoff run`: faults off_grid, ring_spacing_cut, pin_wrong_texttype | 10 s | 14 s |
| `signoff run` whole | 16 s | 23 s |
| whole `.ci/run` | 61 s | 67 s |

The verdict of both runs: SIGNOFF OPEN, everything that failed (the five
specification rows that need benches and the tile) on the pending list.

CI does not run the sizing study: it took 1607 s with six runs at once (the
study "gc3t sizing at the worst corners", section "Runs"). The tests run each
of its three decks on the gc3t schematic at one corner.

## Against the plan's budget

The plan ("linret: architecture", section 8) budgets about 52 minutes of CI on
8 cores once the benches run on the extracted tile. CI runs no bench yet: its
46 s of tests, build and sign-off are the build and check part alone. The budget's bench rows
(pattern, retention, write_l_halved) are measured when the benches exist; the
second review of the plan (case 5, pending) sets the rule for measuring them first.

# CI: what it runs and how long it takes

`bash .ci/run` checks the tools, makes .venv, and runs `make check` with an
empty HOME: the tests, every cell, then `signoff run signoff/gcram.toml` whole.
It fails when any of them fails, and prints signoff/pending at the end.

## Measured on this machine

Runs: `bash .ci/run` in a fresh clone of commit 91aa620 in /tmp, with
`env -i` (PATH and PDK_ROOT only), HOME set to a folder that does not exist,
CI=true, standard input closed. No shared folder lies beside the clone, so
signoff's lock check had nothing to compare (N/A); in the working tree, beside
the shared folder, it passes. The 2-core run pins the same command to two cores
with `taskset -c 0,1`. Times are wall-clock seconds as the script and the
Makefile print them.

| step | 8 cores | 2 cores |
|---|---|---|
| tool check | 0 s | 0 s |
| .venv: pinned packages from PyPI, then linret installed (develop) | 17 s | 18 s |
| tests (250, pytest; three of them run the sizing decks in ngspice) | 35 s | 33 s |
| build of pin_probe, gc3t, gc3t_wl0p45, gc3t_cs3 with read-back | 1 s | 1 s |
| `signoff run`: drc | 5 s | 9 s |
| `signoff run`: lvs, pex | under 1 s each | 1 s each |
| `signoff run`: faults off_grid, pin_wrong_texttype | 4 s | 5 s |
| `signoff run` whole | 10 s | 15 s |
| whole `.ci/run` | 63 s | 67 s |

The verdict of both runs: SIGNOFF OPEN, everything that failed (the five
specification rows that need benches and the tile) on the pending list.

CI does not run the sizing study: it took 1607 s with six runs at once (the
study "gc3t sizing at the worst corners", section "Runs"). The tests run each
of its three decks on the gc3t schematic at one corner.

## Against the plan's budget

The plan ("linret: architecture", section 8) budgets about 52 minutes of CI on
8 cores once the benches run on the extracted tile. This issue's CI runs no
bench: its 31 s is the build and check part alone. The budget's bench rows
(pattern, retention, write_l_halved) are measured when the benches exist; the
second review of the plan (case 5, pending) sets the rule for measuring them first.

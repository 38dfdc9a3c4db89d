# CI: what it runs and how long it takes

`bash .ci/run` checks the tools, makes .venv, and runs `make check` with an
empty HOME: the tests, every cell, then `signoff run signoff/gcram.toml` whole.
It fails when any of them fails, and prints signoff/pending at the end.

## Measured on this machine

Runs: `bash .ci/run` in a fresh clone of commit e8ba098, with a copy of the
shared folder beside it, CI=true, standard input closed. The 2-core run pins the
same command to two cores with `taskset -c 0,1`. Times are wall-clock seconds as
the script and the Makefile print them.

| step | 8 cores | 2 cores |
|---|---|---|
| tool check | 0 s | 0 s |
| .venv: pinned packages from PyPI into an empty pip cache | 20 s | 17 s |
| tests (97, pytest) | 3 s | 4 s |
| build of pin_probe, gc3t, gc3t_wl0p45 with read-back | 0 s | 1 s |
| `signoff run`: drc | 7 s | 10 s |
| `signoff run`: lvs, pex | 1 s each | 2 s each |
| `signoff run`: faults off_grid, pin_wrong_texttype | 5 s | 6 s |
| `signoff run` whole | 13 s | 16 s |
| whole `.ci/run` | 36 s | 39 s |

The verdict of both runs: SIGNOFF OPEN, everything that failed (the five
specification rows that need benches and the tile) on the pending list.

## Against the plan's budget

The plan ("linret: architecture", section 8) budgets about 52 minutes of CI on
8 cores once the benches run on the extracted tile. This issue's CI runs no
bench: its 36 s is the build and check part alone. The budget's bench rows
(pattern, retention, write_l_halved) are measured when the benches exist; the
second review of the plan (case 5, pending) sets the rule for measuring them first.

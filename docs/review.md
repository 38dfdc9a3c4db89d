# Design review findings and where each fix is shown

One row per finding of the design review (DR1 to DR11). "Shown by" names the
test or run that shows that the fix holds; where the part is not built yet, the
row names the part and the issue that builds it, and signoff/pending carries it.

| id | finding | fix | shown by, or built by |
|---|---|---|---|
| DR1 | the retention hold as first written could not finish | coarse hold (tstep = tmax = 1 us), fine steps only at edges; critical level from one read | not built yet: the retention bench (gcram16 benches; pending row gcram:spec:retention) |
| DR2 | retention gave no value where the cell is best | 4 ms hold; no crossing prints a stated lower bound; tested in the bench's post-processing | not built yet: the retention bench and its post script with the no-crossing test |
| DR3 | cells had no substrate ties | gc3t carries its own ptap row under its VSS rail; pin_probe too | `signoff run signoff/gcram.toml` at e8ba098: drc passes on gc3t, gc3t_wl0p45 and pin_probe checked alone (LU.b among the kit's rules); the tile's ptap columns are not built yet |
| DR4 | probes failed under a layout fault | text labels that name inner nets without making ports, proven on pin_probe | pin study: pin_probe's drain D carries a text label only; Magic's netlist names the node by it and LVS matches 3 ports (G S VSS). signoff's extracted netlist names the drain `d` with or without the label. The tile's labels are not built yet |
| DR5 | the default solver made extracted runs hopeless | `[spice] options = "klu"` for every simulation | signoff/gcram.toml sets it; no bench runs yet |
| DR6 | the CI budget was unfounded and 8-core only | budget in core-minutes, measured | docs/ci.md measures this issue's CI; the bench budgets wait for the benches |
| DR7 | `make check` did not build the LEF that [[rebuilt]] compares | `check` builds every compared view before `signoff run` | no view is compared yet; the LEF view is pending (linret:view:lef) |
| DR8 | the pin-texttype fault would be missed or crash | the fault moves a label to a kit-named Metal1 datatype that names no net, chosen by LVS runs on pin_probe | pin study (docs/study): labels on 8/0, 8/2, 8/22, 8/23, 8/24, 8/25 and 8/29 name the net, so fill 8/22 is no fault here; 8/20, 8/26 and 8/28 name nothing. pin_wrong_texttype moves pin_probe's G label to 8/28 (noqrc) and is caught by lvs:pin_probe in `signoff run signoff/gcram.toml` at e8ba098 (faults 2 of 2) |
| DR9 | write time could not exceed the word-line pulse | 90 % of SN's DC level with WWL held high; 15 ns WWL pulse | not built yet: the pattern bench; the sizing study measures write time by this definition |
| DR10 | `--wl 0.45` carried neither the fault nor the row | `--wl 0.45` builds a legal cell; the signed-off write length is at least 0.90 um and a multiple of 10 nm | gc3t_wl0p45 passes drc and lvs in `signoff run signoff/gcram.toml` at e8ba098; the gc3t record's default l_write is 0.90 um (test of the record); its datasheet line waits for the retention bench |
| DR11 | write_l_halved escapes a well-sized cell | the study simulates the halved cell beside each candidate; above the window the fault stays a listed miss | not built yet: the sizing study (issue "gc3t sizing study at the worst corners") and the fault write_l_halved (pending) |

# Design review findings and where each fix is shown

One row per finding of the design review (DR1 to DR11), of the review of the
first landing (RL1 to RL8), of the review of the second to fourth landings
(DR9r, RS1 to RS6, RV1 to RV5), of the review of the fifth to seventh
landings (RK1 to RK5, RV-1 to RV-5) and of the review of the eighth to tenth
landings (RT1, RT2, RT-1 and RT-4 so far). "Shown by" names the
test or run that shows that the fix holds; where the part is not built yet, the
row names the part and the issue that builds it, and signoff/pending carries it.

| id | finding | fix | shown by, or built by |
|---|---|---|---|
| DR1 | the retention hold as first written could not finish | coarse hold (tstep = tmax = 1 us), fine steps only at edges; critical level from one read | at cell level, the sizing study's hold deck (run R1 at 0961009) holds 4 ms at that step on every candidate; not built yet: the retention bench of the tile (pending row gcram:spec:retention) |
| DR2 | retention gave no value where the cell is best | 4 ms hold; no crossing prints a stated lower bound; tested in the bench's post-processing | at cell level, the sizing study prints ">= 4000" where SN never crosses (run R1 at 0961009); test_bench::test_hold_deck_gives_a_crossing_for_a_1_and_a_lower_bound_for_a_0; not built yet: the tile's retention bench and its post script |
| DR3 | cells had no substrate ties | gc3t carries its own ptap row under its VSS rail; pin_probe too; the arrays need no tap rows | `signoff run signoff/gcram.toml` at e8ba098: drc passes on gc3t, gc3t_wl0p45 and pin_probe checked alone (LU.b among the kit's rules); run A1 at ed25f62 (docs/array.md): drc passes on gc3t_array16 and gc3t_array4, and `make rulecheck` measures LU.b at 5.150 um on both, as the hand figure from gc3t's tie positions gives; the tile (docs/tile.md): `make check` at 25dfd9d passes drc on gcram16, `make ringcheck` finds each block in a closed ring and `make rulecheck` measures LU.b at 3.380 um on it |
| DR4 | probes failed under a layout fault | text labels that name inner nets without making ports, proven on pin_probe | pin study: pin_probe's drain D carries a text label only; Magic's netlist names the node by it and LVS matches 3 ports (G S VSS). signoff's extracted netlist names the drain `d` with or without the label. The tile labels RBL[0..15], WBL[0..15] and the four corner cells' storage nodes in its top cell (docs/tile.md); the extracted tile names those nodes from the labels (xr0c0_sn__label0xt1, run T2 at 25dfd9d); the retention bench will label the other storage nodes |
| DR5 | the default solver made extracted runs hopeless | `[spice] options = "klu"` for every simulation | signoff/gcram.toml sets it; no bench runs yet |
| DR6 | the CI budget was unfounded and 8-core only | budget in core-minutes, measured | docs/ci.md measures this issue's CI; the bench budgets wait for the benches |
| DR7 | `make check` did not build the LEF that [[rebuilt]] compares | `check` builds every compared view before `signoff run` | no view is compared yet; the LEF view is pending (linret:view:lef) |
| DR8 | the pin-texttype fault would be missed or crash | the fault moves a label to a kit-named Metal1 datatype that names no net, chosen by LVS runs on pin_probe | pin study (docs/study): labels on 8/0, 8/2, 8/22, 8/23, 8/24, 8/25 and 8/29 name the net, so fill 8/22 is no fault here; 8/20, 8/26 and 8/28 name nothing. pin_wrong_texttype moved pin_probe's G label to 8/28 (noqrc) and was caught by lvs:pin_probe in `signoff run signoff/gcram.toml` at e8ba098 (faults 2 of 2). Since the tile exists it moves the tile's DIN[3] label from 10/25 to 10/28 (Metal2's noqrc, which the kit's Magic rules read no label from), caught by lvs:gcram16 in `make check` at 948d636 (faults 5 of 5, docs/tile.md) |
| DR9 | write time could not exceed the word-line pulse | 90 % of SN's DC level with WWL held high; 15 ns WWL pulse | the sizing study ("gc3t sizing at the worst corners", runs R1 and R2 at 0961009, section "Write time") measures by this definition: a 0 -> 1 write is not complete within the pulse at any corner of any candidate (68 % of the swing at ss, 3.0 V, -40 degC, 82 % at 125 degC), nor with four stronger write devices; superseded by DR9r (below), under which every candidate meets the row. The pattern bench is not built yet |
| DR10 | `--wl 0.45` carried neither the fault nor the row | `--wl 0.45` builds a legal cell; the signed-off write length is at least 0.90 um and a multiple of 10 nm | gc3t_wl0p45 passes drc and lvs in `signoff run signoff/gcram.toml` at e8ba098 and since; the gc3t record's default l_write is 0.90 um (test of the record); the sizing study (run R1 at 0961009, section "Retention") puts gc3t_wl0p45 at 164 us worst on its lumped periphery (page "gc3t sizing at the worst corners", section "The window of write_l_halved"); its datasheet line waits for the retention bench |
| DR11 | write_l_halved escapes a well-sized cell | the study simulates the halved cell beside each candidate; above the window the fault stays a listed miss | the sizing study (run R1 at 0961009, section "The window of write_l_halved"): the halved twin of every candidate, schematic and extracted; the window is a write L of 0.90 um and a worst-corner retention under about 2.14 ms; gc3t (1770 us) has its twin at 164 us. The window holds for the study's lumped periphery only: on the drawn column the twin lies on the 200 us limit, so the cell does not show the fault caught. The fault itself needs the retention bench on the tile (pending row linret:fault:write_l_halved) |

## Review of the first landing (298f0fe)

| id | finding | fix | shown by |
|---|---|---|---|
| RL1 | routing grids loaded but drawn on by nothing; gc3t's bit lines and pitch on no track | laygo2 PlacementGrid and RoutingGrid objects (m1m2, m2m3, m3m4, via templates at the crossings) from the tech file; templates placed by grid index, ports and wires by track index; gc3t 5 x 13 pitches (2100 x 5460 nm), WBL and RBL on Metal2 tracks 1 and 3, VSS and the word-line pins on Metal1 tracks | tests test_grid (the grids are laygo2 objects, via at the crossings), test_canvas (place, route, via, pin by index), test_cells::test_gc3t_bit_lines_rail_and_word_lines_on_tracks (reads the written GDS of gc3t and gc3t_wl0p45); `python flow/grid_table.py gc3t` (page "Grids"); `signoff run signoff/gcram.toml` in `bash .ci/run` on a fresh clone of 9e784ba: drc, lvs, pex pass on all three cells, bitcell_area 11.466 um2 |
| RL2 | labels escaped the grid and texttype checks | the writer checks every coordinate it writes, labels and references included, and each label's pair against its metal's text pair, naming cell and label | test_gds: a label 2 nm off the grid in x and in y fails, a label on 8/0, 8/2 or 8/28 fails, a label on a layer with no text pair fails, a good label reads back on 8/25; a box and a reference off the grid fail |
| RL3 | pin_probe and gc3t drew pins by different paths | both draw every port with `Canvas.pin` (wire, pin box, label at the box's centre) | test_cells::test_pin_probe_ports_on_tracks; the same run at 9e784ba: lvs passes on pin_probe with 3 ports, and the fault pin_wrong_texttype is caught by lvs:pin_probe |
| RL4 | DR10's guard was absent | a test of the record's default write L | test_cells::test_gc3t_default_write_length_is_dr10s (0.90 um, a multiple of 10 nm); it fails with a default of 0.455 um |
| RL5 | `linret` not on the path after `make`; an installed copy could not find its schematics | `make` installs linret into .venv (setuptools develop); the README's set-up activates it; schematic templates moved into the package (linret/schematics) and ship as package data | test_cli::test_installed_linret_runs_the_clients_command_outside_the_repository (`linret cell gc3t --wl 0.45 --cs-extra 0` as typed, from a temporary folder); test_cli::test_package_as_shipped_carries_its_templates_and_tech_file (setuptools build_py, run from outside the tree); the same run at 9e784ba: faults 2 of 2, each built in signoff's patched copy |
| RL6 | layout and schematic not written as a pair | `gds.write_views` writes GDS, manifest and schematic to temporary names, reads the GDS back, then renames the three; a failure among the renames removes all three | test_gds: a failed read-back, a failed schematic write and a failed first, second or third rename each leave none of the views; a failed build leaves an earlier pair whole |
| RL7 | two document folders, dead code, values given twice | one folder (docs/); units.um, Grid.named and Grid.document removed; the 5 nm grid read once from the tech file; the via enclosures given once, by rule name; the same-name check only in the writer; one name for `l_write=1` and `1.0`; the off_grid patch brings its own import of nm | test_units (grid from the tech file, one text per value), test_grid::test_one_source_for_the_via_enclosures, test_gds::test_two_different_cells_of_one_name_stop_build, test_cells::test_gc3t_one_value_gives_one_name; the same run at 9e784ba: the fault off_grid is caught |
| RL8 | the second review's figures named no commit or tool version; its decks carried a hand-copied gc3t | the decks include the schematic that linret fills from the gc3t record; `bash flow/review_runs.sh RUNDIR` runs them and records commit, ngspice and kit versions | the second review ("Second review of the plan", the runs table): runs at f9cf9db |


## Review of the second to fourth landings

Rows DR9r, RS1 to RS6 and RV1 to RV5 of the design review. Where the part is
not built yet, the row names the issue that builds it by its subject, and the
pending row that holds it open.

| id | finding | fix | shown by, or built by |
|---|---|---|---|
| DR9r | the write-time definition could not be met by a write through a pass device | the write level of a 1 is VDD - Vth of MW at its body bias, where one MW carries 100 nA x W/L in a DC sweep of that device alone; WWL high exactly 10 ns | benches/sizing/write.sp and linret.post.write, run R4 at a192d82 (page "gc3t sizing at the worst corners", section "Write time under the revised definition"): every extracted candidate meets write_time at ss, 3.0 V, gc3t at 0.81 to 1.94 ns over its 20 write corners; the write level by hand lies 11 mV from the swept one; test_write::test_write_deck_and_mw_curves_agree_with_the_hand_calculation. The column: benches/column/write.sp under signoff sim, run C2 at 73d880e (page "Column study"): at most 1.87 ns extracted over tt and the 20 corners, the write level by hand within 18.6 mV; test_column_bench (a sweep with no crossing, a write just past the fall as a bound, the worse row and edge in both orders). The tile's pattern bench: pending row gcram:spec:write_time |
| RS1 | the pending row of write_time stated the old definition | restated under DR9r with the study's figures, open until the tile's pattern bench measures it | signoff/pending, row gcram:spec:write_time, at 72733f4 (figures of run R4); test_write::test_a_sweep_with_no_crossing_fails, test_write::test_a_write_not_crossed_when_wwl_falls_is_the_pulse_as_a_lower_bound, test_write::test_a_crossing_just_before_the_fall_counts_and_one_just_after_is_a_bound |
| RS2 | no own measurement of LU.b and of the space beside wide lines | `make rulecheck`, flow/rulecheck.py, on every GDS | `make rulecheck` (docs/rulecheck.md), run in `make check` before `signoff run`; tests/test_rulecheck.py (the strip at 19.9 and 20.1 um, the 41.8 um strip, each wide rule just inside and past); run A1 at ed25f62: 18 files, 0 past a limit |
| RS3 | no run at the crossings of the specification's ranges | one run of each block's shortest bench at the crossings, recorded in docs/study/ | not made yet: the column benches ran at ff, 125 degC, 3.0 V (run C2, page "Column study"); retention at ss, -40 degC needs the retention bench (the tile), and the scaled wire R and C are not run; pending row linret:crossings |
| RS4 | file heads summarised ports and floor plans; cell.py and gds.py imported each other | every source file, deck and script begins with a short title, floor plans and port lists are tables on the cell's page; `box_of` moved to linret/geometry.py below both | test_heads::test_every_source_file_deck_and_script_begins_with_a_short_title (and its planted heads); test_imports::test_no_linret_module_imports_itself_through_others, with test_imports::test_cycle_finder_sees_a_planted_circle; pages gc3t, primitives, pins and the second review carry the tables (c18b4c5) |
| RS5 | the sizing study gave the fault's catch as the reason for the write L and for leaving out storage capacitance | the sizing is argued from write_time (DR9r), retention, its 1 ms goal and bitcell_area; the window of write_l_halved is a consequence | page "gc3t sizing at the worst corners", section "Why this sizing" (runs R1 and R4); Gc3tParams and gc3t's page give no fault as a reason (5a5caba) |
| RS6 | a coding slip in a table maker read as missing data | `complete` is gone; a lacking figure fails with one line naming the figure and the run, and any other KeyError surfaces as itself | test_bench::test_a_table_of_a_study_that_lacks_a_figure_fails_with_one_line, test_bench::test_a_slip_inside_a_table_maker_is_not_read_as_missing_data, test_bench::test_a_missing_or_garbled_cell_list_fails |
| RV1 | the write-time figure does not say how long WWL must stay high | a 10 ns minimum WWL pulse, a pin timing used exactly by both benches and carried by Liberty, the Verilog model and the datasheet | the study's write deck holds WWL high exactly 10 ns (run R4; test_write::test_a_write_not_crossed_when_wwl_falls_is_the_pulse_as_a_lower_bound); the column benches hold WWL high exactly 10 ns and WE and DIN 0.5 ns after it, the minimum hold that benches/column/hold.sp finds with margin (least 0.20 ns, run C1 at 1f865b7, page "Column study"); not built yet: the tile's benches and the views, pending rows linret:view:liberty, linret:view:verilog, linret:view:datasheet and linret:review6:case4 |
| RV2 | the LU.b figure was undefined without N+ Activ and empty when N+ was read from nSD | N+ and ties derived as the kit derives them; "no N+ Activ" named; N+ without a tie fails | test_rulecheck::test_a_pmos_only_cell_has_no_n_plus_activ, test_an_nmos_cell_without_a_tie_fails, test_bare_activ_is_n_plus_and_nsd_is_not_read; run A1: rbl_pre and the PMOS primitives print "no N+ Activ" |
| RV3 | one least space per metal could not be judged against two limits; M1.f was missing | one figure and one limit per rule, M1.f included | test_rulecheck::test_the_strap_fails_m2f_while_m2e_passes (0.5 um beside a 12 um strap fails M2.f while 0.3 um elsewhere passes M2.e), test_each_wide_rule_just_inside_and_just_past |
| RV4 | linret:tool:lu_b can never clear while the kit deck tests whole shapes | not adopted: the 'tool:' row stays open, the smallest own check standing in | pending row linret:tool:lu_b: `make rulecheck` stands in (test_rulecheck::test_the_strip_of_the_lu_b_tool_row_fails_at_its_far_end), beside the primitives' own reach check (test_prim::test_a_strip_past_the_latch_up_reach_gets_a_second_tie, test_prim::test_a_strip_past_twice_the_latch_up_reach_is_refused) |
| RV5 | a DC sweep inside the tile bench solves the whole tile at every point | the sweep runs on one MW alone, VDD/2 to VDD in 5 mV steps | benches/sizing/write.sp sweeps one MW of the cell's W and L alone (run R4: 103 runs in 63 s on 6 workers); benches/column/write.sp sweeps one MW alone beside the column (run C2); the pattern bench's post script sweeps one MW alone in a small deck of its own on the run's models (linret.post.pattern.level_sweep), so the tile is not solved at each point; test_pattern_bench::test_the_write_level_sweeps_one_mw_alone_on_the_runs_models |


## Review of the fifth to seventh landings (073c297)

Rows RK1 to RK5 and the reviewer's RV-1 to RV-5. RK3, RK4, RV-1 and RV-4 come
with the retention bench, and until then each pending row named below carries
what the bench must do. RV-2, RV-3 and RV-5 came with the pattern bench
(page "The pattern bench").

| id | finding | fix | shown by, or built by |
|---|---|---|---|
| RK1 | KLU stopped or crawled on the extracted column because the decks fed VSS through a 0 V source | every deck under benches/ ties VSS to node 0 and none selects Sparse; the column, sizing and review decks run on KLU; no deck measured current through the VSS source, so none had to move to the VDD source | test_decks::test_every_deck_under_benches_ties_vss_to_node_0_and_leaves_the_solver_alone, with each spelling planted beside a clean deck (test_decks::test_a_planted_vss_source_or_sparse_option_is_named_by_deck_and_line: `VSS vss 0 0`, `Vgnd VSS 0 dc 0`, node 0 first, gnd, a continuation, `.option sparse` and more); run K3 at b0b6626 (page "Column study", section "KLU rerun"): 126 of 126 column runs on KLU, every worst figure as in C3; pending row linret:bench:klu_column removed. The sizing decks on KLU, runs R5 to R7 at 76c1db7 (page "gc3t sizing at the worst corners", section "KLU rerun"): gc3t's figures unchanged; write_read.sp reported a singular operating point, which the runner refuses, in 7 extracted runs, and figures at -40 degC followed the solver through an undefined start state; both mended (row RT4 below). The review decks, runs V0 and V1 (page "Second review of the plan", section "The decks on KLU with VSS on node 0"): the same figures within 10 uV |
| RK2 | the locked specification opened with a four-line summary | the lock copied at f0ac6a6; its head is a short title | test_heads::test_every_source_file_deck_and_script_begins_with_a_short_title reads signoff/gcram.limits.toml like every other source; `signoff lock` passes; pending row linret:lock:limits_head removed |
| RK3 | retention timed on four corner cells under-reports a tile under mismatch | every cell held and timed in every run, each timed SN labelled in the top cell | not built yet: the retention bench on the tile; pending rows gcram:spec:retention and gcram:spec:retention_mc state it |
| RK4 | the hold step was fixed at 1 us | the hold may step up to 5 us | not built yet: the retention bench; pending row gcram:spec:retention states it |
| RK5 | the budget allowed 6 minutes a pattern run and ignored a 2-core machine | replaced by RV-2 | see RV-2 |
| RV-1 | timing every cell multiplies the retention bench's reads if each row's critical level is searched | one row's read sets the level of its 16 columns; two or three bracketing reads seeded from the nominal level, checked once against a full bisection | not built yet: the retention bench; pending rows gcram:spec:retention and linret:review6:case2 |
| RV-2 | the 2-core budget could not close, the pattern goal lay below its own floor, Liberty's rebuild was missing | each bench budgeted from its floor and a measured rate, Liberty included; a step-cap study against a 10 ps run; the 2-core overrun recorded, never closed by cutting | the step-cap study keeps 0.2 ns, the coarsest cap within 1 % of a 10 ps run (page "The pattern bench", section "Step cap"); the pattern bench's runs measured at 1349 to 1564 s each and CI at 82 minutes on 8 cores (run CI2, docs/ci.md); the 8-core and 2-core overruns stand in pending row linret:review6:case5; not built yet: the retention bench and Liberty, pending row linret:view:liberty |
| RV-3 | write_ns could never exceed its limit: a write not crossed when WWL falls printed the pulse length | such a write fails the run with a line naming the cell and the level reached | linret.post.pattern fails the run on such a write and on a read of a 1 not crossed at the sampling instant (test_pattern_bench::test_a_write_not_crossed_when_wwl_falls_fails_the_run, test_a_read_just_past_20_ns_fails_the_run); the column study still prints such a write as the pulse length with its bound flag set, and no row uses it |
| RV-4 | the write_l_halved fault reran all ten retention points on one core | a project row with the retention figure and its 200 us minimum at ff, 3.0 V, 125 degC alone, which the fault names | not built yet: the retention bench and the fault; pending row linret:fault:write_l_halved |
| RV-5 | a read overlapping the next row's write puts a full-swing WBL edge beside a floating RBL | reads and writes never overlap; the datasheet and the Verilog model say so, and the model flags a violation | benches/pattern.sp keeps every read apart from every write (test_pattern_bench::test_no_read_overlaps_a_write), and docs/pattern.md states the rule; not built yet: the datasheet and the Verilog model, pending rows linret:view:verilog and linret:view:datasheet |

## Review of the eighth to tenth landings (89c25e6)

The supply-network issue answers RT1, RT2, RT-1 and RT-4, and the study-deck
issue RT4. RT3 needed no fix, and RT-2, RT-3 and RT-5 belong to the retention
bench.

| id | finding | fix | shown by, or built by |
|---|---|---|---|
| RT1 | the extraction of the tile's VSS mesh, not its devices, set every bench's run time | the supply drawn as a tree: gc3t's rails stop short of the cell edges, the array's VSS straps come in 4-row pieces each under a Metal5 strap, a Metal4 spine joins the Metal5 VSS straps, no Metal4 crosses the gaps between blocks; two TopMetal1 VDD straps beside the array and three-cut Via2 and Via3 in the write drivers' stacks, with no stub or TopMetal1 over a bit line | docs/tile.md, section Supply network, variants V0 to V7: 4421 VSS resistors on 525 nodes against 32644 on 683; 17.6 against 59.3 ms an iteration, 1.64 times the VSS-joined copy against 5.44 (runs S4 and S2 by flow/supply_rate.py); the 1.3 target is missed and stands on the pending list as linret:supply:rate; tests test_tile::test_a_metal5_vss_strap_crosses_the_middle_of_every_array_piece, test_tile::test_only_the_side_bars_and_the_spine_run_the_tiles_height_on_metal4, test_tile::test_topmetal1_straps_join_the_two_vdd_metal5_straps_beside_the_array, test_array::test_strap_pieces_serve_four_rows_each_and_never_touch, test_array::test_no_metal3_of_the_strap_stacks_crosses_a_bit_line |
| RT2 | the plan's run-time estimate was 3 to 5 times low | the budget is measured, run by run, in CI | docs/ci.md: CI on 8 cores and pinned to two at the supply network's commits, step by step: 23 and 71 minutes at a3daab6 (CI5, CI6), 26 and 73 minutes at 31418da (CI7, CI8); the 2-core time stands on the pending list as linret:review6:case5 |
| RT-1 | the supply guards were set from a tt, 3.3 V pattern, so a rail carrying a whole row's read was never loaded, and the mesh's EM margin falls at 3.6 V | flow/supply_guard.py loads each path with its own worst sustained activity at 3.6 V and solves the IR drop with a full row reading and all columns writing at the ff, -40 degC, 3.6 V peak, on the kept network and on the mesh alike | docs/tile.md, sections IR drop and Electromigration (runs G4 and G3): VSS 22.42 mV (mesh 22.88 mV), VDD 26.13 mV (mesh 41.07 mV, which missed 30 mV), least EM margin 2.30 (mesh 2.28), each beside a hand figure; tests/test_supply.py (a node just past 30 mV, a cut just past its limit, the worst, the largest and the narrowest strap in both orders, missing and garbled netlists and LEF files) |
| RT4 | linret/bench mixed the post scripts that signoff calls with the study runners, four repeats were left, and three rows of the KLU rerun stayed open | two packages, linret.post (the post scripts of pattern, column and write) and linret.study (sizing, column study, step cap, their figures and results files), with the ngspice runner and readers in linret.ngspice, which both import; one list of void log lines, one .spiceinit step, one parser of post-script output, one wrdata writer in the tests. The sizing decks write a 0 into every cell first, find the DC level of a 1 by a sweep of SN, and hold RWL high until 1 ns so that every read-stack node has a path in the operating point; flow/review_runs.sh writes case 1's critical level of the same run into the case 3 and case 4 decks, and case 3 holds 40 ms with bound flags | test_imports::test_post_scripts_import_no_study_and_the_ngspice_helpers_neither; test_ngspice; test_write (compare and beside); test_review_runs on a stand-in ngspice. Page "gc3t sizing at the worst corners", section "A defined start": runs R14 and R15 (`run` on KLU and on Sparse 1.3) and R16 to R18 (`writes`, KLU, Sparse, KLU again) agree within 1 % at every write figure; page "Second review of the plan", run V2 passes. Pending rows linret:bench:klu_sizing, linret:bench:sizing_start and linret:review:stale_levels removed |
| RT-4 | section 8 did not close on 2 cores at its own target rate | each bench issue times CI on 8 cores and pinned to two | docs/ci.md, runs CI5 and CI6 at a3daab6, CI7 and CI8 at 31418da |

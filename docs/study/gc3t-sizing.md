# gc3t sizing at the worst corners

This study chooses the sizes of the gain cell gc3t from simulation. It
simulates candidate cells at 125 degC, the five MOS corners and both supply
ends, at schematic level and on the netlist that `signoff extract` writes, and
sets the chosen sizes as the defaults of the gc3t parameter record.

## Result

| item | value |
|---|---|
| chosen sizing (gc3t defaults) | MW 0.30 / 0.90 um, MS 1.00 / 1.50 um, MR 1.00 / 0.45 um, no storage capacitor |
| cell | 2.100 x 6.300 um = 13.230 um2 (bitcell_area, 15 um2: met) |
| predicted worst-corner retention | 1770 us extracted, 1691 us schematic: a stored 1 at ff, 3.0 V, 125 degC |
| margin to the retention row (200 us) | 1570 us, 8.85 x |
| margin to the retention_stretch row (1000 us) | 770 us, 1.77 x |
| the write_l_halved cell (write L 0.45 um) | 164 us extracted, 156 us schematic, at ff, 3.0 V, 125 degC, against this study's lumped periphery; on the drawn column the twin lies on the 200 us limit, so the cell does not show the fault caught |
| write time under the revised definition (DR9r, 10 ns WWL pulse) | 1.94 ns worst over gc3t's 20 write corners (ss, 3.0 V, 125 degC, extracted): write_time, 10 ns, met by 5.2 x; every extracted candidate meets it at ss, 3.0 V (0.74 to 4.85 ns), run R4 |
| write time by the first definition (DR9, superseded) | not met by any candidate: a 0 -> 1 write reaches 68 % (-40 degC) and 82 % (125 degC) of the swing to SN's DC level when the 15 ns pulse ends (ss, 3.0 V) |
| window in which write_l_halved is caught (a consequence of the sizing) | on this study's lumped periphery only (section "The window of write_l_halved"): a write L of 0.90 um and a worst-corner retention under about 2.14 ms (10.7 x 200 us) |
| read at ss, 3.0 V | 42.1 uA (125 degC) to 68.9 uA (-40 degC); RBL falls 2.96 to 2.98 V in 20 ns; read access 0.85 to 1.34 ns |
| worse supply end for retention | 3.0 V, at tt and at ff |
| hand calculation, C x dV / I_off | 1742 us against 1770 us simulated (ratio 0.98), ff, 3.0 V, 125 degC, extracted |
| hand calculation, write level of a 1 and 0 -> 1 write | 1.918 V by VDD - Vth(VSB) with fitted VT0 and gamma against 1.908 V swept (+11 mV); 0.84 ns by C_SN dV / I_MW against 1.01 ns simulated (ratio 0.83); gc3t at ss, 3.0 V, -40 degC, extracted, run R4 |

All figures are from runs R1 to R4 (section "Runs") unless a row says
otherwise. Retention figures are the least over ff, tt, ss, sf and fs at 3.0
and 3.6 V, 125 degC, and over a stored 1 and a stored 0.

## Why this sizing

The cell's sizes move four rows of the specification: write_time (at most
10 ns, under the revised definition DR9r), retention (at least 200 us),
retention_stretch (the 1 ms goal) and bitcell_area (at most 15 um2).
read_access is met 11 x over or more by every candidate (at most 1.80 ns at
ss, 3.0 V, run R1) and ranks none. Every
built candidate but gc3t_wl1p8_l_storage2, which is over the area row, meets
all four, so the sizes are chosen on their margins. Each
margin is taken at its row's worst point in the study: write time at ss, 3.0 V,
125 degC (the slower end for every candidate, and the worst of gc3t's 20 write
corners), retention at ff, 3.0 V, 125 degC, both extracted (runs R1 and R4);
the areas are those of the candidates table (R3).

| cell | write L um | MS W / L um | MC | area um2 | write_time ns | x 10 ns | retention us | x 200 us | x 1000 us goal |
|---|---|---|---|---|---|---|---|---|---|
| gc3t_l_storage1 | 0.90 | 1.00 / 1.00 | - | 11.466 | 1.39 | 7.2 | 1332 | 6.7 | 1.33 |
| **gc3t** | 0.90 | 1.00 / 1.50 | - | 13.230 | 1.94 | 5.2 | 1770 | 8.9 | 1.77 |
| gc3t_wl1p2 | 1.2 | 1.00 / 1.50 | - | 13.230 | 2.54 | 3.9 | 2023 | 10.1 | 2.02 |
| gc3t_wl1p8_l_storage1 | 1.8 | 1.00 / 1.00 | - | 13.230 | 2.73 | 3.7 | 1743 | 8.7 | 1.74 |
| gc3t_l_storage2 | 0.90 | 1.00 / 2.00 | - | 14.112 | 2.52 | 4.0 | 2138 | 10.7 | 2.14 |
| gc3t_l_storage1_cs2p5 | 0.90 | 1.00 / 1.00 | 2.5 fF | 14.112 | 1.99 | 5.0 | 2026 | 10.1 | 2.03 |
| gc3t_cs2p5 | 0.90 | 1.00 / 1.50 | 2.5 fF | 14.994 | 2.54 | 3.9 | 2404 | 12.0 | 2.40 |

- **Write L 0.90 um.** A longer write L leaks less and writes slower, so it
  trades write time against retention. At equal area, 13.230 um2 above, write
  time is the tighter of the two hard rows for each cell (5.2, 3.9 and 3.7 x
  against 8.9, 10.1 and 8.7 x), and L 0.90 um keeps the most of it; a longer L
  adds only to retention, whose margin is already the larger. The write figure
  is also the less settled of the two: it comes from a provisional driver on a
  lumped 40 fF WBL, and the tile's drawn driver and WBL wiring may add to it,
  while retention comes from the cell's own leakage. At 14.112 and 14.994 um2
  the cells of write L 0.90 um likewise write fastest (Write time, below).
- **Storage device MS 1.00 / 1.50 um.** At write L 0.90 um the storage node's
  capacitance trades the rows against each other: more of it holds longer,
  writes slower and takes area. MS 1.00 / 1.00 um gives the best least margin
  over the hard rows (6.7 x, retention's) and the smallest cell, but meets the
  1 ms goal by only a third, on a figure of one cell with a provisional
  periphery that the tile's retention bench has still to confirm. MS 1.00 /
  1.50 um is the shortest storage device that holds the goal by three
  quarters (1.77 x), at 5.2 x on write time, and it keeps 1.77 um2 of the area
  row, room for a storage capacitor of up to 3.72 fF. MS 1.00 / 2.00 um adds
  to the goal (2.14 x) by giving up write margin (4.0 x) and all but 0.89 um2
  of area.
- **No storage capacitor by default.** A capacitor raises retention and the
  goal (2.5 fF beside MS 1.00 / 1.50 um: 2404 us, 2.40 x) but costs write
  margin (3.9 x) and takes the cell to 14.994 um2, 0.006 um2 inside the area
  row; no row needs it. `--cs-extra` stays for a user who trades area and
  write margin for retention.
- **Read device MR 1.00 / 0.45 um and write width 0.30 um** are the record's
  earlier values; the read figures below meet the read_access limit by more
  than 11 x at ss, 3.0 V for every candidate (gc3t's worst 1.34 ns, 14.9 x), so
  the study did not vary them.

## The window of write_l_halved (design review DR11)

The window is a consequence of the sizing above, not a reason for it. The
fault halves the write L in the parameter record, layout and schematic
alike. The full cell's worst retention over its halved twin's:

| write L | MS W / L, um | MC | full cell, us | halved twin, us | ratio | fault, on the lumped periphery |
|---|---|---|---|---|---|---|
| 0.90 | 1.00 / 1.00 | - | 1332 | 124 | 10.7 | caught |
| 0.90 | 1.00 / 1.50 | - | 1770 | 164 | 10.8 | caught (gc3t) |
| 0.90 | 1.00 / 2.00 | - | 2138 | 197 | 10.9 | caught, 3 us under |
| 0.90 | 1.00 / 1.00 | 2.5 fF | 2026 | 189 | 10.7 | caught |
| 0.90 | 1.00 / 1.00 | 5 fF | 2632 | 247 | 10.7 | escapes |
| 0.90 | 1.00 / 1.50 | 2.5 fF | 2404 | 224 | 10.7 | escapes |
| 1.2 | 1.00 / 1.00 to 2.00, with and without MC | | 1526 to 2995 | 673 to 1337 | 2.2 to 2.3 | escapes |
| 1.8 | 1.00 / 1.00 to 2.00 | - | 1743 to 2739 | 1332 to 2138 | 1.3 | escapes |

Extracted, worst corner (ff, 3.0 V, 125 degC for every row). The ratio at a
write L of 0.90 um is 10.7 to 10.9 whatever the capacitance, so the fault is
caught while the full cell's worst-corner retention is under about
10.7 x 200 us = 2.14 ms. The plan ("linret: architecture", section 6) put the
window at about 13 x 200 us = 2.6 ms; the measured ratio narrows it. Above the
window, or at any longer write L, the fault stays as a listed miss.

The window and the "caught" marks, here and in the retention table, hold for
this study's lumped periphery only: the provisional sense inverter and one
40 fF RBL, which set the critical level of a stored 1 (0.859 V at ff, 3.0 V,
125 degC, section "Retention"). The drawn column reads a 1 at a lower SN.
That lengthens retention and puts gc3t's halved twin on the 200 us limit, so
the cell does not show the fault caught. The tile's retention bench decides it
(pending row linret:fault:write_l_halved). The switching point is not the
difference: sense_inv's VM at that corner is the provisional inverter's,
1.503 V (page "Column study", run K3). Where on the read path the difference
arises was not traced.

## Method

| item | how |
|---|---|
| candidates | write L 0.90, 1.2, 1.8 um x storage device MS 1.00 / 1.00, 1.50, 2.00 um (three storage devices); a storage capacitor of 2.5 and 5 fF beside MS 1.00 / 1.00 um at each write L, and of 2.5 fF beside MS 1.00 / 1.50 um at write L 0.90 and 1.2 um; each with its write-L-halved twin. MW W 0.30 um and MR 1.00 / 0.45 um throughout |
| cells | built by linret from the gc3t record (layout and schematic), as `linret cell gc3t` builds them; a candidate whose capacitor takes the cell past 15 um2 is refused by gc3t and not simulated |
| extraction | `signoff extract` on a configuration of the study's own, default parasitics ("c"); the netlist is flat with the schematic's ports |
| run folder | each run gets a folder of its own holding the deck, `setup.inc` (the corner's library section of cornerMOShv.lib, `.temp`, `.param vdd`, the cell under test as `.subckt dut WBL WWL RBL RWL VSS`, schematic or extracted, and the periphery below), the kit's `.spiceinit` and `run.log`; a deck prints each figure as `name = value unit`, and `linret.ngspice.run_deck` refuses a run that misses one or prints an ngspice error |
| hold (retention) | benches/sizing/hold.sp. The critical SN levels come from successive preset reads (bisection) on a ladder cell against the VM of the same sense inverter in the same run, for a 100 mV read margin at the sampling instant, 20 ns after RWL crosses 50 % (plan, section 2); RBL carries 40 fF. A stored 1 and a stored 0 are each written over the opposite value with WWL high 10 ns, WBL kept 10 ns past the fall, then held 4 ms with WBL at the opposite data and all word lines low; step tstep = tmax = 1 us, 50 ps steps through the writes (DR1). Prints vm, crit1, crit0 (V); the SN levels 60 ns after WWL falls and at the end of the hold (V); ret1, ret0 (us), the hold until SN crosses its critical level. Where SN never crosses, the hold length is printed as a lower bound, ">= 4000" (DR2) |
| write and read (DR9) | benches/sizing/write_read.sp, WBL through the provisional write driver, 40 fF on WBL and on RBL. A 0 is written into every cell first (WWL high 5 to 15.5 ns), then the opposite value, then the write, so that no write starts from the operating point. Write time by DR9's definition: WWL 50 % to SN at 90 % of the swing from its level before the write to its DC level with WWL held high at that corner, with a 15 ns pulse; where it is not reached in the pulse the pulse length is printed as a lower bound. A second run holds WWL high for 10 us and finds when SN reaches the same target, and 90 % of the level after 1 us. The DC level of a 1 is where the current on SN of a cell with WWL, WBL and RBL high first falls through zero as a source sweeps SN from VDD/2 to VDD in 1 mV steps. Read: after the writes each cell's RBL is precharged and RWL crosses 50 % at 90.25 ns; access is RWL 50 % to DOUT 50 %, and the RBL fall in 20 ns is read for a 1 and a 0; read current is the DC current into RBL at VDD with RWL at VDD and SN at the level the write of a 1 left |
| write (DR9r) | benches/sizing/write.sp and linret.post.write. The write level of a 1: one MW of the cell's W and L, gate and drain at VDD, its source swept from VDD/2 to VDD in 5 mV steps; the level is where the drain current falls through 100 nA x W/L (log interpolation between steps); a sweep with no crossing fails the run. Writes through the provisional driver onto 40 fF of WBL, a 0 into both cells first, then the opposite value, then the data, each with WWL 50 % to 50 % exactly 10 ns (the data 45.25 to 55.25 ns); WE stays high 15 ns past the fall. The write time is WWL 50 % to SN at 90 % of the swing from its level before the write (read where WWL was last below 5 % of VDD) to the write level (a 1) or VSS (a 0); a write that has not crossed when WWL falls prints the pulse as a lower bound. For information: SN at WWL's fall, and its share of the swing to the DC level with WWL held high (SN of cell XD1 swept as in write_read.sp, balance.dat). Runs R1 to R7 used the earlier decks, whose first write was of the opposite value from the operating point and whose DC level was XD1's operating point (section "KLU rerun") |
| MW curves (hand calculation) | benches/sizing/mw_dc.sp: one MW, its source swept 0 to VDD with gate and drain at VDD (the quasi-static charge of SN), and its gate swept 0 to VDD at VSB 0 and 1 V; the thresholds at 100 nA x W/L give VT0 and gamma (2 phiF 0.8 V) |
| leakage (hand calculation) | benches/sizing/leak.sp: the current out of SN held by a source at the start, middle and critical level of a stored 1 (from the hold run at the same corner), with WBL, WWL and RWL low and RBL at VDD |
| periphery | the provisional sense inverter, precharge and write driver of the second review of the plan (benches/review/provisional_cells.sp), not yet drawn cells; RBL is one 40 fF capacitor for a 16-cell column |
| corners | cornerMOShv.lib sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs; hold at 125 degC, 3.0 and 3.6 V; write and read at ss, 3.0 V, -40 and 125 degC for every candidate, and at all 20 write corners for the extracted write-L-0.90 candidates |
| runs | one ngspice thread a run, one run folder a run, six runs at once; no random draw |

## Candidates

Printed by `tables` (run R3). gc3t_wl1p8_l_storage2 is over the bitcell_area
row and was simulated for the trend only.

| cell | MW W / L | MS W / L | MC | size | area um2 | bitcell_area |
| --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | 0.3 / 0.9 | 1 / 1 | none | 2.100 x 5.460 | 11.466 | met |
| gc3t | 0.3 / 0.9 | 1 / 1.5 | none | 2.100 x 6.300 | 13.230 | met |
| gc3t_l_storage2 | 0.3 / 0.9 | 1 / 2 | none | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl1p2_l_storage1 | 0.3 / 1.2 | 1 / 1 | none | 2.100 x 5.880 | 12.348 | met |
| gc3t_wl1p2 | 0.3 / 1.2 | 1 / 1.5 | none | 2.100 x 6.300 | 13.230 | met |
| gc3t_wl1p2_l_storage2 | 0.3 / 1.2 | 1 / 2 | none | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl1p8_l_storage1 | 0.3 / 1.8 | 1 / 1 | none | 2.100 x 6.300 | 13.230 | met |
| gc3t_wl1p8 | 0.3 / 1.8 | 1 / 1.5 | none | 2.100 x 7.140 | 14.994 | met |
| gc3t_wl1p8_l_storage2 | 0.3 / 1.8 | 1 / 2 | none | 2.100 x 7.560 | 15.876 | **over** |
| gc3t_l_storage1_cs2p5 | 0.3 / 0.9 | 1 / 1 | 2.5 fF, L 0.54 | 2.100 x 6.720 | 14.112 | met |
| gc3t_l_storage1_cs5 | 0.3 / 0.9 | 1 / 1 | 5 fF, L 1.08 | 2.100 x 7.140 | 14.994 | met |
| gc3t_wl1p2_l_storage1_cs2p5 | 0.3 / 1.2 | 1 / 1 | 2.5 fF, L 0.54 | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl1p2_l_storage1_cs5 | 0.3 / 1.2 | 1 / 1 | 5 fF, L 1.08 | 2.100 x 7.140 | 14.994 | met |
| gc3t_cs2p5 | 0.3 / 0.9 | 1 / 1.5 | 2.5 fF, L 0.54 | 2.100 x 7.140 | 14.994 | met |
| gc3t_wl1p2_cs2p5 | 0.3 / 1.2 | 1 / 1.5 | 2.5 fF, L 0.54 | 2.100 x 7.140 | 14.994 | met |
| gc3t_wl0p45 | 0.3 / 0.45 | 1 / 1.5 | none | 2.100 x 5.880 | 12.348 | met |
| gc3t_wl0p45_cs2p5 | 0.3 / 0.45 | 1 / 1.5 | 2.5 fF, L 0.54 | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl0p45_l_storage1 | 0.3 / 0.45 | 1 / 1 | none | 2.100 x 5.040 | 10.584 | met |
| gc3t_wl0p45_l_storage1_cs2p5 | 0.3 / 0.45 | 1 / 1 | 2.5 fF, L 0.54 | 2.100 x 6.300 | 13.230 | met |
| gc3t_wl0p45_l_storage1_cs5 | 0.3 / 0.45 | 1 / 1 | 5 fF, L 1.08 | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl0p45_l_storage2 | 0.3 / 0.45 | 1 / 2 | none | 2.100 x 6.300 | 13.230 | met |
| gc3t_wl0p6 | 0.3 / 0.6 | 1 / 1.5 | none | 2.100 x 5.880 | 12.348 | met |
| gc3t_wl0p6_cs2p5 | 0.3 / 0.6 | 1 / 1.5 | 2.5 fF, L 0.54 | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl0p6_l_storage1 | 0.3 / 0.6 | 1 / 1 | none | 2.100 x 5.040 | 10.584 | met |
| gc3t_wl0p6_l_storage1_cs2p5 | 0.3 / 0.6 | 1 / 1 | 2.5 fF, L 0.54 | 2.100 x 6.300 | 13.230 | met |
| gc3t_wl0p6_l_storage1_cs5 | 0.3 / 0.6 | 1 / 1 | 5 fF, L 1.08 | 2.100 x 6.720 | 14.112 | met |
| gc3t_wl0p6_l_storage2 | 0.3 / 0.6 | 1 / 2 | none | 2.100 x 6.300 | 13.230 | met |

Not built, refused by gc3t with its one line:

- gc3t_wl1p8_l_storage1_cs2p5: gc3t --cs-extra 2.5: the storage capacitor makes the cell 2.100 x 7.560 um = 15.876 um2, over the 15.0 um2 of the bitcell_area row
- gc3t_wl1p8_l_storage1_cs5: gc3t --cs-extra 5: the storage capacitor makes the cell 2.100 x 7.980 um = 16.758 um2, over the 15.0 um2 of the bitcell_area row

## Retention

Printed by `tables` (run R3), from run R1, with the last column as `tables`
words it now: a twin under 200 us is "caught on the lumped periphery". A
stored 0 never crosses its critical level within the 4 ms hold at any corner
of any candidate: its SN ends at 0.15 to 0.18 V against a critical level of
0.82 to 0.88 V (gc3t, extracted), so every figure below is a stored 1's.

| cell | schematic | extracted | >= 200 us | >= 1000 us | write L halved: schematic / extracted | write_l_halved |
| --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | 1274 (1 at ff 3 V) | 1332 (1 at ff 3 V) | met | met | gc3t_wl0p45_l_storage1: 118 / 124 (1 at ff 3 V) | caught on the lumped periphery |
| gc3t | 1691 (1 at ff 3 V) | 1770 (1 at ff 3 V) | met | met | gc3t_wl0p45: 156 / 164 (1 at ff 3 V) | caught on the lumped periphery |
| gc3t_l_storage2 | 2043 (1 at ff 3 V) | 2138 (1 at ff 3 V) | met | met | gc3t_wl0p45_l_storage2: 188 / 197 (1 at ff 3 V) | caught on the lumped periphery |
| gc3t_wl1p2_l_storage1 | 1460 (1 at ff 3 V) | 1526 (1 at ff 3 V) | met | met | gc3t_wl0p6_l_storage1: 643 / 673 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p2 | 1934 (1 at ff 3 V) | 2023 (1 at ff 3 V) | met | met | gc3t_wl0p6: 853 / 894 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p2_l_storage2 | 2330 (1 at ff 3 V) | 2437 (1 at ff 3 V) | met | met | gc3t_wl0p6_l_storage2: 1031 / 1081 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p8_l_storage1 | 1668 (1 at ff 3 V) | 1743 (1 at ff 3 V) | met | met | gc3t_l_storage1: 1274 / 1332 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p8 | 2196 (1 at ff 3 V) | 2295 (1 at ff 3 V) | met | met | gc3t: 1691 / 1770 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p8_l_storage2 | 2625 (1 at ff 3 V) | 2739 (1 at ff 3 V) | met | met | gc3t_l_storage2: 2043 / 2138 (1 at ff 3 V) | **escapes** |
| gc3t_l_storage1_cs2p5 | 1999 (1 at ff 3 V) | 2026 (1 at ff 3 V) | met | met | gc3t_wl0p45_l_storage1_cs2p5: 186 / 189 (1 at ff 3 V) | caught on the lumped periphery |
| gc3t_l_storage1_cs5 | 2566 (1 at ff 3 V) | 2632 (1 at ff 3 V) | met | met | gc3t_wl0p45_l_storage1_cs5: 240 / 247 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p2_l_storage1_cs2p5 | 2282 (1 at ff 3 V) | 2313 (1 at ff 3 V) | met | met | gc3t_wl0p6_l_storage1_cs2p5: 1011 / 1027 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p2_l_storage1_cs5 | 2921 (1 at ff 3 V) | 2995 (1 at ff 3 V) | met | met | gc3t_wl0p6_l_storage1_cs5: 1302 / 1337 (1 at ff 3 V) | **escapes** |
| gc3t_cs2p5 | 2354 (1 at ff 3 V) | 2404 (1 at ff 3 V) | met | met | gc3t_wl0p45_cs2p5: 218 / 224 (1 at ff 3 V) | **escapes** |
| gc3t_wl1p2_cs2p5 | 2682 (1 at ff 3 V) | 2738 (1 at ff 3 V) | met | met | gc3t_wl0p6_cs2p5: 1192 / 1219 (1 at ff 3 V) | **escapes** |

gc3t at each hold corner, extracted (printed by `corners STUDY gc3t`, run R3):

| corner | VDD V | VM V | critical 1 V | critical 0 V | SN 1 start V | SN 0 start V | retention 1 us | retention 0 us |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff | 3 | 1.503 | 0.859 | 0.825 | 2.054 | -0.092 | 1770 | >= 4000 |
| ff | 3.6 | 1.810 | 0.894 | 0.863 | 2.568 | -0.097 | 2401 | >= 4000 |
| tt | 3 | 1.500 | 0.913 | 0.879 | 2.001 | -0.092 | >= 4000 | >= 4000 |
| tt | 3.6 | 1.804 | 0.949 | 0.918 | 2.512 | -0.098 | >= 4000 | >= 4000 |
| ss | 3 | 1.500 | 0.965 | 0.930 | 1.950 | -0.092 | >= 4000 | >= 4000 |
| ss | 3.6 | 1.801 | 1.002 | 0.970 | 2.458 | -0.098 | >= 4000 | >= 4000 |
| sf | 3 | 1.551 | 0.933 | 0.897 | 1.976 | -0.092 | >= 4000 | >= 4000 |
| sf | 3.6 | 1.864 | 0.969 | 0.936 | 2.485 | -0.098 | >= 4000 | >= 4000 |
| fs | 3 | 1.451 | 0.892 | 0.858 | 2.028 | -0.092 | 2721 | >= 4000 |
| fs | 3.6 | 1.745 | 0.928 | 0.897 | 2.540 | -0.098 | 3739 | >= 4000 |

The worst corner is ff, where MW leaks most; fs (fast NMOS) is next. At tt,
ss and sf a stored 1 outlasts the 4 ms hold.

## Which supply end is worse for retention

Printed by `tables` (run R3), from run R1.

| cell | tt 3.0 V | tt 3.6 V | worse at tt | tt, SN 1 at 4 ms over critical, 3.0 / 3.6 V | ff 3.0 V | ff 3.6 V | worse at ff |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | 3196 | >= 4000 | 3.0 V | -310 / 130 | 1332 | 1780 | 3.0 V |
| gc3t | >= 4000 | >= 4000 | equal | 52 / 466 | 1770 | 2401 | 3.0 V |
| gc3t_l_storage2 | >= 4000 | >= 4000 | equal | 198 / 616 | 2138 | 2949 | 3.0 V |
| gc3t_wl1p2_l_storage1 | 3423 | >= 4000 | 3.0 V | -203 / 251 | 1526 | 2072 | 3.0 V |
| gc3t_wl1p2 | >= 4000 | >= 4000 | equal | 116 / 553 | 2023 | 2793 | 3.0 V |
| gc3t_wl1p2_l_storage2 | >= 4000 | >= 4000 | equal | 243 / 679 | 2437 | 3426 | 3.0 V |
| gc3t_wl1p8_l_storage1 | 3740 | >= 4000 | 3.0 V | -81 / 386 | 1743 | 2409 | 3.0 V |
| gc3t_wl1p8 | >= 4000 | >= 4000 | equal | 183 / 636 | 2295 | 3233 | 3.0 V |
| gc3t_wl1p8_l_storage2 | >= 4000 | >= 4000 | equal | 280 / 728 | 2739 | 3944 | 3.0 V |
| gc3t_l_storage1_cs2p5 | >= 4000 | >= 4000 | equal | 199 / 626 | 2026 | 2717 | 3.0 V |
| gc3t_l_storage1_cs5 | >= 4000 | >= 4000 | equal | 411 / 848 | 2632 | 3538 | 3.0 V |
| gc3t_wl1p2_l_storage1_cs2p5 | >= 4000 | >= 4000 | equal | 259 / 707 | 2313 | 3155 | 3.0 V |
| gc3t_wl1p2_l_storage1_cs5 | >= 4000 | >= 4000 | equal | 451 / 905 | 2995 | >= 4000 | 3.0 V |
| gc3t_cs2p5 | >= 4000 | >= 4000 | equal | 312 / 739 | 2404 | 3274 | 3.0 V |
| gc3t_wl1p2_cs2p5 | >= 4000 | >= 4000 | equal | 353 / 797 | 2738 | 3798 | 3.0 V |

3.0 V is the worse end at ff for every candidate. At tt, where gc3t holds
past 4 ms at both ends, the level left at the end of the hold ranks them: a
stored 1 is 52 mV above its critical level at 3.0 V and 466 mV at 3.6 V. The
candidates with MS 1.00 / 1.00 um and no capacitor cross at tt, 3.0 V only
(3196 to 3740 us).
The higher supply writes a higher 1 (2.568 V against 2.054 V at ff) while the
critical level rises only 35 mV, so 3.0 V is worse at tt and at ff. The
mismatch row (retention_mc) runs at tt, 125 degC, 3.0 V: the worse end.

## Write time under the revised definition (DR9r)

The plan's revised definition (section 2, design review DR9r): WWL 50 % to SN
at 90 % of the swing from its level before the write to its write level. The
write level of a 0 is VSS; that of a 1 is where one MW of the cell's W and L,
gate and drain at VDD, carries 100 nA x W/L as its source is swept from VDD/2
to VDD. WWL is high for exactly the 10 ns minimum pulse (RV1). A write that
has not crossed when WWL falls would print the pulse, 10 ns, as a lower bound;
none did. Printed by `writes-table` from run R4, every extracted cell at ss,
3.0 V, -40 and 125 degC. The last column is the same cell's 0 -> 1 write by
the first definition (DR9, section below), rerun in R4 beside it; it equals
R1's figure.

| cell | netlist | degC | write level of a 1 V | SN at WWL fall V | 0->1 ns | 1->0 ns | share of the DC swing at WWL fall % | write_time (<= 10 ns) | old figure: 0->1 ns by DR9, 15 ns pulse (reached %) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | extracted | -40 | 1.908 | 1.905 | 0.74 | 0.28 | 67.8 | met | >= 15.00 (68.3 %) |
| gc3t_l_storage1 | extracted | 125 | 2.016 | 1.998 | 1.39 | 0.35 | 81.2 | met | >= 15.00 (82.1 %) |
| gc3t | extracted | -40 | 1.908 | 1.900 | 1.01 | 0.35 | 67.6 | met | >= 15.00 (68.1 %) |
| gc3t | extracted | 125 | 2.016 | 1.982 | 1.94 | 0.45 | 80.5 | met | >= 15.00 (81.5 %) |
| gc3t_l_storage2 | extracted | -40 | 1.908 | 1.895 | 1.28 | 0.42 | 67.3 | met | >= 15.00 (67.8 %) |
| gc3t_l_storage2 | extracted | 125 | 2.016 | 1.967 | 2.52 | 0.56 | 79.8 | met | >= 15.00 (80.9 %) |
| gc3t_wl1p2_l_storage1 | extracted | -40 | 1.904 | 1.892 | 0.93 | 0.33 | 68.1 | met | >= 15.00 (68.6 %) |
| gc3t_wl1p2_l_storage1 | extracted | 125 | 2.017 | 1.979 | 1.81 | 0.44 | 81.2 | met | >= 15.00 (82.2 %) |
| gc3t_wl1p2 | extracted | -40 | 1.904 | 1.886 | 1.27 | 0.42 | 67.7 | met | >= 15.00 (68.2 %) |
| gc3t_wl1p2 | extracted | 125 | 2.017 | 1.960 | 2.54 | 0.56 | 80.3 | met | >= 15.00 (81.5 %) |
| gc3t_wl1p2_l_storage2 | extracted | -40 | 1.904 | 1.879 | 1.63 | 0.50 | 67.3 | met | >= 15.00 (67.9 %) |
| gc3t_wl1p2_l_storage2 | extracted | 125 | 2.017 | 1.941 | 3.30 | 0.69 | 79.4 | met | >= 15.00 (80.8 %) |
| gc3t_wl1p8_l_storage1 | extracted | -40 | 1.904 | 1.873 | 1.31 | 0.44 | 68.9 | met | >= 15.00 (69.5 %) |
| gc3t_wl1p8_l_storage1 | extracted | 125 | 2.021 | 1.943 | 2.73 | 0.62 | 80.8 | met | >= 15.00 (82.2 %) |
| gc3t_wl1p8 | extracted | -40 | 1.904 | 1.864 | 1.80 | 0.55 | 68.2 | met | >= 15.00 (68.9 %) |
| gc3t_wl1p8 | extracted | 125 | 2.021 | 1.917 | 3.76 | 0.79 | 79.8 | met | >= 15.00 (81.4 %) |
| gc3t_wl1p8_l_storage2 | extracted | -40 | 1.904 | 1.853 | 2.31 | 0.67 | 67.6 | met | >= 15.00 (68.4 %) |
| gc3t_wl1p8_l_storage2 | extracted | 125 | 2.021 | 1.890 | 4.85 | 0.97 | 78.7 | met | >= 15.00 (80.5 %) |
| gc3t_l_storage1_cs2p5 | extracted | -40 | 1.908 | 1.900 | 1.01 | 0.37 | 67.5 | met | >= 15.00 (68.1 %) |
| gc3t_l_storage1_cs2p5 | extracted | 125 | 2.016 | 1.980 | 1.99 | 0.47 | 80.4 | met | >= 15.00 (81.4 %) |
| gc3t_l_storage1_cs5 | extracted | -40 | 1.908 | 1.894 | 1.26 | 0.45 | 67.1 | met | >= 15.00 (67.6 %) |
| gc3t_l_storage1_cs5 | extracted | 125 | 2.016 | 1.965 | 2.54 | 0.57 | 79.7 | met | >= 15.00 (80.9 %) |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | -40 | 1.904 | 1.885 | 1.30 | 0.44 | 67.6 | met | >= 15.00 (68.1 %) |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | 125 | 2.017 | 1.957 | 2.64 | 0.58 | 80.2 | met | >= 15.00 (81.4 %) |
| gc3t_wl1p2_l_storage1_cs5 | extracted | -40 | 1.904 | 1.878 | 1.62 | 0.54 | 67.1 | met | >= 15.00 (67.6 %) |
| gc3t_wl1p2_l_storage1_cs5 | extracted | 125 | 2.017 | 1.938 | 3.38 | 0.71 | 79.3 | met | >= 15.00 (80.7 %) |
| gc3t_cs2p5 | extracted | -40 | 1.908 | 1.894 | 1.27 | 0.44 | 67.3 | met | >= 15.00 (67.8 %) |
| gc3t_cs2p5 | extracted | 125 | 2.016 | 1.966 | 2.54 | 0.57 | 79.7 | met | >= 15.00 (80.9 %) |
| gc3t_wl1p2_cs2p5 | extracted | -40 | 1.904 | 1.878 | 1.63 | 0.53 | 67.3 | met | >= 15.00 (67.8 %) |
| gc3t_wl1p2_cs2p5 | extracted | 125 | 2.017 | 1.939 | 3.37 | 0.71 | 79.3 | met | >= 15.00 (80.7 %) |

Every extracted candidate meets the write_time row: the 0 -> 1 write takes
0.74 to 4.85 ns and the 1 -> 0 write 0.28 to 0.97 ns, and the slower end is
125 degC for every cell. The write takes longer with a longer write L and with
more storage capacitance (a longer MS or a capacitor). SN ends the pulse
within 3 to 131 mV of the write level of a 1: the 90 % point is reached early
and SN goes on creeping up in weak inversion. The share of the swing to the DC
level that SN reaches (67 to 81 %) is the first definition's figure, printed
for information.

The halved twins and the shorter write devices, from the same run (their
first-definition figure was not run):

| cell | netlist | degC | write level of a 1 V | SN at WWL fall V | 0->1 ns | 1->0 ns | share of the DC swing at WWL fall % | write_time (<= 10 ns) | old figure: 0->1 ns by DR9, 15 ns pulse (reached %) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_wl0p45 | extracted | -40 | 1.968 | 1.981 | 0.60 | 0.23 | 69.6 | met | not run |
| gc3t_wl0p45 | extracted | 125 | 2.064 | 2.072 | 1.01 | 0.27 | 80.8 | met | not run |
| gc3t_wl0p45_cs2p5 | extracted | -40 | 1.968 | 1.976 | 0.73 | 0.30 | 69.5 | met | not run |
| gc3t_wl0p45_cs2p5 | extracted | 125 | 2.064 | 2.061 | 1.27 | 0.34 | 80.3 | met | not run |
| gc3t_wl0p45_l_storage1 | extracted | -40 | 1.968 | 1.984 | 0.46 | 0.18 | 69.7 | met | not run |
| gc3t_wl0p45_l_storage1 | extracted | 125 | 2.064 | 2.083 | 0.73 | 0.21 | 81.2 | met | not run |
| gc3t_wl0p45_l_storage1_cs2p5 | extracted | -40 | 1.968 | 1.980 | 0.59 | 0.25 | 69.4 | met | not run |
| gc3t_wl0p45_l_storage1_cs2p5 | extracted | 125 | 2.064 | 2.071 | 1.00 | 0.28 | 80.8 | met | not run |
| gc3t_wl0p45_l_storage1_cs5 | extracted | -40 | 1.968 | 1.976 | 0.71 | 0.30 | 69.3 | met | not run |
| gc3t_wl0p45_l_storage1_cs5 | extracted | 125 | 2.064 | 2.060 | 1.24 | 0.34 | 80.4 | met | not run |
| gc3t_wl0p45_l_storage2 | extracted | -40 | 1.968 | 1.976 | 0.76 | 0.28 | 69.5 | met | not run |
| gc3t_wl0p45_l_storage2 | extracted | 125 | 2.064 | 2.061 | 1.30 | 0.33 | 80.3 | met | not run |
| gc3t_wl0p6 | extracted | -40 | 1.924 | 1.929 | 0.74 | 0.28 | 68.1 | met | not run |
| gc3t_wl0p6 | extracted | 125 | 2.024 | 2.017 | 1.33 | 0.34 | 80.7 | met | not run |
| gc3t_wl0p6_cs2p5 | extracted | -40 | 1.924 | 1.924 | 0.91 | 0.35 | 67.9 | met | not run |
| gc3t_wl0p6_cs2p5 | extracted | 125 | 2.024 | 2.004 | 1.70 | 0.42 | 80.1 | met | not run |
| gc3t_wl0p6_l_storage1 | extracted | -40 | 1.924 | 1.933 | 0.56 | 0.22 | 68.3 | met | not run |
| gc3t_wl0p6_l_storage1 | extracted | 125 | 2.024 | 2.030 | 0.96 | 0.26 | 81.2 | met | not run |
| gc3t_wl0p6_l_storage1_cs2p5 | extracted | -40 | 1.924 | 1.929 | 0.73 | 0.30 | 67.8 | met | not run |
| gc3t_wl0p6_l_storage1_cs2p5 | extracted | 125 | 2.024 | 2.016 | 1.34 | 0.35 | 80.6 | met | not run |
| gc3t_wl0p6_l_storage1_cs5 | extracted | -40 | 1.924 | 1.924 | 0.90 | 0.36 | 67.7 | met | not run |
| gc3t_wl0p6_l_storage1_cs5 | extracted | 125 | 2.024 | 2.004 | 1.69 | 0.43 | 80.2 | met | not run |
| gc3t_wl0p6_l_storage2 | extracted | -40 | 1.924 | 1.925 | 0.94 | 0.33 | 67.9 | met | not run |
| gc3t_wl0p6_l_storage2 | extracted | 125 | 2.024 | 2.005 | 1.72 | 0.41 | 80.2 | met | not run |

gc3t at all 20 write corners, extracted (R4):

| corner | VDD V | degC | write level of a 1 V | SN at WWL fall V | level - SN mV | 0->1 ns | 1->0 ns | DC level with WWL high V | share of the DC swing % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss | 3 | -40 | 1.908 | 1.900 | 7 | 1.01 | 0.35 | 2.841 | 67.6 |
| ss | 3 | 125 | 2.016 | 1.982 | 33 | 1.94 | 0.45 | 2.488 | 80.5 |
| ss | 3.6 | -40 | 2.428 | 2.418 | 10 | 0.87 | 0.31 | 3.234 | 75.2 |
| ss | 3.6 | 125 | 2.533 | 2.496 | 37 | 1.66 | 0.42 | 2.993 | 84.0 |
| tt | 3 | -40 | 1.960 | 1.952 | 8 | 0.97 | 0.34 | 2.909 | 67.8 |
| tt | 3 | 125 | 2.067 | 2.033 | 34 | 1.90 | 0.44 | 2.543 | 80.7 |
| tt | 3.6 | -40 | 2.483 | 2.472 | 11 | 0.84 | 0.30 | 3.379 | 73.7 |
| tt | 3.6 | 125 | 2.587 | 2.550 | 37 | 1.61 | 0.40 | 3.052 | 84.1 |
| ff | 3 | -40 | 2.014 | 2.005 | 9 | 0.92 | 0.26 | 2.948 | 68.7 |
| ff | 3 | 125 | 2.120 | 2.085 | 35 | 1.85 | 0.43 | 2.599 | 81.0 |
| ff | 3.6 | -40 | 2.540 | 2.528 | 11 | 0.81 | 0.29 | 3.482 | 73.1 |
| ff | 3.6 | 125 | 2.643 | 2.605 | 38 | 1.57 | 0.39 | 3.112 | 84.3 |
| sf | 3 | -40 | 1.934 | 1.926 | 8 | 0.99 | 0.34 | 2.881 | 67.6 |
| sf | 3 | 125 | 2.041 | 2.008 | 34 | 1.92 | 0.45 | 2.515 | 80.6 |
| sf | 3.6 | -40 | 2.456 | 2.445 | 10 | 0.86 | 0.30 | 3.312 | 74.3 |
| sf | 3.6 | 125 | 2.560 | 2.523 | 37 | 1.63 | 0.41 | 3.022 | 84.1 |
| fs | 3 | -40 | 1.987 | 1.978 | 8 | 0.96 | 0.33 | 2.935 | 68.1 |
| fs | 3 | 125 | 2.094 | 2.059 | 35 | 1.87 | 0.44 | 2.571 | 80.9 |
| fs | 3.6 | -40 | 2.511 | 2.500 | 11 | 0.83 | 0.29 | 3.428 | 73.4 |
| fs | 3.6 | 125 | 2.615 | 2.577 | 38 | 1.59 | 0.40 | 3.082 | 84.2 |

gc3t's write time is 0.81 to 1.94 ns over the 20 corners; the worst is ss,
3.0 V, 125 degC, 5.2 x inside the 10 ns limit. The 1 -> 0 write is at most
0.45 ns. SN ends the pulse 7 to 38 mV below the write level of a 1, and the
write level rises with temperature (1.908 V at -40 degC, 2.016 V at 125 degC,
ss, 3.0 V) as MW's threshold falls.

Hand calculations beside the simulated figures, gc3t at ss, 3.0 V, -40 degC
(R4). VT0 and gamma come from two gate sweeps of one MW (benches/sizing/mw_dc.sp)
at VSB 0 and 1 V by the same 100 nA x W/L threshold; the write level by hand
solves VDD - (VT0 + gamma (sqrt(2 phiF + VSB) - sqrt(2 phiF))) for VSB. The
write by hand integrates C_SN dV / I_MW(V) from SN's start to the 90 % target,
with I_MW from MW's DC source sweep at the same corner and C_SN from the
extracted netlist:

| item | hand calculation | simulated | difference |
| --- | --- | --- | --- |
| VT0 V (100 nA x W/L, VSB 0) | 0.694 |  |  |
| Vth at VSB 1 V | 0.924 |  |  |
| gamma V^0.5 (2 phiF 0.8 V) | 0.514 |  |  |
| write level of a 1 V | 1.918 | 1.908 | +11 mV |
| 0->1 write ns (C 7.76 fF, -0.062 to 1.711 V) | 0.84 | 1.01 | ratio 0.83 |

The write level by hand lies 11 mV above the swept one (the plan asks for
50 mV). The write by hand is 0.83 of the simulated one; it takes WWL at VDD
from its 50 % point and MW's current as the only charge into SN, while the run's
WWL needs another 0.25 ns to reach VDD.

## Write time under the first definition (DR9)

Printed by `tables` (run R3), from run R1: every candidate at ss, 3.0 V,
-40 and 125 degC.

| cell | netlist | degC | 0->1 ns | reached at WWL fall, % of DC swing | SN DC level V | 0->1 with WWL held, us | 0->1 to 90 % of the 1 us level, ns | 1->0 ns | write_time |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | schematic | -40 | >= 15.00 | 68.8 | 2.840 | >= 9.97 | 1.22 | 0.27 | **unmet** |
| gc3t_l_storage1 | schematic | 125 | >= 15.00 | 82.1 | 2.488 | 1.76 | 3.91 | 0.34 | **unmet** |
| gc3t_l_storage1 | extracted | -40 | >= 15.00 | 68.3 | 2.841 | >= 9.97 | 1.32 | 0.28 | **unmet** |
| gc3t_l_storage1 | extracted | 125 | >= 15.00 | 82.1 | 2.488 | 2.35 | 4.37 | 0.35 | **unmet** |
| gc3t | schematic | -40 | >= 15.00 | 68.5 | 2.843 | >= 9.97 | 1.61 | 0.34 | **unmet** |
| gc3t | schematic | 125 | >= 15.00 | 81.7 | 2.488 | 2.69 | 4.98 | 0.43 | **unmet** |
| gc3t | extracted | -40 | >= 15.00 | 68.1 | 2.841 | >= 9.97 | 1.72 | 0.35 | **unmet** |
| gc3t | extracted | 125 | >= 15.00 | 81.5 | 2.488 | 3.53 | 5.56 | 0.46 | **unmet** |
| gc3t_l_storage2 | schematic | -40 | >= 15.00 | 68.3 | 2.840 | >= 9.97 | 2.04 | 0.40 | **unmet** |
| gc3t_l_storage2 | schematic | 125 | >= 15.00 | 81.2 | 2.488 | 3.69 | 6.05 | 0.53 | **unmet** |
| gc3t_l_storage2 | extracted | -40 | >= 15.00 | 67.8 | 2.842 | >= 9.97 | 2.18 | 0.42 | **unmet** |
| gc3t_l_storage2 | extracted | 125 | >= 15.00 | 80.9 | 2.488 | 4.76 | 6.70 | 0.56 | **unmet** |
| gc3t_wl1p2_l_storage1 | schematic | -40 | >= 15.00 | 69.0 | 2.841 | >= 9.97 | 1.48 | 0.32 | **unmet** |
| gc3t_wl1p2_l_storage1 | schematic | 125 | >= 15.00 | 82.3 | 2.482 | 1.51 | 4.56 | 0.43 | **unmet** |
| gc3t_wl1p2_l_storage1 | extracted | -40 | >= 15.00 | 68.6 | 2.841 | >= 9.97 | 1.59 | 0.33 | **unmet** |
| gc3t_wl1p2_l_storage1 | extracted | 125 | >= 15.00 | 82.2 | 2.482 | 1.96 | 5.06 | 0.44 | **unmet** |
| gc3t_wl1p2 | schematic | -40 | >= 15.00 | 68.7 | 2.841 | >= 9.97 | 2.01 | 0.40 | **unmet** |
| gc3t_wl1p2 | schematic | 125 | >= 15.00 | 81.7 | 2.482 | 2.32 | 5.89 | 0.54 | **unmet** |
| gc3t_wl1p2 | extracted | -40 | >= 15.00 | 68.2 | 2.840 | >= 9.97 | 2.16 | 0.42 | **unmet** |
| gc3t_wl1p2 | extracted | 125 | >= 15.00 | 81.5 | 2.482 | 3.04 | 6.53 | 0.57 | **unmet** |
| gc3t_wl1p2_l_storage2 | schematic | -40 | >= 15.00 | 68.4 | 2.843 | >= 9.97 | 2.44 | 0.48 | **unmet** |
| gc3t_wl1p2_l_storage2 | schematic | 125 | >= 15.00 | 81.1 | 2.482 | 3.24 | 7.20 | 0.66 | **unmet** |
| gc3t_wl1p2_l_storage2 | extracted | -40 | >= 15.00 | 67.9 | 2.840 | >= 9.97 | 2.59 | 0.50 | **unmet** |
| gc3t_wl1p2_l_storage2 | extracted | 125 | >= 15.00 | 80.8 | 2.482 | 4.20 | 7.95 | 0.70 | **unmet** |
| gc3t_wl1p8_l_storage1 | schematic | -40 | >= 15.00 | 69.9 | 2.842 | >= 9.97 | 1.99 | 0.42 | **unmet** |
| gc3t_wl1p8_l_storage1 | schematic | 125 | >= 15.00 | 82.0 | 2.474 | 1.32 | 6.17 | 0.60 | **unmet** |
| gc3t_wl1p8_l_storage1 | extracted | -40 | >= 15.00 | 69.5 | 2.840 | >= 9.97 | 2.19 | 0.44 | **unmet** |
| gc3t_wl1p8_l_storage1 | extracted | 125 | >= 15.00 | 82.2 | 2.474 | 1.51 | 6.51 | 0.63 | **unmet** |
| gc3t_wl1p8 | schematic | -40 | >= 15.00 | 69.4 | 2.843 | >= 9.97 | 2.62 | 0.53 | **unmet** |
| gc3t_wl1p8 | schematic | 125 | >= 15.00 | 81.4 | 2.474 | 1.88 | 7.71 | 0.76 | **unmet** |
| gc3t_wl1p8 | extracted | -40 | >= 15.00 | 68.9 | 2.843 | >= 9.97 | 2.77 | 0.55 | **unmet** |
| gc3t_wl1p8 | extracted | 125 | >= 15.00 | 81.4 | 2.474 | 2.24 | 8.28 | 0.80 | **unmet** |
| gc3t_wl1p8_l_storage2 | schematic | -40 | >= 15.00 | 68.9 | 2.843 | >= 9.97 | 3.31 | 0.64 | **unmet** |
| gc3t_wl1p8_l_storage2 | schematic | 125 | >= 15.00 | 80.8 | 2.474 | 2.52 | 9.35 | 0.92 | **unmet** |
| gc3t_wl1p8_l_storage2 | extracted | -40 | >= 15.00 | 68.4 | 2.843 | >= 9.97 | 3.51 | 0.67 | **unmet** |
| gc3t_wl1p8_l_storage2 | extracted | 125 | >= 15.00 | 80.5 | 2.474 | 3.13 | 10.15 | 0.98 | **unmet** |
| gc3t_l_storage1_cs2p5 | schematic | -40 | >= 15.00 | 68.1 | 2.854 | >= 9.97 | 1.69 | 0.37 | **unmet** |
| gc3t_l_storage1_cs2p5 | schematic | 125 | >= 15.00 | 81.5 | 2.488 | 3.15 | 5.29 | 0.47 | **unmet** |
| gc3t_l_storage1_cs2p5 | extracted | -40 | >= 15.00 | 68.1 | 2.840 | >= 9.97 | 1.79 | 0.37 | **unmet** |
| gc3t_l_storage1_cs2p5 | extracted | 125 | >= 15.00 | 81.4 | 2.488 | 3.81 | 5.72 | 0.47 | **unmet** |
| gc3t_l_storage1_cs5 | schematic | -40 | >= 15.00 | 68.1 | 2.848 | >= 9.97 | 2.03 | 0.44 | **unmet** |
| gc3t_l_storage1_cs5 | schematic | 125 | >= 15.00 | 81.0 | 2.488 | 4.23 | 6.32 | 0.56 | **unmet** |
| gc3t_l_storage1_cs5 | extracted | -40 | >= 15.00 | 67.6 | 2.850 | >= 9.97 | 2.14 | 0.45 | **unmet** |
| gc3t_l_storage1_cs5 | extracted | 125 | >= 15.00 | 80.9 | 2.488 | 5.12 | 6.82 | 0.58 | **unmet** |
| gc3t_wl1p2_l_storage1_cs2p5 | schematic | -40 | >= 15.00 | 68.2 | 2.855 | >= 9.97 | 2.12 | 0.44 | **unmet** |
| gc3t_wl1p2_l_storage1_cs2p5 | schematic | 125 | >= 15.00 | 81.5 | 2.482 | 2.77 | 6.32 | 0.58 | **unmet** |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | -40 | >= 15.00 | 68.1 | 2.842 | >= 9.97 | 2.22 | 0.44 | **unmet** |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | 125 | >= 15.00 | 81.4 | 2.482 | 3.33 | 6.78 | 0.59 | **unmet** |
| gc3t_wl1p2_l_storage1_cs5 | schematic | -40 | >= 15.00 | 68.1 | 2.849 | >= 9.97 | 2.48 | 0.53 | **unmet** |
| gc3t_wl1p2_l_storage1_cs5 | schematic | 125 | >= 15.00 | 80.9 | 2.482 | 3.78 | 7.57 | 0.70 | **unmet** |
| gc3t_wl1p2_l_storage1_cs5 | extracted | -40 | >= 15.00 | 67.6 | 2.851 | >= 9.97 | 2.69 | 0.54 | **unmet** |
| gc3t_wl1p2_l_storage1_cs5 | extracted | 125 | >= 15.00 | 80.7 | 2.482 | 4.59 | 8.18 | 0.72 | **unmet** |
| gc3t_cs2p5 | schematic | -40 | >= 15.00 | 68.3 | 2.837 | >= 9.97 | 2.08 | 0.43 | **unmet** |
| gc3t_cs2p5 | schematic | 125 | >= 15.00 | 81.0 | 2.488 | 4.15 | 6.29 | 0.56 | **unmet** |
| gc3t_cs2p5 | extracted | -40 | >= 15.00 | 67.8 | 2.843 | >= 9.97 | 2.17 | 0.44 | **unmet** |
| gc3t_cs2p5 | extracted | 125 | >= 15.00 | 80.9 | 2.488 | 5.05 | 6.80 | 0.57 | **unmet** |
| gc3t_wl1p2_cs2p5 | schematic | -40 | >= 15.00 | 68.4 | 2.837 | >= 9.97 | 2.48 | 0.52 | **unmet** |
| gc3t_wl1p2_cs2p5 | schematic | 125 | >= 15.00 | 80.9 | 2.482 | 3.71 | 7.56 | 0.69 | **unmet** |
| gc3t_wl1p2_cs2p5 | extracted | -40 | >= 15.00 | 67.8 | 2.843 | >= 9.97 | 2.59 | 0.53 | **unmet** |
| gc3t_wl1p2_cs2p5 | extracted | 125 | >= 15.00 | 80.7 | 2.482 | 4.52 | 8.15 | 0.71 | **unmet** |

gc3t at every write corner, extracted (printed by `corners STUDY gc3t`, run
R3; the read columns are described under "Read"):

| corner | VDD V | degC | 0->1 ns (DR9) | reached % | 0->1 to 1 us level ns | 1->0 ns | SN of a 1 V | read current uA | read access ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss | 3 | -40 | >= 15.00 | 68.1 | 1.72 | 0.35 | 1.880 | 68.9 | 0.85 |
| ss | 3 | 125 | >= 15.00 | 81.5 | 5.56 | 0.46 | 1.975 | 42.1 | 1.34 |
| ss | 3.6 | -40 | >= 15.00 | 75.6 | 1.30 | 0.31 | 2.392 | 130.2 | 0.60 |
| ss | 3.6 | 125 | >= 15.00 | 84.8 | 3.53 | 0.42 | 2.483 | 73.1 | 0.99 |
| tt | 3 | -40 | >= 15.00 | 68.2 | 1.59 | 0.34 | 1.932 | 85.1 | 0.71 |
| tt | 3 | 125 | >= 15.00 | 81.7 | 5.20 | 0.44 | 2.026 | 50.4 | 1.14 |
| tt | 3.6 | -40 | >= 15.00 | 74.1 | 1.24 | 0.30 | 2.447 | 154.3 | 0.52 |
| tt | 3.6 | 125 | >= 15.00 | 85.0 | 3.35 | 0.41 | 2.538 | 85.1 | 0.87 |
| ff | 3 | -40 | >= 15.00 | 69.1 | 1.55 | 0.26 | 1.986 | 104.6 | 0.59 |
| ff | 3 | 125 | >= 15.00 | 82.0 | 4.91 | 0.43 | 2.079 | 60.3 | 0.98 |
| ff | 3.6 | -40 | >= 15.00 | 73.5 | 1.18 | 0.29 | 2.504 | 183.0 | 0.45 |
| ff | 3.6 | 125 | >= 15.00 | 85.1 | 3.17 | 0.39 | 2.594 | 99.4 | 0.75 |
| sf | 3 | -40 | >= 15.00 | 68.0 | 1.66 | 0.34 | 1.906 | 76.7 | 0.75 |
| sf | 3 | 125 | >= 15.00 | 81.6 | 5.38 | 0.45 | 2.001 | 46.1 | 1.19 |
| sf | 3.6 | -40 | >= 15.00 | 74.7 | 1.27 | 0.30 | 2.419 | 141.8 | 0.54 |
| sf | 3.6 | 125 | >= 15.00 | 84.9 | 3.44 | 0.41 | 2.511 | 78.9 | 0.89 |
| fs | 3 | -40 | >= 15.00 | 68.5 | 1.55 | 0.33 | 1.959 | 94.5 | 0.67 |
| fs | 3 | 125 | >= 15.00 | 81.8 | 5.06 | 0.44 | 2.053 | 55.2 | 1.09 |
| fs | 3.6 | -40 | >= 15.00 | 73.8 | 1.21 | 0.29 | 2.475 | 168.2 | 0.50 |
| fs | 3.6 | 125 | >= 15.00 | 85.0 | 3.26 | 0.40 | 2.566 | 92.0 | 0.84 |

By the plan's definition the 0 -> 1 write is never complete within the 15 ns
pulse, at any corner of any candidate. The 1 -> 0 write takes 0.26 to 0.98 ns.
An NMOS write device passes a 1 as a source follower: SN approaches its DC
level (VDD less MW's threshold, raised by body effect) in subthreshold, about
n x kT/q x ln 10 per decade of time (about 65 mV a decade at -40 degC and
110 mV at 125 degC, for n of 1.4). At ss, 3.0 V the pulse leaves SN 0.64 V
(-40 degC) and 0.22 V (125 degC) short of the 90 % target: some ten decades
past 15 ns at -40 degC and two at 125 degC. The 10 us runs agree: the target
is not reached within 10 us at -40 degC, and is reached after 1.3 to 5.1 us at
125 degC. Measured against the level SN reaches after 1 us of WWL high
instead, the same write takes 1.2 to 10.2 ns at ss, 3.0 V.

Stronger write devices do not change this. Printed by `attempts-table`
(run R3), from run R2, schematic level, ss, 3.0 V:

| cell | MW W / L | degC | 0->1 ns (DR9) | reached % | SN DC level V | 0->1 to 1 us level ns | 1->0 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_w_write0p6 | 0.6 / 0.9 | -40 | >= 15.00 | 70.0 | 2.804 | 1.04 | 0.23 |
| gc3t_w_write0p6 | 0.6 / 0.9 | 125 | >= 15.00 | 81.9 | 2.486 | 3.55 | 0.32 |
| gc3t_w_write1 | 1 / 0.9 | -40 | >= 15.00 | 71.1 | 2.757 | 0.81 | 0.18 |
| gc3t_w_write1 | 1 / 0.9 | 125 | >= 15.00 | 81.5 | 2.488 | 2.69 | 0.28 |
| gc3t_wl0p45 | 0.3 / 0.45 | -40 | >= 15.00 | 70.5 | 2.841 | 1.02 | 0.22 |
| gc3t_wl0p45 | 0.3 / 0.45 | 125 | >= 15.00 | 81.7 | 2.567 | 3.38 | 0.26 |
| gc3t_w_write1_wl0p45 | 1 / 0.45 | -40 | >= 15.00 | 73.1 | 2.757 | 0.53 | 0.10 |
| gc3t_w_write1_wl0p45 | 1 / 0.45 | 125 | >= 15.00 | 81.2 | 2.585 | 2.24 | 0.15 |

Each attempt leaves SN at 70 to 73 % (-40 degC) and 81 to 82 % (125 degC) of
the swing when the pulse ends: the limit is the source follower's
subthreshold tail, not the device's strength. The write_time row as the plan
defines it is out of reach for an NMOS write device with WWL at VDD. A WWL
boosted above VDD by more than MW's threshold, or a write device that passes
a full 1, would reach it; both are changes of the plan. The plan kept the
limit and revised the definition (DR9r): the write level of a 1 is VDD - Vth of
MW at its body bias, and the section above gives the figures under it.

## Read

Printed by `tables` (run R3), from run R1: every candidate at ss, 3.0 V.

| cell | netlist | degC | SN of a 1 V | read current uA | RBL fall, a 1, V | RBL fall, a 0, mV | read access ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | schematic | -40 | 1.872 | 104.9 | 2.978 | 19.0 | 0.64 |
| gc3t_l_storage1 | schematic | 125 | 1.978 | 62.5 | 3.007 | 23.6 | 0.99 |
| gc3t_l_storage1 | extracted | -40 | 1.874 | 105.0 | 2.951 | 5.7 | 0.64 |
| gc3t_l_storage1 | extracted | 125 | 1.978 | 62.5 | 2.980 | 7.7 | 1.00 |
| gc3t | schematic | -40 | 1.883 | 69.2 | 2.989 | 19.4 | 0.82 |
| gc3t | schematic | 125 | 1.980 | 42.4 | 3.013 | 24.1 | 1.31 |
| gc3t | extracted | -40 | 1.880 | 68.9 | 2.958 | 5.9 | 0.85 |
| gc3t | extracted | 125 | 1.975 | 42.1 | 2.983 | 7.8 | 1.34 |
| gc3t_l_storage2 | schematic | -40 | 1.886 | 49.0 | 2.995 | 19.7 | 1.05 |
| gc3t_l_storage2 | schematic | 125 | 1.975 | 31.4 | 3.017 | 24.4 | 1.65 |
| gc3t_l_storage2 | extracted | -40 | 1.881 | 48.6 | 2.963 | 6.0 | 1.09 |
| gc3t_l_storage2 | extracted | 125 | 1.968 | 31.1 | 2.984 | 7.9 | 1.70 |
| gc3t_wl1p2_l_storage1 | schematic | -40 | 1.861 | 103.3 | 2.978 | 19.0 | 0.64 |
| gc3t_wl1p2_l_storage1 | schematic | 125 | 1.963 | 61.4 | 3.007 | 23.6 | 1.00 |
| gc3t_wl1p2_l_storage1 | extracted | -40 | 1.863 | 103.5 | 2.949 | 5.7 | 0.65 |
| gc3t_wl1p2_l_storage1 | extracted | 125 | 1.963 | 61.4 | 2.978 | 7.7 | 1.01 |
| gc3t_wl1p2 | schematic | -40 | 1.871 | 67.9 | 2.989 | 19.4 | 0.83 |
| gc3t_wl1p2 | schematic | 125 | 1.962 | 41.4 | 3.014 | 24.1 | 1.33 |
| gc3t_wl1p2 | extracted | -40 | 1.868 | 67.7 | 2.958 | 5.8 | 0.86 |
| gc3t_wl1p2 | extracted | 125 | 1.958 | 41.2 | 2.983 | 7.8 | 1.36 |
| gc3t_wl1p2_l_storage2 | schematic | -40 | 1.873 | 48.0 | 2.996 | 19.7 | 1.07 |
| gc3t_wl1p2_l_storage2 | schematic | 125 | 1.956 | 30.6 | 3.017 | 24.4 | 1.68 |
| gc3t_wl1p2_l_storage2 | extracted | -40 | 1.868 | 47.6 | 2.963 | 5.9 | 1.11 |
| gc3t_wl1p2_l_storage2 | extracted | 125 | 1.949 | 30.3 | 2.984 | 7.9 | 1.73 |
| gc3t_wl1p8_l_storage1 | schematic | -40 | 1.847 | 101.3 | 2.978 | 18.9 | 0.65 |
| gc3t_wl1p8_l_storage1 | schematic | 125 | 1.937 | 59.5 | 3.008 | 23.6 | 1.02 |
| gc3t_wl1p8_l_storage1 | extracted | -40 | 1.848 | 101.5 | 2.948 | 5.6 | 0.65 |
| gc3t_wl1p8_l_storage1 | extracted | 125 | 1.937 | 59.5 | 2.977 | 7.6 | 1.03 |
| gc3t_wl1p8 | schematic | -40 | 1.854 | 66.2 | 2.989 | 19.4 | 0.85 |
| gc3t_wl1p8 | schematic | 125 | 1.932 | 39.9 | 3.014 | 24.1 | 1.36 |
| gc3t_wl1p8 | extracted | -40 | 1.851 | 65.9 | 2.955 | 5.8 | 0.87 |
| gc3t_wl1p8 | extracted | 125 | 1.927 | 39.6 | 2.979 | 7.8 | 1.40 |
| gc3t_wl1p8_l_storage2 | schematic | -40 | 1.854 | 46.5 | 2.996 | 19.7 | 1.09 |
| gc3t_wl1p8_l_storage2 | schematic | 125 | 1.921 | 29.2 | 3.017 | 24.4 | 1.73 |
| gc3t_wl1p8_l_storage2 | extracted | -40 | 1.849 | 46.1 | 2.960 | 5.9 | 1.14 |
| gc3t_wl1p8_l_storage2 | extracted | 125 | 1.913 | 28.8 | 2.981 | 7.8 | 1.80 |
| gc3t_l_storage1_cs2p5 | schematic | -40 | 1.884 | 106.5 | 2.977 | 19.6 | 0.68 |
| gc3t_l_storage1_cs2p5 | schematic | 125 | 1.979 | 62.5 | 3.007 | 24.3 | 1.08 |
| gc3t_l_storage1_cs2p5 | extracted | -40 | 1.882 | 106.1 | 2.945 | 6.0 | 0.69 |
| gc3t_l_storage1_cs2p5 | extracted | 125 | 1.976 | 62.3 | 2.974 | 8.0 | 1.09 |
| gc3t_l_storage1_cs5 | schematic | -40 | 1.887 | 106.8 | 2.977 | 19.8 | 0.70 |
| gc3t_l_storage1_cs5 | schematic | 125 | 1.974 | 62.2 | 3.007 | 24.5 | 1.12 |
| gc3t_l_storage1_cs5 | extracted | -40 | 1.883 | 106.3 | 2.943 | 6.1 | 0.71 |
| gc3t_l_storage1_cs5 | extracted | 125 | 1.969 | 61.8 | 2.972 | 8.0 | 1.13 |
| gc3t_wl1p2_l_storage1_cs2p5 | schematic | -40 | 1.872 | 104.8 | 2.978 | 19.6 | 0.69 |
| gc3t_wl1p2_l_storage1_cs2p5 | schematic | 125 | 1.961 | 61.3 | 3.007 | 24.3 | 1.09 |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | -40 | 1.869 | 104.4 | 2.945 | 5.9 | 0.69 |
| gc3t_wl1p2_l_storage1_cs2p5 | extracted | 125 | 1.958 | 61.0 | 2.974 | 7.9 | 1.10 |
| gc3t_wl1p2_l_storage1_cs5 | schematic | -40 | 1.874 | 105.0 | 2.977 | 19.8 | 0.71 |
| gc3t_wl1p2_l_storage1_cs5 | schematic | 125 | 1.954 | 60.7 | 3.007 | 24.5 | 1.14 |
| gc3t_wl1p2_l_storage1_cs5 | extracted | -40 | 1.870 | 104.5 | 2.944 | 6.0 | 0.72 |
| gc3t_wl1p2_l_storage1_cs5 | extracted | 125 | 1.949 | 60.4 | 2.973 | 8.0 | 1.15 |
| gc3t_cs2p5 | schematic | -40 | 1.886 | 69.6 | 2.988 | 19.8 | 0.90 |
| gc3t_cs2p5 | schematic | 125 | 1.974 | 42.1 | 3.013 | 24.5 | 1.43 |
| gc3t_cs2p5 | extracted | -40 | 1.882 | 69.1 | 2.954 | 6.0 | 0.92 |
| gc3t_cs2p5 | extracted | 125 | 1.968 | 41.8 | 2.978 | 8.0 | 1.46 |
| gc3t_wl1p2_cs2p5 | schematic | -40 | 1.873 | 68.2 | 2.988 | 19.8 | 0.91 |
| gc3t_wl1p2_cs2p5 | schematic | 125 | 1.954 | 41.0 | 3.013 | 24.5 | 1.46 |
| gc3t_wl1p2_cs2p5 | extracted | -40 | 1.869 | 67.7 | 2.954 | 6.0 | 0.93 |
| gc3t_wl1p2_cs2p5 | extracted | 125 | 1.948 | 40.7 | 2.978 | 8.0 | 1.49 |

The read of a stored 1 discharges the 40 fF RBL by nearly the whole supply in
20 ns (2.94 to 3.02 V), and a stored 0 lets it droop by 5.6 to 8.0 mV
(extracted) or 18.9 to 24.5 mV (schematic). Read access is 1.34 ns at most (gc3t, ss, 3.0 V, 125 degC),
against the 20 ns read_access limit. A hand check of that figure: RBL must
fall from VDD to the sense inverter's VM, 1.500 V at ss, 3.0 V, 125 degC, so
C x dV / I = 40 fF x 1.50 V / 42.1 uA = 1.43 ns against 1.34 ns simulated
(ratio 1.07); at -40 degC, 40 fF x 1.50 V / 68.9 uA = 0.87 ns against 0.85 ns.
The read current falls as RBL falls, and the inverter adds its own delay; the
two roughly cancel here.

## Hand calculation of retention

Printed by `tables` (run R3), from run R1: a stored 1 at ff, 3.0 V, 125 degC,
extracted. C is the gate capacitance of the devices whose gate is SN in the
extracted netlist (Cox x W x L, Cox = 4.650 fF/um2 from the kit's model card)
plus the wiring capacitance on SN that the extraction gives; dV is the drop
from the level the write leaves to the critical level; I_off is the leakage
out of SN held at the middle of that range (leak.sp, the same corner).

| cell | C gate fF | C wiring fF | C fF | SN start V | SN critical V | I_off at mid-level pA | C dV / I us | simulated us | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gc3t_l_storage1 | 4.65 | 0.64 | 5.29 | 2.061 | 0.776 | 5.30 | 1283 | 1332 | 0.96 |
| gc3t | 6.98 | 0.79 | 7.76 | 2.054 | 0.859 | 5.33 | 1742 | 1770 | 0.98 |
| gc3t_l_storage2 | 9.30 | 0.94 | 10.24 | 2.044 | 0.932 | 5.36 | 2127 | 2138 | 1.00 |
| gc3t_wl1p2_l_storage1 | 4.65 | 0.64 | 5.29 | 2.039 | 0.776 | 4.54 | 1472 | 1526 | 0.96 |
| gc3t_wl1p2 | 6.98 | 0.79 | 7.76 | 2.029 | 0.859 | 4.56 | 1994 | 2023 | 0.99 |
| gc3t_wl1p2_l_storage2 | 9.30 | 0.94 | 10.24 | 2.015 | 0.932 | 4.57 | 2427 | 2437 | 1.00 |
| gc3t_wl1p8_l_storage1 | 4.65 | 0.64 | 5.29 | 2.002 | 0.776 | 3.85 | 1683 | 1743 | 0.97 |
| gc3t_wl1p8 | 6.98 | 0.79 | 7.76 | 1.985 | 0.859 | 3.86 | 2263 | 2295 | 0.99 |
| gc3t_wl1p8_l_storage2 | 9.30 | 0.94 | 10.24 | 1.964 | 0.932 | 3.87 | 2732 | 2739 | 1.00 |
| gc3t_l_storage1_cs2p5 | 7.16 | 0.88 | 8.04 | 2.054 | 0.776 | 5.30 | 1941 | 2026 | 0.96 |
| gc3t_l_storage1_cs5 | 9.67 | 1.06 | 10.74 | 2.045 | 0.776 | 5.29 | 2573 | 2632 | 0.98 |
| gc3t_wl1p2_l_storage1_cs2p5 | 7.16 | 0.88 | 8.04 | 2.028 | 0.776 | 4.54 | 2219 | 2313 | 0.96 |
| gc3t_wl1p2_l_storage1_cs5 | 9.67 | 1.06 | 10.74 | 2.015 | 0.776 | 4.53 | 2932 | 2995 | 0.98 |
| gc3t_cs2p5 | 9.49 | 1.03 | 10.52 | 2.044 | 0.859 | 5.33 | 2340 | 2404 | 0.97 |
| gc3t_wl1p2_cs2p5 | 9.49 | 1.03 | 10.52 | 2.014 | 0.859 | 4.55 | 2668 | 2738 | 0.97 |


For gc3t: 7.76 fF x (2.054 - 0.859) V / 5.33 pA = 1742 us against 1770 us
simulated, a ratio of 0.98; every candidate lies between 0.96 and 1.00. The
sense of change with the write L matches: I_off falls from 5.33 to 4.56 to
3.86 pA as the write L goes from 0.90 to 1.2 to 1.8 um (MS 1.00 / 1.50 um), and
the simulated retention rises from 1770 to 2023 to 2295 us.

## The storage capacitor (`--cs-extra`)

`--cs-extra N` draws a MOS capacitor MC of N fF on SN (the page "gc3t: the
three-transistor gain cell", section "The storage capacitor"). At the default
sizes it takes 2.0925 to 3.72 fF; gc3t refuses a smaller value (MC under the
device's 0.45 um minimum L) and a larger one (the cell over 15 um2), with one
line. In the study a capacitor adds retention in proportion to the
capacitance: 2.5 fF beside MS 1.00 / 1.00 um raises the worst retention from
1332 to 2026 us, and 5 fF to 2632 us; 2.5 fF beside MS 1.00 / 1.50 um raises it
from 1770 to 2404 us. gc3t_cs3 (3 fF at the default sizes) is signed off with
the library as an example of the option; the study did not simulate it.

## KLU rerun (runs R5 to R7)

Every figure on this page above comes from runs R1 to R4, with each deck's VSS
fed through a 0 V source and ngspice's default Sparse 1.3 solver. The decks
now tie VSS to node 0 and the runner selects KLU (design review RK1), and the
study was run again at 76c1db7: `run` (R5), `attempts` (R6) and `writes` (R7),
then `tables`, `attempts-table` and `writes-table`; `corners R5 gc3t` stops on
the missing runs below. Each row printed by the three tables was set beside the
row of the same cell, netlist and temperature on this page.

| what | R5 to R7 against R1 to R4 |
|---|---|
| runs | R5: 891 runs (R1's 723 and 168 of write.sp, which `run` now runs too), 7 refused (below); R6: 8 runs; R7: 103 runs; every log reads "Using KLU as Direct Linear Solver" |
| gc3t, the chosen cell | every printed figure the same; its halved twin gc3t_wl0p45 moves in one share of the DC swing (extracted, -40 degC: 69.6 against 69.7 %) |
| retention, leakage, read access and droop | the same to the printed digit |
| read current and SN of a 1 at -40 degC | five figures move by one in the last digit |
| write_time (DR9r), 0 -> 1, at -40 degC | 15 rows of other candidates, extracted, move by up to 4 % (gc3t_wl0p45_l_storage2: 0.76 against 0.73 ns); none near the 10 ns limit |
| 1 -> 0 write at -40 degC | 15 rows move by up to 23 % (gc3t_wl0p6_l_storage1_cs2p5: 0.30 against 0.23 ns) |
| share of the DC swing at WWL fall, and the DR9 figure that uses the DC level | 22 and 10 rows at -40 degC; the DR9 write of 7 candidates goes from ">= 15.00 (68 %)" to 3.08 to 5.01 ns (93 %) |
| DC level with WWL high, gc3t at the 20 corners | ten -40 degC rows move by up to 8 mV (ff, 3.0 V: 2.948 against 2.940 V) |

Every moved figure sits at -40 degC, where the currents that set SN with WWL
low, and with WWL high at its DC level, lie below 1 fA, far inside ngspice's
current tolerance. The transient starts from the operating point, so the
state from which the write of the opposite value starts is whatever the solver
settles on. In gc3t_l_storage2 (extracted, ss, 3.0 V, -40 degC; write.sp run
on both solvers, with and without the source) Sparse 1.3 put the cell that
writes a 0 at 2.84 V, above the write level of a 1, and KLU near 0 V (0.0015 V
with VSS on node 0, 0.14 V with the source). From 2.84 V the 10 ns write of a
1 leaves SN at 2.82 V, from near 0 V at 1.87 V, so the 1 -> 0 write starts
from a different 1: 0.42 ns on Sparse, 0.33 ns on KLU. The decks need a defined start, as
the column's write deck has (a write of a 0 into every cell first); this is an
open row of signoff/pending (linret:bench:sizing_start), and the figures of this
page stayed those of R1 to R4. Section "A defined start" gives the mended decks.

The seven refused runs are write_read.sp on extracted cells at 125 degC: gc3t
at ff, 3.0 and 3.6 V; gc3t_l_storage1_cs2p5 at tt and sf, 3.0 V;
gc3t_l_storage1_cs5 at tt, 3.0 V, ff, 3.6 V and sf, 3.0 V. KLU reports
"singular matrix" at the read-stack node of the cell that writes a 0 (xw0.x)
in each operating point and ngspice recovers by gmin stepping, but the runner
refuses a run whose log reports a singular matrix. The same deck with the 0 V
source does the same on KLU, and on Sparse 1.3 it reports nothing, with the
figures within 0.3 mV (DC level) and 0.7 % (the 10 us write). This was an open
row of signoff/pending (linret:bench:klu_sizing), which section "A defined
start" closes.

## A defined start (runs R8 to R18)

The write decks no longer start any write from the operating point.
benches/sizing/write.sp and write_read.sp write a 0 into every cell first, as
the column's write deck does, then the opposite value, then the data. The DC
level of a 1 with WWL held high is found where the current on SN first falls
through zero as a source sweeps SN from VDD/2 to VDD in 1 mV steps, not from
an operating point. write_read.sp also holds RWL high until 1 ns, as after a
read, so that every read-stack node has a path through MR to its precharged
RBL in the operating point. The study takes `--solver sparse` for a second run
on Sparse 1.3, and `compare FIRST SECOND` sets the write times of every run of
both write decks in two studies side by side. It lists every run that differs
by more than 1 % in a write time (write1, write0, write1_long, write1_1us) or
in a bound flag, and every run that only one study holds.

### Where the old figures came from

The decks of 76c1db7 were run again on KLU. Run R12 is `run`'s 336 write jobs
alone and run R13 is `writes`. R12 refuses the same seven runs as R5. Six of
them report the singular matrix at xw0.x, and gc3t at ff, 3.0 V reports it at
n.xw0.x2.nsg13_hv_nmos#NOI, an internal node of MW's model. R13 does not
repeat R7, although both ran the same commit on the same solver:
gc3t_wl0p45_l_storage2 writes its 0 -> 1 at -40 degC in 0.734 ns (R7:
0.76 ns) and gc3t_wl0p6_l_storage1_cs2p5 its 1 -> 0 in 0.233 ns (R7: 0.30 ns).
These are R4's figures on Sparse 1.3. So at -40 degC the old decks' figures
moved between two KLU runs of one commit, not only between the solvers.

### The first attempt (runs R8 to R11)

At 595a29c the decks had the zero write and the swept DC level. Run R8 (`run`,
KLU) passed the seven runs that R5 refused, but refused one of its own:
gc3t_l_storage2 at ff, 3.0 V, 125 degC, singular at xw1.x in the first point
of the DC sweep. That is the read-stack node of the cell that writes a 1, whose
MR and MS are both off in the operating point. Its twin on Sparse 1.3 (R10)
ran every job. The other 335 write runs of R8 and R10 agree to 0.059 %. The
`writes` runs R9 (KLU) and R11 (Sparse 1.3), at bbb4f40, agree to 0.059 % in
all 102 runs. RWL is therefore high until 1 ns in write_read.sp since 3cc4cee.

### The kept decks (runs R14 to R18)

Run R14 (`run`, KLU) and run R15 (`run --solver sparse`) ran at 3cc4cee,
side by side in two fresh clones, four jobs each. Both ran all 891 jobs and
refused none, so the seven runs that R5 refused and R8's one now pass.
`compare R14 R15` finds 336 runs of the write decks in both and none that
differs by more than 1 % or in a bound flag. The greatest difference is
0.059 % (write1_long of gc3t, schematic, ss, 3.0 V, 125 degC). `corners R14
gc3t` now runs to the end.

Runs R16 (`writes`, KLU), R17 (`writes --solver sparse`) and R18 (`writes`,
KLU again) also ran at 3cc4cee. `compare R16 R17` finds 102 runs, none over
1 %, with the greatest difference 0.059 %. `compare R16 R18` finds the same
figures to every digit. So every candidate's write figures agree on KLU, on
a second KLU run and on Sparse 1.3 within 1 %. Every `compare`, `beside` and `corners` on this
page ran from the tree at 6f0fa93.

The hold and leak figures of R14 equal R8's in all 5985, and write.sp's
figures equal R8's. Holding RWL high until 1 ns moved write_read.sp's own
figures from R8 to R14 by at most 0.5 %, with one exception. write1_1us (the
long write's time to 90 % of its level after 1 us) moved by up to 3.6 % at
125 degC (gc3t_l_storage1, schematic, ss, 3.0 V: 3.913 against 4.054 ns).

### Write times beside the old decks

`beside R13 R16 R17` prints write.sp's 0 -> 1 and 1 -> 0 write times
(DR9r) at ss, 3.0 V, extracted, for the decks of 76c1db7 (R13) and the kept
decks on KLU (R16) and on Sparse 1.3 (R17). At 125 degC every figure of R16
lies within 1 % of R13's. At -40 degC:

| cell | 0->1 ns, R13 | 0->1 ns, R16 | 0->1 ns, R17 | 1->0 ns, R13 | 1->0 ns, R16 | 1->0 ns, R17 |
| --- | --- | --- | --- | --- | --- | --- |
| gc3t | 1.005 | 1.005 | 1.005 | 0.349 | 0.278 | 0.278 |
| gc3t_cs2p5 | 1.247 | 1.271 | 1.271 | 0.343 | 0.343 | 0.343 |
| gc3t_l_storage1 | 0.745 | 0.745 | 0.745 | 0.278 | 0.225 | 0.225 |
| gc3t_l_storage1_cs2p5 | 1.014 | 1.014 | 1.014 | 0.372 | 0.292 | 0.292 |
| gc3t_l_storage1_cs5 | 1.242 | 1.257 | 1.257 | 0.348 | 0.348 | 0.348 |
| gc3t_l_storage2 | 1.247 | 1.283 | 1.283 | 0.332 | 0.332 | 0.332 |
| gc3t_wl0p45 | 0.605 | 0.605 | 0.605 | 0.234 | 0.182 | 0.182 |
| gc3t_wl0p45_cs2p5 | 0.716 | 0.732 | 0.732 | 0.234 | 0.234 | 0.234 |
| gc3t_wl0p45_l_storage1 | 0.464 | 0.464 | 0.464 | 0.182 | 0.138 | 0.138 |
| gc3t_wl0p45_l_storage1_cs2p5 | 0.584 | 0.594 | 0.594 | 0.196 | 0.196 | 0.196 |
| gc3t_wl0p45_l_storage1_cs5 | 0.705 | 0.714 | 0.714 | 0.239 | 0.239 | 0.239 |
| gc3t_wl0p45_l_storage2 | 0.734 | 0.760 | 0.760 | 0.223 | 0.223 | 0.223 |
| gc3t_wl0p6 | 0.740 | 0.740 | 0.740 | 0.278 | 0.220 | 0.220 |
| gc3t_wl0p6_cs2p5 | 0.893 | 0.913 | 0.913 | 0.274 | 0.274 | 0.274 |
| gc3t_wl0p6_l_storage1 | 0.558 | 0.558 | 0.558 | 0.221 | 0.170 | 0.170 |
| gc3t_wl0p6_l_storage1_cs2p5 | 0.722 | 0.735 | 0.735 | 0.233 | 0.233 | 0.233 |
| gc3t_wl0p6_l_storage1_cs5 | 0.884 | 0.896 | 0.896 | 0.279 | 0.279 | 0.279 |
| gc3t_wl0p6_l_storage2 | 0.907 | 0.937 | 0.937 | 0.263 | 0.263 | 0.263 |
| gc3t_wl1p2 | 1.272 | 1.272 | 1.272 | 0.415 | 0.332 | 0.332 |
| gc3t_wl1p2_cs2p5 | 1.606 | 1.633 | 1.633 | 0.409 | 0.409 | 0.409 |
| gc3t_wl1p2_l_storage1 | 0.934 | 0.934 | 0.934 | 0.330 | 0.271 | 0.271 |
| gc3t_wl1p2_l_storage1_cs2p5 | 1.297 | 1.297 | 1.297 | 0.441 | 0.348 | 0.348 |
| gc3t_wl1p2_l_storage1_cs5 | 1.624 | 1.624 | 1.624 | 0.540 | 0.414 | 0.414 |
| gc3t_wl1p2_l_storage2 | 1.590 | 1.629 | 1.629 | 0.396 | 0.396 | 0.396 |
| gc3t_wl1p8 | 1.800 | 1.800 | 1.800 | 0.552 | 0.444 | 0.444 |
| gc3t_wl1p8_l_storage1 | 1.309 | 1.309 | 1.309 | 0.436 | 0.360 | 0.360 |
| gc3t_wl1p8_l_storage2 | 2.268 | 2.314 | 2.314 | 0.528 | 0.528 | 0.528 |

The 1 -> 0 write of 13 cells falls by up to 24 % (gc3t: 0.349 to 0.278 ns),
because the 1 that it overwrites is now written from a defined 0. The
0 -> 1 write of 14 cells rises by up to 3.5 % (gc3t_wl0p45_l_storage2: 0.734
to 0.760 ns). gc3t's write_time, the greater of its two writes, stays
1.005 ns. Every figure stays far inside the 10 ns limit.

`compare R13 R16` lists 82 runs that differ by more than 1 % or in a bound
flag. 79 of them are at -40 degC. The DR9 write of seven candidates in
write_read.sp goes back to a bound (">= 15.00"), as in R1 to R4, because the
swept DC level of a 1 at -40 degC (2.827 to 2.831 V) lies far above the
operating point that R13 used for them (2.038 to 2.054 V). The other three are write1_1us at 125 degC, by up to 7.1 %. At
-40 degC the current on SN falls to ngspice's resolution (steps of 1.4e-17 A)
from about 2.80 V up to the swept level of 2.831 V (gc3t, extracted, ss, 3.0 V,
balance.dat of run R16), so that level is good to a few tens of mV there. It is the same on both solvers, which the operating point was
not.

The tables above this section stay those of R1 to R4. Their write figures at
-40 degC are the ones that this section sets beside the kept decks.

## What was not done

- The storage capacitor was simulated only beside MS 1.00 / 1.00 and
  1.00 / 1.50 um, and not at a write L of 1.8 um, where gc3t refuses every
  value tried (over 15 um2).
- MS W, MW W and MR were not varied, except MW in the write attempts.
- The periphery is provisional (the second review's sense inverter, precharge
  and write driver), RBL and WBL are lumped 40 fF capacitors, and the cell is
  simulated alone, not in a column or the tile; no mismatch was simulated.
  The column issue draws the periphery and characterises a column.
- Write and read ran at every write corner only for the extracted candidates
  with a write L of 0.90 um; the others ran at ss, 3.0 V, -40 and 125 degC.
- The write under the revised definition (R4) ran on the extracted cells
  only, at ss, 3.0 V, -40 and 125 degC, and at all 20 write corners for gc3t
  alone; the schematic netlists were not run with it.
- The read droop of a stored 0 has no hand calculation beside it; the 1 -> 0
  write has none either.

## Runs

| run | command | commit | tools | time |
|---|---|---|---|---|
| R1 | `.venv/bin/python flow/sizing_study.py run STUDY --jobs 6` in a fresh clone, STUDY a new folder outside it | 0961009 | ngspice-45; cornerMOShv.lib Revision 210511; `signoff extract` (parasitics "c") | 1607 s wall; 723 ngspice runs, none failed |
| R2 | `.venv/bin/python flow/sizing_study.py attempts ATTEMPTS --jobs 2`, at the same time as R1 | 0961009 | as R1 | 31 s wall; 8 runs, none failed |
| R3 | `tables STUDY`, `corners STUDY gc3t` and `attempts-table ATTEMPTS` of the same script, on R1's and R2's results | 4d29671 (the table code's only change since 0961009: the halved twin's schematic figure and the tt end-of-hold column) | Python 3.11 | seconds |
| R4 | `.venv/bin/python flow/sizing_study.py writes STUDY --jobs 6`, then `writes-table STUDY`, in a fresh clone, STUDY a new folder outside it | a192d82 | as R1 | 63 s wall; 103 ngspice runs, none failed |
| R5 | `.venv/bin/python flow/sizing_study.py run STUDY --jobs 6` in a fresh clone, STUDY a new folder outside it; VSS on node 0, KLU | 76c1db7 | as R1 | 1513 s wall; 891 ngspice runs (R1's 723 and 168 of write.sp), 7 refused (section "KLU rerun") |
| R6 | `.venv/bin/python flow/sizing_study.py attempts ATTEMPTS --jobs 2`, at the same time as R5 | 76c1db7 | as R1 | 30 s wall; 8 runs, none failed |
| R7 | `.venv/bin/python flow/sizing_study.py writes STUDY --jobs 6`, after R5 | 76c1db7 | as R1 | 68 s wall; 103 ngspice runs, none failed |
| R8 | `flow/sizing_study.py run STUDY --jobs 3`, a zero write first and the DC level swept | 595a29c | as R1 | 4604 s wall beside R10; 891 runs, 1 refused (singular at xw1.x) |
| R9 | `writes STUDY --jobs 1` | bbb4f40 | as R1 | 652 s beside R11; 103 runs, none failed |
| R10 | `run STUDY --jobs 3 --solver sparse` | 595a29c | ngspice-45 on Sparse 1.3 | 4504 s; 891 runs, none failed |
| R11 | `writes STUDY --jobs 1 --solver sparse` | bbb4f40 | as R10 | 654 s; 103 runs, none failed |
| R12 | the 336 write_read and write jobs of `run` alone (study_run's job list without hold and leak, through linret.bench.sizing.run_all, from a short script outside the tree), on KLU | 76c1db7 | as R1 | 1200 s with 2 jobs; 7 refused, the runs that R5 refused |
| R13 | `writes STUDY --jobs 2`, on KLU | 76c1db7 | as R1 | 291 s; 103 runs, none failed |
| R14 | `run STUDY --jobs 4`, RWL high until 1 ns in write_read.sp | 3cc4cee | as R1 | 4805 s beside R15 (pinned to six cores for the last 70 minutes, beside CI run CI14); 891 runs, none failed |
| R15 | `run STUDY --jobs 4 --solver sparse` | 3cc4cee | as R10 | 4771 s; 891 runs, none failed |
| R16 | `writes STUDY --jobs 2`, on KLU | 3cc4cee | as R1 | 359 s beside R17 and R18; 103 runs, none failed |
| R17 | `writes STUDY --jobs 2 --solver sparse` | 3cc4cee | as R10 | 355 s; 103 runs, none failed |
| R18 | `writes STUDY --jobs 2`, on KLU again | 3cc4cee | as R1 | 350 s; 103 runs, none failed |

Each run writes runs.txt in its folder with the commit, the ngspice and kit
versions, the wall time and every run that failed. The study folders are not
committed.

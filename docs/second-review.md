# Second review of the plan

Five cases came from a second reading of the plan (linret: architecture,
sections 2, 3, 6 and 8) against the specification (Specification of the
gcram16 tile). All five hold. None of the benches, none of the periphery and
not the tile exist yet, so each case ends in a rule for the part that is not
built, and each stays on the pending list until that part meets it.

Where a simulation serves, the gc3t schematic and provisional periphery ran at
schematic level, with the kit's ngspice models (cornerMOShv.lib). The decks are
in `benches/review`; each prints its figures as `name = value unit`. Every
simulated figure below comes from the runs at commit f9cf9db listed under Runs.

## Provisional parts

The gc3t is the schematic that linret fills from the gc3t parameter record, the
cell being drawn: `.subckt gc3t WBL WWL RBL RWL VSS`, with the storage node SN
inside the cell. The periphery sizes are first guesses, used only here.

| cell | devices (W/L in um) | note |
|---|---|---|
| gc3t | MW 0.30/0.90, MS 1.00/1.00, MR 1.00/0.45, sg13_hv_nmos | from the gc3t record; no extra SN capacitance |
| sense_inv | N 1.00/0.45, P 2.50/0.40 | VM 1.500 V, tt, 125 degC, 3.0 V (case 1 run) |
| rbl_pre | P 1.00/0.40 | |
| wdrv | NAND2 N 1.00/0.45, P 1.00/0.40; output N 1.00/0.45, P 2.00/0.40 | WBL = DIN and WE |
| loads | RBL 40 fF; WBL 10 fF | |

Running the decks:

    bash flow/review_runs.sh RUNDIR

RUNDIR lies outside the repository. The script builds the gc3t schematic into
RUNDIR with the tree's own code, copies the decks, the filled `gc3t.spice` and
the kit's `.spiceinit` there, and runs each deck with
`PDK=ihp-sg13g2 ngspice -b`, at most four at once. It keeps one log per deck in
RUNDIR, and runs.txt with the commit, the ngspice and kit versions and the wall
time of each run. It fails, naming the deck, when a run fails, prints no
figures or prints a figure without a value.

| variable | meaning | default |
|---|---|---|
| PDK_ROOT | the kit is `$PDK_ROOT/ihp-sg13g2` | required |
| PY | the Python that builds the cell | .venv/bin/python of this repository |
| JOBS | decks run at once, 1 to 4 | 4 |

A corner variant changes only the library line, temperature and supply, for
example `sed 's/mos_tt$/mos_ff/' case1_read_sampling.sp > case1_ff.sp`; the
script makes the two variants quoted here this way. Every run uses one thread.
Holds step at tstep = tmax = 1 us; an edge guide (a pulse source with a fixed
count of 0.2 ns pulses) puts a breakpoint every 50 ps through each write. The
PWL corners alone are not enough: 60 ns after a 10 ns write, SN was 4.0 mV above
a 10 ps run without the guide and within 0.01 mV with it (`case3_hold_step.sp`,
tt, 125 degC, 3.0 V).

On this cell a stored 1 lost 0.082 V in the first 200 us at tt, 125 degC,
3.0 V (`case3_write_before_hold.sp`), against about 0.26 V in the probe of the
plan, section 3. The times below therefore differ from the estimates in the
cases; the direction of each case does not.

## Case 1: the read sampling instant

The plan defines the read margin "at the sampling instant" but gives no
instant. A later instant lowers the critical SN level of a stored 1, so its
retention reads longer. It lowers the critical level of a stored 0 as well,
since RBL keeps sinking, so a stored 0 reads shorter.

Run: `case1_read_sampling.sp` (tt) and its ff variant `case1_ff.sp`. One cell
on 40 fF of RBL. The critical level is found by successive preset reads
(14-step bisection on the preset SN) against the VM of the same sense inverter.
SN is inside the cell, so the preset source sits on the cell's node `xl.sn`.
Two hold cells are written over the opposite value with WWL high 10 ns and held
4 ms with WBL at the opposite data.

| figure, 125 degC, 3.0 V | tt | ff |
|---|---|---|
| VM | 1.500 V | 1.503 V |
| critical SN of a 1, sampled at 20 ns | 0.826 V | 0.773 V |
| critical SN of a 1, sampled at 100 ns | 0.621 V | 0.572 V |
| critical SN of a 0, sampled at 20 ns | 0.798 V | 0.746 V |
| critical SN of a 0, sampled at 100 ns | 0.606 V | 0.557 V |
| retention of a 1, sampled at 20 ns | 3050 us | 1274 us |
| retention of a 1, sampled at 100 ns | 3574 us | 1471 us |
| retention of a 0, either instant | >= 4000 us | >= 4000 us |

Sampling at 100 ns instead of 20 ns lowers the critical level of a 1 by
0.205 V (tt) and 0.201 V (ff) and lengthens the reported retention by 17 %
(tt) and 15 % (ff). At 20 ns the margin swings from -100 mV (a 0) to
+100 mV (a 1) over 28 mV of SN.

Rule. The sampling instant is 20 ns after RWL crosses 50 % rising. The
pattern bench samples every DOUT there for bit errors and ends its read window
there. The retention bench finds both critical levels at that instant. Both
benches print the instant. The datasheet and the Verilog view state that DOUT
is valid at 20 ns after RWL and that the margin is specified at that instant
only.

## Case 2: the critical level under mismatch

The ladder of the plan presets a different SN level in each column and
interpolates. Under mismatch each column has its own storage device, read
device and sense inverter, so the level found belongs to other cells than the
one whose hold is timed, and interpolation averages two columns' offsets.

Not simulated: the mismatch bench is not built. The size of the error follows
from the case 3 run: at the crossing SN falls 0.378 mV/us (tt, 125 degC,
3.0 V), so a 40 mV threshold offset of the timed cell's storage device moves
its retention by about 106 us.

Rule. In every mismatch sample, the critical level is found on the same cell
and column whose hold is timed, by successive preset reads (bisection on the
preset SN level, as `case1_read_sampling.sp` does) against that column's own
VM, measured in the same sample, at the case 1 sampling instant. No level is
interpolated between columns. The sample's retention is the least over the
cells held.

## Case 3: the write before the hold

The 15 ns WWL pulse is defined only for the write time. An NMOS writing a 1
keeps charging SN as long as WWL is high, so a hold started from a long pulse
or a preset level starts higher and reads longer than the 10 ns write the
specification promises.

Run: `case3_write_before_hold.sp`, tt, 125 degC, 3.0 V. Three cells hold a 1
with WBL at 0 after WWL falls at the same instant. Retention is timed to the
20 ns critical level of case 1 (0.826 V).

| write of the 1 | SN 50 ns after WWL | retention |
|---|---|---|
| over a 0, WWL high 10 ns | 2.008 V | 3050 us |
| over a 0, WWL high 1000 ns | 2.190 V | 3486 us |
| WWL high from DC (write-time target) | 2.483 V | >= 4000 us |
| SN with WWL held high, no edge | 2.543 V | |

A 1000 ns pulse adds 0.182 V and 436 us (14 %); a start from WWL high at DC
adds 0.475 V and at least 950 us.

Rule. Every retention hold, mismatch samples included, starts from a write of
the held value over the opposite value, with WWL high 10 ns between 50 %
points. The hold steps finely (a breakpoint every 50 ps) from the first edge
of the write to 20 ns after the last edge of WE and DIN. No hold starts from a
preset SN level, a DC word line or a longer pulse. Presets stay allowed for
the reads that find the critical level.

## Case 4: hold of WE and DIN after WWL falls

wdrv pulls WBL to VSS as soon as WE is low. A write ended by WE and WWL
falling on the same clock edge lets WBL fall while WWL still conducts, and MW
discharges SN. No document forbids that edge.

Run: `case4_we_hold.sp`, tt, 125 degC, 3.0 V, and the same deck at ff,
-40 degC, 3.6 V (fastest driver). Each cell has its own wdrv and 10 fF of WBL.
The hold runs from WWL crossing 50 % falling to WE crossing 50 % falling; WE
has 0.5 ns edges. Loss is against the same WWL edge with a 10 ns hold,
100 ns after WWL falls. The ff variant:

    sed -e 's/mos_tt$/mos_ff/' -e 's/^\.temp 125/.temp -40/' \
        -e 's/^\.param vdd=3.0/.param vdd=3.6/' case4_we_hold.sp > case4_ff_cold.sp

Its retention column is not quoted: the deck's critical level is the tt one.

| WWL edges | hold | loss, tt, 125 degC, 3.0 V | retention, tt | loss, ff, -40 degC, 3.6 V |
|---|---|---|---|---|
| 0.5 ns | 0 ns | 0.004 mV | 3050 us | 0 mV |
| 0.5 ns | 0.5 ns | 0.004 mV | 3050 us | 0 mV |
| 2 ns | -0.75 ns | 1969 mV (bit lost) | 0 us | 2555 mV (bit lost) |
| 2 ns | 0 ns | 31.5 mV | 2954 us | 387 mV |
| 2 ns | 0.5 ns | 0.004 mV | 3031 us | 0 mV |
| 2 ns | 1 ns | 0.004 mV | 3031 us | 0 mV |

The same clock edge is a hold of 0 ns with 0.5 ns word-line edges and of
-0.75 ns with 2 ns edges. With the bench's 0.5 ns edges the driver's own delay
covers a same-edge drop, so a bench with those edges cannot show the fault.
With a 2 ns WWL fall the same-edge drop loses the bit at both corners, and a
hold of 0 ns still loses 387 mV at ff, -40 degC.

Rule. The minimum hold of WE and of DIN after WWL falls is 1 ns, from WWL
crossing 50 % falling to WE or DIN crossing 50 %, for a WWL fall of up to 2 ns.
Both benches end every write with WE and DIN changing exactly 1 ns after WWL
crosses 50 %, and the pattern bench ends at least one write per row with the
2 ns WWL fall. Liberty carries a hold constraint of WE and DIN[i] to each
WWL[j] falling, characterised at a 2 ns transition. The Verilog model flags a
WE or DIN change within 1 ns after WWL falls and makes the written bits X.

## Case 5: the pattern run budget

The plan budgets 6 minutes per pattern run of about 1.0 us on the extracted
tile. Its own measurement (section 6: 2 ns in 7.5 s with KLU on the 16 x 16
tile with RC) is 3.75 s per simulated ns: 62.5 minutes per 1.0 us, 1250
core-minutes for 20 runs, at least 156 minutes on 8 cores, beyond the
120-minute hard limit. A fine-stepped 40 ns of write and read in a retention
run costs 2.5 minutes against 1 budgeted. The unextracted array (section 8:
1.6 us in 13 minutes) is 8.1 minutes per us. The arithmetic of the case holds.

Not simulated: the RC-loaded array is not built.

Rule. Before pattern.sp and retention.sp are fixed, one run times 100 ns of a
row write and a row read on the extracted 16 x 16 tile: KLU, one thread, only
the measured vectors saved, the bench's time step. It records wall seconds per
simulated ns and peak memory. The pattern run needs at most 0.36 s per
simulated ns (6 minutes per 1.0 us); the retention run's fine windows need at
most 1 minute. RC reduction, saved vectors, time step and cycle length are
chosen from that rate, keeping every run and every cell of the pattern. Where
the rate still misses, the budget table of the plan takes the measured figure
and the overrun is listed as a miss.

## Verdicts

| case | verdict | part that carries the rule |
|---|---|---|
| 1 | not built yet | pattern and retention benches, datasheet, Verilog view |
| 2 | not built yet | retention bench, mismatch samples |
| 3 | not built yet | retention bench, mismatch samples included |
| 4 | not built yet | wdrv, both benches, Liberty, Verilog view |
| 5 | not built yet | timing run on the extracted tile, budget table |

## Decks

Every deck as committed runs at tt, 125 degC, 3.0 V, at schematic level. The
decks include `gc3t.spice`, the schematic that linret fills, in which SN is an
inner node (probed as `v(x<name>.sn)`).

| deck | cells | what it does |
|---|---|---|
| case1_read_sampling.sp | a ladder cell on 40 fF of RBL with rbl_pre and sense_inv; two hold cells; a sense_inv with its input tied to its output | finds the critical SN level of a 1 and of a 0, where the read margin is 100 mV, at both sampling instants; writes a 1 and a 0 over the opposite value (WWL high 10 ns, 50 % to 50 %), holds them 4 ms with WBL at the opposite data and all word lines low, and times each hold to each level |
| case3_hold_step.sp | one cell | writes a 0, then a 1 with WWL high 10 ns (falling through 50 % at 40.25 ns), WBL falling to 0 at 50 ns; reads SN 60 ns after WWL falls in three runs: tstep = tmax = 10 ps (fine), 1 us with the edge guide as the hold decks run (guided), 1 us with breakpoints from the PWL corners only (plain) |
| case3_write_before_hold.sp | three cells a, b, c | holds a 1 with WBL at 0 and all word lines low after WWL falls through 50 % at 1040.25 ns, for 40 ms; a is written over a 0 with WWL high 10 ns, b over a 0 with WWL high 1000 ns, c with WWL high from DC; WBL keeps the data 10 ns past the WWL edge in all three |
| case4_we_hold.sp | fourteen cells, each with its own wdrv and 10 fF of WBL | writes a 0, then a 1 with WWL high 10 ns (falling through 50 % at 40.25 ns); WE then falls (0.5 ns edge) a hold time after WWL's 50 % point, so wdrv pulls WBL to VSS; the 1 is then held with all word lines low |
| provisional_cells.sp | sense_inv, rbl_pre, wdrv | included by the decks; not a deck of its own |

The cells of case4_we_hold.sp:

| cells | WWL edges | hold, ns |
|---|---|---|
| f_same, f_h0p1, f_h0p25, f_h0p5, f_h1, f_h2, f_h10 | 0.5 ns (the bench's edges) | 0 (WE and WWL fall on the same clock edge), 0.1, 0.25, 0.5, 1, 2, 10 |
| s_same, s_h0, s_h0p5, s_h1, s_h1p5, s_h2, s_h10 | 2 ns (a slower word-line driver) | -0.75 (the same clock edge), 0, 0.5, 1, 1.5, 2, 10 |

DIN falling instead of WE gives the same WBL edge through the NAND, so the deck
moves WE only.

The figures each deck prints:

| deck | figure | unit | meaning |
|---|---|---|---|
| case1_read_sampling.sp | vm | V | VM of the sense inverter |
| case1_read_sampling.sp | crit1_20ns, crit1_100ns | V | critical SN of a 1, sampled 20 ns and 100 ns after RWL crosses 50 % |
| case1_read_sampling.sp | crit0_20ns, crit0_100ns | V | critical SN of a 0, at the same instants |
| case1_read_sampling.sp | sn1_start, sn0_start | V | SN of the hold cells 60 ns after WWL falls |
| case1_read_sampling.sp | sn1_end, sn0_end | V | SN of the hold cells at 4 ms |
| case1_read_sampling.sp | ret1_20ns, ret1_100ns, ret0_20ns, ret0_100ns | us | retention to each critical level |
| case3_hold_step.sp | sn_fine, sn_guided, sn_plain | V | SN 60 ns after WWL falls, from each run |
| case3_hold_step.sp | err_guided, err_plain | mV | the guided and the plain level less the fine one |
| case3_write_before_hold.sp | sn_dc | V | SN with WWL held high, no edge |
| case3_write_before_hold.sp | sn_a, sn_b, sn_c | V | SN 50 ns after WWL falls |
| case3_write_before_hold.sp | loss_a_200us | V | loss of cell a from then to 200 us after WWL falls |
| case3_write_before_hold.sp | ret_a, ret_b, ret_c | us | retention |
| case3_write_before_hold.sp | bound_a, bound_b, bound_c | flag | 1 where the cell held past the 40 ms window, so that its retention is a lower bound |
| case3_write_before_hold.sp | rate_a | mV/us | SN decay rate of cell a at its crossing, over +-20 us, or over the window's last 40 us where it held past the end |
| case4_we_hold.sp | hold_CELL | ns | the cell's hold |
| case4_we_hold.sp | sn_CELL | V | SN 100 ns after WWL falls |
| case4_we_hold.sp | loss_CELL | mV | loss against the same WWL edge with a 10 ns hold |
| case4_we_hold.sp | ret_CELL | us | retention |

In case1_read_sampling.sp and case4_we_hold.sp a retention equal to the hold
length (4000 us) means that SN did not cross the level, so it is a lower bound;
case3_write_before_hold.sp says so in its bound flags. In case4_we_hold.sp the crossing is searched
from the rising WWL edge of the write of the 1 on, so a bit lost before WWL's
50 % point prints a retention of 0 us.

## Runs

All six runs came from one command at commit f9cf9db, run from the repository
root with PY set to the Python of the project's virtual environment and RUNDIR
outside the repository:

    bash flow/review_runs.sh RUNDIR

The script built gc3t with `.venv/bin/python -m linret cell gc3t --out
RUNDIR/build` and ran each deck with `PDK=ihp-sg13g2 ngspice -b`, one thread
per run, four runs at once. It exited 0: every run exited 0 and printed its
figures, none without a value.

The ngspice version is the version line of `ngspice -v` (its first line is a
row of asterisks). The kit carries no version file: its changelog's newest
heading reads "[Unreleased] - 2024-10-14", and the header of cornerMOShv.lib
reads "Model: PSP 103.6, Revision: 210511". The kit's list of tested tools
names ngspice 43; these runs used ngspice-45.

| deck | corner | made by | commit | ngspice | kit (changelog; cornerMOShv.lib) | wall time |
|---|---|---|---|---|---|---|
| case1_read_sampling.sp | tt, 125 degC, 3.0 V | as committed | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 39 s |
| case1_ff.sp | ff, 125 degC, 3.0 V | sed from case1_read_sampling.sp | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 39 s |
| case3_hold_step.sp | tt, 125 degC, 3.0 V | as committed | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 1 s |
| case3_write_before_hold.sp | tt, 125 degC, 3.0 V | as committed | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 1 s |
| case4_we_hold.sp | tt, 125 degC, 3.0 V | as committed | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 10 s |
| case4_ff_cold.sp | ff, -40 degC, 3.6 V | sed from case4_we_hold.sp | f9cf9db | ngspice-45 | 2024-10-14; 210511 | 10 s |

At f9cf9db the hold decks of case 3 and case 4 timed against the critical level
of a stored 1 at 20 ns, tt, set in each deck at 0.826445 V, which the tt run of
case 1 printed. The decks now carry no level (`set crit1 = from_case1`, so a
deck run alone stops at its first measure). The script runs case 1 first, takes
crit1_20ns from its log and writes it into its copies of the case 3 and case 4
decks before it runs them, then checks each copy against the log. Both case 4
decks take the tt level, as before, so the ff deck's retention is still not
quoted.

### The preset on the inner storage node

The ladder cell's preset source is connected to the node name `xl.sn`. ngspice
accepts it and joins it to the cell's SN: the flattened netlist holds one node
`xl.sn`. A one-point check outside the decks showed the preset drives the node.
At tt, 125 degC, with RWL and RBL at 3.0 V and the preset at 1.0 V, the schematic
cell and the earlier hand-copied subcircuit, whose SN was a port driven by the
same source, drew the same read current from RBL, -9.09868 uA. With the preset
at 2.0 V and at 0.3 V, the read current of the schematic cell followed it:
-72.1 uA and -2.92 nA.

### Figures against the earlier runs

The earlier figures came from a hand-copied gc3t subcircuit with the sizes of
the record: MW 0.30/0.90, MS 1.00/1.00, MR 1.00/0.45 um. The earlier document
named neither the commit nor the tool versions of its runs.

No figure moved. Every figure in this document, and every figure derived from
them (the 0.205 V and 0.201 V shifts, 17 % and 15 %, 28 mV, 0.182 V, 436 us,
14 %, 0.475 V, 950 us, 0.082 V, 0.378 mV/us, 106 us, 4.0 mV and 0.01 mV), is
the same at the precision quoted as in the earlier document.

To compare beyond that precision, the earlier decks and subcircuit (commit
298f0fe) ran again with the same ngspice, kit and variants. They printed the
same 152 figures as the new runs, each to all the digits ngspice prints (six
significant digits): 13 for each case 1 run, 5 for the time-step deck, 9 for
the write-before-hold deck and 56 for each case 4 run.

### The decks on KLU with VSS on node 0 (runs V0 and V1)

After the design review's RK1 every deck here ties VSS to node 0 and selects
KLU (`.options klu`). `bash flow/review_runs.sh RUNDIR` ran the decks as they
were at 073c297 (run V0: the 0 V VSS source, Sparse 1.3) and as they are at
76c1db7 (run V1: VSS on node 0, KLU), each in a fresh clone on the same
machine, four runs at once. Both builds use the gc3t of the current record
(MS 1.00 / 1.50 um), not the cell of f9cf9db (MS 1.00 / 1.00 um).

| deck | V0, Sparse and the source, s | V1, KLU, s | figures that differ |
|---|---|---|---|
| case1_read_sampling.sp | 49 | 44 | sn1_end by 2 uV |
| case1_ff.sp | 51 | 45 | sn1_end, 8.2e-15 against 7.0e-15 V |
| case3_hold_step.sp | 2 | 1 | none |
| case3_write_before_hold.sp | 2 | 1 | sn_dc and sn_c by 10 uV |
| case4_we_hold.sp | 12 | 11 | none |
| case4_ff_cold.sp | 12 | 11 | none |

Every run exited 0 and every V1 log reads "Using KLU as Direct Linear
Solver". The script fails both runs alike, and for a reason that lies before
RK1: case 1 now prints a critical level of 0.909392 V for the current gc3t,
where case 3 and case 4 time against the 0.826445 V of f9cf9db's cell, and
case 3's cell holds a 1 past its 4 ms hold at tt, 125 degC, so its decay rate
has no value. The figures above this section stand as run at f9cf9db; run V2
below is the script as it is now.

### Case 1's level from the same run (run V2)

`bash flow/review_runs.sh RUNDIR` with JOBS=2, in a fresh clone of cb75944,
beside two sizing-study runs on six other cores, passed: every deck exited 0
and printed its figures, and case 3 and case 4 timed against the 0.909392 V
that case 1 printed in the same run. The build is the gc3t of the current
record (MS 1.00 / 1.50 um).

| deck | wall time, s |
|---|---|
| case1_read_sampling.sp | 98 |
| case1_ff.sp | 108 |
| case3_hold_step.sp | 2 |
| case3_write_before_hold.sp | 10 |
| case4_we_hold.sp | 28 |
| case4_ff_cold.sp | 22 |

Case 3 at tt, 125 degC, 3.0 V, beside the figures of f9cf9db (the cell of
MS 1.00 / 1.00 um, timed to 0.826 V):

| write of the 1 | SN 50 ns after WWL, V2 | retention, V2 (to 0.909 V) | retention at f9cf9db |
|---|---|---|---|
| over a 0, WWL high 10 ns | 2.006 V | 4016 us | 3050 us |
| over a 0, WWL high 1000 ns | 2.196 V | 4662 us | 3486 us |
| WWL high from DC | 2.501 V | 5661 us | >= 4000 us |
| SN with WWL held high, no edge | 2.543 V | | |

Every cell crossed inside the 40 ms window (bound flags 0). Cell a decays
at 0.264 mV/us at its crossing. A 1000 ns pulse adds 0.190 V and 646 us
(16 %), and a start from WWL high at DC adds 0.495 V and 1645 us, so the rule
of case 3 stands.

Case 4 at tt, 125 degC, 3.0 V, and at ff, -40 degC, 3.6 V (losses only, as
above):

| WWL edges | hold | loss, tt | retention, tt | loss, ff, -40 degC, 3.6 V |
|---|---|---|---|---|
| 0.5 ns | 0 ns | 0.002 mV | >= 4000 us | 0 mV |
| 0.5 ns | 0.5 ns | 0.002 mV | >= 4000 us | 0 mV |
| 2 ns | -0.75 ns | 1292 mV (bit lost) | 0 us | 2556 mV (bit lost) |
| 2 ns | 0 ns | 22.1 mV | 3909 us | 273 mV |
| 2 ns | 0.5 ns | 0.003 mV | 3985 us | 0 mV |
| 2 ns | 1 ns | 0.002 mV | 3985 us | 0 mV |

The same-edge drop still loses the bit at both corners with a 2 ns WWL fall,
and a hold of 0 ns still loses 273 mV at ff, -40 degC, while a hold of 0.5 ns
or more loses at most 0.003 mV, so the finding of case 4 stands as well.

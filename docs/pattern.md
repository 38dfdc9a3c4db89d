# The pattern bench

The pattern bench writes a checkerboard into the extracted gcram16 tile row by
row, reads it back row by row, then writes and reads its inverse. It measures
three rows of the specification at once: write_time (`pattern.write_ns`),
read_access (`pattern.read_ns`) and pattern_errors (`pattern.bit_errors`).
`signoff run signoff/gcram.toml` runs it at all 20 ends of those rows (the
five MOS corners, 3.0 and 3.6 V, -40 and 125 degC) on the tile as signoff
extracts it with wire resistance ("rc"), VSS on node 0, KLU, one thread.

You run it yourself with

    make sim                                                 # tt at the rows' four ends, four runs at once
    signoff sim signoff/gcram.toml pattern --corner ss --at vdd=3.0 --at temp=125   # one end

and signoff prints the figures; the run folder under build/signoff/ keeps the
deck, the log, the waveform files and bits.csv (every sampled DOUT against the
bit written).

## The sequence

| cycles | rows | data | length |
|---|---|---|---|
| 2 opening writes | the 8 even rows together, then the 8 odd rows together | the inverse checkerboard | 13 ns each |
| 16 writes | row 0 to row 15, 16 columns at once | checkerboard: a 1 where row + column is even | 13 ns each |
| 16 reads | row 0 to row 15 | | 27 ns each |
| 16 writes | row 0 to row 15 | the inverse | 13 ns each |
| 16 reads | row 0 to row 15 | | 27 ns each |

The run is 1308 ns. The opening writes put the inverse into every cell, so
that each of the 32 timed writes of a row flips all 16 of its cells: every
cell is written from a 0 to a 1 and from a 1 to a 0, stores each value once,
and sees its write bit line toggle while the other rows are written.

A write cycle raises WE and starts WWL 1 ns later. WWL is high exactly 10 ns
from its 50 % rise to its 50 % fall (0.5 ns edges), WE falls 0.5 ns after
WWL's 50 % fall, and DIN changes on the same edge as WE, so both are held
exactly the 0.5 ns minimum. A read cycle releases PRE_N, raises RWL 1 ns
later, samples every DOUT and RBL 20 ns after RWL crosses 50 %, drops RWL and
then turns the precharge back on for 4 ns. A read and a write never overlap:
a full-swing write bit line beside a floating read bit line would move it by
an estimated 0.2 to 0.4 V, which no bench measures. The datasheet and the
Verilog view, when they are built, must state the same rule (pending rows
linret:view:datasheet and linret:view:verilog).

The deck is generated: `python -m linret.post.pattern --deck >
benches/pattern.sp` writes it, and a test holds the committed deck to the
generator. `--rows 0,15 --tmax 0.5` writes a shorter deck over fewer rows with
another step cap, which the step-cap study uses.

## What it prints

The post script (`python -m linret.post.pattern`) reads the run's waveform
files and prints:

| figure | what it is |
|---|---|
| bit_errors | sampled DOUT pins that differ from the bit written, over all 512 reads |
| write_ns | the slowest write of the 512 timed writes: WWL 50 % to SN at 90 % of its swing from its initial level to its write level |
| write1_ns, write0_ns | the slowest write of a 1 and of a 0 |
| read_ns | the slowest read of a 1, over all 256: RWL 50 % to DOUT 50 % |
| margin1_v, margin0_v | the least read margin of a 1 (VM - V(RBL)) and of a 0 (V(RBL) - VM) at the sampling instant |
| vm_v | VM of sense_inv, from a copy in the deck with its input on its output |
| level1_v | the write level of a 1: the source level at which one MW, gate and drain at VDD, body at VSS, carries 100 nA x W/L |
| sn_fall1_v | the lowest SN of a 1 when its WWL falls |
| writes_timed, reads_sampled | 512 and 512 |

It also names the cell of the slowest write and read. The write level of a 0
is VSS. The post script finds the write level of a 1 by a DC sweep of one MW
of gc3t's record alone, its source from VDD/2 to VDD in 5 mV steps, in a small
deck of its own (level.sp in the run folder) on the models, corner,
temperature and supply that signoff wrote at the head of the run's deck, so
that the tile is not solved at each point.

Every storage node of the 256 cells is timed, not only the four corner cells.
The read margins come from the labelled RBL nets; the other cells of a
column hold the checkerboard, not the data that helps an error most, so the
worst-case margins remain the column study's.

Two cases fail the run with one line instead of printing a figure:

- a write that has not reached 90 % when WWL falls, for example (from a
  made-up waveform of the tests)
  `R15C4: the write of a 1 has reached 1.705 V when WWL15 falls, short of its 90 % level 1.710 V`;
  the pulse length is never printed as the write time, because 10.0 ns would
  pass the 10 ns row;
- a read of a 1 whose DOUT has not crossed 50 % at the sampling instant.

A missing, empty or garbled waveform file fails the same way. The tests
(tests/test_pattern_bench.py) plant each of these cases in made-up waveforms,
with one bit error, a write just before and just after WWL's fall, a read just
inside and just past 20 ns, and the slower of two writes and of two reads in
both orders.

## Results at the 20 ends

Every end meets all three rows, with no bit error in 512 reads:

| row | limit | worst | where | slowest cell |
|---|---|---|---|---|
| write_time (`pattern.write_ns`) | at most 10 ns | 2.081 ns | ss, 3.0 V, 125 degC | R14C1, a write of a 1 |
| read_access (`pattern.read_ns`) | at most 20 ns | 1.056 ns | ss, 3.0 V, 125 degC | R1C0 |
| pattern_errors (`pattern.bit_errors`) | 0 | 0 | every end | |

The least read margins are 1.371 V for a 1 (fs, 3.0 V, -40 degC, where VM is
lowest) and 1.441 V for a 0 (sf, 3.0 V, 125 degC).

| end | write_ns | write1_ns | write0_ns | read_ns | margin1_v | margin0_v | bit_errors | slowest write, read | transient, s |
|---|---|---|---|---|---|---|---|---|---|
| ff_temp_-40_vdd_3.0 | 0.975 | 0.975 | 0.295 | 0.471 | 1.430 | 1.560 | 0 | R14C1 0->1, R1C0 | 1500 |
| ff_temp_-40_vdd_3.6 | 0.836 | 0.836 | 0.274 | 0.351 | 1.749 | 1.836 | 0 | R14C1 0->1, R1C0 | 1564 |
| ff_temp_125_vdd_3.0 | 1.985 | 1.985 | 0.466 | 0.752 | 1.503 | 1.491 | 0 | R15C2 0->1, R1C0 | 1453 |
| ff_temp_125_vdd_3.6 | 1.679 | 1.679 | 0.414 | 0.603 | 1.809 | 1.783 | 0 | R15C2 0->1, R1C0 | 1503 |
| fs_temp_-40_vdd_3.0 | 0.992 | 0.992 | 0.297 | 0.494 | 1.371 | 1.618 | 0 | R0C1 0->1, R1C0 | 1419 |
| fs_temp_-40_vdd_3.6 | 0.851 | 0.851 | 0.279 | 0.388 | 1.674 | 1.911 | 0 | R0C1 0->1, R1C0 | 1435 |
| fs_temp_125_vdd_3.0 | 2.006 | 2.006 | 0.471 | 0.856 | 1.447 | 1.539 | 0 | R15C2 0->1, R1C0 | 1349 |
| fs_temp_125_vdd_3.6 | 1.695 | 1.695 | 0.431 | 0.655 | 1.740 | 1.848 | 0 | R15C2 0->1, R1C0 | 1393 |
| sf_temp_-40_vdd_3.0 | 1.023 | 1.023 | 0.309 | 0.600 | 1.480 | 1.508 | 0 | R14C1 0->1, R1C0 | 1485 |
| sf_temp_-40_vdd_3.6 | 0.879 | 0.879 | 0.287 | 0.443 | 1.807 | 1.776 | 0 | R0C1 0->1, R1C0 | 1527 |
| sf_temp_125_vdd_3.0 | 2.054 | 2.054 | 0.477 | 0.920 | 1.550 | 1.441 | 0 | R14C1 0->1, R1C0 | 1465 |
| sf_temp_125_vdd_3.6 | 1.729 | 1.729 | 0.447 | 0.673 | 1.861 | 1.728 | 0 | R15C2 0->1, R1C0 | 1462 |
| ss_temp_-40_vdd_3.0 | 1.042 | 1.042 | 0.312 | 0.659 | 1.423 | 1.561 | 0 | R5C2 0->1, R1C0 | 1476 |
| ss_temp_-40_vdd_3.6 | 0.897 | 0.897 | 0.290 | 0.476 | 1.735 | 1.847 | 0 | R0C1 0->1, R1C0 | 1499 |
| ss_temp_125_vdd_3.0 | 2.081 | 2.081 | 0.487 | 1.056 | 1.495 | 1.480 | 0 | R14C1 0->1, R1C0 | 1466 |
| ss_temp_125_vdd_3.6 | 1.756 | 1.756 | 0.454 | 0.784 | 1.794 | 1.784 | 0 | R15C2 0->1, R1C0 | 1465 |
| tt_temp_-40_vdd_3.0 | 1.001 | 1.001 | 0.305 | 0.527 | 1.425 | 1.564 | 0 | R1C2 0->1, R1C0 | 1472 |
| tt_temp_-40_vdd_3.6 | 0.863 | 0.863 | 0.283 | 0.417 | 1.739 | 1.845 | 0 | R1C2 0->1, R1C0 | 1460 |
| tt_temp_125_vdd_3.0 | 2.027 | 2.027 | 0.478 | 0.879 | 1.498 | 1.491 | 0 | R15C2 0->1, R1C0 | 1432 |
| tt_temp_125_vdd_3.6 | 1.709 | 1.709 | 0.440 | 0.663 | 1.800 | 1.789 | 0 | R15C2 0->1, R1C0 | 1470 |

An end is named by its MOS corner, temperature and supply; "transient" is the
seconds that ngspice gives the transient, with 8 runs at once on the 8 cores.
Run: `bash .ci/run` in a fresh clone of be21a4d (run CI2); the table is
`flow/pattern_figures.py build/signoff/gcram/spec/pattern --table` on its run
folders.

Since a3daab6 the tile's supply is drawn as a tree (page "The gcram16 tile",
section Supply network). Run CI7 at 31418da, with the tree's VDD redrawn,
repeats every figure of this table within 1 %, or better, except write0_ns
at sf, 3.0 V, 125 degC (+1.26 %, 6 ps), with no bit error; run CI5 at
a3daab6 did the same but for write0_ns at two ends. That page gives CI7's
table and the comparison.

![Row 14 at ss, 3.0 V, 125 degC: the write of a 1 into R14C1 and its read](pattern_row.png)

The slowest write of run CI2 and its read, at ss, 3.0 V, 125 degC. WBL1
settles 0.38 ns before WWL14 crosses 50 %, and SN creeps on toward the write
level until WWL falls. In the read, RBL1 falls through VM within about 1 ns
and DOUT1 holds high at the sampling instant (the grey line). DOUT rings by
up to 0.08 V after its fall at the 0.2 ns step cap; the 10 ps run of the
step-cap study shows no such ringing, and it comes after the sampling instant,
so it touches no figure.

![The bits read against the bits written at every end](pattern_map.png)

Each panel is one end: the checkerboard as read back (left) and its inverse
as read back (right), white for a 1. A bit read wrong would show grey in a red
box. Both pictures are `flow/pattern_figures.py build/signoff/gcram/spec/pattern
--row-run ss_temp_125_vdd_3.0 --row 14 --column 1 --made-by "..." --out docs`
on the run folders of CI2.

## Second simulation: the column study

At ss, 3.0 V, 125 degC the tile and the extracted 16-cell column of the
column study (run K3, the KLU rerun of C3) compare as follows:

| figure | column | tile | difference |
|---|---|---|---|
| write_ns (a write of a 1) | 1.87 ns | 2.081 ns | +11.3 % |
| writes of a 1 over a 0 written 16 to 198 ns before (the checkerboard) | | 1.893 to 1.909 ns | +1.2 to +2.1 % |
| writes of a 1 over a 0 held about 630 ns (the inverse) | | 2.063 to 2.081 ns | +10.3 to +11.3 % |
| read_ns | 0.98 ns | 1.056 ns | +7.8 % |

The write differs by more than 10 %, and the tile's own writes show why. The
checkerboard's writes of a 1 start from the 0 that the opening writes left 16
to 198 ns earlier, at -0.152 to -0.166 V. The inverse's writes start from the
0 that the checkerboard wrote 630 ns earlier, with the 16 reads in between,
and that 0 has come up to -0.003 to -0.017 V. The 90 % point of the write then
lies about 15 mV higher, on the slow tail of the charge, where MW conducts
only weakly. The column study wrote its 1s 10 to 50 ns after their 0, as the
checkerboard does, and the checkerboard's writes agree with it within 2.1 %.
Why a held 0 rises toward VSS was not studied.

The word line adds nothing measurable: in one row the far cells (column 0)
and the near ones (column 14 or 15) write within 6 ps of each other (row 0:
1.894 and 1.900 ns for columns 0 and 14, 2.070 and 2.065 ns for columns 1 and
15). Read access is 7.8 % slower on the tile, within the 10 %.

These figures are from run CI2 (ss_temp_125_vdd_3.0): the start levels and the
two groups of writes were read from its waveform files with the post script's
functions.

## Hand calculation: read access

Read access against C_RBL x dV / I_read on column 5 of the extracted tile, as
the column study did for the column, at ss, 3.0 V, 125 degC. C_RBL is read
from the run's extracted netlist: every capacitor from a piece of RBL[5] to
another net, Cox W L of sense_inv's two gates, and the drain junctions on RBL
from the kit's junction parameters at the mean level of the swing. I_read is
the mean current of MR and MS in series, MS's gate at the level of R0C0's SN
as its read of a 1 starts, over RBL from VM to VDD.

| part | value |
|---|---|
| C_RBL, wiring (extracted capacitors) | 22.53 fF |
| C_RBL, gates on RBL (Cox W L) | 6.87 fF |
| C_RBL, drain junctions on RBL | 4.36 fF |
| C_RBL, total | 33.76 fF |
| dV = VDD - VM | 1.505 V |
| I_read, mean from VM to VDD | 40.5 uA |
| C_RBL x dV / I_read | 1.253 ns |
| read access, simulated (slowest read of column 5, R1C5) | 1.051 ns |
| simulated / hand | 0.84 |

The two agree well within the factor of 2 that the check allows. The tile's
RBL carries 22.53 fF of wiring against the column's 20.04 fF. Run: `signoff sim
signoff/gcram.toml pattern --corner ss --at vdd=3.0 --at temp=125` at
531e37d (run A1 below), then `python -m linret.bench.pattern FOLDER --vdd 3.0
--hand` on its run folder.

## Run time

A run simulates 1308 ns. Measured on this machine, one ngspice thread a run:

| run | beside it | end | transient | whole run |
|---|---|---|---|---|
| A1, `signoff sim ... --corner ss --at vdd=3.0 --at temp=125` at 531e37d | nothing | ss, 3.0 V, 125 degC | 1231 s | 1245 s |
| `make sim` at 531e37d | the 3 other tt ends | tt, 3.0 and 3.6 V, -40 and 125 degC | | 1506 s for the whole make, build and extraction included |
| CI2, `bash .ci/run` at be21a4d | 7 other runs | all 20 | 1349 to 1564 s | 1473 to 1720 s |
| CI2 | 7 other runs | ss, 3.0 V, 125 degC | 1466 s | 1631 s |
| CI5, `bash .ci/run` at a3daab6, the supply drawn as a tree | 7 other runs | all 20 | 382 to 433 s | |
| CI7, `bash .ci/run` at 31418da, the tree with its VDD redrawn | 7 other runs | all 20 | 393 to 554 s | |

Alone, a run costs 0.94 s of transient per simulated ns; beside seven others
it costs 19 % more. CI2's runs still held the two DC sweeps that solved the
whole tile at each point, which account for most of the 122 to 187 s between
transient and whole run; the runs since take about 15 s outside the transient.

The plan (section 8) put a pattern run's floor at 1.04 us of simulated time
and its cost at 3.5 to 6 minutes, at an estimated 0.2 to 0.35 s per ns. This
deck simulates 1308 ns: two opening writes make every timed write flip its
cell, each write cycle keeps WE up 1 ns before WWL and low 1 ns between
writes, and each read restores RBL for 4 ns. A run takes 21 minutes alone,
about 3.5 times the plan's upper figure. The step cap takes a factor of 1.7 over
a 1 ns cap (section "Step cap"), and each Newton iteration on the extracted
tile costs 55 ms alone and 61 to 66 ms beside seven others (docs/ci.md,
section "Against the plan's budget"). The supply network of a3daab6 brings an
iteration to 17.0 ms alone (run S3 of the tile page) and a run in CI5 to 382
to 433 s of transient; that of 31418da to 17.6 ms (run S4) and 393 to 554 s
in CI7.

## Step cap

Most of a run's time steps wait for the sampling instant, so the step cap
(ngspice's tmax) sets much of its cost. The study ran rows 0 and 15 of the
same sequence (188 ns: 6 writes, 4 reads) at ss, 3.0 V, 125 degC, on the
extracted tile, once for each cap, all at once on one core each, and compared
every write and read delay with a run at a 10 ps cap:

| step cap, ns | write_ns | change | read_ns | change | largest change of one write | of one read | transient, s | points | iterations |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 2.0779 | +0.00 % | 1.0630 | +0.00 % | 0.00 % (R0C0 0->1) | 0.00 % (R0C0) | 2939.3 | 19026 | 44599 |
| 0.1 | 2.0717 | -0.30 % | 1.0566 | -0.61 % | 1.34 % (R0C15 1->0) | 0.61 % (R15C0) | 312.6 | 2104 | 5419 |
| 0.2 | 2.0670 | -0.52 % | 1.0552 | -0.74 % | 5.28 % (R0C15 1->0) | 0.74 % (R15C0) | 207.5 | 1151 | 3333 |
| 0.5 | 2.0513 | -1.28 % | 1.1241 | +5.74 % | 5.08 % (R15C1 1->0) | 9.97 % (R0C0) | 150.2 | 710 | 2366 |
| 1 | 2.0892 | +0.55 % | 1.1383 | +7.08 % | 5.09 % (R15C14 1->0) | 10.09 % (R0C1) | 122.0 | 576 | 2058 |

The bench keeps 0.2 ns, the coarsest cap at which both write_ns and read_ns
stay within 1 % of the 10 ps run. At 0.5 ns and above, read access grows by 6
to 7 %: the steps stay long through the fall of RBL. The fast writes of a 0
(about 0.47 ns) move by up to 5.3 % (25 ps) at 0.2 ns and 1.3 % at 0.1 ns,
but they lie far below the slowest write of a 1, which sets write_ns.

Tightening trtol did not pay. With trtol = 1, the 1 ns cap left read_ns
1.8 % and the 0.5 ns cap 1.5 % above the 10 ps run, at about the cost of the
0.2 ns cap (197 and 215 s of transient against 208 s); trtol = 2 at 1 ns left
it 3.6 % above. These are probes: the 1 ns run's deck with `.option trtol=N`
and the cap edited, run by hand with ngspice beside the study.

Runs: `flow/step_cap.sh DIR` made the 0.01, 0.1, 0.5 and 1 ns runs through
`signoff sim`, started from the working tree just before 3fd1c75. That first
version of the script looked for the finished runs under the wrong folder name
in its last step, which 3fd1c75 has mended, and its decks saved no WBL and
stopped all runs at 188.05 ns (the generator now stops the 10 ps deck at
188.005 ns). The 0.2 ns run is the 1 ns run's deck with its cap edited, run by
hand; `python -m linret.bench.pattern --deck --rows 0,15 --tmax 0.2` writes the
same deck but for the saved WBL vectors. The table is
`python -m linret.bench.step_cap DIR --vdd 3.0` on the five runs, and 0.2 ns
has been added to the script's caps since.

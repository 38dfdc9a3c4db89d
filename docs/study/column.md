# Column study: write, read and hold of one 16-cell column

This study characterises the column as the tile will use it: one wdrv, 16
gc3t stacked on its bit lines, one rbl_pre and one sense_inv, drawn as the
study cell `column` (page "Column periphery", docs/periphery.md). The gc3t
record is the one of commit 5a5caba, unchanged at adf198b where this work
started (write W/L 0.30/0.90 um, storage 1.00/1.50 um, read 1.00/0.45 um, no
extra capacitance). The periphery records are those drawn at 4091e9c.

Every figure comes from the benches in benches/column/, run by `signoff sim`
on the column's schematic netlist and on its extracted netlist (Magic, "rc",
as signoff/gcram.toml asks for the column), with ngspice's KLU solver and VSS
on node 0. Each bench runs at tt, 3.3 V,
27 degC and at the five MOS corners at both ends of the supply (3.0 and 3.6 V)
and of the temperature (-40 and 125 degC): 21 points.

## Result

| figure | limit or use | worst, schematic | worst, extracted | where (extracted) | run |
|---|---|---|---|---|---|
| write time, DR9r, WWL high 10 ns | write_time <= 10 ns | 1.74 ns | 1.87 ns | 0 -> 1, ss, 3.0 V, 125 degC | K3 |
| write 1 -> 0 | write_time <= 10 ns | 0.43 ns | 0.46 ns | ss, 3.0 V, 125 degC | K3 |
| SN 2 ns after a 10 ns write of a 1 | start of every retention hold | 1.871 V | 1.867 V | ss, 3.0 V, -40 degC | K3 |
| read access, RWL 50 % to DOUT 50 % | read_access <= 20 ns | 0.53 ns | 0.98 ns | ss, 3.0 V, 125 degC | K3 |
| read margin of a 1 at 20 ns | retention ends at 100 mV | 1.371 V | 1.371 V | fs, 3.0 V, -40 degC | K3 |
| read margin of a 0 at 20 ns | retention ends at 100 mV | 1.445 V | 1.477 V | sf, 3.0 V, 125 degC | K3 |
| read errors at the sampling instant | 0 | 0 | 0 | | K3 |
| VM of sense_inv (VIN = VOUT; the transfer curve agrees within 0.01 mV) | | 1.371 to 1.861 V | 1.371 to 1.861 V | fs, 3.0 V, -40 degC to sf, 3.6 V, 125 degC | K3 |
| least hold of WE and DIN after WWL falls | at most 10 mV lost on a 1 | 0.20 ns | 0.10 ns | ff, 3.6 V, -40 degC | K3 |
| step time, extracted, one thread, KLU | the plan's budget | | 0.0101 to 0.0133 s/ns | tt, 3.3 V, 27 degC, run alone | K3, C3, C2 |

The column meets write_time and read_access at every point with wide margins:
the slowest write takes 19 % of the 10 ns limit and the slowest read 5 % of
the 20 ns limit.

**The minimum hold of WE and DIN after WWL falls is 0.5 ns.** The least hold
that the runs show is 0.20 ns (schematic, tt, 3.6 V, 125 degC, 2 ns WWL fall;
found by run C1 and again by C3 and K3), and 0.5 ns leaves 0.3 ns for mismatch, which
this study did not simulate. This replaces the provisional 1 ns. The write and
read benches hold WE and DIN for exactly 0.5 ns.

## The benches

| bench | deck | what it does | post script prints |
|---|---|---|---|
| column_write | benches/column/write.sp | writes 0 into all 16 cells at once, then 0 -> 1 and 1 -> 0 into row 0 and into row 15, each with WWL high exactly 10 ns (50 % to 50 %, 0.5 ns edges) and WE and DIN held 0.5 ns after the fall; sweeps one MW alone for the write level of a 1, the gate of a second MW at VSB = 0 and 1 V, and SN against the leakage of MW, MS and MR | write1_ns, write0_ns and their bound flags, level1_v, sn_fall1_v, sn_end1_v, sn_dc1_v, reach_dc1_pct, vt0_v, vt_vsb1_v, gamma, level_hand_v |
| column_read | benches/column/read.sp | writes the data with the same pulses and reads row 0 and row 15 as a 1 with the other 15 cells at 0, then as a 0 with the other 15 cells at 1; RBL precharged while PRE_N is low; VM from a second sense_inv with its input on its output, and again from a third one's transfer curve; the read current of MR and MS from a DC sweep | read_ns, read_bound, margin1_v, margin0_v, vm_v, vm_vtc_v, read_errors, iread_ua, step_s_per_ns |
| column_hold | benches/column/hold.sp | writes a 1 into row 0 with WWL falling in 0.5 ns and in 2 ns, and drops WE and DIN together at holds from -0.5 to 2 ns after WWL's 50 % fall, against a 10 ns reference; one more write and MW's threshold for the hand estimate | hold_ns, hold_fall0p5_ns, hold_fall2_ns, the loss at each, hold_below_sweep, hold_hand_ns, mw_off_ns, wdrv_delay_ns |

The post script is `python -m linret.post.column write|read|hold`, with tests
in tests/test_column_bench.py. It reads the files that the deck wrote into
signoff's run folder.

- Write time follows the revised definition (design review DR9r): from WWL's
  50 % rise to SN at 90 % of the swing from its initial level to its write
  level. The write level of a 1 is the source level at which one MW of the
  cell's W and L, gate and drain at VDD, carries 100 nA x W/L (sweep from
  VDD/2 to VDD in 5 mV steps). A write that has not crossed when WWL falls is
  printed as the pulse length with its bound flag set, and a sweep with no
  crossing fails the run with one line.
- The figure is the greater of row 0 (next to wdrv) and row 15 (at the far end
  of WBL).
- The share of the swing to the leakage-balanced DC level at the WWL fall is
  information only. The DC level comes from a sweep of SN on MW, MS and MR with
  WWL, WBL and RBL high and RWL low, where the current on SN changes sign. A DC
  operating point did not serve at -40 degC, where the balancing currents lie
  below 1 fA and ngspice can settle SN anywhere inside its current tolerance.
- The read margin is taken at the sampling instant, 20 ns after RWL crosses
  50 %: VM - V(RBL) for a stored 1 and V(RBL) - VM for a stored 0. A stored 1
  discharges RBL fully within that time, so its margin equals VM.
- Every deck ties VSS to node 0 and runs on KLU, the solver that
  signoff/gcram.toml sets for every run. Up to run C3 the decks fed VSS
  through a 0 V source, and the write and hold decks selected Sparse 1.3
  because KLU stopped or crawled on them (run K1). Section "KLU rerun" gives
  the cause and run K3 beside C3.

## Write time (extracted, run K3)

| corner | 0 -> 1, ns | 1 -> 0, ns | write level of a 1, V | SN at WWL fall, V | SN 2 ns later, V | share of the DC swing, % | DC level, V |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | 1.15 | 0.32 | 2.258 | 2.240 | 2.205 | 83.3 | 2.729 |
| tt, 3 V, -40 degC | 0.94 | 0.27 | 1.960 | 1.951 | 1.920 | 68.9 | 2.900 |
| tt, 3 V, 125 degC | 1.83 | 0.44 | 2.067 | 2.032 | 2.001 | 81.4 | 2.543 |
| tt, 3.6 V, -40 degC | 0.82 | 0.25 | 2.483 | 2.472 | 2.435 | 74.8 | 3.364 |
| tt, 3.6 V, 125 degC | 1.57 | 0.41 | 2.587 | 2.549 | 2.512 | 84.5 | 3.052 |
| ss, 3 V, -40 degC | 0.97 | 0.28 | 1.908 | 1.900 | 1.867 | 68.8 | 2.831 |
| ss, 3 V, 125 degC | 1.87 | 0.46 | 2.016 | 1.982 | 1.949 | 81.2 | 2.488 |
| ss, 3.6 V, -40 degC | 0.85 | 0.26 | 2.428 | 2.418 | 2.379 | 76.2 | 3.226 |
| ss, 3.6 V, 125 degC | 1.60 | 0.42 | 2.533 | 2.496 | 2.457 | 84.5 | 2.993 |
| ff, 3 V, -40 degC | 0.91 | 0.27 | 2.014 | 2.005 | 1.974 | 69.9 | 2.933 |
| ff, 3 V, 125 degC | 1.80 | 0.43 | 2.120 | 2.085 | 2.054 | 81.5 | 2.599 |
| ff, 3.6 V, -40 degC | 0.79 | 0.25 | 2.540 | 2.528 | 2.492 | 74.2 | 3.468 |
| ff, 3.6 V, 125 degC | 1.54 | 0.39 | 2.643 | 2.604 | 2.568 | 84.5 | 3.112 |
| sf, 3 V, -40 degC | 0.96 | 0.28 | 1.934 | 1.926 | 1.893 | 68.7 | 2.874 |
| sf, 3 V, 125 degC | 1.85 | 0.45 | 2.041 | 2.007 | 1.975 | 81.3 | 2.515 |
| sf, 3.6 V, -40 degC | 0.83 | 0.26 | 2.456 | 2.445 | 2.407 | 75.3 | 3.303 |
| sf, 3.6 V, 125 degC | 1.58 | 0.41 | 2.560 | 2.522 | 2.485 | 84.5 | 3.022 |
| fs, 3 V, -40 degC | 0.93 | 0.27 | 1.987 | 1.978 | 1.947 | 69.4 | 2.917 |
| fs, 3 V, 125 degC | 1.82 | 0.44 | 2.094 | 2.059 | 2.027 | 81.4 | 2.571 |
| fs, 3.6 V, -40 degC | 0.80 | 0.25 | 2.511 | 2.500 | 2.463 | 74.3 | 3.422 |
| fs, 3.6 V, 125 degC | 1.56 | 0.40 | 2.615 | 2.577 | 2.540 | 84.5 | 3.082 |

Every write crossed 90 % before WWL fell, so no figure is a bound. At every
corner and supply the 125 degC write is the slower one. The extracted writes
are 4 to 7.3 % slower than the schematic ones (WBL's wire and the cells' drain
capacitance).
The sizing study gave 1.94 ns for one extracted cell with 40 fF of WBL at ss,
3.0 V, 125 degC (run R4); the column's 1.87 ns agrees.

SN at the WWL fall lies 8 to 39 mV under the write level of a 1, so a 10 ns
pulse writes a 1 to within 2 % of the level. WWL's fall then couples SN down
by another 31 to 39 mV. Every retention hold starts from the "SN 2 ns later"
column: 1.867 V at ss, 3.0 V, -40 degC is the lowest start.

## Read (extracted, run K3)

| corner | access, ns | margin of a 1, V | margin of a 0, V | VM, V | VM from the transfer curve, V | errors | step, s/ns |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | 0.54 | 1.607 | 1.720 | 1.607 | 1.607 | 0 | 0.0101 |
| tt, 3 V, -40 degC | 0.50 | 1.425 | 1.598 | 1.425 | 1.425 | 0 | 0.0102 |
| tt, 3 V, 125 degC | 0.83 | 1.498 | 1.529 | 1.498 | 1.498 | 0 | 0.0108 |
| tt, 3.6 V, -40 degC | 0.37 | 1.739 | 1.886 | 1.739 | 1.739 | 0 | 0.0105 |
| tt, 3.6 V, 125 degC | 0.63 | 1.800 | 1.831 | 1.800 | 1.800 | 0 | 0.0105 |
| ss, 3 V, -40 degC | 0.61 | 1.423 | 1.598 | 1.423 | 1.423 | 0 | 0.0102 |
| ss, 3 V, 125 degC | 0.98 | 1.495 | 1.530 | 1.495 | 1.495 | 0 | 0.0108 |
| ss, 3.6 V, -40 degC | 0.44 | 1.735 | 1.890 | 1.735 | 1.735 | 0 | 0.0104 |
| ss, 3.6 V, 125 degC | 0.72 | 1.794 | 1.836 | 1.794 | 1.794 | 0 | 0.0108 |
| ff, 3 V, -40 degC | 0.43 | 1.430 | 1.595 | 1.430 | 1.430 | 0 | 0.0103 |
| ff, 3 V, 125 degC | 0.70 | 1.503 | 1.524 | 1.503 | 1.503 | 0 | 0.0105 |
| ff, 3.6 V, -40 degC | 0.32 | 1.749 | 1.878 | 1.749 | 1.749 | 0 | 0.0103 |
| ff, 3.6 V, 125 degC | 0.54 | 1.809 | 1.822 | 1.809 | 1.809 | 0 | 0.0118 |
| sf, 3 V, -40 degC | 0.54 | 1.480 | 1.542 | 1.480 | 1.480 | 0 | 0.0104 |
| sf, 3 V, 125 degC | 0.86 | 1.550 | 1.477 | 1.550 | 1.550 | 0 | 0.0107 |
| sf, 3.6 V, -40 degC | 0.38 | 1.807 | 1.817 | 1.807 | 1.807 | 0 | 0.0103 |
| sf, 3.6 V, 125 degC | 0.64 | 1.861 | 1.769 | 1.861 | 1.861 | 0 | 0.0105 |
| fs, 3 V, -40 degC | 0.47 | 1.371 | 1.653 | 1.371 | 1.371 | 0 | 0.0101 |
| fs, 3 V, 125 degC | 0.79 | 1.447 | 1.580 | 1.447 | 1.447 | 0 | 0.0103 |
| fs, 3.6 V, -40 degC | 0.36 | 1.674 | 1.953 | 1.674 | 1.674 | 0 | 0.0102 |
| fs, 3.6 V, 125 degC | 0.60 | 1.740 | 1.892 | 1.740 | 1.740 | 0 | 0.0107 |

sense_inv's VM lies between 45.7 % (fs, 3.0 V, -40 degC) and 51.7 % (sf,
3.6 V, 125 degC) of VDD, and the transfer curve of a third inverter gives the
same VM within 0.01 mV at every point, so both values keep more than 1.37 V of margin at the
sampling instant. The fs corner (fast NMOS, slow PMOS) pulls VM lowest, which
makes the 1 the tighter value there, and sf does the same for the 0. The
extracted read takes 1.8 to 2.1 times the schematic time (0.98 against 0.53 ns
at ss, 3.0 V, 125 degC), as RBL carries 20 fF of wiring capacitance that the
schematic lacks.

The step column is the wall time of the transient (ngspice, one thread, KLU,
0.1 ns step) divided by the simulated 280 ns. Only the typical point ran
alone: 0.0101 s/ns in run K3, 0.0106 s/ns in run C3 and 0.0133 s/ns in run
C2, so take about 0.012 s/ns with 30 % spread between runs. The other 20 ran eight at a time on an
8-core machine, so their wall times include that load and are not clean step
times.

The plan's budget (section 8) rests on 0.13 to 0.15 s/ns for 256 extracted
cells, 880 MOS, at the same step. The read deck holds 63 MOS (the column's 57,
the two VM inverters and the two read-current devices), so 0.0101 to 0.0133
s/ns is 1.6e-4 to 2.1e-4 s/ns per MOS against the plan's 1.5e-4 to 1.7e-4.
Scaled by device count, the tile's 16 columns (912 MOS) would take 0.15 to
0.19 s/ns, up to 1.3 times the plan's figure. Device count is only a rough measure: the fixed cost of each
step weighs more in a run of 61 devices, and the wider RC network weighs more
in the tile. The tile's own run (row linret:review6:case5) replaces this
estimate.

## Hold of WE and DIN after WWL falls (run K3)

The bench drops WE and DIN together, the worst case, since either one takes
WBL to VSS through wdrv. The least hold is the shortest swept hold from which
every longer hold loses at most 10 mV on the stored 1 against a 10 ns hold.

| corner | least hold, extracted, ns | at a 0.5 ns fall | at a 2 ns fall | by hand, extracted, ns | least hold, schematic, ns | by hand, schematic, ns |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | -0.10 | -0.40 | -0.10 | 0.43 | 0.10 | 0.50 |
| tt, 3 V, -40 degC | -0.10 | -0.40 | -0.10 | 0.35 | 0.00 | 0.42 |
| tt, 3 V, 125 degC | -0.20 | -0.50 | -0.20 | 0.42 | 0.00 | 0.51 |
| tt, 3.6 V, -40 degC | 0.00 | -0.40 | 0.00 | 0.45 | 0.10 | 0.52 |
| tt, 3.6 V, 125 degC | 0.00 | -0.40 | 0.00 | 0.51 | 0.20 | 0.59 |
| ss, 3 V, -40 degC | -0.20 | -0.50 | -0.20 | 0.29 | 0.00 | 0.37 |
| ss, 3 V, 125 degC | -0.30 | -0.50 | -0.30 | 0.35 | 0.00 | 0.46 |
| ss, 3.6 V, -40 degC | -0.10 | -0.40 | -0.10 | 0.40 | 0.10 | 0.47 |
| ss, 3.6 V, 125 degC | -0.10 | -0.50 | -0.10 | 0.46 | 0.10 | 0.55 |
| ff, 3 V, -40 degC | -0.10 | -0.40 | -0.10 | 0.41 | 0.10 | 0.47 |
| ff, 3 V, 125 degC | -0.10 | -0.50 | -0.10 | 0.48 | 0.10 | 0.56 |
| ff, 3.6 V, -40 degC | 0.10 | -0.30 | 0.10 | 0.50 | 0.20 | 0.56 |
| ff, 3.6 V, 125 degC | 0.00 | -0.40 | 0.00 | 0.56 | 0.20 | 0.64 |
| sf, 3 V, -40 degC | -0.10 | -0.40 | -0.10 | 0.34 | 0.00 | 0.41 |
| sf, 3 V, 125 degC | -0.20 | -0.50 | -0.20 | 0.41 | 0.00 | 0.50 |
| sf, 3.6 V, -40 degC | 0.00 | -0.40 | 0.00 | 0.44 | 0.10 | 0.51 |
| sf, 3.6 V, 125 degC | -0.10 | -0.50 | -0.10 | 0.50 | 0.10 | 0.58 |
| fs, 3 V, -40 degC | -0.10 | -0.40 | -0.10 | 0.36 | 0.00 | 0.43 |
| fs, 3 V, 125 degC | -0.20 | -0.50 | -0.20 | 0.43 | 0.10 | 0.52 |
| fs, 3.6 V, -40 degC | 0.00 | -0.40 | 0.00 | 0.46 | 0.20 | 0.52 |
| fs, 3.6 V, 125 degC | 0.00 | -0.40 | 0.00 | 0.52 | 0.20 | 0.60 |

The hand estimate (columns "by hand") is the time for which WWL stays above
MW's threshold at VSB = 0 after its 50 % fall (threshold from a gate sweep of
one MW, 100 nA x W/L), less wdrv's delay from WE's 50 % fall to WBL's, both
read from one more write at the 2 ns fall. It is an upper bound: once WBL
reaches VSS after MW has turned off, SN cannot lose charge through MW. At
ff, 3.6 V, -40 degC, extracted, WWL stays above the threshold for 0.67 ns and
wdrv takes 0.17 ns, so the bound is 0.50 ns against 0.10 ns simulated. At
every point the simulated least hold lies 0.40 to 0.65 ns (extracted) and
0.32 to 0.51 ns (schematic) under the bound, with the same sense, because MW conducts only weakly in the last part of that
window and 10 mV takes time to drain. The bound reaches 0.56 ns (extracted)
and 0.64 ns (schematic) at ff, 3.6 V, 125 degC, over the stated 0.5 ns; there
the simulated loss at 0.5 ns is below 0.1 mV.

A hold of -0.5 ns is the shortest swept. Where the 0.5 ns fall shows -0.50,
the least hold at that fall may lie lower still, but the 2 ns fall sets the
figure at every point. The extracted column tolerates a shorter hold than the
schematic, because WBL's wire delays the drop that reaches MW. The slow WWL
fall is the hard case at every point. WBL pulled to VSS drains SN for as long
as WWL stays above MW's threshold, and a 2 ns fall keeps it there longer
after its 50 % point. The high supply end needs the longest hold, since wdrv
switches faster there.

## Hand calculations

Read access against C_RBL x dV / I_read at tt, 3.3 V, 27 degC, on the
extracted column (run K3, `flow/column_study.py hand`; C3 gave the same figures). C_RBL is read from the
extracted netlist: every capacitor from a piece of RBL to another net, Cox W L
of sense_inv's two gates, and the drain junctions of the 16 MR and of the
precharge PMOS from the kit's junction parameters (sg13g2_moshv_parm.lib)
at the mean level of the swing. I_read is the mean current of MR and MS in
series, MS's gate at the level of the cell's SN when its read starts, over
RBL from VM to VDD.

| part | value |
|---|---|
| C_RBL, wiring (extracted capacitors) | 20.04 fF |
| C_RBL, gates on RBL (Cox W L) | 6.87 fF |
| C_RBL, drain junctions on RBL | 4.29 fF |
| C_RBL, total | 31.19 fF |
| dV = VDD - VM | 1.693 V |
| I_read, mean from VM to VDD | 87.9 uA |
| C_RBL x dV / I_read | 0.601 ns |
| read access, simulated | 0.54 ns |
| simulated / hand | 0.90 |

The two agree within the factor of 2 that the check allows. The hand figure
leaves out RWL's rise and sense_inv's own delay, which add to the simulated
time, and counts the full gate capacitance of sense_inv, which takes from it.

Write level of a 1 against VDD - (VT0 + gamma (sqrt(2 phiF + VSB) -
sqrt(2 phiF))), with 2 phiF = 0.8 V and VT0 and gamma fitted from MW's
threshold at VSB = 0 and 1 V (both by the constant-current threshold 100 nA x
W/L), solved for VSB = the level:

| corner | VT0, V | threshold at VSB = 1 V, V | gamma, V^0.5 | level by hand, V | level simulated, V | difference |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | 0.5787 | 0.8150 | 0.5285 | 2.2683 | 2.2581 | +10.2 mV |
| ss, 3.0 V, 125 degC | 0.5164 | 0.7825 | 0.5950 | 2.0171 | 2.0156 | +1.6 mV |

Over all 21 points the hand figure lies between 1.2 mV below and 18.6 mV
above the simulated level (ss, 3.6 V, -40 degC), inside the 50 mV the check
allows (runs C3 and K3). The fit uses a single 2 phiF; the larger error at -40 degC
and 3.6 V, where VSB is largest, is the square-root law's error far from its
fitting points.

## KLU rerun: run K3 against C3

Up to run C3 every column deck fed the block's VSS through a 0 V source
(`VSS vss 0 0`), and the write and hold decks selected Sparse 1.3, because KLU
stopped the extracted write at ss 0.2 ps into its transient ("Timestep too
small") and finished 4 of the hold deck's 32 transients at ff in 15 minutes
(run K1). The design review (RK1) traced this to the source: with VSS on node
0 and nothing else changed, KLU ran all three decks. Every deck under benches/
now ties VSS to node 0 and none selects Sparse, so the column decks run on the
KLU that signoff/gcram.toml sets; `python -m linret.checks.decks benches` (tests in
tests/test_decks.py) fails a deck that brings the source or Sparse back.

Run K3 is the whole study on both netlists with these decks: all 126 runs
exited 0 with their figures, and each of their 126 ngspice logs reads "Using
KLU as Direct Linear Solver". Each worst figure of C3 beside K3's:

| figure | netlist | C3 | K3 | difference |
|---|---|---|---|---|
| write time, 0 -> 1 (ss, 3.0 V, 125 degC) | extracted | 1.87 ns | 1.87 ns | none |
| write time, 0 -> 1 (ss, 3.0 V, 125 degC) | schematic | 1.74 ns | 1.74 ns | none |
| write time, 1 -> 0 (ss, 3.0 V, 125 degC) | extracted | 0.46 ns | 0.46 ns | none |
| SN 2 ns after a write of a 1, least (ss, 3.0 V, -40 degC) | extracted | 1.867 V | 1.867 V | none |
| read access (ss, 3.0 V, 125 degC) | extracted | 0.98 ns | 0.98 ns | none |
| read access (ss, 3.0 V, 125 degC) | schematic | 0.53 ns | 0.53 ns | none |
| read margin of a 1, least (fs, 3.0 V, -40 degC) | both | 1.371 V | 1.371 V | none |
| read margin of a 0, least (sf, 3.0 V, 125 degC) | extracted | 1.477 V | 1.477 V | none |
| read margin of a 0, least (sf, 3.0 V, 125 degC) | schematic | 1.445 V | 1.445 V | none |
| read errors at the sampling instant | both | 0 | 0 | none |
| VM of sense_inv | both | 1.371 to 1.861 V | 1.371 to 1.861 V | none |
| least hold of WE and DIN, greatest over the points | extracted | 0.10 ns | 0.10 ns | none |
| least hold of WE and DIN, greatest over the points | schematic | 0.20 ns | 0.20 ns | none |
| write level by hand less simulated, over 21 points | both | -1.2 to +18.6 mV | -1.2 to +18.6 mV | none |
| read access by hand, C_RBL x dV / I_read (tt) | extracted | 0.601 ns | 0.601 ns | none |
| step time, read deck, run alone (tt) | extracted | 0.0106 s/ns | 0.0101 s/ns | -5 % |
| leakage-balanced DC level of a 1 (ff, 3.0 V, -40 degC) | both | 2.947 V | 2.933 V | -14 mV |
| leakage-balanced DC level of a 1 (ss, 3.0 V, -40 degC) | both | 2.833 V | 2.831 V | -2 mV |

Every figure of the tables above is the same to its printed digit in both
runs except three kinds:

- The step times of the read deck, which ran on KLU in C3 too, move by up to
  14 % at a point (schematic, tt, 3.0 V, 125 degC), as the wall times of runs
  that share the machine eight at a time do; at the typical point, run alone,
  by 5 %.
- The DC level of a 1 and the share of the swing that uses it (69.6 against
  69.9 % at ff, 3.0 V, -40 degC) move at two -40 degC points. There the
  current that MW, MS and MR leave on SN is below 6e-17 A from 2.90 V up and
  comes in steps of 1.4e-17 A, the rounding of the sweep source's current at
  that level. In the saved sweeps of that point (K3, and run K2 below, which
  repeats C3), both curves read +1.4e-17 A from 2.927 to 2.948 V, but K3's
  holds one exact zero at 2.933 V, which the post script takes as the sign
  change, where K2's first zero lies at 2.947 V. The balance there is set by
  rounding to within about 20 mV, whichever the solver. The level is
  information only: no limit and no other figure uses it.

The wall time of each bench, K3 against run K2: C3's decks (Sparse on write
and hold, VSS through a source) at 073c297 on the same machine, each run
alone, as C3's runs.txt kept only the total (801 s). K2's figures equal C3's
to the printed digit, apart from the step times (up to 25 % at a point).

| bench | netlist | points | K2, Sparse and the source, s | K3, KLU, s | difference |
|---|---|---|---|---|---|
| write | schematic | tt | 9 | 9 | 0 % |
| write | schematic | 20 ends | 28 | 26 | -7 % |
| read | schematic | tt | 6 | 5 | -17 % |
| read | schematic | 20 ends | 16 | 15 | -6 % |
| hold | schematic | tt | 47 | 40 | -15 % |
| hold | schematic | 20 ends | 140 | 124 | -11 % |
| write | extracted | tt | 19 | 14 | -26 % |
| write | extracted | 20 ends | 60 | 38 | -37 % |
| read | extracted | tt | 9 | 8 | -11 % |
| read | extracted | 20 ends | 23 | 22 | -4 % |
| hold | extracted | tt | 94 | 66 | -30 % |
| hold | extracted | 20 ends | 303 | 190 | -37 % |
| all | both | 126 runs | 755 | 559 | -26 % |

The read deck ran on KLU in both runs, and its times agree within a second,
which gives the noise between runs. The write and hold decks
on the extracted column run about a third faster on KLU. The 20 ends ran eight
at a time on 8 cores.

## What the column predicts for the tile

The tile's columns are this column: the same wdrv, 16 gc3t and the same bit
lines, so WBL and RBL carry the same load. What the tile adds is the word
lines' run across 16 columns and the sharing of WE, PRE_N and the supplies.

- write_time: about 1.9 ns at ss, 3.0 V, 125 degC for the far cell, under
  the 10 ns limit by five times. The tile's WWL is driven at the tile edge;
  the poly and Metal1 of 16 cells add an RC of a few picoseconds, far below
  the 0.5 ns edge that the benches drive.
- read_access: about 1.0 ns at the same corner, under the 20 ns limit by
  twenty times. RBL and sense_inv do not change in the tile.
- The margins and the hold do not depend on the column's neighbours, except
  through coupling between adjacent bit lines, which only the tile's
  extraction holds.

## What was not done

- Mismatch was not simulated. The 0.3 ns between the least hold found and the
  stated 0.5 ns is a margin, not a measured figure.
- The crossings of the plan (section 6) were not run: the column at ff,
  125 degC, 3.0 V is one of the 21 points above, but the extracted wire R and C
  were not scaled against the ss and ff MOS corners (row linret:crossings).
- The tile-level figures (pattern errors, retention) need the tile and its
  benches; this study does not stand in for them.

## Runs

Each run is `flow/column_study.py run DIR`, from a fresh clone of the named
commit with `make venv` and `make gds` done, DIR outside the tree, then
`flow/column_study.py tables DIR` and `hand DIR`. runs.txt in DIR names each
`signoff sim` command, its exit code and its wall time. To repeat one bench at
one point while you work, run `signoff sim signoff/gcram.toml column_read
--corner ss` (add `--schematic` for the schematic netlist).

| run | command | commit | tools | wall | failed |
|---|---|---|---|---|---|
| C1 | `.venv/bin/python flow/column_study.py run DIR --bench column_hold` | 1f865b7 | signoff 1.6c, ngspice-45 | 668 s (8 cores) | 0 of 42 |
| C2 | `.venv/bin/python flow/column_study.py run DIR --bench column_write --bench column_read` | 73d880e | signoff 1.6c, ngspice-45 | 195 s (8 cores) | 0 of 84 |
| C3 | `.venv/bin/python flow/column_study.py run DIR` | 0ef4fd8 | signoff 1.6c, ngspice-45 | 801 s (8 cores) | 0 of 126 |
| K1 | the line `.option sparse` removed from benches/column/write.sp and hold.sp, then `signoff sim signoff/gcram.toml column_write --corner ss` and `timeout 900 signoff sim signoff/gcram.toml column_hold --corner ff` | e6d656e | signoff 1.6c, ngspice-45 | 5 s and 900 s | the write stopped; the hold cut off by the time-out |
| K2 | `.venv/bin/python flow/column_study.py run DIR`: C3's decks, for the wall time of each bench | 073c297 | signoff 1.6c, ngspice-45 | 755 s (8 cores) | 0 of 126 |
| K3 | `.venv/bin/python flow/column_study.py run DIR`, VSS on node 0 and KLU in every deck | b0b6626 | signoff 1.6c, ngspice-45 | 559 s (8 cores) | 0 of 126 |

C1 chose the 0.5 ns hold; C2 ran the write and read with it. C3 repeated all
three benches after the hold deck gained its hand estimate and the read deck
its transfer curve; the figures of C1 and C2 that C3 repeats agree with it to
the last printed digit. K1 tried KLU on C3's write and hold decks, and K3
reran the study with VSS on node 0 and KLU in every deck. Every figure on this
page comes from K3, except the step times of C2 and C3 beside it and the
comparison in section "KLU rerun". The decks at main's later commit 76c1db7
differ from K3's only in a comment.

## Schematic tables (run K3)

Write, schematic netlist:

| corner | 0 -> 1, ns | 1 -> 0, ns | write level of a 1, V | SN at WWL fall, V | SN 2 ns later, V | share of the DC swing, % | DC level, V |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | 1.07 | 0.30 | 2.258 | 2.230 | 2.209 | 83.4 | 2.729 |
| tt, 3 V, -40 degC | 0.90 | 0.26 | 1.960 | 1.943 | 1.923 | 69.4 | 2.900 |
| tt, 3 V, 125 degC | 1.73 | 0.42 | 2.067 | 2.025 | 2.006 | 81.3 | 2.543 |
| tt, 3.6 V, -40 degC | 0.78 | 0.24 | 2.483 | 2.461 | 2.438 | 75.1 | 3.364 |
| tt, 3.6 V, 125 degC | 1.49 | 0.38 | 2.587 | 2.540 | 2.518 | 84.4 | 3.052 |
| ss, 3 V, -40 degC | 0.94 | 0.27 | 1.908 | 1.891 | 1.871 | 69.3 | 2.831 |
| ss, 3 V, 125 degC | 1.74 | 0.43 | 2.016 | 1.974 | 1.955 | 81.3 | 2.488 |
| ss, 3.6 V, -40 degC | 0.81 | 0.25 | 2.428 | 2.407 | 2.383 | 76.5 | 3.226 |
| ss, 3.6 V, 125 degC | 1.51 | 0.39 | 2.533 | 2.486 | 2.463 | 84.4 | 2.993 |
| ff, 3 V, -40 degC | 0.87 | 0.25 | 2.014 | 1.996 | 1.977 | 70.4 | 2.933 |
| ff, 3 V, 125 degC | 1.71 | 0.41 | 2.120 | 2.078 | 2.059 | 81.4 | 2.599 |
| ff, 3.6 V, -40 degC | 0.75 | 0.23 | 2.540 | 2.518 | 2.495 | 74.5 | 3.468 |
| ff, 3.6 V, 125 degC | 1.46 | 0.37 | 2.643 | 2.596 | 2.573 | 84.4 | 3.112 |
| sf, 3 V, -40 degC | 0.92 | 0.26 | 1.934 | 1.917 | 1.897 | 69.2 | 2.874 |
| sf, 3 V, 125 degC | 1.73 | 0.42 | 2.041 | 2.000 | 1.980 | 81.3 | 2.515 |
| sf, 3.6 V, -40 degC | 0.79 | 0.24 | 2.456 | 2.434 | 2.411 | 75.6 | 3.303 |
| sf, 3.6 V, 125 degC | 1.50 | 0.39 | 2.560 | 2.513 | 2.490 | 84.4 | 3.022 |
| fs, 3 V, -40 degC | 0.89 | 0.26 | 1.987 | 1.969 | 1.950 | 69.9 | 2.917 |
| fs, 3 V, 125 degC | 1.72 | 0.41 | 2.094 | 2.051 | 2.032 | 81.4 | 2.571 |
| fs, 3.6 V, -40 degC | 0.77 | 0.23 | 2.511 | 2.490 | 2.467 | 74.7 | 3.422 |
| fs, 3.6 V, 125 degC | 1.48 | 0.38 | 2.615 | 2.568 | 2.545 | 84.4 | 3.082 |

Read, schematic netlist:

| corner | access, ns | margin of a 1, V | margin of a 0, V | VM, V | VM from the transfer curve, V | errors | step, s/ns |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 degC | 0.30 | 1.607 | 1.680 | 1.607 | 1.607 | 0 | 0.0073 |
| tt, 3 V, -40 degC | 0.28 | 1.425 | 1.562 | 1.425 | 1.425 | 0 | 0.0069 |
| tt, 3 V, 125 degC | 0.45 | 1.498 | 1.501 | 1.498 | 1.498 | 0 | 0.0069 |
| tt, 3.6 V, -40 degC | 0.19 | 1.739 | 1.837 | 1.739 | 1.739 | 0 | 0.0067 |
| tt, 3.6 V, 125 degC | 0.35 | 1.800 | 1.792 | 1.800 | 1.800 | 0 | 0.0069 |
| ss, 3 V, -40 degC | 0.34 | 1.423 | 1.556 | 1.423 | 1.423 | 0 | 0.0069 |
| ss, 3 V, 125 degC | 0.53 | 1.495 | 1.496 | 1.495 | 1.495 | 0 | 0.0069 |
| ss, 3.6 V, -40 degC | 0.24 | 1.735 | 1.833 | 1.735 | 1.735 | 0 | 0.0067 |
| ss, 3.6 V, 125 degC | 0.39 | 1.794 | 1.790 | 1.794 | 1.794 | 0 | 0.0074 |
| ff, 3 V, -40 degC | 0.23 | 1.430 | 1.564 | 1.430 | 1.430 | 0 | 0.0078 |
| ff, 3 V, 125 degC | 0.39 | 1.503 | 1.501 | 1.503 | 1.503 | 0 | 0.0071 |
| ff, 3.6 V, -40 degC | 0.16 | 1.749 | 1.836 | 1.749 | 1.749 | 0 | 0.0068 |
| ff, 3.6 V, 125 degC | 0.30 | 1.809 | 1.789 | 1.809 | 1.809 | 0 | 0.0075 |
| sf, 3 V, -40 degC | 0.30 | 1.480 | 1.501 | 1.480 | 1.480 | 0 | 0.0068 |
| sf, 3 V, 125 degC | 0.47 | 1.550 | 1.445 | 1.550 | 1.550 | 0 | 0.0073 |
| sf, 3.6 V, -40 degC | 0.21 | 1.807 | 1.763 | 1.807 | 1.807 | 0 | 0.0068 |
| sf, 3.6 V, 125 degC | 0.36 | 1.861 | 1.725 | 1.861 | 1.861 | 0 | 0.0069 |
| fs, 3 V, -40 degC | 0.27 | 1.371 | 1.620 | 1.371 | 1.371 | 0 | 0.0067 |
| fs, 3 V, 125 degC | 0.44 | 1.447 | 1.555 | 1.447 | 1.447 | 0 | 0.0071 |
| fs, 3.6 V, -40 degC | 0.17 | 1.674 | 1.908 | 1.674 | 1.674 | 0 | 0.0069 |
| fs, 3.6 V, 125 degC | 0.34 | 1.740 | 1.857 | 1.740 | 1.740 | 0 | 0.0070 |

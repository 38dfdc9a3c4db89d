Second review of the plan
=========================

Five cases came from a second reading of the plan (linret: architecture,
sections 2, 3, 6 and 8) against the specification (Specification of the
gcram16 tile). All five hold. None of the benches, none of the periphery and
not the tile exist yet, so each case ends in a rule for the part that is not
built, and each stays on the pending list until that part meets it.

Where a simulation serves, one provisional cell ran at one corner, at schematic
level, with the kit's ngspice models (cornerMOShv.lib). The decks are in
``benches/review``; each prints its figures as ``name = value unit``.

Provisional parts
-----------------

The gc3t sizes are those of the cell being drawn. The periphery sizes are first
guesses, used only here.

=============  ====================================================  ==========================
cell           devices (W/L in um)                                   note
=============  ====================================================  ==========================
gc3t           MW 0.30/0.90, MS 1.00/1.00, MR 1.00/0.45,             no extra SN capacitance
               sg13_hv_nmos
sense_inv      N 1.00/0.45, P 2.50/0.40                              VM 1.500 V, tt, 125 degC,
                                                                     3.0 V (case 1 run)
rbl_pre        P 1.00/0.40
wdrv           NAND2 N 1.00/0.45, P 1.00/0.40; output N 1.00/0.45,   WBL = DIN and WE
               P 2.00/0.40
loads          RBL 40 fF; WBL 10 fF
=============  ====================================================  ==========================

Running a deck::

    mkdir -p RUN && cp benches/review/*.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit RUN/
    cd RUN && PDK=ihp-sg13g2 ngspice -b case1_read_sampling.sp

A corner variant changes only the library line, temperature and supply, for
example ``sed 's/mos_tt$/mos_ff/' case1_read_sampling.sp > case1_ff.sp``.
Every run uses one thread. Holds step at tstep = tmax = 1 us; an edge guide (a
pulse source with a fixed count of 0.2 ns pulses) puts a breakpoint every 50 ps
through each write. The PWL corners alone are not enough: 60 ns after a 10 ns
write, SN was 4.0 mV above a 10 ps run without the guide and within 0.01 mV
with it (``case3_hold_step.sp``, tt, 125 degC, 3.0 V).

On this cell a stored 1 lost 0.082 V in the first 200 us at tt, 125 degC,
3.0 V (``case3_write_before_hold.sp``), against about 0.26 V in the probe of
the plan, section 3. The times below therefore differ from the estimates in the cases; the
direction of each case does not.

Case 1: the read sampling instant
---------------------------------

The plan defines the read margin "at the sampling instant" but gives no
instant. A later instant lowers the critical SN level of a stored 1, so its
retention reads longer. It lowers the critical level of a stored 0 as well,
since RBL keeps sinking, so a stored 0 reads shorter.

Run: ``case1_read_sampling.sp``. One cell on 40 fF of RBL. The critical level
is found by successive preset reads (14-step bisection on the preset SN)
against the VM of the same sense inverter. Two hold cells are written over the
opposite value with WWL high 10 ns and held 4 ms with WBL at the opposite data.

==========================================  ==========  ==========
figure, 125 degC, 3.0 V                     tt          ff
==========================================  ==========  ==========
VM                                          1.500 V     1.503 V
critical SN of a 1, sampled at 20 ns        0.826 V     0.773 V
critical SN of a 1, sampled at 100 ns       0.621 V     0.572 V
critical SN of a 0, sampled at 20 ns        0.798 V     0.746 V
critical SN of a 0, sampled at 100 ns       0.606 V     0.557 V
retention of a 1, sampled at 20 ns          3050 us     1274 us
retention of a 1, sampled at 100 ns         3574 us     1471 us
retention of a 0, either instant            >= 4000 us  >= 4000 us
==========================================  ==========  ==========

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

Case 2: the critical level under mismatch
-----------------------------------------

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
preset SN level, as ``case1_read_sampling.sp`` does) against that column's own
VM, measured in the same sample, at the case 1 sampling instant. No level is
interpolated between columns. The sample's retention is the least over the
cells held.

Case 3: the write before the hold
---------------------------------

The 15 ns WWL pulse is defined only for the write time. An NMOS writing a 1
keeps charging SN as long as WWL is high, so a hold started from a long pulse
or a preset level starts higher and reads longer than the 10 ns write the
specification promises.

Run: ``case3_write_before_hold.sp``, tt, 125 degC, 3.0 V. Three cells hold a 1
with WBL at 0 after WWL falls at the same instant. Retention is timed to the
20 ns critical level of case 1 (0.826 V).

=======================================  ====================  ==========
write of the 1                           SN 50 ns after WWL    retention
=======================================  ====================  ==========
over a 0, WWL high 10 ns                 2.008 V               3050 us
over a 0, WWL high 1000 ns               2.190 V               3486 us
WWL high from DC (write-time target)     2.483 V               >= 4000 us
SN with WWL held high, no edge           2.543 V
=======================================  ====================  ==========

A 1000 ns pulse adds 0.182 V and 436 us (14 %); a start from WWL high at DC
adds 0.475 V and at least 950 us.

Rule. Every retention hold, mismatch samples included, starts from a write of
the held value over the opposite value, with WWL high 10 ns between 50 %
points. The hold steps finely (a breakpoint every 50 ps) from the first edge
of the write to 20 ns after the last edge of WE and DIN. No hold starts from a
preset SN level, a DC word line or a longer pulse. Presets stay allowed for
the reads that find the critical level.

Case 4: hold of WE and DIN after WWL falls
------------------------------------------

wdrv pulls WBL to VSS as soon as WE is low. A write ended by WE and WWL
falling on the same clock edge lets WBL fall while WWL still conducts, and MW
discharges SN. No document forbids that edge.

Run: ``case4_we_hold.sp``, tt, 125 degC, 3.0 V, and the same deck at ff,
-40 degC, 3.6 V (fastest driver). Each cell has its own wdrv and 10 fF of WBL.
The hold runs from WWL crossing 50 % falling to WE crossing 50 % falling; WE
has 0.5 ns edges. Loss is against the same WWL edge with a 10 ns hold,
100 ns after WWL falls. The ff variant::

    sed -e 's/mos_tt$/mos_ff/' -e 's/^\.temp 125/.temp -40/' \
        -e 's/^\.param vdd=3.0/.param vdd=3.6/' case4_we_hold.sp > case4_ff_cold.sp

Its retention column is not quoted: the deck's critical level is the tt one.

=========  ========  ========================  =============  ====================
WWL edges  hold      loss, tt, 125 degC,       retention, tt  loss, ff, -40 degC,
                     3.0 V                                    3.6 V
=========  ========  ========================  =============  ====================
0.5 ns     0 ns      0.004 mV                  3050 us        0 mV
0.5 ns     0.5 ns    0.004 mV                  3050 us        0 mV
2 ns       -0.75 ns  1969 mV (bit lost)        0 us           2555 mV (bit lost)
2 ns       0 ns      31.5 mV                   2954 us        387 mV
2 ns       0.5 ns    0.004 mV                  3031 us        0 mV
2 ns       1 ns      0.004 mV                  3031 us        0 mV
=========  ========  ========================  =============  ====================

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

Case 5: the pattern run budget
------------------------------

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

Verdicts
--------

======  ==============  ==============================================================
case    verdict         part that carries the rule
======  ==============  ==============================================================
1       not built yet   pattern and retention benches, datasheet, Verilog view
2       not built yet   retention bench, mismatch samples
3       not built yet   retention bench, mismatch samples included
4       not built yet   wdrv, both benches, Liberty, Verilog view
5       not built yet   timing run on the extracted tile, budget table
======  ==============  ==============================================================

# The pattern bench

The pattern bench writes a checkerboard into the extracted gcram16 tile row by
row, reads it back row by row, then writes and reads its inverse. It measures
three rows of the specification at once: write_time (`pattern.write_ns`),
read_access (`pattern.read_ns`) and pattern_errors (`pattern.bit_errors`).
`signoff run signoff/gcram.toml` runs it at all 20 ends of those rows (the
five MOS corners, 3.0 and 3.6 V, -40 and 125 degC) on the tile as signoff
extracts it with wire resistance ("rc"), VSS on node 0, KLU, one thread.

You run it yourself with

    make sim                                                 # tt, 3.3 V, 27 degC
    signoff sim signoff/gcram.toml pattern --corner ss       # ss, 3.0 V, 125 degC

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
an estimated 0.2 to 0.4 V, which no bench measures, so the datasheet must
state the same rule.

The deck is generated: `python -m linret.bench.pattern --deck >
benches/pattern.sp` writes it, and a test holds the committed deck to the
generator. `--rows 0,15 --tmax 0.5` writes a shorter deck over fewer rows with
another step cap, which the step-cap study uses.

## What it prints

The post script (`python -m linret.bench.pattern`) reads the run's waveform
files and prints:

| figure | what it is |
|---|---|
| bit_errors | sampled DOUT pins that differ from the bit written, over all 512 reads |
| write_ns | the slowest write of the 512 timed writes: WWL 50 % to SN at 90 % of its swing from its initial level to its write level |
| write1_ns, write0_ns | the slowest write of a 1 and of a 0 |
| read_ns | the slowest read of a 1, over all 256: RWL 50 % to DOUT 50 % |
| margin1_v, margin0_v | the least read margin of a 1 (VM - V(RBL)) and of a 0 (V(RBL) - VM) at the sampling instant |
| vm_v | VM of sense_inv, from a copy in the deck with its input on its output |
| level1_v | the write level of a 1: the source level at which one MW, gate and drain at VDD, carries 100 nA x W/L (a DC sweep in 5 mV steps) |
| sn_fall1_v | the lowest SN of a 1 when its WWL falls |
| writes_timed, reads_sampled | 512 and 512 |

It also names the cell of the slowest write and read. The write level of a 0
is VSS. Every storage node of the 256 cells is timed, not only the four corner
cells. The read margins come from the labelled RBL nets; the other cells of a
column hold the checkerboard, not the data that helps an error most, so the
worst-case margins remain the column study's.

Two cases fail the run with one line instead of printing a figure:

- a write that has not reached 90 % when WWL falls, for example
  `R15C4: the write of a 1 has reached 1.706 V when WWL15 falls, short of its 90 % level 1.710 V`;
  the pulse length is never printed as the write time, because 10.0 ns would
  pass the 10 ns row;
- a read of a 1 whose DOUT has not crossed 50 % at the sampling instant.

A missing, empty or garbled waveform file fails the same way. The tests
(tests/test_pattern_bench.py) plant each of these cases in made-up waveforms,
with one bit error, a write just before and just after WWL's fall, a read just
inside and just past 20 ns, and the slower of two writes and of two reads in
both orders.

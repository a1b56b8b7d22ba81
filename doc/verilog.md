# Behavioural Verilog of the grotile array

`views/verilog/grotile_array.v` holds `grotile_array`, a behavioural model of the
array of bitcells with its precharge row, for any number of rows and columns. It is
meant for the digital simulations of a chip that uses a grotile tile: the drivers,
sense amplifiers and timing that a user builds round the array see the bitlines that
the transistors would give them, as logic levels. It models no time.

## Ports

The ports are those of the layout, in the order of the LEF (`grotile_array_16x16_b10`
lists WL, BL, BLB, PRE_N, VDD, VSS).

| port | direction | meaning |
|---|---|---|
| WL[ROWS-1:0] | input | wordlines, active high, WL[0] the bottom row |
| BL[COLS-1:0], BLB[COLS-1:0] | inout | the bitline pairs |
| PRE_N | input | precharge, active low |
| VDD, VSS | inout | present only with `USE_POWER_PINS` defined; the model does not look at them |

The parameters ROWS and COLS give the size. A fixed-size tile is the model under its
own name, for example a `grotile_array_16x16_b10` that instantiates
`grotile_array #(.ROWS(16), .COLS(16))`.

## Operation

Each cell holds the level of its node Q. The model drives every bitline with two
drivers of different strength, and the user's drivers come on top:

| driver | strength | drives |
|---|---|---|
| precharge and held charge | weak | 1 while PRE_N is low; afterwards the level the line last had |
| cells of the raised rows | pull | 0 on BL where a cell stores 0, 0 on BLB where a cell stores 1 |
| the user's write driver | strong or supply | the data |

So a precharged pair reads 1 on both lines. When a row's wordline rises with no driver
on the pair, each cell pulls one line of its pair to 0: a cell storing 1 (Q high) pulls
BLB, a cell storing 0 pulls BL. The other line keeps its precharge. When the wordline
falls the lines keep their levels until the next precharge, since a bitline holds its
charge.

A write needs a driver stronger than the cells on both lines of the pair. The raised
cells then take the value of the pair: BL high and BLB low stores 1, the reverse stores
0. Several rows can be written at once in this way, whatever they held before; the
pattern benches do so in their first cycles, which write the complement of the pattern
into all even and then all odd rows. A pair held high on both lines (a driver on the
line that a cell pulls, and the other line high) leaves the cells as they are, since
the access devices cannot pull a high node up.

The model updates the cells only once the nets of a time step have settled, so that
the passing X that a zero-delay simulator can show on a line while its drivers change
is never stored in a cell.

## Accesses that give X

Three accesses leave the transistor-level array undecided, and the model gives X
there. The figures are from `benches/probes/access_conflicts.py`, which runs each case
on the schematic netlist of the 32-cell beta-1.0 column (`grotile_column_32_b10`) with
ideal sources at ss, tt and ff, 85 degC (commit 20c51ae, 2026-12-25, 15 to 16 CPU-s a
corner). The wordlines rise 250 ps after PRE_N, and the lines are read 2 ns after the
wordline.

| access | lines at the read, ss / tt / ff | cells afterwards | the model |
|---|---|---|---|
| rows 0 (storing 1) and 1 (storing 0) raised together | BL 1.29 / 1.24 / 0.78 V, BLB 1.32 / 1.42 / 1.71 V | at ss both keep their data, at tt and ff the 1 turns to 0 | BL, BLB and both cells X |
| three rows storing 1 and one storing 0 raised together | BL 2.03 / 2.08 / 2.12 V, BLB 0 V | the lone 0 turns to 1, the three keep their data | BL, BLB and all four cells X |
| row 0 (storing 1) raised while PRE_N is low | BL 3.20 / 3.20 / 3.19 V, BLB 2.98 / 2.97 / 2.96 V | the cell keeps its data | the line that the cell pulls X, the cell kept |
| a read of 0 on the lines left by a read of 1, with no precharge between | BL 0 V, BLB 1.96 / 2.00 / 2.04 V | the cell keeps its data | BL, BLB and the cell X |

In the first case each cell's high node is pulled down through its access device by
the other cell, over the shared line; which one gives way depends on the corner, so both
cells are X, and both lines lie between the rails. In the second case the majority wins
here, but the model cannot weigh cells and marks all the raised cells of a disagreeing
column X. That is pessimistic for the majority. During precharge the precharge devices
(W 2 um, L 0.5 um) hold both lines within 0.35 V of VDD, which is the condition under
which the cell's read SNM is specified (wordline and both bitlines at VDD), so the cell
keeps its data. The line that the cell pulls lies neither at the precharge level nor at
a read's, so it is X. A read without a precharge before it finds the line on the cell's
high side at 0 V; the cell recharges that line through its access device to about 2 V in
2 ns and keeps its data, but the model has no strength below a cell's pull for that
charge and gives X. Users should precharge before every access, as the pattern benches
do.

Any other pair that is neither complementary nor high on both lines while a row is
raised (both lines low, or X on a line) makes the raised cells X.

## What the model does not cover

- Time. No delay is modelled: a read's result is on the lines as soon as the wordline
  rises, and a write takes effect at once. The bitline bench and the pattern benches
  measure the real read, 2 ns after the wordline (the block page, Bench figures).
- Single-ended writes. A driver on one line of the pair only leaves a pair that is
  both low (X) or both high (no write).
- A write driver enabled during precharge wins on the lines in the model, and no cell
  changes while PRE_N is low; the transistors would fight the precharge devices.
- Supply. VDD and VSS are ports only; retention and leakage are in the bitcell and
  array pages.

## Using it in a simulator

Icarus Verilog 13 runs the model as it stands. Its inputs may change at any instant,
the first one included, so a testbench can start with `pre_n = 0;` at time 0 whether
its inputs were declared with values or not. Verilator 5.046 (`--binary --timing`)
runs it with two restrictions. It resolves drive strengths only among the drivers of
one module, and in the parent module it counts the array's resolved drivers as strong
ones, so a testbench's write driver must be declared `(supply0, supply1)` to override
them; with a plain `assign` a write of 0 is lost. It is also a two-state simulator, so
it shows 0 where the model gives X (with `--x-assign 0 --x-initial 0`).

## How it is tested

`tests/test_verilog.py` builds the testbench `tests/verilog/array_tb.v` with Icarus
Verilog and with Verilator and runs it; a missing simulator fails the test. The
testbench reads a vector file, one line for each instant at which an input changes or
a read is sensed:

    time_ps pre_n en sense wl d db

with the wordlines, the data on BL (`d`) and on BLB (`db`) in hexadecimal; `en`
switches the write drivers onto the lines. At each sense instant it prints the lines and
every cell. With a file of expected bits it also checks every read (a row raised with
the drivers off) and fails on any wrong bit.

The vectors of the three pattern benches (`benches/pattern_checkerboard.vec`,
`_inverse`, `_walking`) are written by `benches/pattern_deck.tcl` from the same point
lists as the decks' sources, with each edge at its VDD/2 crossing and each read sensed
`t_read` after its wordline crosses VDD/2, as `benches/pattern_post.py` senses it. The
expected bits are those that the transistor-level pattern runs read: the post script
writes `pattern_reads.txt` (the sign of each signed differential) into each run folder,
and those of the run below are committed as `tests/cases/pattern_reads_*_{ss,ff}.txt`.

| pattern | corner | wrong bits | least differential |
|---|---|---|---|
| checkerboard | ss | 0 | 3360.9 mV |
| | ff | 0 | 3411.9 mV |
| inverse | ss | 0 | 3361.6 mV |
| | ff | 0 | 3411.9 mV |
| walking | ss | 0 | 3359.1 mV |
| | ff | 0 | 3409.9 mV |

(`signoff sim signoff/grotile.toml pattern_checkerboard pattern_inverse pattern_walking
--corner ss,ff --samples 0 -j 2 --out build/sim_pattern` on commit 4291f06,
2026-12-25, extracted netlists, 687 CPU-s of ngspice.)

The test holds:

- every read of the three patterns equal to the transistor-level bits at ss and ff,
  in both simulators;
- the two simulators' output equal line by line, every line and cell at every sense
  instant, where Verilator shows 0 or 1 for an X of Icarus;
- the four directed cases of `tests/cases/verilog_*.vec` (two rows that disagree, a row
  raised during precharge, reads without a precharge, four rows written together),
  exactly in Icarus and on every known bit in Verilator;
- two planted faults, applied by the test to a copy of the model, which must fail the
  checkerboard: `tests/faults/verilog_read_blb.patch` (a read returns the stored bit
  uninverted on BLB; 256 bits wrong) and `tests/faults/verilog_write_column.patch` (a
  write ignores the driver on column 5; 16 bits wrong);
- a start-up testbench, `tests/verilog/start_tb.v`, that lowers PRE_N and raises
  row 0 at its first instant, then writes and reads the checkerboard, its inverse and
  walking ones, reads row 3 twice and raises row 7 during precharge, and must read all
  50 right. It runs with the inputs declared with values and with the inputs set only
  in the initial block, with the first change at 0 ps and at 1 ns. Verilator runs the
  first style only, since it starts an input that has no value at 0. With the planted
  write fault of column 5 applied, the testbench reads all 50 wrong;
- a write and read of every row at 4 x 12 and 32 x 2 with `USE_POWER_PINS`, and the
  ports against the LEF's pins and directions;
- refusal of a garbled, short, unordered or missing vector file and of a garbled or
  short file of expected bits, and a row read twice or one expected bit
  flipped either way, which must fail;
- write drivers of strong strength: they pass in Icarus, and fail in Verilator as
  described above (a listed miss).

The module takes about 41 CPU-s (40.6 in `.ci/run` on a clean clone of commit 5053288),
most of it Verilator's two C++ builds, and prints its CPU time at the end.

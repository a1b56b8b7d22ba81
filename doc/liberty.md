# The Liberty view of the 16x16 tile

The digital side of a chip times its wordline drivers and its precharge control
against `views/lib/CORNER/grotile.lib`, one library for each of the corners tt, ss and
ff at 3.3 V and 85 degC. Each library holds two cells: the tile
grotile_array_16x16_b10 and the precharge cell grotile_precharge, which the tile
repeats once a column. `make lib` characterises both from their extracted netlists and
writes the libraries into `build/lib`, and `make lib-views` copies them into
`views/lib`. Signoff holds the committed copies equal to the built ones.

## What the view holds

| pin | direction | what the library states |
|---|---|---|
| WL[15:0] | input | capacitance |
| PRE_N | input | capacitance |
| BL[15:0], BLB[15:0] | inout, three-state | function 1, high impedance while PRE_N is high, capacitance, and an enable arc from PRE_N (cell_rise and rise_transition) |
| VDD, VSS | power and ground | |

The enable arc is the precharge: PRE_N falls, the line rises to VDD, and the arc gives
the delay from PRE_N through VDD/2 to the line through VDD/2 and the line's transition
from 20 % to 80 % of VDD. Its tables are indexed by PRE_N's transition and by the load
on the line. The tile's leakage is given in two states, PRE_N high and PRE_N low, as
VDD times the current out of VSS, and its area is that of its LEF. The precharge cell
has the same pins and arcs for its single BL and BLB, and only a VDD pin, since it has
no ground. Both cells are marked dont_use, so synthesis never maps logic onto them.

| cell | PRE_N transition (ns) | load on each line (fF) |
|---|---|---|
| grotile_array_16x16_b10 | 0.06, 0.24, 0.6, 1.5 | 0, 25, 75, 200 |
| grotile_precharge | 0.06, 0.15, 0.3, 0.6, 1, 1.5 | 0, 5, 15, 40, 100, 200 |

## What it leaves out

The tile has no logic of its own. A line is driven either by the precharge, to VDD, or
by the one selected cell, and what a read returns depends on the stored data, which a
Liberty function cannot name. The library therefore states no arc from a wordline to a
line and no function beyond the precharge. The read and the write are timed by the
benches on the same extracted tile (the bitline, pattern and neighbour benches, whose
figures are in the tile's datasheet). A delay from WL[r] to a line would in any case
be a matter for the sense amplifier of the second release.

Three more things are left out on purpose. There are no disable arcs (PRE_N rising to
the lines' high impedance), which signoff notes as left out. The benches raise a
wordline 200 ps after PRE_N starts to rise, and the periphery must keep at least that gap.
There is no leakage for a state with a wordline high, because a read has no steady
current once its line is discharged. The precharge cell alone states no leakage: its
devices have no voltage across them in either state, and its share is part of the
tile's. Finally, each bus has one capacitance, measured on WL[0], BL[0] and BLB[0]. A
probe of every wordline and line (below) puts the other wordlines within 0.7 % above
WL[0], and the other lines up to 2.5 % below BL[0] and BLB[0].

The pins swing between 0 V and 3.3 V. Logic at 1.8 V needs level shifters and 3.3 V
drivers between it and the tile.

## How it is characterised

The characteriser's decks, `char/tile_char.spice` and `char/precharge_char.spice`, are
written by `char/char_deck.tcl`. `char/characterise.sh` runs them with `signoff sim` as
the benches char_tile and char_precharge of `signoff/grotile_lib.toml`, so that they
simulate the very netlists and models of signoff's own runs: the layouts extracted by
Magic with their capacitance, and the kit's combined models at each corner. Each deck
is one ngspice process a corner, which loops over its table points with `alter` in
ngspice's control language and writes its waves to a file. `char/write_lib.py` reads
them, checks that each run's PRE_N transition is its table's index within 1 %, and
writes the library with the wave arithmetic of the tile bench (`benches/tile_post.py`).

The tile's deck runs, in order:

1. Two operating points for the leakage. In the first, PRE_N is high, every wordline
   low and every line held at VDD by its own source through a switch, with the cells
   holding a checkerboard. In the second, PRE_N is low and the switches open.
2. A capacitance run with every line held at VDD: WL[0] rises, then BL[0]'s source
   falls to 0 V, then BLB[0]'s. Each capacitance is the charge that the pin's source
   delivers over the 300 ps after its edge, over the swing.
3. Four precharge runs, one for each PRE_N transition. The lines start as a read of
   row 0 left them (BL of the even columns and BLB of the odd ones at 0 V, the others
   at VDD), the switches are open, and PRE_N falls. The table's four loads sit on the
   lines in four groups of columns (column c in group c/2 mod 4), so that each group
   holds two BL and two BLB that rise from 0 V. A table entry is the slowest line of
   its bus in its group. Neighbouring lines of different groups couple through
   0.36 fF, 1.3 % of a line's capacitance. PRE_N's capacitance is the charge over its
   fall in the run of 60 ps, which holds the Miller charge of the rising lines.

The precharge cell's deck runs its 36 points with BL from 0 V, BLB at VDD and the same
load on both, which is how signoff simulates the cell again. By the cell's symmetry
its BLB arc is its BL arc.

## How it is checked

| check | what it holds | run or test |
|---|---|---|
| signoff's liberty check | OpenSTA and Yosys read every library with no complaint; voltage and temperature are the corner's; pins agree with the LEF and the netlist; area with the LEF | `signoff run signoff/grotile_lib.toml` |
| signoff's logic and arcs checks | the precharge cell simulated again: its function, every delay and transition at a grid point, between points and at the sharpest bend within 5 % or 2 ps, its PRE_N capacitance within a factor of 1.35 | the same run |
| the tile bench | the three rows of the specification, in place of logic and arcs for the tile | the same run |
| rebuilt | the committed libraries equal the ones `make lib` builds, figures within 1 % | the same run |
| Liberty against the bench | every figure of the tile's library against the bench's figure of the same quantity at the bench's point (a slew of 182.4 ps, read straight between the table's 60 and 240 ps, no load), within 5 %, with a case just past 5 % either way, a slew or load off the table and a missing or garbled library, which fail | `tests/test_liberty.py` |
| a capacitance by hand | WL[0] against the gate area of the 16 access devices that form a channel times the oxide's capacitance per area, their overlap and the extracted wiring, within 1.4 either way | `tests/test_liberty.py` |
| leakage against the ensemble study | the bench's leakage against the study's tile, within 5 %, at tt and ff | `tests/test_liberty.py` |
| the characteriser | its writer on waves of known figures, a transition off its index, a short, missing or garbled run | `tests/test_char.py`, `tests/test_tile_post.py` |

The tile bench, `benches/tile_16x16.spice` (written by `benches/tile_deck.tcl`, with
`benches/tile_post.py`), is one run a corner without mismatch. Its operating point gives
the leakage in the first state above. Its transient starts after a read of row 0 that
left one line of each pair at 0 V: PRE_N falls over 304 ps and stays low for 3 ns, and
the precharge time runs from PRE_N through VDD/2 until every line stays within 10 mV of
VDD. Row 0 is then read with every other row holding the complement of its data, and
the least signed differential is taken 2 ns after WL[0] crosses VDD/2. After a further
precharge, every line is held at VDD and the bench swings WL[0], BL[0] and BLB[0] as
the characteriser does. It also prints the precharge arc of its PRE_N edge with no load
on any line. PRE_N and WL[0] take the ramps of drawn drivers at ff, the fastest corner (the
grotile_array_16x16_b10 datasheet names the drivers), so the bench's PRE_N edge has a slew of 182.4 ps from
80 % to 20 %, which lies between two slews of the table; the characteriser's own runs keep
their edges.

The bench's leakage counts the current out of VSS with every line held by its own
source, so the access devices' leakage from the lines is counted as well as the
supply's. Counted from VDD alone, the tile would show about half its leakage: the
fourth round of the plan's design review found 31.5 pA from VDD of the 62.6 pA that a
cell at ff sends into VSS. The ensemble study's tile, the mean of direct runs with the kit's mismatch and every source
counted, lies within 1 % of the bench, and half the bench's figure fails the
comparison.

## Figures

The libraries as committed, written by `make lib` on the tree of commit b5367e0,
2026-12-25 (equal to the files of commit de3e967):

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| WL[r] capacitance | fF | 67.29 | 66.71 | 68.00 |
| PRE_N capacitance | fF | 152.2 | 149.4 | 155.2 |
| BL[c] capacitance | fF | 28.08 | 28.80 | 27.28 |
| BLB[c] capacitance | fF | 28.16 | 28.88 | 27.36 |
| leakage, PRE_N high or low | nW | 18.53 | 9.394 | 37.17 |
| PRE_N to BL[c] delay, 60 ps, no load | ps | 156.1 | 173.9 | 140.6 |
| PRE_N to BL[c] transition, 60 ps, no load | ps | 185.9 | 207.4 | 165.9 |
| PRE_N to BL[c] delay, 600 ps, 75 fF | ps | 644.8 | 703.2 | 595.0 |
| PRE_N to BL[c] transition, 600 ps, 75 fF | ps | 695.7 | 752.6 | 644.9 |
| precharge cell PRE_N capacitance | fF | 9.396 | 9.231 | 9.570 |
| area of the tile | um2 | 9979 | 9979 | 9979 |

The tile bench in `signoff sim signoff/grotile_lib.toml tile -j 3` on the tree of commit
09dc05f, with the drivers' ramps:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tile_leak | at most 51.2 nA | 5.615 | 2.847 | 11.26 |
| tile_precharge | at most 2 ns | 0.773 | 0.851 | 0.702 |
| tile_read_diff | at least 100 mV | 3342 | 3316 | 3356 |

The same run's bench figures against the libraries (`check_lib.compare` of that commit),
the largest deviation of each kind over the two buses (the test holds them at tt):

| figure | tt | ss | ff |
|---|---|---|---|
| leakage, both states | 0.00 % | 0.00 % | 0.00 % |
| WL[r] capacitance | +0.07 % | +0.08 % | +0.14 % |
| PRE_N capacitance | -0.22 % | -0.36 % | -0.11 % |
| BL[c] and BLB[c] capacitance | +0.22 % | +0.23 % | +0.04 % |
| delay at 182.4 ps, no load | -0.42 % | -0.37 % | -0.56 % |
| transition at 182.4 ps, no load | +2.74 % | +2.14 % | +2.99 % |

The bench's figure of a delay is that of the slowest of all 32 lines, and the
library's that of the slowest line of one bus, so the library reads a little lower. At
the bench's slew the library's figure is read straight between two slews of the table,
and its transition reads 2 to 3 % above the bench's.
The bench measures the leakage with PRE_N high only. The library's figure for PRE_N low
is held against it too, because the precharge devices then hold the lines with no
voltage across them, and the characteriser's two operating points agree within 0.01 %.

The study Ensemble leakage of the beta-1.0 bitcell (section Results) gives for the tile
5.664 nA at tt and 11.37 nA at ff, against the bench's 5.615 nA and 11.26 nA. The
study's cells are those of the floor plan before the strap after every column, which
differs only in its straps.

WL[0] by hand at tt: 16 gates of 0.84 um by 0.8 um at 2.98 fF/um2 (from the model's
toxe of 11.6 nm) give 32.0 fF, the overlap of all 32 access devices 14.8 fF, and the
extracted wiring 29.4 fF, together 76.2 fF against the library's 67.29 fF (a ratio of
0.88).

## Runs and their cost

| run | commit | CPU time |
|---|---|---|
| `make lib` (the characteriser, three corners) | b5367e0 | 176 CPU-s of ngspice: 56.7 to 60.3 for the tile at each corner, 0.3 for the precharge cell |
| `signoff run signoff/grotile_lib.toml -j 3` | 335384b | 98 CPU-s (39 s wall), of which the tile bench 28 to 32 CPU-s a corner |
| `tests/test_liberty.py`, whose bench runs at tt and ff | eb34f7b | 62 CPU-s (36 s wall) |
| probe of every pin's capacitance, `benches/probes/run_probe.py benches/probes/tile_pins.spice` at tt | eb34f7b | 125 CPU-s |

Together the characteriser and the configuration take about 4.6 CPU-minutes of CI, and
the test's bench another minute. In the first runs an operating point of the tile took
6 s, almost all of it in ngspice's handling of the 512 node settings that chose the
stored data. Setting Q alone, since QB follows, halved that.

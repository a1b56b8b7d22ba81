# grotile arrays and bench columns

The tiler (`gen/tiler.tcl`) builds the blocks that a user drops into a chip from the
signed-off leaf cells. It places cells and draws only the metal that joins them and
the guard ring round all; it draws no device of its own. Two kinds of block come
from it:

| block | core | use |
|---|---|---|
| grotile_array_8x8_b10, grotile_array_16x16_b10 | 8 x 8 and 16 x 16 beta-1.0 bitcells | the hand-over tiles |
| grotile_column_32_b10, _b15, _b20 | 32 bitcells in one column | the bitline bench's load |

`make` builds all five (`tiler_draw rows R cols C beta B kind array|column`). The
tiler refuses zero or fractional rows or columns, a beta other than 1.0, 1.5 and
2.0, an unknown kind, and a column of more than one column, and then writes
nothing (`tests/test_build.py`).

## Tiles of any size

A user asks for a tile with `make tile ROWS=r COLS=c BETA=b`. `gen/tile.sh` checks
the request, has `make` build the leaf cells, runs the tiler in Magic into
`build/tile/`, writes the schematic and symbol with `xschem/blocks_sch.tcl` (given
the name, rows, columns and beta) and netlists it with `xschem/netlist.sh`:

| file | contents |
|---|---|
| `build/tile/gds/grotile_array_RxC_bNN.gds`, `mag/`, `lef/` | layout and LEF, as for the library's arrays |
| `build/tile/xschem/grotile_array_RxC_bNN.sch`, `.sym` | schematic and symbol |
| `build/tile/netlist/grotile_array_RxC_bNN.spice` | the LVS netlist |

Rows and columns run from 2 to 32, since every such floor plan builds clean in
Magic's full rules and passes the ring and tap check (2 x 2, 3 x 5, 4 x 12 and
32 x 32 were built); the beta is 1.0, 1.5 or 2.0. Anything else stops the command
with a message before a file is written. A tile that fails later (Magic, the
schematic or the netlist) removes what it wrote.

Two tiles of the library are built by that command and signed off whole (drc, lvs,
pex, lef and the ring check): `grotile_array_4x12_b15`, another shape and beta, and
`grotile_array_3x5_b20`, with odd row and column counts. An odd number of core rows
puts the bottom dummy row's other rail at the bottom edge, and an odd number of
columns leaves the last core column mirrored against the right strap; both cases
are ones that the 8 x 8 and 16 x 16 never meet.

## Floor plan

Rows, bottom to top, are a dummy row, the R core rows (WL[0] at the bottom) and a
second dummy row, mirrored in turn about the horizontal axis so that neighbours
share a rail. The top row has its VDD rail on top, where the precharge row sits;
for an even R the bottom row then has its VDD rail at the bottom edge. Columns,
left to right, in an array are:

    D | T | c0 | T | c1 | T | ... | T | c(C-1) | T | D

with D a dummy column, T a strap column (`grotile_tap` in every row) and c a core
column, mirrored in turn about the vertical axis. A strap stands after every core
column, so the metal2 VSS and VDD straps lie between the bitlines of any two columns
(see Neighbour columns below). A column block is `T | c0 | T` with no dummy
columns, since a dummy column touches no bitline and would only slow the bench. The
precharge row carries a `grotile_precharge` over each core column, mirrored with
it, and a `grotile_precharge_strap` filler over each inner strap column. The filler
bridges the n-wells of the two precharge cells beside it: left open, the 0.92 um gap
breaks nwell.2a and nwell.8 (a probe build of the abutment structure without the
filler printed both). The guard ring, a closed p+ ring 0.6 um wide in tap, li1 and
metal1, stands 1.0 um outside the array on every side, which keeps the thick-oxide
marker of the ring 0.815 um from the array's (hvi spacing 0.7 um).

The pictures are drawn from the built GDS by `doc/render_layout.py`.

![grotile_array_8x8_b10](img/grotile_array_8x8_b10.png)

The top left corner of the 16 x 16: the ring, the wordline exits on the left, the
left strap column's VDD and VSS straps going up through the ring, the precharge row.

![top left of grotile_array_16x16_b10](img/grotile_array_16x16_b10_corner.png)

## Wiring

| net | layer and route |
|---|---|
| WL[r] | the row's metal1 wordline, through the strap columns; carried over the left dummy in metal1, up to metal2 through a via 0.3 um left of the array, and out over the ring in metal2 |
| BL[c], BLB[c] | the cells' metal2 columns, carried over both dummy rows in metal2, up into the precharge cell and down over the ring to the bottom edge |
| PRE_N | the precharge row's metal1 line, carried on over the right strap column, up to metal2 and out over the top of the ring |
| VSS | every row rail (metal1) joins every strap's metal2 VSS strap through a via; every strap's VSS strap goes down to the ring's bottom segment, and the left strap's up to its top segment, each with a via onto the ring's metal1 |
| VDD | every row rail joins every strap's metal2 VDD strap; the left strap's goes up through the ring to the VDD port |

The straps and the ring are thus one VSS net in metal, and VDD one net in metal,
without counting on the substrate or a well. `checks/ring_taps.py` traces exactly
that, through contacts and metal alone.

## Ports

| port | edge | layer |
|---|---|---|
| WL[0] .. WL[R-1] | left | metal2 |
| BL[0] .. BL[C-1], BLB[0] .. BLB[C-1] | bottom | metal2 |
| PRE_N (active low) | top | metal2 |
| VDD | top | metal2 |
| VSS | the ring | metal1 |

The xschem schematics (`xschem/grotile_array_*.sch`, `grotile_column_*.sch`) are
written by `xschem/blocks_sch.tcl`, which describes the arrangement on its own and
shares no code with the tiler; LVS compares the two. Instances carry the same names
in both: `xb_r{r}_c{c}` for the bitcells, `xd_*` for dummies, `xt_r{row}_s{strap}`
for straps, `xp_c{c}` for precharge cells and `xf_s{strap}` for fillers. The nodes
of cell (r, c) are `Q_r{r}_c{c}` and `QB_r{r}_c{c}`, so a bench finds them in the
extracted netlist under those names. Each block has an xschem symbol and a LEF in
`views/lef/` (inner metal hidden, pins on the edges).

## Neighbour columns

Two core columns that abut face each other with one pair of bitlines 0.36 um apart.
In the first floor plan, with a strap after every second column, that was BL to BL:
6.9 fF of the 15.3 fF of wiring on BL[5] of the 16 x 16 went to BL[4]. A column's
read then depends on its neighbour's data. The neighbour bench
(`benches/neighbour.spice`, written by `benches/neighbour_deck.tcl`, with
`benches/neighbour_post.py`) measures that on the extracted 16 x 16. It reads six
rows in turn. In reads 0 and 2 the even or the odd columns store 1 and their
neighbours 0, so that the neighbours' BL falls beside a high BL; read 1 stores 1
everywhere, so the neighbours' BLB falls instead. Reads 3 to 5 do the same for
victims that keep BLB high. For each column and each of its two lines the bench
finds the instant at which the faster of its two reads (neighbours' BL or
neighbours' BLB falling) reaches a 100 mV differential, and takes how far the
other read's differential lies below it, in per cent. The figure is the worst of
the 16 columns and both lines, with the same figure at the 2 ns sense instant beside
it.

| floor plan | corner | at the 100 mV instant | at 2 ns | 100 mV reached after |
|---|---|---|---|---|
| strap after every second column | tt | 33.5 % | 25.0 % | 59 ps |
| | ss | 32.5 % | 24.5 % | 64 ps |
| | ff | 34.7 % | 25.7 % | 55 ps |
| strap after every column | tt | 2.4 % | 1.3 % | 54 ps |
| | ss | 2.4 % | 1.3 % | 58 ps |
| | ff | 2.5 % | 1.3 % | 49 ps |

(The first floor plan: `benches/probes/neighbour_first_floorplan.sh` at commit
bffdbb7, which builds the 16 x 16 with `strap_every 2` and runs `signoff sim
signoff/grotile.toml neighbour --corner tt,ss,ff --samples 0`. The second: the
neighbour bench in `.ci/run` on a fresh clone of commit 340a96c. Both 2026-12-25.) In the first
floor plan the worst case is a column whose BL falls while its neighbour's BL stays
high: the two BLs falling together see less of their shared capacitance and reach
100 mV about 8 ps sooner. A neighbour reading a 0 beside a high BL pulled that BL
down by about 0.9 V at 2 ns. A sense amplifier that fires at 100 mV would see a
third of its input move with data it does not read.

Two mends were weighed. A bitline twist halfway up the column cancels the coupling
to first order, but it needs a metal3 crossing and its vias in every column, and it
leaves the pair's wiring unequal where the twist sits. A strap after every column
puts supply metal between every two columns, costs 7.36 um of width in the 16 x 16
(111.84 um to 119.20 um, 6.6 %) and needs nothing new drawn. The strap was taken:
the spread falls to 2.4 %, under the 10 % that the own row `neighbour_spread_16x16_b10`
of `signoff/grotile.toml` holds at tt, ss and ff.

## Tap distance

The project's tap distance is 5 um: every n-diffusion lies within 5 um of a p+ tap
(a strap or the ring), and every p-diffusion within 5 um of an n+ tap in its own
n-well. It is set from two floor plans, each found by running the check at distances
5 nm apart:

| floor plan | least distance that passes | fails at | the farthest diffusion |
|---|---|---|---|
| every block as built | 4.455 um | 4.45 um | the dummy rows' p-diffusion, from the straps' n+ taps |
| the bench columns | 4.0 um | 3.995 um | the same, in the column's dummy rows |
| the 16 x 16 with one inner strap left out and the gap closed | 5.52 um | 5.515 um | the core n-diffusion of the two columns then between straps |

5 um lies between the first and the last, so removing any one inner strap breaks it.
Removing a side strap leaves the dummy column's p-diffusion with no n+ tap nearer than
the next strap, since the ring is p+ only. The kit's latch-up rule (15 um, LU.2 and
LU.3 in Magic's full rules) catches neither case, so a missing strap passes DRC and
only the project's check sees it.

`make check-ring` runs the check on the ring and every block at 5 um. Two planted
faults of `signoff/grotile.toml` show it at work on the 16 x 16: `ring_segment`
(the tiler leaves the ring's right segment out; the check says "ring open") and
`tap_strap` (the tiler leaves out the strap after core column 7 and closes the
gap; "tap missing"). Its tests build broken copies of the built 16 x 16
(`tests/cases/array_variants.py`): one VSS rail's vias to the straps removed fails
"VSS open", one strap column removed fails "tap missing". The two floor plans above
are held one grid step either side in `tests/test_ring_taps.py`, the second built
from a copy of the sources with the `tap_strap` patch applied.

## Figures

From `signoff run signoff/grotile.toml` in `.ci/run` on a fresh clone of commit
340a96c, 2026-12-25. Area is signoff's figure, the bounding box of the block; the
array efficiency is the core bitcells' area (22.853 um2 each) over it.

| block | size um | area um2 | devices | efficiency | wiring fF |
|---|---|---|---|---|---|
| grotile_array_8x8_b10 | 67.68 x 50.60 | 3424.6 | 624 | 42.7 % | 604.2 |
| grotile_array_16x16_b10 | 119.20 x 83.72 | 9979.4 | 1992 | 58.6 % | 2009.9 |
| grotile_column_32_b10, _b15, _b20 | 11.56 x 149.96 | 1733.5 | 207 | 42.2 % | 278.7, 279.0, 279.2 |

drc (the kit's KLayout deck and Magic's full rules), lvs and pex of the fifteen
listed cells, the five blocks with the leaf cells and test structures, took 20.5
CPU-s in the first floor plan (6.9 s wall, `/usr/bin/time` on
`signoff run signoff/grotile.toml --only drc,lvs,pex` on the working tree before
commit 87c9867); the blocks pass all three.

## Bench figures

Two benches load these blocks, both on the extracted netlists, with drivers and
sensing that are the bench's own ideal sources (`benches/stimulus.spice` holds the
timing). PRE_N and the wordlines are ramps with the 10-90 % times of drawn drivers on
the extracted 16x16 at ff, the fastest corner: PRE_N falls over 304 ps and rises over
324 ps, a wordline rises over 332 ps and falls over 320 ps (the timer's PRE_N inverter
and a wordline inverter of half its width; the grotile_array_16x16_b10 datasheet names
the drivers and the probe that measured them).

The bitline bench (`benches/bitline.spice`, written by `benches/bitline_deck.tcl`)
holds the three columns in one deck. `.ic` puts 0 in row 0 of each column, so that
it discharges BL, and 1 in the 31 other cells, the data that fights the read. PRE_N
is low for 2 ns and rises, and WL[0] rises 50 ps after it is high; the figure is BLB minus BL
2 ns after WL[0] crosses VDD/2. The rising PRE_N lifts both bitlines above VDD through
the precharge devices' gate overlap and channel charge before the read starts.

![one read of each beta at ss](img/bitline_read_ss.png)

The pattern benches (`benches/pattern_checkerboard.spice`, `_inverse`, `_walking`,
written by `benches/pattern_deck.tcl`) run the 16 x 16 through cycles of 5 ns. Each
deck starts by writing its pattern's complement into groups of rows at once: the
even rows, then the odd rows for the checkerboard and its inverse, whose rows of one
parity hold the same data. Then come 16 write cycles (one row each) and 16 read
cycles. Every cell is thus written from its complement to its pattern bit, and since
the inverse is the checkerboard's complement, the two decks together write every
cell from 0 to 1 and from 1 to 0, each followed by a read. The walking-ones deck
starts from all ones in one cycle, which differs from its complement only on the
diagonal. Every cycle precharges for 2 ns. A write switches the data onto every
column while the row's wordline is high, through 2.2 kOhm: the on-resistance of a
pfet_g5v0d10v5 of W 4 um and L 0.5 um at ss and 85 degC with 0.1 V across it, the
weaker side of a driver whose nfet of W 2 um pulls down with 1.44 kOhm
(`benches/probes/driver_on.spice`). A read senses BLB minus BL 2 ns after the
wordline crosses VDD/2. `benches/pattern_post.py` signs that differential by the
stored bit (a 1, Q high, discharges BLB) and counts a bit wrong when it is under
100 mV. Checkerboard stores (r + c) mod 2, inverse its complement, walking ones a 1
at column r of row r. The drivers, the wordlines and PRE_N are the bench's ideal
sources and switches, with the ramps above; no driver is part of the block.

A cell whose BLB contact is open cannot be written from 0 to 1. Before the decks
started from the complement, such a cell kept the 1 of a first all-ones cycle and
passed: a probe with 100 kOhm in series with the BLB contact of cell (5, 6)
(`benches/probes/contact_100k.sh`, the schematic netlist, ss) read no wrong bit with
the old checkerboard deck and reads one (-3834 mV) with the new. Two planted faults
hold this: `bitline_contact_pattern` opens the BL contact of cell (5, 7), which the
checkerboard stores as 0, and `bitline_contact_blb_pattern` the BLB contact of cell
(5, 6), which it stores as 1; each must fail the checkerboard's row.

The plot shows the read of row 5 in the checkerboard at ss, from CI's run of commit
340a96c with the 100 ps edges that the benches had then (`doc/plot_reads.py`): with a
strap between every two columns, every high line holds near 3.4 V while its partner
falls.

![the read of row 5 in the checkerboard at ss](img/pattern_read_ss.png)

From `signoff sim signoff/grotile.toml bitline -j 3` and `signoff sim
signoff/grotile.toml pattern_checkerboard pattern_inverse pattern_walking neighbour -j 3`
on the tree of commit 09dc05f, 2026-12-26 (mean - 3 sigma / mean + 3 sigma of 40
samples for the bitline rows; one run for the pattern and neighbour rows):

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| bitline_b10 | at least 100 mV | 2969 / 3002 | 2817 / 2860 | 3089 / 3112 |
| bitline_b15 | at least 100 mV | 2830 / 2882 | 2629 / 2695 | 2991 / 3029 |
| bitline_b20 | at least 100 mV | 2657 / 2723 | 2400 / 2480 | 2867 / 2916 |
| pattern_checkerboard (errors, least differential) | 0 bits, at least 100 mV | | 0, 3309 mV | 0, 3351 mV |
| pattern_inverse | 0 bits, at least 100 mV | | 0, 3309 mV | 0, 3359 mV |
| pattern_walking | 0 bits, at least 100 mV | | 0, 3314 mV | 0, 3359 mV |
| neighbour_spread_16x16_b10 (own row) | at most 10 % | 2.42 % | 2.37 % | 2.48 % |

With the 100 ps edges that the benches had before (CI's run on a fresh clone of commit
340a96c, 2026-12-25), the bitline rows read 35 to 49 mV higher and the pattern rows
45 to 61 mV higher. The pattern differentials exceed VDD: PRE_N rising lifts the high
bitline about 0.2 V above VDD through the precharge devices' gate overlap and channel
charge, the rising wordline lifts it by a further 30 mV, and the low one ends near
ground. The grotile_array_16x16_b10 datasheet (section Bitlines beyond the rails) gives
these levels, those below ground, and what they do to the devices on the line.

At the sense instant the discharged bitline is near ground, so the figures measure
the read's completion more than its speed. The early discharge is checked by hand
instead (`tests/test_bitline_hand.py`, at tt without mismatch): the time from WL[0]
crossing VDD/2 to the first 200 mV of BL drop against C_BL x 0.2 V / I_read, with
C_BL from a 10 uA sink on the column's BL over 200 mV below VDD - 50 mV and I_read
from a DC run of the selected cell at BL = VDD - 0.1 V.

| column | C_BL fF (wiring) | I_read uA | hand ps | simulated ps |
|---|---|---|---|---|
| grotile_column_32_b10 | 49.4 (29.0) | 100.6 | 98 | 119 |
| grotile_column_32_b15 | 44.6 (29.1) | 81.1 | 110 | 133 |
| grotile_column_32_b20 | 42.1 (29.1) | 68.4 | 123 | 148 |

(`build/venv/bin/python -m pytest -q -s tests/test_bitline_hand.py` on the tree of
commit e107a1d, 2026-12-25; the test allows a factor of 1.4 either way.)

Cost, from the same CI run (ngspice's own CPU time, summed by `tests/run.sh`, on 8
cores shared with a `make crossings` run): the bitline bench 120 runs in 12.1
CPU-minutes, each pattern deck 2 runs in 3.9 to 4.1 CPU-minutes, the neighbour bench
3 runs in 3.3 CPU-minutes, each bitline-contact fault's two pattern runs 4.2 to 4.3
CPU-minutes. The same decks cost 6.8 CPU-minutes (bitline) and 3.4 (each pattern
deck, the first floor plan and the old decks) in the CI run of commit 9805ef4, which
had the machine to itself.

## Crossings of the operating range

<!-- crossings: bitline -->
At the five crossings of the operating range, every binding row of the bitline bench is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: bitline -->

<!-- crossings: pattern -->
At the five crossings of the operating range, every binding row of the three pattern benches is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: pattern -->

<!-- crossings: neighbour -->
At the five crossings of the operating range, every binding row of the neighbour bench is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: neighbour -->

## Sign-off state

drc, lvs, pex, lef and rebuilt pass for the five blocks and for the filler, but for
the filler's lvs: signoff refuses a schematic that holds no device, as it does for
the strap and the ring, so that item is a 'tool:' row of `signoff/pending`, and
`checks/tap_ties.py` stands in (ports PRE_N and VDD, its n-well tied to VDD, no p+
tap). The arrays' lvs covers every strap, filler and ring in place.

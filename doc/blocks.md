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

## Floor plan

Rows, bottom to top, are a dummy row, the R core rows (WL[0] at the bottom) and a
second dummy row, mirrored in turn about the horizontal axis so that neighbours
share a rail. The top row has its VDD rail on top, where the precharge row sits;
for an even R the bottom row then has its VDD rail at the bottom edge. Columns,
left to right, in an array are:

    D | T | c0 c1 | T | c2 c3 | T | ... | c(C-2) c(C-1) | T | D

with D a dummy column, T a strap column (`grotile_tap` in every row) and c a core
column, mirrored in turn about the vertical axis. A column block is `T | c0 | T`
with no dummy columns, since a dummy column touches no bitline and would only slow
the bench. The precharge row carries a `grotile_precharge` over each core column,
mirrored with it, and a `grotile_precharge_strap` filler over each inner strap
column. The filler bridges the n-wells of the two precharge cells beside it: left
open, the 0.92 um gap breaks nwell.2a and nwell.8 (a probe build of the abutment
structure without the filler printed both). The guard ring, a closed p+ ring 0.6 um
wide in tap, li1 and metal1, stands 1.0 um outside the array on every side, which
keeps the thick-oxide marker of the ring 0.815 um from the array's (hvi spacing
0.7 um).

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

## Tap distance

The project's tap distance is 8 um: every n-diffusion lies within 8 um of a p+ tap
(a strap or the ring), and every p-diffusion within 8 um of an n+ tap in its own
n-well. Straps stand after every second core column (N = 2), so that between two
straps there are two bitcells. The worst distances in the built 16 x 16 are 5.52 um
(n-diffusion) and 4.46 um (p-diffusion), found by running the check at falling
distances (it passes at 5.55 um and fails at 5.5 um and 4.4 um).

Removing any one strap column breaks the 8 um distance:

- an inner strap: four bitcells then lie between two straps, and the middle ones are
  11 um (n-diffusion) and 10 um (p-diffusion) from the nearest tap;
- a side strap: the dummy column's p-diffusion is then about 15.5 um from the next
  strap's n+ tap, and the ring, being p+, cannot serve it.

The kit's latch-up rule (15 um, LU.2 and LU.3 in Magic's full rules) does not catch
the first case, so a missing inner strap passes DRC; the project's check does. That
is why the distance is set below the kit's. In a column block one strap would meet
the distance; both are kept so that the bench's column sees the array's
neighbours.

`make check-ring` runs the check on the ring and every block at 8 um. Two planted
faults of `signoff/grotile.toml` show it at work on the 16 x 16: `ring_segment`
(the tiler leaves the ring's right segment out; the check says "ring open") and
`tap_strap` (the tiler leaves out the strap after core column 7 and closes the
gap; "tap missing"). Its tests build broken copies of the built 16 x 16
(`tests/cases/array_variants.py`): one VSS rail's vias to the straps removed fails
"VSS open", one strap column removed fails "tap missing".

## Figures

From `signoff run signoff/grotile.toml --only drc,lvs,pex` on the working tree of
this change (parent commit 1f1445a), 2026-12-25. Area is signoff's figure, the
bounding box of the block; the array efficiency is the core bitcells' area (22.853
um2 each) over it.

| block | size um | area um2 | devices | efficiency | wiring fF |
|---|---|---|---|---|---|
| grotile_array_8x8_b10 | 64.00 x 50.60 | 3238.4 | 624 | 45.2 % | 543.4 |
| grotile_array_16x16_b10 | 111.84 x 83.72 | 9363.2 | 1992 | 62.5 % | 1795.3 |
| grotile_column_32_b10, _b15, _b20 | 11.56 x 149.96 | 1733.5 | 207 | 42.2 % | 278.7, 279.0, 279.2 |

drc (the kit's KLayout deck and Magic's full rules), lvs and pex of all fifteen
listed cells, the five blocks with the leaf cells and test structures, took 20.5
CPU-s (6.9 s wall, 18.6 s user and 1.9 s system, `/usr/bin/time` on the same
command); the blocks pass all three.

## Sign-off state

drc, lvs, pex, lef and rebuilt pass for the five blocks and for the filler, but for
the filler's lvs: signoff refuses a schematic that holds no device, as it does for
the strap and the ring, so that item is a 'tool:' row of `signoff/pending`, and
`checks/tap_ties.py` stands in (ports PRE_N and VDD, its n-well tied to VDD, no p+
tap). The arrays' lvs covers every strap, filler and ring in place.

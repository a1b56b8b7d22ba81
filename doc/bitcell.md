# grotile bitcell and tap strap

The bitcell is a 6T cell of thick-oxide devices, drawn by one generator in three betas
at one pitch. It has no taps of its own: it is a row cell that sits between
`grotile_tap` straps, which tie the substrate to VSS and the n-well to VDD, on the site
`grotile_site`, with VDD and VSS rails that run across the row.

## Bitcell: grotile_bitcell_b10, _b15, _b20

One generator, `gen/bitcell.tcl`, beta as argument; one pitch for all three.

The area and wiring figures are those of `signoff run signoff/grotile.toml` in CI on a
fresh clone of commit 0f29234 (report `build/signoff/grotile/report.json`, figures
`CELL.area_um2` of lvs and `CELL.wiring_fF` of pex); the layout pictures are drawn
from the built GDS by `doc/render_layout.py`.

| figure | value | run |
|---|---|---|
| cell (LEF SIZE, one grotile_site row) | 5.52 um x 4.14 um (12 sites of 0.46 um) | make |
| area, each variant | 22.85 um2 (limit 90 um2, aim 45) | signoff run, lvs: grotile_bitcell_bNN.area_um2 = 22.8528 |
| wiring capacitance b10 / b15 / b20 | 5.39 / 5.42 / 5.43 fF | signoff run, pex |

Devices (all thick oxide, L = 0.8 um, the architecture's starting sizes; the
benches of the cell bench decide whether they stay):

| device | model | W um | L um |
|---|---|---|---|
| pull-down PD (x2) | sky130_fd_pr__nfet_g5v0d10v5 | 0.84 | 0.8 |
| pull-up PU (x2) | sky130_fd_pr__pfet_g5v0d10v5 | 0.84 | 0.8 |
| access AX (x2), beta 1.0 / 1.5 / 2.0 | sky130_fd_pr__nfet_g5v0d10v5 | 0.84 / 0.56 / 0.42 | 0.8 |

Beta is (W/L)PD over (W/L)AX, set by the access width alone.

Floor plan, bottom to top: VSS rail (metal1, 0 to 0.40 um); wordline WL (metal1,
0.68 to 0.98 um), which the access gates reach through poly contacts under the
n-diffusion; the n-diffusion strip BL | AX_L | Q | PD_L | VSS | PD_R | QB | AX_R | BLB
(1.12 to 1.96 um; the access parts bottom-aligned, w_ax tall); the li1 cross-coupling
(Q to the right gate at 2.15 um, QB to the left gate at 2.49 um); the n-well from
2.45 um to the top edge, drawn to both side edges; the p-diffusion strip
Q | PU_L | VDD | PU_R | QB (2.90 to 3.74 um); the VDD rail (metal1, 3.74 to 4.14 um).
BL and BLB are metal2 columns 0.30 um wide at each side (x 0.18 to 0.48 um and
5.04 to 5.34 um); Q and QB are labelled on li1 so that benches can force them.
The diffusion stands 0.185 um from the side edges, the tap strap's p+ tap as far
from its own: together the kit's 0.37 um n-diffusion to p-tap distance, with the
thick-oxide (HVI) regions of both meeting on the cell edge.

![grotile_bitcell_b10](img/grotile_bitcell_b10.png)
![grotile_bitcell_b15](img/grotile_bitcell_b15.png)
![grotile_bitcell_b20](img/grotile_bitcell_b20.png)

## Tap strap: grotile_tap

`gen/tap.tcl`. 0.92 um x 4.14 um (two sites), 3.81 um2 (signoff run, lvs figure
grotile_tap.area_um2 = 3.8088). A p+ tap (0.55 um x 1.86 um, four contacts) ties the
substrate to VSS, an n+ tap in the n-well (two contacts) ties the well to VDD, and the
wordline passes through in metal1. Two metal2 straps, VSS and VDD, run its full
height with a via to each rail, so that the rails of rows stacked in a tap column are
joined in metal and not only through the taps, the substrate and the wells (second
review, case 1). No device; signoff's lvs refuses it on that ground (see
`signoff/pending`), and `checks/tap_ties.py` stands in.

![grotile_tap](img/grotile_tap.png)

## Sign-off state of these cells

From the same run: drc (KLayout deck and Magic full rules, each bitcell placed
between straps), lvs of the three bitcells, pex, lef and rebuilt pass; the
strap's lvs is a 'tool:' row.

## Crossings of the operating range

<!-- crossings: cell -->
At the five crossings of the operating range, every binding row of the cell bench, nominal and over 40 mismatch samples, is met. The stretch row snm_beta_spread misses (a stretch row gates nothing). The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: cell -->

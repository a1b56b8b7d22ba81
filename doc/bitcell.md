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

The cell bench at the five crossings that CI does not visit, nominal and over 40
mismatch samples, against the specification's rows (the conditions, the commands
and their cost are in `doc/crossings.md`). Every binding row holds at every
crossing; the lowest margins are the read SNM of beta 1.0 at fast and hot, the
write margin of beta 2.0 at slow and cold, and the leakage at fast and hot with
3.6 V.

<!-- crossings: cell -->
<!-- Written by doc/crossings_report.py from make crossings on the tree of commit 481a0c2, 2026-12-25. -->

| crossing | figure | value | limit | status | run |
|---|---|---|---|---|---|
| slow_cold | read_snm_b10_mv | 503.1 mV | at least 200 mV | met | nominal |
| slow_cold | read_snm_b10_mv | 477.1 mV | at least 200 mV | met | 40 samples, 3 sigma |
| slow_cold | hold_snm_b10_mv | 625.5 mV | at least 100 mV | met | nominal |
| slow_cold | hold_snm_b10_mv | 599.5 mV | at least 100 mV | met | 40 samples, 3 sigma |
| slow_cold | write_b10_mv | 1204 mV | at least 300 mV | met | nominal |
| slow_cold | write_b10_mv | 1170 mV | at least 300 mV | met | 40 samples, 3 sigma |
| slow_cold | leak_b10_pa | 0.01682 pA | at most 200 pA | met | nominal |
| slow_cold | leak_b10_pa | 0.01735 pA | at most 200 pA | met | 40 samples, 3 sigma |
| slow_cold | drv_b10_mv | 390 mV | at most 1000 mV | met (stretch) | nominal |
| slow_cold | drv_b10_mv | 460.2 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| slow_cold | read_snm_b15_mv | 629.5 mV | at least 200 mV | met | nominal |
| slow_cold | read_snm_b15_mv | 604.3 mV | at least 200 mV | met | 40 samples, 3 sigma |
| slow_cold | hold_snm_b15_mv | 625.5 mV | at least 100 mV | met | nominal |
| slow_cold | hold_snm_b15_mv | 598.4 mV | at least 100 mV | met | 40 samples, 3 sigma |
| slow_cold | write_b15_mv | 978.4 mV | at least 300 mV | met | nominal |
| slow_cold | write_b15_mv | 928 mV | at least 300 mV | met | 40 samples, 3 sigma |
| slow_cold | leak_b15_pa | 0.01673 pA | at most 200 pA | met | nominal |
| slow_cold | leak_b15_pa | 0.01733 pA | at most 200 pA | met | 40 samples, 3 sigma |
| slow_cold | drv_b15_mv | 390 mV | at most 1000 mV | met (stretch) | nominal |
| slow_cold | drv_b15_mv | 456.5 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| slow_cold | read_snm_b20_mv | 713.4 mV | at least 200 mV | met | nominal |
| slow_cold | read_snm_b20_mv | 690.6 mV | at least 200 mV | met | 40 samples, 3 sigma |
| slow_cold | hold_snm_b20_mv | 625.5 mV | at least 100 mV | met | nominal |
| slow_cold | hold_snm_b20_mv | 599.6 mV | at least 100 mV | met | 40 samples, 3 sigma |
| slow_cold | write_b20_mv | 768.6 mV | at least 300 mV | met | nominal |
| slow_cold | write_b20_mv | 728.7 mV | at least 300 mV | met | 40 samples, 3 sigma |
| slow_cold | leak_b20_pa | 0.01669 pA | at most 200 pA | met | nominal |
| slow_cold | leak_b20_pa | 0.01724 pA | at most 200 pA | met | 40 samples, 3 sigma |
| slow_cold | drv_b20_mv | 390 mV | at most 1000 mV | met (stretch) | nominal |
| slow_cold | drv_b20_mv | 452 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| slow_cold | read_snm_spread_pct | 29.48 % | at most 20 % | missed (stretch) | nominal |
| fast_hot_low | read_snm_b10_mv | 373.9 mV | at least 200 mV | met | nominal |
| fast_hot_low | read_snm_b10_mv | 347.3 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_low | hold_snm_b10_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_low | hold_snm_b10_mv | 633.6 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_low | write_b10_mv | 1282 mV | at least 300 mV | met | nominal |
| fast_hot_low | write_b10_mv | 1244 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_low | leak_b10_pa | 42.5 pA | at most 200 pA | met | nominal |
| fast_hot_low | leak_b10_pa | 57.36 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_low | drv_b10_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_low | drv_b10_mv | 322 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_low | read_snm_b15_mv | 488.5 mV | at least 200 mV | met | nominal |
| fast_hot_low | read_snm_b15_mv | 462.9 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_low | hold_snm_b15_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_low | hold_snm_b15_mv | 632.5 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_low | write_b15_mv | 1063 mV | at least 300 mV | met | nominal |
| fast_hot_low | write_b15_mv | 1014 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_low | leak_b15_pa | 41.1 pA | at most 200 pA | met | nominal |
| fast_hot_low | leak_b15_pa | 56.91 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_low | drv_b15_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_low | drv_b15_mv | 325.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_low | read_snm_b20_mv | 560.2 mV | at least 200 mV | met | nominal |
| fast_hot_low | read_snm_b20_mv | 537.6 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_low | hold_snm_b20_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_low | hold_snm_b20_mv | 632.9 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_low | write_b20_mv | 880.4 mV | at least 300 mV | met | nominal |
| fast_hot_low | write_b20_mv | 839.9 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_low | leak_b20_pa | 40.32 pA | at most 200 pA | met | nominal |
| fast_hot_low | leak_b20_pa | 55.61 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_low | drv_b20_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_low | drv_b20_mv | 326.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_low | read_snm_spread_pct | 33.26 % | at most 20 % | missed (stretch) | nominal |
| fast_hot_high | read_snm_b10_mv | 371.1 mV | at least 200 mV | met | nominal |
| fast_hot_high | read_snm_b10_mv | 344.5 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_high | hold_snm_b10_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_high | hold_snm_b10_mv | 633.6 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_high | write_b10_mv | 1615 mV | at least 300 mV | met | nominal |
| fast_hot_high | write_b10_mv | 1581 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_high | leak_b10_pa | 45.36 pA | at most 200 pA | met | nominal |
| fast_hot_high | leak_b10_pa | 61.23 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_high | drv_b10_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_high | drv_b10_mv | 322 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_high | read_snm_b15_mv | 518.8 mV | at least 200 mV | met | nominal |
| fast_hot_high | read_snm_b15_mv | 493.6 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_high | hold_snm_b15_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_high | hold_snm_b15_mv | 632.5 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_high | write_b15_mv | 1326 mV | at least 300 mV | met | nominal |
| fast_hot_high | write_b15_mv | 1278 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_high | leak_b15_pa | 43.9 pA | at most 200 pA | met | nominal |
| fast_hot_high | leak_b15_pa | 60.79 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_high | drv_b15_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_high | drv_b15_mv | 325.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_high | read_snm_b20_mv | 609.3 mV | at least 200 mV | met | nominal |
| fast_hot_high | read_snm_b20_mv | 587 mV | at least 200 mV | met | 40 samples, 3 sigma |
| fast_hot_high | hold_snm_b20_mv | 653.3 mV | at least 100 mV | met | nominal |
| fast_hot_high | hold_snm_b20_mv | 632.9 mV | at least 100 mV | met | 40 samples, 3 sigma |
| fast_hot_high | write_b20_mv | 1080 mV | at least 300 mV | met | nominal |
| fast_hot_high | write_b20_mv | 1042 mV | at least 300 mV | met | 40 samples, 3 sigma |
| fast_hot_high | leak_b20_pa | 43.08 pA | at most 200 pA | met | nominal |
| fast_hot_high | leak_b20_pa | 59.41 pA | at most 200 pA | met | 40 samples, 3 sigma |
| fast_hot_high | drv_b20_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| fast_hot_high | drv_b20_mv | 326.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| fast_hot_high | read_snm_spread_pct | 39.09 % | at most 20 % | missed (stretch) | nominal |
| passives_slow | read_snm_b10_mv | 372.9 mV | at least 200 mV | met | nominal |
| passives_slow | read_snm_b10_mv | 346 mV | at least 200 mV | met | 40 samples, 3 sigma |
| passives_slow | hold_snm_b10_mv | 653.3 mV | at least 100 mV | met | nominal |
| passives_slow | hold_snm_b10_mv | 633.6 mV | at least 100 mV | met | 40 samples, 3 sigma |
| passives_slow | write_b10_mv | 1450 mV | at least 300 mV | met | nominal |
| passives_slow | write_b10_mv | 1413 mV | at least 300 mV | met | 40 samples, 3 sigma |
| passives_slow | leak_b10_pa | 43.89 pA | at most 200 pA | met | nominal |
| passives_slow | leak_b10_pa | 59.23 pA | at most 200 pA | met | 40 samples, 3 sigma |
| passives_slow | drv_b10_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| passives_slow | drv_b10_mv | 322 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| passives_slow | read_snm_b15_mv | 504 mV | at least 200 mV | met | nominal |
| passives_slow | read_snm_b15_mv | 478.7 mV | at least 200 mV | met | 40 samples, 3 sigma |
| passives_slow | hold_snm_b15_mv | 653.3 mV | at least 100 mV | met | nominal |
| passives_slow | hold_snm_b15_mv | 632.5 mV | at least 100 mV | met | 40 samples, 3 sigma |
| passives_slow | write_b15_mv | 1194 mV | at least 300 mV | met | nominal |
| passives_slow | write_b15_mv | 1145 mV | at least 300 mV | met | 40 samples, 3 sigma |
| passives_slow | leak_b15_pa | 42.46 pA | at most 200 pA | met | nominal |
| passives_slow | leak_b15_pa | 58.79 pA | at most 200 pA | met | 40 samples, 3 sigma |
| passives_slow | drv_b15_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| passives_slow | drv_b15_mv | 325.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| passives_slow | read_snm_b20_mv | 585.2 mV | at least 200 mV | met | nominal |
| passives_slow | read_snm_b20_mv | 562.7 mV | at least 200 mV | met | 40 samples, 3 sigma |
| passives_slow | hold_snm_b20_mv | 653.3 mV | at least 100 mV | met | nominal |
| passives_slow | hold_snm_b20_mv | 632.9 mV | at least 100 mV | met | 40 samples, 3 sigma |
| passives_slow | write_b20_mv | 983 mV | at least 300 mV | met | nominal |
| passives_slow | write_b20_mv | 940.5 mV | at least 300 mV | met | 40 samples, 3 sigma |
| passives_slow | leak_b20_pa | 41.66 pA | at most 200 pA | met | nominal |
| passives_slow | leak_b20_pa | 57.45 pA | at most 200 pA | met | 40 samples, 3 sigma |
| passives_slow | drv_b20_mv | 270 mV | at most 1000 mV | met (stretch) | nominal |
| passives_slow | drv_b20_mv | 326.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| passives_slow | read_snm_spread_pct | 36.28 % | at most 20 % | missed (stretch) | nominal |
| transistors_slow | read_snm_b10_mv | 425.5 mV | at least 200 mV | met | nominal |
| transistors_slow | read_snm_b10_mv | 398.5 mV | at least 200 mV | met | 40 samples, 3 sigma |
| transistors_slow | hold_snm_b10_mv | 657.9 mV | at least 100 mV | met | nominal |
| transistors_slow | hold_snm_b10_mv | 636.3 mV | at least 100 mV | met | 40 samples, 3 sigma |
| transistors_slow | write_b10_mv | 1401 mV | at least 300 mV | met | nominal |
| transistors_slow | write_b10_mv | 1362 mV | at least 300 mV | met | 40 samples, 3 sigma |
| transistors_slow | leak_b10_pa | 11.09 pA | at most 200 pA | met | nominal |
| transistors_slow | leak_b10_pa | 14.83 pA | at most 200 pA | met | 40 samples, 3 sigma |
| transistors_slow | drv_b10_mv | 300 mV | at most 1000 mV | met (stretch) | nominal |
| transistors_slow | drv_b10_mv | 346.6 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| transistors_slow | read_snm_b15_mv | 569 mV | at least 200 mV | met | nominal |
| transistors_slow | read_snm_b15_mv | 543.5 mV | at least 200 mV | met | 40 samples, 3 sigma |
| transistors_slow | hold_snm_b15_mv | 657.9 mV | at least 100 mV | met | nominal |
| transistors_slow | hold_snm_b15_mv | 634.4 mV | at least 100 mV | met | 40 samples, 3 sigma |
| transistors_slow | write_b15_mv | 1114 mV | at least 300 mV | met | nominal |
| transistors_slow | write_b15_mv | 1065 mV | at least 300 mV | met | 40 samples, 3 sigma |
| transistors_slow | leak_b15_pa | 9.781 pA | at most 200 pA | met | nominal |
| transistors_slow | leak_b15_pa | 13.4 pA | at most 200 pA | met | 40 samples, 3 sigma |
| transistors_slow | drv_b15_mv | 300 mV | at most 1000 mV | met (stretch) | nominal |
| transistors_slow | drv_b15_mv | 348.1 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| transistors_slow | read_snm_b20_mv | 661.5 mV | at least 200 mV | met | nominal |
| transistors_slow | read_snm_b20_mv | 638.9 mV | at least 200 mV | met | 40 samples, 3 sigma |
| transistors_slow | hold_snm_b20_mv | 657.9 mV | at least 100 mV | met | nominal |
| transistors_slow | hold_snm_b20_mv | 635.1 mV | at least 100 mV | met | 40 samples, 3 sigma |
| transistors_slow | write_b20_mv | 861.9 mV | at least 300 mV | met | nominal |
| transistors_slow | write_b20_mv | 816.8 mV | at least 300 mV | met | 40 samples, 3 sigma |
| transistors_slow | leak_b20_pa | 9.169 pA | at most 200 pA | met | nominal |
| transistors_slow | leak_b20_pa | 12.42 pA | at most 200 pA | met | 40 samples, 3 sigma |
| transistors_slow | drv_b20_mv | 300 mV | at most 1000 mV | met (stretch) | nominal |
| transistors_slow | drv_b20_mv | 344.7 mV | at most 1000 mV | met (stretch) | 40 samples, 3 sigma |
| transistors_slow | read_snm_spread_pct | 35.67 % | at most 20 % | missed (stretch) | nominal |

<!-- end of crossings: cell -->

# The 16x16 tile as a macro in OpenROAD

A chip's digital side places the tile from its LEF and times its wordline and
precharge control against its Liberty. `make macro-flow` shows that OpenROAD takes
grotile_array_16x16_b10 as a hard macro on the sky130hd platform of the OpenROAD
flow. It reads the tile's LEF (`views/lef/`) and its tt Liberty
(`views/lib/tt/grotile.lib`) with no warning about the tile, places the tile with a
10 um halo beside a few sky130_fd_sc_hd flops, routes their nets to its wordline,
bitline and PRE_N pins, and runs the flow's checks of the routed block. The script,
its Verilog top and its constraints are in `flow/macro/`; everything the run writes
goes to `build/macro_flow/`.

## This is not a working interface

The hd cells run at 1.8 V and the tile's pins at 3.3 V, so the run shows the views in
the flow, not a circuit that would work. A wordline driven to 1.8 V gives the
thick-oxide access devices less than half their gate overdrive at 3.3 V, and a PRE_N that rises only to 1.8 V
leaves the precharge pfets, whose sources sit at 3.3 V, conducting. In the other
direction a 3.3 V bitline must never reach a thin-oxide hd input. A chip puts these
cells between the two sides:

| signal | direction | what a chip puts between |
|---|---|---|
| WL[r], PRE_N | 1.8 V to 3.3 V | a level shifter such as sky130_fd_sc_hvl__lsbuflv2hv_1 (input A on the 1.8 V supply LVPWR, output X on the 3.3 V VPWR), then a 3.3 V driver sized for the pin's load, a buffer of the same hvl library (sky130_fd_sc_hvl__buf_8 or _16) or a driver of the tile's own g5v0d10v5 devices |
| BL[c], BLB[c] | 3.3 V to 1.8 V | a 3.3 V sense amplifier on each pair (not built in this project), its output brought down by a thick-oxide buffer supplied at 1.8 V |

The hvl library is not installed in this machine's kit: `$PDK_ROOT/sky130A/libs.ref`
holds sky130_fd_sc_hd, sky130_fd_io, sky130_fd_pr and sky130_sram_macros only. The
level shifter's transistor netlist is there among the kit's xschem examples
(`libs.tech/xschem/xschem_verilog_import/sky130_fd_sc_hvl__lsbuflv2hv_1.spice`): a
1.8 V input stage of nfet_01v8 and pfet_01v8_hvt feeding a latch and an output stage
of nfet_g5v0d10v5 and pfet_g5v0d10v5, the tile's own devices. The kit's set-up file
for the hvl library (`libs.tech/openlane/sky130_fd_sc_hvl/config.tcl`) names its
buffers sky130_fd_sc_hvl__buf_1 to _16 and a corner at 1.65 V (ss_150C_1v65), which
is why an hvl buffer on the 1.8 V supply can take a 3.3 V input down. The hd
library's own level shifters (sky130_fd_sc_hd__lpflow_lsbuf_lh_*) shift between two
thin-oxide supplies and cannot reach 3.3 V; the platform excludes them anyway.

## The demonstration top

`flow/macro/macro_demo.v` is a gate-level netlist, read without synthesis:

| cells | function | tile pins |
|---|---|---|
| row0 to row15 (sky130_fd_sc_hd__dfxtp_1) | a one-hot shift register fed by `row_in` that raises one wordline at a time | WL[0] to WL[15] |
| pre (dfxtp) | precharge control from `pre_n_in` | PRE_N |
| bl_capture, blb_capture (dfxtp) | capture the first column's bitlines into `bl_out`, `blb_out` | BL[0], BLB[0] |

The other 30 bitlines are left open. The constraints (`macro_demo.sdc`) set a 20 ns
clock on `clk`, 4 ns of input and output delay and hd drivers on the inputs. The
timed path from `pre` through the tile's precharge arcs (PRE_N to BL[0] and to
BLB[0], three-state, enabled while PRE_N is low) into the capture flops shows that
STA uses the tile's Liberty arcs. The run requires exactly these two paths.

## What the run does

`flow/macro/run.sh` runs `flow/macro/flow.tcl` in `openroad -exit`, then the flow's
GDS merge and DRC, then `flow/macro/check_run.py` on the run folder.

| step | commands |
|---|---|
| views | the platform's technology and cell LEF and tt_025C_1v80 Liberty, the tile's LEF and tt Liberty, `macro_demo.v`, `macro_demo.sdc`, the platform's RC |
| floor plan | a 200 um x 140 um die. The tile is fixed at (70.22, 40.8) um by `place_inst`, and `tapcell` cuts the rows 10 um round it (the halo) and places the platform's taps |
| power | the platform's hd grid (met1 rails, met4 and met5 stripes), see Supplies below |
| placement | `global_placement`, `place_pins`, `repair_design`, `detailed_placement`, `check_placement` |
| routing | the platform's layers (met1 to met5), `pin_access`, `global_route`, `check_antennas`, `detailed_route` |
| routed block | `filler_placement`, `check_placement`, `check_antennas`, `check_power_grid` on VDD and VSS, floating nets and pins, extraction with the platform's RC rules, `check_setup`, STA (setup, hold, slew, capacitance) |
| GDS and DRC | the flow's `def2stream.py` merges the routed DEF with the hd cells' GDS and the tile's built GDS, and KLayout runs the platform's deck (`sky130hd.lydrc`, metal, via and off-grid rules) on the result |

`check_run.py` passes the run only if every step ran and exited 0 and every figure
of the summary is at its bound. It fails on any error in the log, on any warning
that names the tile (its name, its instance `sram`, its files, its supply nets), on
any marker of the router or of KLayout, and on a missing or unparsed report. It
lists the other warnings and prints the run's CPU time.

## How the router reaches the pins

Every signal pin of the tile is a met2 stub at its edge: WL[r] on the left edge
(1.67 um long), BL[c] and BLB[c] on the bottom edge (7.65 um) and PRE_N on the top
edge near the right. The tile's LEF obstructs nwell, li1, met1 (the whole tile, the
guard ring included) and met2 (everything but the stubs), and nothing on met3, met4
or met5, so routing may cross the tile on those layers. In the run the wordlines
arrive on met2 from the left across the halo, BL[0] and BLB[0] drop straight down on
met2, and PRE_N crosses the top of the tile on met3 and lands on its pin with a
via2. Pin access found access points for every tile pin. The rows' met4 and met5
power stripes also pass over the tile, unconnected to it, which its LEF allows. A
chip that carries its 3.3 V grid over the tile would keep the rows' stripes off it.

The pins are off the platform's routing grid. The bitline stubs fall in two classes
0.26 um apart modulo the 0.46 um met2 pitch, and the wordline pitch (6.62 um and
1.66 um) is no multiple of the 0.68 um met3 pitch, so at most 16 of the 49 signal
pins can sit on tracks at once. OpenROAD's `place_macro` snaps a macro to align as
many as it can, and for this tile it warns that it aligned 16 of 49 (MPL-0002;
`MACRO_FLOW_SNAP=1` makes the run use it). The run places the tile with
`place_inst` instead, and the router reaches the off-grid pins without a violation.

## Supplies

The tile's VDD (a met2 stub on the top edge) and VSS (a met1 strip inside the ring
along the bottom edge) are 3.3 V and ground of its own domain, and the 1.8 V grid of
the rows must not touch them. The platform's `pdn.tcl` ties every pin named VDD or
VSS to that grid, so the run builds the same grid from its own commands, connecting
only the hd cells' VPWR, VPB, VGND and VNB. The tile's VDD and VSS go on nets of
their own, VDD_TILE and VSS_TILE, which this demonstration leaves unrouted. A chip
brings the tile's 3.3 V supply from its own ring and pads, and may join VSS_TILE to
the core ground there. The run requires both tile supply pins on those nets and
none on the rows' grid.

## Figures

| figure | value |
|---|---|
| logic cells (flops after `repair_design`) | 19 |
| tap cells / filler cells | 129 / 1192 |
| tile pins routed | 19 (WL[0] to WL[15], PRE_N, BL[0], BLB[0]) |
| routed wire length | 859 um (met1 397, met2 275, met3 185) |
| router DRC markers / KLayout DRC violations | 0 / 0 |
| antenna violations (after global and detailed route) | 0 / 0 |
| placement violations (placed, after fill) | 0 / 0 |
| worst setup / hold slack | 15.377 ns / 0.446 ns |
| warnings | DRT-0349 x10, from the platform's technology LEF; none about the tile |
| CPU time | 14.7 s (OpenROAD 7.9 s, GDS merge 1.8 s, KLayout DRC 5.0 s) |

These figures come from `make macro-flow` under `taskset -c 2,3` at commit 1eac2fa,
against the characterised `views/lib/tt/grotile.lib`, with the tile's LEF and the
precharge cell's, since the library's Liberty holds both cells. (A first run against a
stand-in Liberty, at commit 8c64125, gave the same cells, wire and checks, with a hold
slack of 0.564 ns.)

## Checks that were tried and left out

In an early run the tile sat where `place_macro` snapped it, and the router ended
the WL[0] route with a met3 piece of 0.19 um2 between a via3 and the via2 onto the
pin, under the 0.24 um2 minimum area. The router and `drt::check_drc` in the same
session reported no violation, and KLayout's deck found it (m3.6), which is why the
run merges the GDS and runs the deck. That report is a test case of `check_run.py`.

`drt::check_drc` run on a written database is not used either, because it reports
faults that are not in the layout. On the database of the figures above it reports
eight markers (six met1 areas and two met2 spacings between wl[3] and wl[4]) where
KLayout's deck finds none. The met1 areas are via pads that sit on longer wires, and
the two wordline vias it puts too close lie 0.20 um apart in the merged GDS. In the
early run it reported 30 markers, of which only the met3 area was in the layout.

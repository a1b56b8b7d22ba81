# grotile edge dummy, precharge-equalise cell and guard ring

These are the cells that close an array: the dummy that lines its edges, the precharge
cell that heads every column, the filler that carries the precharge row over a strap,
and the guard ring round all. Layout figures come from `make` and from
`signoff run signoff/grotile.toml` in CI on a fresh clone of commit 0f29234 (report
`build/signoff/grotile/report.json`); the pictures are drawn from the built GDS by
`doc/render_layout.py`.

## grotile_dummy (gen/dummy.tcl)

A row cell on grotile_site, 5.52 um x 4.14 um (22.85 um2, signoff lvs figure
grotile_dummy.area_um2 = 22.853), with the beta-1.0 bitcell's six thick-oxide devices
(pull-downs and pull-ups 0.84/0.8 um, access 0.84/0.8 um) and its diffusions and
contacts, every gate off: the pull-down gates and the access gates on VSS, the
pull-up gates on VDD (each inverter gate is cut between the strips), the bitline
contacts on VSS. It has no wordline, no metal2 and no metal1 but its rails, so a
dummy row or column touches no active wordline or bitline in any mirror. Ports VDD,
VSS. Signoff: drc between straps, lvs, pex and lef pass.

![grotile_dummy](img/grotile_dummy.png)

## grotile_precharge (gen/precharge.tcl)

A block one bitcell column wide, 5.52 um x 5.00 um (27.6 um2, signoff lvs figure),
on top of a column whose top edge is a VDD rail. Devices, all pfet_g5v0d10v5 with
bodies on VDD and gates on PRE_N (active low):

| device | from | to | W um | L um |
|---|---|---|---|---|
| MP1 precharge | BL | VDD | 2.0 | 0.5 |
| MP2 precharge | BLB | VDD | 2.0 | 0.5 |
| MP3 equaliser | BL | BLB | 1.0 | 0.5 |

Its own n-well holds an n+ tap under the VDD rail. BL and BLB are metal2 columns from
edge to edge at x 0.18 to 0.48 um and 5.04 to 5.34 um, the bitcell's tracks: the
generator takes them from the shared 6T geometry of `gen/bitcell.tcl`, so a column
of cells meets its precharge cell without a jog (`tests/test_build.py` holds the two
LEFs equal). PRE_N is a metal1 line across the width; VDD is the metal1 rail along
the bottom edge. Signoff: drc, lvs, pex and lef pass.

Precharge time: a 32-cell beta-1.0 column of extracted bitcells under the extracted
precharge cell, BL written to 0 and BLB at VDD, PRE_N falling from VDD to 0 over
1 ns (`benches/precharge.spice`, 85 degC, 3.3 V). The time is counted from PRE_N
crossing VDD/2 on its fall until BL is within 1 mV of VDD:

| corner | BL within 1 mV of VDD after | BL below VDD at t_pre (2 ns) | BLB below VDD at t_pre |
|---|---|---|---|
| ss | 1.63 ns | 0.0075 mV | 0.0080 mV |
| tt | 1.45 ns | 0.0016 mV | 0.0023 mV |
| ff | 1.41 ns | 0.0026 mV | 0.0013 mV |

At tt the time is held against a hand calculation. The bitline holds 41.3 fF:
20.1 fF of wiring (the capacitors on BL in the extracted netlists, 32 bitcells and
the precharge cell) and 21.3 fF in the devices' junctions and overlaps (the rest of
a charge run with a 10 uA source, precharge off). MP1 and MP3 together deliver
439 uA with BL at 0 and 3.7 uA 10 mV below VDD (a DC sweep of the extracted cell,
BLB held at VDD). Integrating C dV/dt = I(PRE_N, BL) with PRE_N falling over its
1 ns edge gives 1.24 ns, against 1.45 ns simulated (ratio 1.17; the test allows
25 % either way, which also catches counting from either end of the PRE_N edge).
The hand figure is fast mainly because BLB droops to about 3.0 V while MP3 shares
BL's charge, which the single-node calculation leaves out.

(run: `build/venv/bin/python -m pytest -q -s tests/test_precharge_time.py` on the
tree of commit b545c26, 2026-12-25, on extracted netlists written by `signoff extract`;
it asserts each bitline within 1 mV of VDD at t_pre at every corner and the hand check
at tt.)

At the crossings of the operating range, the same deck runs once without mismatch,
and signoff holds it to the same own limits as own rows of the crossings
configuration (at most 1 mV short of VDD at t_pre, BL settled within t_pre = 2 ns).

<!-- crossings: precharge -->
At the five crossings of the operating range, every binding row of the precharge bench (own limits) is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: precharge -->

![grotile_precharge](img/grotile_precharge.png)

## grotile_precharge_strap (gen/precharge_strap.tcl)

The precharge-row filler over a strap column: 0.92 um x 5.00 um (4.6 um2, signoff
lvs figure), the strap's width and the precharge cell's height. It holds no device:
an n-well over the whole cell, which bridges the n-wells of the precharge cells on
either side (left open, the 0.92 um gap breaks nwell.2a and nwell.8), an n+ tap with
one contact tied through li1 to the VDD rail, and the VDD rail (metal1, 0 to
0.62 um) and PRE_N (metal1, 3.02 to 3.42 um) carried through. Ports PRE_N and VDD.
Signoff (the CI run of commit 16c6c7d): drc, pex and lef pass; its lvs is a 'tool:' row (the schematic holds no
device), with `checks/tap_ties.py` standing in.

![grotile_precharge_strap](img/grotile_precharge_strap.png)

## grotile_ring (gen/ring.tcl)

A closed p+ (thick-oxide) substrate ring, contacted to li1 and metal1 all round and
labelled VSS on its four straight segments, built from four straight segments and
four corners for any inner width and height on the 0.005 um grid. Listed at its
default size: inner 10 um x 10 um, ring 0.6 um wide, outer 11.2 um x 11.2 um (signoff's
area figure, 133.86 um2, is the drawing's bounding box, which includes the thick-oxide
marker grown 0.185 um round the ring). Signoff: drc, pex and lef pass; its lvs is a
'tool:' row (the schematic holds no device), with `checks/ring_taps.py` standing in.

![grotile_ring](img/grotile_ring.png)

## Abutment in the tiler's mirrors (gen/abut.tcl)

Two test structures, listed in the signoff configuration so that their junctions are
judged as any listed cell (drc with the kit's KLayout deck and Magic's full rules,
lvs against schematics written apart, `xschem/abut_sch.py`, and extraction):

- grotile_abut_dummy (23.92 um x 20.70 um): five rows between tap straps, a dummy row,
  three bitcell rows (two beta-1.0 bitcells between dummies, rows mirrored in turn) and
  a dummy row; each cell meets the others side by side and mirrored, and each bitcell
  row meets a dummy row across a VDD and a VSS rail;
- grotile_abut_precharge (13.80 um x 21.56 um, 297.5 um2 in the CI run of commit 16c6c7d): two columns of four beta-1.0 bitcell
  rows between straps (T | B | T | B' | T), the lowest row mirrored so that the top
  edge is a VDD rail, under two precharge cells and the filler that bridges their
  n-wells over the middle strap.

Both pass drc and lvs in the run named above; LVS shows that the dummies touch no
wordline or bitline and that the precharge meets the column's bitlines and rail.

![grotile_abut_dummy](img/grotile_abut_dummy.png)
![grotile_abut_precharge](img/grotile_abut_precharge.png)

# Precharge timer

grotile_precharge_timer makes the PRE_N pulse that precharges a tile's bitlines. PRE_N
falls when REQ rises and rises again once a replica of a bitline has been precharged,
so the pulse grows and shrinks with the precharge devices it times. The detector that
sees the replica is biased from the bias-current reference. The block runs from the
3.3 V supply on thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5), is built by
`gen/precharge_timer.tcl`, measures 45.4 um by 90.1 um and has its own taps and guard
ring.

| port | direction | function |
|---|---|---|
| REQ | input | 3.3 V logic; a rising edge starts the pulse |
| PRE_N | output | 3.3 V logic, low during the pulse; drives a tile's PRE_N line (the whole 16x16 is signed off) |
| IB | inout | bias input: a pfet diode to VDD, fed by a reference output that sinks about 1 uA (IOUT of grotile_bias) |
| VDD | inout | 3.3 V |
| VSS | inout | ground, the guard ring |

## How it works

While REQ is low, MNR holds the replica line REP at 0 V, MPRS holds the detector node
X at VDD, and PRE_N is high. When REQ rises, MNR lets go of REP and the NOR gate
raises PULSE, so that PRE_N falls. From then on the replica precharges with the
array: MPR, a pfet of the array's kind whose gate is PRE_N itself, charges REP from
VDD. The replica line is the two bitlines of a 16-cell column joined, so REP carries
the same junctions and wiring as the tile's bitlines. When REP passes the threshold
of MNS, MNS pulls X down, XN rises, PULSE falls and PRE_N rises. REP then floats high,
MNS keeps X low, and the pulse cannot restart until REQ falls and MNR discharges REP.

The reference current sets the level at which the detector trips and holds X high
against leakage and coupling while REP is low. MPD and MPS mirror IB ten times up,
and MPE lets that current reach X only while PRE_N is low. A trip stage fed by 1 uA
alone would take nanoseconds to move X. Here the reference sets only where the trip
happens: the edge itself comes from MNS switching on, whose current grows with REP
far past the 10 uA it has to beat. The reference therefore moves the pulse very
little. Its current is 0.73 uA at ff_highrc and 1.04 uA at ff (nominal, from the
reference's datasheet run at commit 378c7c4 and the crossings run at commit e1022dc,
whose passives_slow crossing has ff_highrc's conditions), and the least slack of 40
samples moves from 186.5 ps at ff to 177.8 ps at ff_highrc. At ss and ss_lowrc (0.76
and 1.09 uA) it reads 282.1 and 286.4 ps (slacks from the timer's datasheet run,
commit 378c7c4).

| device | W / L (um) | role |
|---|---|---|
| XREP | grotile_column_16_b10 | replica line: BL and BLB joined as REP, wordlines at VSS, its own precharge held off (its PRE_N at VDD) |
| MPR | 1.7 / 0.5 | replica precharge device, gate PRE_N |
| MNR | 1 / 0.5 | holds REP at 0 V while REQ is low |
| MNS | 4 / 0.5 | detector: pulls X down once REP passes its threshold |
| MPD | 2 / 1 | IB diode |
| MPS | 20 / 1 (5 fingers) | ten times the IB current |
| MPE | 2 / 0.5 | lets the mirrored current reach X only while PRE_N is low |
| MPRS | 1 / 0.5 | resets X while REQ is low |
| MPX, MNX | 4 / 0.5, 0.5 / 0.5 | X to XN, switching high on X |
| MPNA, MPNB, MNNA, MNNB | 4, 4, 3, 3 / 0.5 | PULSE = NOR(REQ_N, XN) |
| MPI2, MNI2 | 16 (4 fingers), 8 (2 fingers) / 0.5 | PRE_N driver |
| MPI0, MNI0 | 2, 1 / 0.5 | REQ_N = NOT REQ |

The block draws no current while REQ is low, apart from the reference current that
flows through MPD. During a pulse it also carries the mirrored 10 uA and the current
that charges REP and the PRE_N line.

## The window

A pulse has to end at least 100 ps after the last bitline is within 10 mV of VDD,
and PRE_N may stay low for at most 2.0 ns. We measured how long the precharge takes
with an ideal PRE_N that falls in 100 ps. The loads were the extracted 16-cell slice
(BL at 0 V, BLB at VDD) and the extracted 16x16 (one line of every pair at 0 V). The
time runs from PRE_N crossing VDD/2 to the last bitline's last rise through
VDD - 10 mV (probe `benches/probes/precharge_window.toml`, commit 5a63a99):

| corner | slice (ps) | slice, worst of 40 samples (ps) | 16x16 (ps) |
|---|---|---|---|
| tt | 778 | 784 | 735 |
| ss, ss_lowrc | 860 | 867 | 811 |
| ff, ff_highrc | 697 | 704 | 665 |

The two pairings of R and C give the same times as their device corners, since the
bitlines are wires and junctions, and none of these figures depends on the kit's R
and C corners. Mismatch moves the slice by about 4 ps (one sigma). A pulse therefore
has to last at least about 0.97 ns at ss and may last up to 2.0 ns. A delay that
tracks the precharge devices fits this window, and a delay from the reference alone
does not.

## Replica and margin

The replica is drawn from the same cells as the bitlines it times. Its line REP is
charged by one device, MPR, while a real bitline is charged by MP1 and, through the
equaliser MP3, by its partner's MP2. MNS switches X as REP passes about half of VDD,
well before the real bitlines are within 10 mV. The rest of the pulse is a fixed delay
in the detector and the driver. The width of MPR sets the margin. We chose 1.7 um
from the runs of `benches/probes/replica_width.sh` (commit 9b019be, nominal devices,
slice bench):

| MPR width (um) | slack tt (ps) | slack ss (ps) | slack ff (ps) | pulse ss (ns) |
|---|---|---|---|---|
| 1.2 | 447 | 519 | 385 | 1.38 |
| 1.7 (chosen) | 252 | 296 | 215 | 1.15 |
| 2.4 | 112 | 118 | 106 | 0.97 |
| 3.4 (the fault) | 82 | 86 | 69 | 0.84 |

At 1.7 um the pulse ends about 180 ps (ff, worst sample) to 300 ps (ss) after the
last bitline settles (the datasheet run, commit 378c7c4). That covers mismatch (7 to
13 ps, one sigma of the 40 samples a corner in CI's run of commit 4753734, whose
least slacks equal the datasheet's) and the crossings of the operating range, where
the least of 40 samples at fast_hot_high (ff, 3.6 V) is 126.8 ps (`signoff sim
signoff/crossings_periphery.toml timer --corner fast_hot_high --samples 40`, commit
b77ba0b). A wider device would end the pulse too close to the precharge at fast
corners. A narrower one would leave so much margin that doubling the device would no
longer fail: the doubled device (3.4 um, `tests/faults/replica_doubled.patch`) ends
the pulse while the bitlines are still short of VDD.

PRE_N's rising edge couples about 4 % of its swing (130 mV) into every bitline through
the precharge devices' overlap, so a line that is a little short when the pulse ends
is carried over VDD - 10 mV by the edge itself. The post script therefore counts a
line as precharged only if it is within 10 mV of VDD when PRE_N rises through 2 % of
VDD, where the edge has lifted it by under 3 mV. A tenth of VDD would not do: the edge
has coupled 16 mV by then, more than the 10 mV band. Counted to PRE_N's crossing of
VDD/2 alone, the doubled device read 79 to 84 ps in all 40 samples at tt, only 16 ps
under the limit. With the rule, all 40 samples fail outright, the later line of each
still 10.6 to 13.6 mV short of the level as PRE_N leaves its low level (`signoff sim
signoff/grotile_periphery.toml timer --corner tt --samples 40` on a copy with the
patch applied, commit c4703d9). The design's own slack does not move, since its lines
are up long before PRE_N rises. The same command at the five corners on the design
gives (commit c4703d9):

| corner | least slack (ps) | mean (ps) | sigma (ps) |
|---|---|---|---|
| tt | 239.8 | 253.5 | 7.1 |
| ss | 282.1 | 297.2 | 7.1 |
| ff | 186.5 | 214.8 | 11.9 |
| ss_lowrc | 286.4 | 300.8 | 6.8 |
| ff_highrc | 177.8 | 208.5 | 13.3 |

The post script also refuses waves whose time axis stops short of the stop time
that the deck writes beside them (`timer_stop.txt`), so a run that ngspice cut short
is not measured.

## Hand check

`tests/test_timer_hand.py` computes the replica's time from PRE_N crossing VDD/2 to
REP crossing VDD/2 at tt as C times the integral of dV / I(V). C is the replica
line's capacitance up to VDD/2, measured by charging REP in the extracted block with
20 uA (76.6 fF, of which 41.0 fF is the wiring that Magic extracts on REP). I(V) is
a DC sweep of the extracted MPR with its gate at 0 V: 247 uA at 0 V and 209 uA at
1.65 V. By hand that gives 545 ps. The bench, with PRE_N falling over its real edge,
gives 657 ps, 1.20 times the hand figure (at commit 8782d2f). The test allows 30 %
either way, so a factor of 2 in the capacitance or the device fails it.

## Layout

![grotile_precharge_timer](img/grotile_precharge_timer.png)

The replica column stands on the left, inside the timer's ring with its own ring. Its
wordlines reach its ring through vias, and its BL and BLB are joined by a metal2 bar
under it, which runs to REP. Its PRE_N and VDD are joined by a bar over it, which
runs down to the timer's VDD rail. The devices lie to its right in two rows, the
n-devices over the VSS rail with its p+ tap and the p-devices under the VDD rail with
its n+ tap in one n-well. A channel of metal1 tracks runs between the rows, one track
a net, and each terminal comes down or up to its track in metal2. The generator
places the n-devices so that no two metal2 runs come within metal2's spacing.
REQ, PRE_N, IB and VDD leave through the ring's right side on metal2, and VSS is the
ring. The area to the right of the column above the devices is empty. The block is
as tall as the column.

![devices of grotile_precharge_timer](img/grotile_precharge_timer_devices.png)

Both pictures are drawn from the built GDS by `doc/render_layout.py`.

## Using it

| figure | slice load | 16x16 load |
|---|---|---|
| REQ rising to PRE_N falling (VDD/2 to VDD/2), ff to ss | 0.67 to 0.78 ns | 0.80 to 0.92 ns |
| PRE_N fall, 90 % to 10 % | 0.23 to 0.25 ns | 0.41 to 0.44 ns |
| PRE_N rise, 10 % to 90 % | 0.13 to 0.14 ns | 0.29 to 0.32 ns |
| pulse (PRE_N below VDD/2) | 0.92 to 1.17 ns | 1.09 to 1.35 ns |

These are the nominal runs of the datasheet's run (commit 8782d2f), read from the
benches' waves. REQ must stay high until PRE_N has risen, since REQ falling ends the
pulse at once. REQ must also stay low long enough for MNR to discharge REP before
the next rise: about 0.5 ns by hand (77 fF from 2 V at MNR's 0.3 mA), which we have
not simulated. The reference must be running before REQ rises. Without IB the detector
still ends the pulse, because MNS still switches, but X is then held only by its
own charge.

PRE_N's rise leaves every bitline above VDD, because the edge couples into the lines
through the precharge devices' gate overlap and channel charge before they turn off.
The lines reach up to 3.545 V on the slice and 3.498 V on the 16x16, both at
the fast corners (`signoff sim signoff/grotile_periphery.toml timer timer_tile --corner
tt,ss,ff,ss_lowrc,ff_highrc --samples 0 -j 3` on the tree of commit 09dc05f, read by
`benches/probes/line_extremes.py` of commit 45aba92). The grotile_array_16x16_b10 datasheet
(section Bitlines beyond the rails) gives the current that this drives into the
precharge devices' n-well and back into VDD.

## Figures

The datasheet holds the rows of `signoff run signoff/grotile_periphery.toml`. The
locked timer rows run their 40 samples at tt, so the configuration adds own rows that
run 40 samples at each of the five corners. The timer benches at the five crossings
of the operating range, run once a crossing without mismatch at commit 9b019be with
`signoff sim signoff/crossings_timer.toml timer timer_tile --corner NAME --samples 0`,
met every row:

| crossing | pulse (ns) | slack, slice (ps) | slack, 16x16 (ps) |
|---|---|---|---|
| slow_cold (ss, high R and C, 3.0 V, -40 degC) | 1.10 | 391 | 513 |
| fast_hot_low (ff, low R and C, 3.0 V, 85 degC) | 1.04 | 289 | 397 |
| fast_hot_high (ff, low R and C, 3.6 V, 85 degC) | 0.84 | 131 | 262 |
| passives_slow (ff, high R and C, 3.3 V, 85 degC) | 0.93 | 208 | 332 |
| transistors_slow (ss, low R and C, 3.3 V, 85 degC) | 1.15 | 300 | 431 |

At fast_hot_high the 40 mismatch samples read 126.8 to 146.8 ps. The higher supply
shortens the detector's and driver's fixed delay more than it shortens the bitlines'
settling, so that crossing has the least margin.

That crossings configuration is now `signoff/crossings_periphery.toml`, which holds
both blocks, so the same runs are `signoff sim signoff/crossings_periphery.toml timer
timer_tile --corner NAME --samples 0`. `make crossings` holds the specification's
timer rows at the crossings as own rows of it, judged by `signoff run
signoff/crossings_periphery.toml --only spec`:

<!-- crossings: timer -->
At the five crossings of the operating range, every binding row of the timer benches on the column slice and on the 16x16 is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: timer -->

One run of the slice bench takes about 1 CPU-s and one run of the tile bench 15 CPU-s.
In the configuration's run at commit 8782d2f, the 200 slice runs took 172 CPU-s, the
5 tile runs 65 CPU-s and the replica fault 38 CPU-s of ngspice (40 runs) besides its
build. The whole configuration, the reference included, took 234 s on two cores
(393 CPU-s user and 53 CPU-s system).

## Probes

| probe | command | result |
|---|---|---|
| the window | `signoff sim benches/probes/precharge_window.toml window --corner tt,ss,ff,ss_lowrc,ff_highrc` and `window_slice --corner tt,ss,ff --samples 40` (commit 5a63a99) | the table under The window |
| replica width | `bash benches/probes/replica_width.sh 1.2 1.7 2.4 3.4` (commit 9b019be) | the table under Replica and margin |
| lines above VDD | `build/venv/bin/python benches/probes/line_extremes.py` on the timer benches' waves (commit 45aba92) | the levels under Using it |

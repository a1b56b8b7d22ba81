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
samples moves from 134.3 ps at ff to 132.7 ps at ff_highrc. At ss and ss_lowrc (0.76
and 1.09 uA) it reads 278.5 and 282.5 ps (slacks from the timer's datasheet run,
`signoff run signoff/grotile_periphery.toml` at commit 2a64134).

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
in the detector and the driver. The width of MPR sets the margin: a wider device ends
the pulse sooner. We chose 1.7 um from the runs of `benches/probes/replica_width.sh`
(commit 9b019be, nominal devices, slice bench), which give the pulse at ss:

| MPR width (um) | pulse ss (ns) |
|---|---|
| 1.2 | 1.38 |
| 1.7 (chosen) | 1.15 |
| 2.4 | 0.97 |
| 3.4 (the fault) | 0.84 |

At 1.7 um the pulse ends 132.7 ps (ff_highrc, the least of 40 samples) to 311.7 ps
(ss_lowrc, the greatest) after the last bitline settles, in the datasheet run
(`signoff run signoff/grotile_periphery.toml` at commit 2a64134). The timer benches
have not been run at the crossings of the operating range since their time step
became 5 ps, so no margin at the crossings is given here. A wider device would end
the pulse too close to the precharge at fast corners. A narrower one would leave so
much margin that doubling the device would no longer fail: the doubled device (3.4 um,
`tests/faults/replica_doubled.patch`) ends the pulse while the bitlines are still
short of VDD.

PRE_N's rising edge couples about 4 % of its swing (130 mV) into every bitline through
the precharge devices' overlap, so a line that is a little short when the pulse ends
is carried over VDD - 10 mV by the edge itself. The post script therefore counts a
line as precharged only if it is within 10 mV of VDD when PRE_N rises through 2 % of
VDD, where the edge has lifted it by under 3 mV. A tenth of VDD would not do: the edge
has coupled 16 mV by then, more than the 10 mV band. Counted to PRE_N's crossing of
VDD/2 alone, the doubled device would pass a line that its own edge carries over the
level. With the rule, it fails in all 40 samples at tt, a line still short of the
level as PRE_N leaves its low level (the fault's run in `signoff run
signoff/grotile_periphery.toml` at commit 2a64134, -10000 ps in every sample). The
design's 40 samples a corner in that run:

| corner | least slack (ps) | greatest slack (ps) |
|---|---|---|
| tt | 230.3 | 268.3 |
| ss | 278.5 | 308.5 |
| ff | 134.3 | 226.3 |
| ss_lowrc | 282.5 | 311.7 |
| ff_highrc | 132.7 | 221.5 |

At ff and ff_highrc the samples fall into two groups, 132.7 to 146.8 ps and 195.7 to
226.3 ps (the run's `spec/values.csv`). At these corners the lines reach VDD - 10 mV
late in the pulse, just as PRE_N dips below 0 V ahead of its rise and couples them
down, so they stall at about the level for tens of picoseconds. A line
that stalls just above the level has settled when it first reaches it, and one that
stalls just below settles only once PRE_N starts to rise. The lower group is the
margin to count on. The benches run at a maximum time step of 5 ps, because a coarser
step misses the stall (`tests/test_timer_step.py` holds the slice's slack at ff within
2 ps of a run at a fifth of the step).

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
pulse at once. REQ must stay low until MNR has discharged REP. A low time of 0.5 ns
is too short at ss and ff, and 1.0 ns at ss: the next rise then gives no pulse at all.
The least low time has not been measured. The reference must be running before REQ
rises. Without IB the detector still ends the pulse, because MNS still switches, but X
is then held only by its own charge.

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
run 40 samples at each of the five corners.

At the five crossings of the operating range the benches run as `signoff sim
signoff/crossings_periphery.toml timer timer_tile --corner NAME --samples 0`.
`make crossings` holds the specification's timer rows at the crossings as own rows of
`signoff/crossings_periphery.toml`, judged by `signoff run
signoff/crossings_periphery.toml --only spec`:

<!-- crossings: timer -->
The timer benches have not been run at the crossings at their time step of 5 ps, so their figures are withdrawn from [grotile at the crossings of the operating range](crossings.md) until `make crossings` runs again.
<!-- end of crossings: timer -->

One run of the slice bench takes about 2 CPU-s and one run of the tile bench 38 CPU-s.
In the configuration's run at commit 2a64134, the 200 slice runs took 394 CPU-s, the
5 tile runs 188 CPU-s and the replica fault 77 CPU-s of ngspice (40 runs) besides its
build. The whole configuration, the reference and the sense amplifier included, took
200 s wall (1167 CPU-s user and 87 CPU-s system).

## Probes

| probe | command | result |
|---|---|---|
| the window | `signoff sim benches/probes/precharge_window.toml window --corner tt,ss,ff,ss_lowrc,ff_highrc` and `window_slice --corner tt,ss,ff --samples 40` (commit 5a63a99) | the table under The window |
| replica width | `bash benches/probes/replica_width.sh 1.2 1.7 2.4 3.4` (commit 9b019be) | the table under Replica and margin |
| lines above VDD | `build/venv/bin/python benches/probes/line_extremes.py` on the timer benches' waves (commit 45aba92) | the levels under Using it |

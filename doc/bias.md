# Bias-current reference

grotile_bias sinks two currents of about 0.88 uA at IOUT[0] and IOUT[1] for the
periphery, the precharge timer's detector first. It runs from the 3.3 V supply on
thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and one res_xhigh_po resistor,
draws 2.6 uA while EN is high and about 35 pA while EN is low (tt, 85 degC, the
datasheet run at commit 378c7c4), and is a block with its own taps and guard ring,
66.4 um by 55.0 um, built by `gen/bias.tcl`.

| port | direction | function |
|---|---|---|
| EN | input | 3.3 V logic, high on; low holds the loop at zero current |
| IOUT[0], IOUT[1] | inout | mirror outputs, each sinking the reference current (measured into 1.65 V) |
| VDD | inout | 3.0 to 3.6 V |
| VSS | inout | ground, the guard ring |

## How it works

The current is the gate-source voltage of M1 across the resistor R1,
I = VGS(M1) / R1. The source follower M2 puts VGS(M1) onto R1 (node X), MP1 takes
R1's current and MP2 mirrors it into M1, whose gate settles at the voltage that
carries it. MP3 copies the same current into the diode M3, which MO0 and MO1 mirror
to the outputs. The outputs hang on their own branch so that X carries only the gate
of M1 and stays a fast node; this costs the third microampere of the supply current.

We chose VGS/R rather than the beta multiplier's n Vt ln(K) / R because of
temperature. The kit's resistor simulates without a temperature coefficient (see
below), so n Vt ln(K) / R falls with absolute temperature to 233 / 358 = 0.65 of its
85 degC value at -40 degC, which together with R's ±15 % corners spans more than the
0.65 to 1.35 uA the outputs must hold at the crossings of the operating range. M1 is
long (W 4 um, L 16 um) and runs in moderate inversion at about 1.0 V, where its
threshold falls with temperature while its overdrive rises; VGS and so the current
change by 8 % from -40 to 85 degC. The same length keeps the mirrors accurate (the
outputs spread by 1.4 % sigma over mismatch at tt) and M1's drain low enough that MP2
stays in saturation at a 3.0 V supply: the outputs move by under 1 % from 3.0 to
3.6 V at every corner and crossing.

The loop M1, NB, M2, X has a high gain, and its second pole sits at X. MC, an nfet of
10 um by 10 um (about 0.3 pF) drawn as two halves MCA and MCB, holds the dominant pole
on NB, so that the loop settles without ringing.

| device | W / L (um) | role |
|---|---|---|
| M1 | 4 / 16 | sets VGS on R1 |
| M2 | 4 / 2 | follower onto R1 |
| MP1, MP2, MP3 | 4 / 16 | mirror of R1's current |
| M3, MO0, MO1 | 4 / 16 | output diode and outputs |
| R1 | 0.69 / 371.8 (11 bars) | res_xhigh_po_0p69, 538.8 squares |
| MC | 10 / 10, drawn as MCA and MCB of 5 / 10 | compensation on NB |
| MPD, MND, MNG | 0.42 / 1 | enable switches on PG, NB and G |
| MPI, MNI | 0.42 / 1 | EN inverter (ENB) |
| MSU1, MSU2 | 0.42 / 1, 0.42 / 20 | start-up sense pull-up |
| MSD, MSE | 0.42 / 1 | start-up sense pull-downs |
| MS | 0.42 / 4 | start-up device |

## Enable and start-up

With EN low, MPD holds PG at VDD, MND holds NB and MNG holds G at ground, and R1
pulls X down: every branch is off, which is the zero-current state the loop can also
rest in while enabled. When EN rises from that state, S is high (MSU1 on through
ENB, MSU2 on because NB is low), so MS pulls PG down; MP2 then charges NB, M2 turns
on and the loop runs. Once NB has risen past a threshold, MSD pulls S low and MS is
off for good. MSD senses NB rather than X on purpose: with X sensed, a strong MS can
pull PG and X down together to a level at which the sense never trips, and the loop
stays stuck with MS on; NB goes high in that state, so sensing it turns MS off.

The start-up row is timed from that EN-low state, not from every node at 0 V. A
start from 0 V is a race that node capacitance can win: without MS, our block stays
at zero from the EN-low state and from 0 V alike, but with 1 pF more on each of PG,
NB and G it starts from 0 V and still not from the EN-low state (probe below). The
fault `bias_startup_removed` (MS removed from layout and schematic) is caught by
`bias_startup`, which reads 10000 us in each of the 40 samples.

The post script holds the bench to that state. Every output must be under the
0.1 uA floor when EN crosses VDD/2, or the sample reads 10000 us, and the two
transients' waves must reach the stop times that the deck writes beside them
(`bias_stop.txt`), so that a run which ngspice cut short is refused instead of being
judged against its last sample.

## Resistor and temperature

R1 is 11 bars of res_xhigh_po 0.69 um wide, 33.8 um of model length each (the drawn
body plus 0.16 um, as Magic extracts it), joined in series by li1 and drawn by the
project's own paint (`xres_chain` in `gen/bias.tcl`). By squares at the kit's
2 kOhm that is 1.078 MOhm; the model's effective width (0.056 um less) and its heads
add about 9 % in simulation. signoff's drc, lvs and pex take the resistor as drawn
(the probe below), and lvs merges the bars into the schematic's one R1 and compares
its length.

The kit's res_xhigh_po model gives its body tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K2,
but ngspice applies no temperature coefficient to a resistor whose value is an
expression of its voltage, as this model's is, so every simulated figure has R1
constant over temperature. Applying the model's coefficients by hand to the
simulated currents turns the -640 ppm/K of the simulation into +2000 ppm/K, and
puts the crossings at 0.71 uA (slow and cold) and 1.27 uA (ss devices with low R and
C at 85 degC). We lengthened R1 by 4 % so that both nominal readings stay inside 0.65
to 1.35 uA; the datasheet gives the table. Over mismatch the low end fails: with the
coefficient applied to 40 samples at slow_cold, the least output's mean minus 3 sigma
falls just under 0.65 uA.

| check | hand | simulated | test |
|---|---|---|---|
| IOUT at tt, 85 degC | 0.937 uA | 0.878 uA | `tests/test_bias_hand.py` |
| change from -40 to 85 degC at tt | -8.2 % | -8.0 % | `tests/test_bias_hand.py` |

The hand figure takes VGS(M1) = Vth + Vov with Vth from vth0 and kt1 of the model's
bin at that temperature and Vov from the square law with the bin's oxide and mobility
(u0, ute, ua, ub), and R1 from the drawn squares at 2 kOhm; the test fails outside a
factor of 1.25 for the current and 1.6 for the change, so a factor of 2 either way
fails.

## Layout

![grotile_bias](img/grotile_bias.png)

R1's bars stand on the left. Next come the column of the large nfets (MO1, MO0, M3,
M1, M2 and the two halves of MC, bottom to top) and two groups of metal2 tracks, one for each
column's nets; the right column holds the small nfets at the bottom and the pfets in
their n-well at the top. Every transistor has a tap strip below and above it, so no
diffusion lies farther than 5 um from a tap of its well or the substrate. Each
terminal leaves its device on a metal1 stub to its net's track. The nets both columns
use (NB, G, PG) cross between the two track groups on metal3 above the columns, and
X runs on metal3 from the top of R1 over the left column to both X tracks. EN,
IOUT[0], IOUT[1] and VDD leave over the top of the ring on metal2; VSS is the ring.
The picture is drawn from the built GDS by `doc/render_layout.py`.

## Figures

The datasheet holds the rows of `signoff run signoff/grotile_periphery.toml` at
commit 378c7c4 (SIGNOFF PASS). The specification's sampled rows name no corner, so
signoff samples them at tt alone; the configuration adds own rows with the same limits
and 40 samples at ss, ff and the two mixed corners. The least IOUT is 0.690 uA (mean
minus 3 sigma at ff with high R and C), the greatest 1.138 uA (ss with low R and C).
The bench at the five crossings of the operating range, run once a crossing without
mismatch at commit 32786b2 (2026-12-25) with `signoff sim signoff/crossings_bias.toml
bias --corner NAME --samples 0`, met every row:

| crossing | IOUT (uA) | supply change (%) | start-up (us) | ramp (us) | standby (nA) | active (uA) |
|---|---|---|---|---|---|---|
| slow_cold (ss, high R and C, 3.0 V, -40 degC) | 0.830 | 0.92 | 0.66 | 0.20 | 0.021 | 2.46 |
| fast_hot_low (ff, low R and C, 3.0 V, 85 degC) | 1.035 | 0.70 | 0.77 | 0 | 0.042 | 3.08 |
| fast_hot_high (ff, low R and C, 3.6 V, 85 degC) | 1.042 | 0.70 | 0.71 | 0 | 0.047 | 3.24 |
| passives_slow (ff, high R and C, 3.3 V, 85 degC) | 0.726 | 0.80 | 0.80 | 0 | 0.045 | 2.23 |
| transistors_slow (ss, low R and C, 3.3 V, 85 degC) | 1.091 | 0.69 | 0.78 | 0 | 0.030 | 3.26 |

That crossings configuration is now `signoff/crossings_periphery.toml`, which holds
both blocks, so the same runs are `signoff sim signoff/crossings_periphery.toml bias
--corner NAME --samples 0`. `make crossings` holds the specification's bias rows at
the crossings as own rows of it, judged by `signoff run
signoff/crossings_periphery.toml --only spec`:

<!-- crossings: bias -->
At the five crossings of the operating range, every binding row of the bias bench is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: bias -->

One run of the bias bench holds every analysis. With the dc sweep of the section below
it took 0.75 to 1.1 CPU-s on the extracted block, and the 44 runs of the configuration's
rows took 36.6 CPU-s and the start-up fault 75 CPU-s of ngspice (84 runs) besides its
build. The supply steps that replaced the sweep bring a run to 1.0 to 1.8 CPU-s (the 400
runs of the table below, three at a time, which took 0.7 to 1.3 CPU-s with the sweep).

## Supply change

The supply change is read in a transient at the end of the bench. EN is tied to VDD,
VDD rises from 0 to 3.0 V in 10 us and then climbs to 3.6 V in 50 mV steps held 2.5 us
each, and both outputs are read at the end of every step. Each reading is the settled
operating point of its supply. At tt without mismatch the 13 readings agree with those
of a dc sweep to 1e-7 of IOUT, and every figure of `signoff sim
signoff/grotile_periphery.toml bias --corner tt --samples 0` prints the same digits with
the steps as with the sweep at commit d1330af (supply change 0.737813 %).

The bench used to run `dc vdd 3.0 3.6 0.05`, and that sweep lost runs to R1's model. The
body of res_xhigh_po has the resistance rbody (1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2))
with bp2 = -0.1228 and bq2 = 1.304, and Efac is 0.0294 /V for our bars, so the
resistance of a bar falls to zero at 237 V across it and is negative beyond. When a
Newton iteration throws R1's chain that far out, from the sweep's first guess or from
the step before, the chain has almost no conductance left. The next iterate puts its
nodes near 1e150 V and the square overflows (`Error: 9.77489e+154, 2 out of range for ^`
in `b.xdut.x28.x0.brbody`). ngspice goes on through gmin stepping, but signoff voids a
run that logs an error, so every bias row of that sample reads not measured. The start
of the sweep is not the only trigger. In the lost ss sample below the sweep converged at
3.0, 3.05 and 3.1 V and failed on its step to 3.15 V, while an operating point at
3.15 V alone converges (the run's deck, rerun with the sweep cut short). The negative
branch also holds solutions that are not physical, and the sweep can settle in one
without any message. In the other ss sample of the table it did so from 3.2 V on: R1's
chain fell by about 130 V a bar to -1300 V, the outputs read 14 to 18 uA and the supply
change 115.83 %.

The transient's operating point has VDD and EN at 0 V, where the block carries no
current, and ngspice shortens a time step whose iteration fails, so the supply change
needs no Newton solve of the running block from a guess. We ran 200 samples at ss and at
ff with a seed the project had not used, `signoff sim signoff/grotile_periphery.toml
bias --corner CORNER --samples 200 --seed 24001 -j 3` (samples 240010001 to 240010200),
on the bench with the sweep at commit d1330af and with the steps:

| corner | bench | runs lost | samples off the physical branch |
|---|---|---|---|
| ss | dc sweep | 1 (sample 240010006) | 1 (sample 240010136) |
| ss | steps | 0 | 0 |
| ff | dc sweep | 1 (sample 240010199) | 0 |
| ff | steps | 0 | 0 |

In the 199 samples at each corner that both benches measured, every other figure prints
the same digits, and the supply change moves by at most 1.4e-5 percentage points apart
from sample 240010136. With the steps the supply change reads 0.7833 % at ss and
0.7144 % at ff (mean plus 3 sigma). `tests/test_bias_line.py` runs the first six samples
of the ss set through signoff (about 10 CPU-s), the sixth being the one the sweep lost,
and requires the 3.3 V step to equal the operating point to 1e-6 of IOUT.

## Probes

| probe | command | result |
|---|---|---|
| resistor through signoff | `bash benches/probes/res_probe.sh` (commit ba109fd) | drc, lvs and pex pass on two bars of 10 um in series against one R1 of 20 um; lvs fails a schematic R1 of 40 um |
| starts without MS | `benches/probes/startup_from_zero.py NETLIST [--cap-ff F]` on the extracted block and the fault's extracted block (commit 32786b2) | with MS, 0.8775 uA after each start; without MS, under 0.1 nA after the EN-low start, a start from 0 V and a supply step; with 1 pF more on PG, NB and G, 0.877 uA after a start from 0 V or a supply step, still under 0.1 nA after the EN-low start |

# Latch sense amplifier

grotile_sense ends a read long before the bitlines have swung. It sits below a column,
one amplifier a column, takes the two bitlines as they are while SAE is low, and when
SAE rises it cuts them off, decides which line is higher and sets DOUT. DOUT then holds
that value through the precharge and changes only when a later read returns the other
value. The cell runs from the 3.3 V supply on thick-oxide devices (nfet_g5v0d10v5,
pfet_g5v0d10v5), is built by `gen/sense.tcl` on the column pitch of 6.44 um (the
5.52 um bitcell and its 0.92 um strap), measures 6.44 um by 18.765 um and carries its own
well taps, with no guard ring of its own: it is meant to sit inside a tile's ring, so
`make check-ring` leaves it out.

| port | direction | function |
|---|---|---|
| BL, BLB | inout | the column's bitlines, metal2 at x = 1.25 and 6.11 um (the column's tracks, the strap at x = 0 to 0.92 um) reaching the top edge |
| SAE | input | 3.3 V logic; high fires the amplifier, low joins it to the bitlines |
| DOUT | output | 3.3 V logic; the last value read, 1 when BL was the higher line; metal2 at the bottom edge |
| VDD | inout | 3.3 V |
| VSS | inout | ground |

## How it works

While SAE is low the pass devices MPA and MPB join the latch nodes S and SB to BL and
BLB, so the latch sees the bitlines' differential as it develops, and MPT holds the
tail node T at VDD. The precharge therefore also charges S and SB, and the latch's
nfets carry no current. When SAE rises, MPA and MPB turn off and MNT pulls T down.
Both latch nodes fall together until the cross-coupled pair MN1, MN2, MP1, MP2 takes
over and drives the lower one to 0 V and the higher one back to VDD.

The two low-threshold inverters MPSN/MNSN and MPSB/MNSB turn the node that falls into
a rising set or reset signal (SBN when SB falls, which means BL was higher, and SN
when S falls). Both latch nodes dip together by up to about 1.8 V before the latch
splits them, so these inverters have a threshold near 1.2 V, under the dip of the
node that wins. The second inverters make the active-low copies SNN and SBNN. Their
nfets take their ground from T, which sits at VDD while SAE is low, so that they leak
nothing while the amplifier waits with both bitlines at VDD.

The output latch is the pair XA, XB, held by a weak cross-coupled pair. A read of 1
pulls XB low through MNS and XA high through MPS; a read of 0 pulls XA low through MNR
and XB high through MPR. DOUT is XB inverted by MPO and MNO. When SAE falls, the set and
reset signals return low while the weak pair keeps XA and XB, so DOUT holds. A read
that returns the value DOUT already shows moves neither node.

## Sizing

The offset row asks for plus or minus 50 mV at mean and 3 sigma. The kit's matching
constants are 8.2 mV um for the nfet and 12 mV um for the pfet (threshold sigma of one
device over the square root of its area), so the nfet pair at 4 / 0.5 um has a
threshold difference of 8.2 mV sigma, and the pfet pair at 2 / 0.5 um one of 17 mV,
which counts less in the decision because the pfets' gm is about a third of the
nfets'. The latch nfets use the thick-oxide minimum length, because their leakage does
not matter: while SAE is low their drains, gates and sources are all at VDD.

The standby row (0.2 nA out of VSS at mean and 3 sigma) bounds everything else while
both bitlines are at VDD, and the standby figure holds only there. On floating lines, as
the precharge timer leaves them between accesses, an amplifier draws far more, so a
column that carries an amplifier must keep its lines at VDD while idle. At ff
and 85 degC an nfet_g5v0d10v5 of 0.5 um length leaks about 250 pA per um of width with
3.3 V across it, one of 1 um about 17 pA, while a pfet of 0.5 um leaks about 8 pA. Every
nfet that is off with VDD across it while SAE is low therefore has a length of 1 um: the
tail MNT, the set and reset devices MNS and MNR, the hold pair and MNO. The hold nfets are
longer still (1.3 um), because at sf one of them leaked 24.5 pA at 1 um, much of it a part that
does not shrink with width. Note that ngspice's
default gmin of 1e-12 S adds 3.3 pA across every reverse-biased junction, about 90 pA
over this cell, so the bench lowers it to 1e-15 S for its standby operating points, as
the cell bench does for the bitcell's leakage.

| device | W / L (um) | fingers | role |
|---|---|---|---|
| MPA, MPB | 1 / 0.5 | 1 | pass devices, gate SAE |
| MN1, MN2 | 4 / 0.5 | 2 | latch nfets, the offset's pair |
| MP1, MP2 | 2 / 0.5 | 1 | latch pfets |
| MNT | 4 / 1 | 2 | tail, gate SAE |
| MPT | 1 / 0.5 | 2 | holds T at VDD while SAE is low |
| MPSN, MNSN, MPSB, MNSB | 2 / 0.5 | 1 | first inverters, S to SN and SB to SBN |
| MPSNN, MPSBNN | 0.84 / 0.5 | 1 | second inverters' pull-ups |
| MNSNN, MNSBNN | 2 / 0.5 | 2 | second inverters' pull-downs, on T |
| MNS, MNR | 1.5 / 1 | 1 | set pulls XB low, reset pulls XA low |
| MPS, MPR | 3 / 0.5 | 2 | set pulls XA high, reset pulls XB high |
| MPXA, MPXB | 0.42 / 1 | 1 | hold pair, pfets |
| MNXA, MNXB | 0.42 / 1.3 | 1 | hold pair, nfets (the longest the hold row allows) |
| MPO, MNO | 3 / 0.5, 2 / 1 | 2 | DOUT driver |

## Layout

The cell is drawn mirror-symmetric about its vertical centre line: diffusion, gates,
contacts and taps, and the wiring of S and SB, which cross once on the centre line
(S on li1 under SB's metal1, with a VDD and a VSS shield beside the crossing). Every net
that moves while the amplifier fires couples into S and into SB within 0.01 fF of each
other in signoff's extracted netlist (`benches/probes/sense_coupling.py`). An earlier
drawing coupled SAE 0.1 fF more into SB than into S, which gave a systematic offset of
+17 mV. The farthest diffusion is 4.60 um from its tap. The bitlines see 21.2 fF each
while SAE is low (the latch node joined to the line) and 0.8 fF while it is high
(`benches/probes/sense_read.py`), which the precharge timer's replica must carry in the
next step.

Under the array's mirrored columns BL and BLB swap tracks, so a tile with a sense row
will have to cross them or take DOUT inverted there.

## Bench

The bench `sense` (`benches/sense.spice`, `benches/sense_post.py`) runs the extracted
amplifier with 28 fF on each bitline (the tile's Liberty) and 20 fF on DOUT. A firing
joins each line to a source near VDD (one lowered by the differential), lets the lines
float, and raises SAE over 100 ps. Every measured firing follows a firing of the
complement with 1 V between the lines, so that DOUT must change, and 2 ns of precharge
between the two (see Recovery below).

- The offset is found by bisection in one run: the ends of plus and minus 128 mV, then
  eight halvings to a bracket of 1 mV. The figure is the bracket's middle. A trial whose
  DOUT is between the rails 50 ps before SAE falls is a firing that never resolved, and
  the run is refused.
- The kickback runs twice, BL 100 mV above BLB and the reverse. It is the largest move of
  either line from its value as SAE crosses VDD/2 until DOUT is within a tenth of VDD of
  its new rail. The same firings give the decision time, from SAE crossing VDD/2 to DOUT
  crossing it.
- The standby current is the current out of VSS at two operating points with SAE low and
  both lines on their sources at VDD, DOUT held high and then low (the output latch's XB
  tied to a rail through 1 kOhm while the point is solved), the larger of the two.

## Figures

Five corners, 40 fixed-seed samples each, on the extracted cell (`signoff sim
signoff/grotile_periphery.toml sense --corner tt,ss,ff,ss_lowrc,ff_highrc --samples 40
-j 2`, commit 5ceb5ed). The kit's R and C corners do not move this cell, so ss_lowrc reads
as ss and ff_highrc as ff.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| offset, mean - 3 sigma / mean + 3 sigma (mV) | -21.0 / 25.5 | -20.7 / 25.6 | -21.1 / 25.2 | -50 / +50 |
| offset sigma (mV) | 7.76 | 7.73 | 7.71 | |
| kickback, mean + 3 sigma (mV) | 40.9 | 39.1 | 42.7 | 100 |
| standby, mean + 3 sigma (pA) | 58.3 | 32.0 | 110.3 | 200 |
| decision from 100 mV, slowest sample (ps) | 814 | 881 | 755 | |

At the kit's skew corners (`signoff sim signoff/skew_periphery.toml sense --corner sf,fs
--samples 40 -j 2`, same commit) the offset lies within -21.1 / +25.6 mV, the kickback
reaches 44.4 mV (fs) and the standby current 187.2 pA (sf), all at mean + 3 sigma; sf, with
the nfets' leakage highest, sets the standby figure.

The offset's nominal value is 0.5 mV at every corner, the middle of the bracket around
zero.

<!-- crossings: sense -->
At the five crossings of the operating range, every binding row of the sense bench, nominal and over 40 mismatch samples, is met. The figures and the run (`make crossings`, commit 5ceb5ed, 2026-12-26) are in [grotile at the crossings of the operating range](crossings.md).
<!-- end of crossings: sense -->

## Recovery

After a firing, one latch node sits at 0 V and the other has been coupled above VDD. When
SAE falls, the pass devices join them to their lines again and the nodes recover towards
the lines with the tail node T. With 2 ns between the complement's firing and the measured
one, the nominal offset is 0.5 mV; with 1.5 ns it moves to 2.5 mV at tt and 6.5 mV at ss
(`signoff sim ... sense --corner tt,ss,ff --samples 0` with t_recover at 1.5 ns, on the
seventh sizing of commit 098cc74). The read
cycle of the next step must leave the amplifier about 2 ns of precharge after SAE falls,
or the offset budget must carry this memory.

## Second calculations

`tests/test_sense_hand.py` holds three.

- Offset. The 40 tt offsets have a sigma of 7.76 mV. Pelgrom's law with the kit's matching
  constant for the nfet (8.2 mV um) gives 8.20 mV for the latch's nfet pair, and 10.08 mV
  with the pfet pair (12 mV um) weighted by its gm against the nfets' at the latch's
  balance point (0.346). The pfets conduct only once the nodes have fallen a threshold
  below VDD, after the nfets have set the split, so the measured sigma lies at the nfet
  pair's figure. The test holds the two within 30 % and the measured sigma under the
  bound.
- Standby. Each device of the extracted netlist alone, at the node voltages of the
  standby operating point (ff, nominal): the off devices' channel currents and the nfets'
  junction currents sum to 99.3 pA against the amplifier's 99.1 pA with DOUT high, and
  79.6 against 79.2 pA with DOUT low.
- Decision. At the latch's balance point (tt, schematic), the differential node
  capacitance is 21.2 fF and gm_n + gm_p - gds_n - gds_p is 412 uS, a time constant of
  51.5 ps, against 56.2 ps from the growth of the split after a small push. From 100 mV
  to VDD/2 that is 144 ps of regeneration. The decision time of 805 ps at tt is mostly
  the rest of the path: the common-mode fall of both nodes before the latch splits them
  (about 100 ps), the two inverters, the output latch and MNO and MPO driving 20 fF.

## Faults

| fault | patch | row | result |
|---|---|---|---|
| MN1 at half width (one finger's gate on T) | `tests/faults/sense_input_half.patch` | sense_offset_low_nominal (ss) | caught: the offset lies beyond -128 mV (-10000 mV printed) |
| MPA and MPB with their gates on VSS | `tests/faults/sense_isolation_on.patch` | sense_kickback_nominal (ff) | caught: 1494.6 mV |

Both were judged by `signoff run signoff/grotile_periphery.toml --only faults -j 3` on the
seventh sizing (commit 098cc74), which caught all four faults of the configuration in
830 s; CI judges them again at every landing.

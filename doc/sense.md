# Latch sense amplifier

grotile_sense ends a read long before the bitlines have swung. It sits below a column,
one amplifier a column, takes the two bitlines as they are while SAE is low, and when
SAE rises it cuts them off, decides which line is higher and sets DOUT. DOUT then holds
that value through the precharge and changes only when a later read returns the other
value. The cell runs from the 3.3 V supply on thick-oxide devices (nfet_g5v0d10v5,
pfet_g5v0d10v5), is built by `gen/sense.tcl` on the column pitch of 6.44 um (the
5.52 um bitcell and its 0.92 um strap) and carries its own well taps.

| port | direction | function |
|---|---|---|
| BL, BLB | inout | the column's bitlines, metal2 on the column's tracks at the top edge |
| SAE | input | 3.3 V logic; high fires the amplifier, low joins it to the bitlines |
| DOUT | output | 3.3 V logic; the last value read, 1 when BL was the higher line |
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
nothing while the amplifier waits.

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

The standby row (0.2 nA out of VSS at mean and 3 sigma) sets everything else. At ff
and 85 degC an nfet_g5v0d10v5 of 0.5 um length leaks about 250 pA per um of width
with 3.3 V across it, one of 1 um about 17 pA, while a pfet of 0.5 um leaks about
8 pA. Every nfet that is off with VDD across it while SAE is low therefore has a
length of 1 um and as little width as its speed allows: the tail MNT (4 / 1), the set
and reset devices MNS and MNR (1.5 / 1), the hold pair and MNO. The tail's leakage
flows from VDD through MPT, not from the bitlines.

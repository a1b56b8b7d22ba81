v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_sense: latch sense amplifier. MPA and MPB join the latch (MN1, MN2, MP1, MP2) to BL and BLB
while SAE is low, and MPT holds the tail node T at VDD. SAE high isolates the latch and turns on the tail MNT.
The first inverters (MPSN/MNSN, MPSB/MNSB) and the second ones, whose nfets return to T, drive the output
latch both ways: SB falling pulls XB low (MNS) and XA high (MPS), S falling pulls XA low (MNR) and XB high
(MPR). MPXA/MNXA and MPXB/MNXB hold XA and XB while SAE is low, and DOUT = not XB.
Drawn in two fingers of half the width: MN1, MN2, MNT, MPT, MNSNN, MNSBNN, MPS, MPR, MPO and MNO.} -600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA
L=0.5
W=1.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=S}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPB
L=0.5
W=1.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=SB}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=SAE}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN1
L=0.5
W=4.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=S}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=T}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=SB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MN2
L=0.5
W=4.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=T}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=S}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP1
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=S}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=SB}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MP2
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=SB}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=S}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MNT
L=1.0
W=4.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=T}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MPT
L=0.5
W=1.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=T}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPSN
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=SN}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=S}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MNSN
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 320 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l39 lab=S}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MPSB
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 1 {name=l41 lab=SBN}
C {lab_pin.sym} 620 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l43 lab=SB}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MNSB
L=0.5
W=2.0
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=SBN}
C {lab_pin.sym} 920 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l47 lab=SB}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPSNN
L=0.5
W=0.84
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=SNN}
C {lab_pin.sym} 1220 270 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l51 lab=SN}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MNSNN
L=0.5
W=2.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=SNN}
C {lab_pin.sym} 1520 330 0 1 {name=l54 lab=T}
C {lab_pin.sym} 1480 300 0 0 {name=l55 lab=SN}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MPSBNN
L=0.5
W=0.84
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 330 0 1 {name=l57 lab=SBNN}
C {lab_pin.sym} 1820 270 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l59 lab=SBN}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 300 0 0 {name=MNSBNN
L=0.5
W=2.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 1 {name=l61 lab=SBNN}
C {lab_pin.sym} 2120 330 0 1 {name=l62 lab=T}
C {lab_pin.sym} 2080 300 0 0 {name=l63 lab=SBN}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNS
L=1.0
W=1.5
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=XB}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=SBN}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MPS
L=0.5
W=3.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 1 {name=l69 lab=XA}
C {lab_pin.sym} 320 570 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l71 lab=SBNN}
C {lab_pin.sym} 320 600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MNR
L=1.0
W=1.5
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l73 lab=XA}
C {lab_pin.sym} 620 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l75 lab=SN}
C {lab_pin.sym} 620 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=MPR
L=0.5
W=3.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 1 {name=l77 lab=XB}
C {lab_pin.sym} 920 570 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l79 lab=SNN}
C {lab_pin.sym} 920 600 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MPXA
L=1.0
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l81 lab=XA}
C {lab_pin.sym} 1220 570 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l83 lab=XB}
C {lab_pin.sym} 1220 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MNXA
L=1.3
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 1 {name=l85 lab=XA}
C {lab_pin.sym} 1520 630 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l87 lab=XB}
C {lab_pin.sym} 1520 600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=MPXB
L=1.0
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 630 0 1 {name=l89 lab=XB}
C {lab_pin.sym} 1820 570 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l91 lab=XA}
C {lab_pin.sym} 1820 600 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 600 0 0 {name=MNXB
L=1.3
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l93 lab=XB}
C {lab_pin.sym} 2120 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2080 600 0 0 {name=l95 lab=XA}
C {lab_pin.sym} 2120 600 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MPO
L=0.5
W=3.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=DOUT}
C {lab_pin.sym} 20 870 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=XB}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=MNO
L=1.0
W=2.0
nf=2
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 1 {name=l101 lab=DOUT}
C {lab_pin.sym} 320 930 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l103 lab=XB}
C {lab_pin.sym} 320 900 0 1 {name=l104 lab=VSS}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=SAE}
C {opin.sym} -600 -140 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VSS}

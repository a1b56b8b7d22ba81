v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_precharge_timer: PRE_N falls when REQ rises and rises again when the replica
bitline REP is precharged. REP is the two lines of a 16-cell column (XREP, its own
precharge off) joined, precharged by MPR with the array and held at 0 by MNR while
REQ is low. MNS pulls X down once REP passes its threshold, against ten times the
reference current at IB (MPD, MPS), let through by MPE only while PRE_N is low; MPRS
resets X while REQ is low. PULSE = NOR(REQ_N, XN), PRE_N = NOT PULSE.} -600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPD
L=1.0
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPS
L=1.0
W=20.0
nf=5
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
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=S}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MPE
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
C {lab_pin.sym} 320 230 0 1 {name=l9 lab=X}
C {lab_pin.sym} 320 170 0 1 {name=l10 lab=S}
C {lab_pin.sym} 280 200 0 0 {name=l11 lab=PRE_N}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MPRS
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
C {lab_pin.sym} 620 230 0 1 {name=l13 lab=X}
C {lab_pin.sym} 620 170 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=REQ}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MNS
L=0.5
W=4.0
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
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=X}
C {lab_pin.sym} 320 430 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l19 lab=REP}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 400 0 0 {name=MPR
L=0.5
W=1.7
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
C {lab_pin.sym} -280 430 0 1 {name=l21 lab=REP}
C {lab_pin.sym} -280 370 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -320 400 0 0 {name=l23 lab=PRE_N}
C {lab_pin.sym} -280 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 600 0 0 {name=MNR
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -280 570 0 1 {name=l25 lab=REP}
C {lab_pin.sym} -280 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -320 600 0 0 {name=l27 lab=REQ_N}
C {lab_pin.sym} -280 600 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPX
L=0.5
W=4.0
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
C {lab_pin.sym} 920 30 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MNX
L=0.5
W=0.5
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
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=X}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPNA
L=0.5
W=4.0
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
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=PM}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=REQ_N}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MPNB
L=0.5
W=4.0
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
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=PULSE}
C {lab_pin.sym} 1220 170 0 1 {name=l42 lab=PM}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=XN}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MNNA
L=0.5
W=3.0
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
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=PULSE}
C {lab_pin.sym} 1220 430 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=REQ_N}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=MNNB
L=0.5
W=3.0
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
C {lab_pin.sym} 1520 370 0 1 {name=l49 lab=PULSE}
C {lab_pin.sym} 1520 430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 1520 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MPI2
L=0.5
W=16.0
nf=4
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
C {lab_pin.sym} 1820 30 0 1 {name=l53 lab=PRE_N}
C {lab_pin.sym} 1820 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l55 lab=PULSE}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MNI2
L=0.5
W=8.0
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
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=PRE_N}
C {lab_pin.sym} 1820 230 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=PULSE}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MPI0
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
C {lab_pin.sym} 2120 30 0 1 {name=l61 lab=REQ_N}
C {lab_pin.sym} 2120 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l63 lab=REQ}
C {lab_pin.sym} 2120 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MNI0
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l65 lab=REQ_N}
C {lab_pin.sym} 2120 230 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l67 lab=REQ}
C {lab_pin.sym} 2120 200 0 1 {name=l68 lab=VSS}
C {grotile_column_16_b10.sym} -300 800 0 0 {name=XREP}
C {lab_pin.sym} -380 800 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} -380 820 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -380 840 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -380 860 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} -380 880 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -380 900 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -380 920 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -380 940 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} -380 960 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} -380 980 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -380 1000 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -380 1020 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -380 1040 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} -380 1060 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -380 1080 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -380 1100 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} -380 1120 0 0 {name=l85 lab=REP}
C {lab_pin.sym} -380 1140 0 0 {name=l86 lab=REP}
C {lab_pin.sym} -380 1160 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} -380 1180 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} -380 1200 0 0 {name=l89 lab=VSS}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=REQ}
C {opin.sym} -600 -180 0 0 {name=p2 lab=PRE_N}
C {iopin.sym} -600 -160 0 0 {name=p3 lab=IB}
C {iopin.sym} -600 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_bias: self-biased current reference, I = VGS(M1) / R1. M2 follows the gate-source
voltage of M1 onto R1, and MP1 to MP3 mirror the current of R1 into M1 and into the
output branch M3, which MO0 and MO1 copy. MC holds the dominant pole on NB. EN low
turns the loop off (MPD, MND, MNG). MS pulls PG down while the loop carries no current
(S high through MSU1 and MSU2); MSD turns it off once NB has risen.} -120 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPI
L=1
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MNI
L=1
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
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPD
L=1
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
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MND
L=1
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
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 20 510 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MNG
L=1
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
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=G}
C {lab_pin.sym} 20 670 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP1
L=16
W=4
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
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MP2
L=16
W=4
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
C {lab_pin.sym} 320 190 0 1 {name=l25 lab=NB}
C {lab_pin.sym} 320 130 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 280 160 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 320 160 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=MP3
L=16
W=4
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
C {lab_pin.sym} 320 350 0 1 {name=l29 lab=G}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 280 320 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 320 320 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2
L=2
W=4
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
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 620 30 0 1 {name=l34 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=M1
L=16
W=4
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
C {lab_pin.sym} 620 130 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 620 190 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l39 lab=X}
C {lab_pin.sym} 620 160 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 320 0 0 {name=MC
L=10
W=10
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
C {lab_pin.sym} 620 290 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 320 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 620 320 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M3
L=16
W=4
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
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=G}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l47 lab=G}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 160 0 0 {name=MO0
L=16
W=4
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
C {lab_pin.sym} 920 130 0 1 {name=l49 lab=IOUT[0]}
C {lab_pin.sym} 920 190 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l51 lab=G}
C {lab_pin.sym} 920 160 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 320 0 0 {name=MO1
L=16
W=4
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
C {lab_pin.sym} 920 290 0 1 {name=l53 lab=IOUT[1]}
C {lab_pin.sym} 920 350 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 880 320 0 0 {name=l55 lab=G}
C {lab_pin.sym} 920 320 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MSU1
L=1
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
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=SU}
C {lab_pin.sym} 1220 -30 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MSU2
L=20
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
C {lab_pin.sym} 1220 190 0 1 {name=l61 lab=S}
C {lab_pin.sym} 1220 130 0 1 {name=l62 lab=SU}
C {lab_pin.sym} 1180 160 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 1220 160 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MSD
L=1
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
C {lab_pin.sym} 1220 290 0 1 {name=l65 lab=S}
C {lab_pin.sym} 1220 350 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1180 320 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1220 320 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MSE
L=1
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
C {lab_pin.sym} 1220 450 0 1 {name=l69 lab=S}
C {lab_pin.sym} 1220 510 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 480 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 1220 480 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 640 0 0 {name=MS
L=4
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
C {lab_pin.sym} 1220 610 0 1 {name=l73 lab=PG}
C {lab_pin.sym} 1220 670 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 640 0 0 {name=l75 lab=S}
C {lab_pin.sym} 1220 640 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 0 0 0 {name=R1
L=371.8
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l77 lab=X}
C {lab_pin.sym} 1500 30 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l79 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=EN}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=IOUT[0]}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=IOUT[1]}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=VSS}

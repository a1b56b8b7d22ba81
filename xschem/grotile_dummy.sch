v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_dummy: edge dummy with the bitcell's six devices (beta 1.0), every gate off:
pull-downs and access gates on VSS, pull-ups on VDD, the bitline ends on VSS.
Q and QB are inner nets held only by the off devices.} -120 -280 0 0 0.3 0.3 {}
N 120 -70 120 70 {lab=Q}
N 420 -70 420 70 {lab=QB}
N -80 30 -80 50 {lab=Q}
N -80 50 120 50 {lab=Q}
N 620 30 620 50 {lab=QB}
N 420 50 620 50 {lab=QB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPUL
L=0.8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MPDL
L=0.8
W=0.84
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MPUR
L=0.8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MPDR
L=0.8
W=0.84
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 0 {name=MAXL
L=0.8
W=0.84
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MAXR
L=0.8
W=0.84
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
C {lab_pin.sym} 120 -100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -130 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -80 -30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 120 20 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 420 20 0 1 {name=l20 lab=QB}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}

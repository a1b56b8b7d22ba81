v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_precharge: precharge and equalise, one column wide. PRE_N low pulls BL and
BLB to VDD (MP1, MP2) and shorts them together (MP3). Bodies on VDD; the cell has
its own n+ tap.} -120 -280 0 0 0.3 0.3 {}
N 120 -130 420 -130 {lab=VDD}
N 120 -100 120 -130 {lab=VDD}
N 420 -100 420 -130 {lab=VDD}
N 80 -100 80 -20 {lab=PRE_N}
N 380 -100 380 -20 {lab=PRE_N}
N 80 -20 380 -20 {lab=PRE_N}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 100 0 0 {name=MP3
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
C {lab_pin.sym} 120 -70 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 420 -70 0 1 {name=l2 lab=BLB}
C {lab_pin.sym} 80 -60 0 0 {name=l3 lab=PRE_N}
C {lab_pin.sym} 120 -130 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 270 70 0 1 {name=l5 lab=BL}
C {lab_pin.sym} 270 130 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 230 100 0 0 {name=l7 lab=PRE_N}
C {lab_pin.sym} 270 100 0 1 {name=l8 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}

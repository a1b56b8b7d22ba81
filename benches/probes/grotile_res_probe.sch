v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_res_probe: two res_xhigh_po bars of 10 um joined in series, drawn as one
device of 20 um; the body sits on the substrate (VSS).} -120 -280 0 0 0.3 0.3 {}
N 100 -130 100 -100 {lab=R0}
N 100 -40 100 -10 {lab=R1}
N 40 -70 80 -70 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -70 0 0 {name=R1
L=20
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -130 0 0 {name=l1 lab=R0}
C {lab_pin.sym} 100 -10 0 0 {name=l2 lab=R1}
C {lab_pin.sym} 40 -70 0 0 {name=l3 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=R0}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=R1}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VSS}

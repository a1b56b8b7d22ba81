v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_tap: well-tap strap. No device: the p+ tap ties the substrate to VSS and
the n+ tap the n-well to VDD; the wordline passes through.} -120 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VSS}

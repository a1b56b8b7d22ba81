v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_precharge_strap: precharge-row filler over a strap column. No device: its
n-well bridges the precharge cells either side and its n+ tap ties it to VDD; PRE_N
and the VDD rail pass through.} -120 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VDD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile_ring: guard ring. No device: a closed p+ tap ring in the substrate,
contacted to li1 and metal1 all round, tied to VSS.} -120 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSS}

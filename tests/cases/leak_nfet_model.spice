* nfet_g5v0d10v5 off at Vds = vdd, at the width and length the test sets: Vth and bin parameters
.option gmin=1e-15 abstol=1e-15
Xm1 d 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={length} W={width} nf=1 m=1
Vd d 0 dc {vdd}

.control
op
let vth = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
print vth
echo showmod-begin
showmod m.xm1.msky130_fd_pr__nfet_g5v0d10v5
.endc

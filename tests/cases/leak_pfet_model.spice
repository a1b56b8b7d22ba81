* pfet_g5v0d10v5 off at |Vds| = vdd, at the width and length the test sets: Vth and bin parameters
.option gmin=1e-15 abstol=1e-15
Xm1 0 s s s sky130_fd_pr__pfet_g5v0d10v5 L={length} W={width} nf=1 m=1
Vs s 0 dc {vdd}

.control
op
let vth = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth]
print vth
echo showmod-begin
showmod m.xm1.msky130_fd_pr__pfet_g5v0d10v5
.endc

* nfet_g5v0d10v5 W 0.84 L 0.8 at Vds = vdd: off currents, then channel Id against Vgs
.option gmin=1e-15 abstol=1e-15
Xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.84 nf=1 m=1
Vd d 0 dc {vdd}
Vgs g 0 dc 0

.control
set wr_singlescale
set wr_vecnames
op
let id_channel = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_drain = -i(vd)
print id_channel
print id_drain
save @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vgs 0 0.3 0.005
wrdata sweep.txt @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc

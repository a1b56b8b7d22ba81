* One nfet_g5v0d10v5 (W 0.84, L 0.8), drain at vdd, source and body at 0: its model Vth
* at Vgs = 0, then Id against Vgs from 0 to 1.0 V (tests/test_leak_hand.py; spice_run
* adds the models at the corner, .temp and the parameter vdd).
.option gmin=1e-15 abstol=1e-15
Xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.84 nf=1 m=1
Vd d 0 dc {vdd}
Vgs g 0 dc 0

.control
set wr_singlescale
set wr_vecnames
op
let vth = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let id_channel = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
print vth
print id_channel
dc vgs 0 1.0 0.005
let id = -i(vd)
wrdata sweep.txt id
.endc

* Off devices of a bitcell holding Q = 1, each alone with its own vdd source
.option gmin=1e-15 abstol=1e-15

* PD_L: drain at Q = vdd, gate at QB = 0
Xpd dpd 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.84 nf=1 m=1
Vpd dpd 0 dc {vdd}
* PU_R: source and n-well at VDD, gate at Q = vdd, drain at QB = 0
Xpu dpu spu spu spu sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=0.84 nf=1 m=1
Vpu spu 0 dc {vdd}
Vpud dpu 0 dc 0
* AX_R of b10, b15, b20: drain at BLB = vdd, gate at WL = 0, source at QB = 0
Xax10 dax10 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.84 nf=1 m=1
Vax10 dax10 0 dc {vdd}
Xax15 dax15 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.56 nf=1 m=1
Vax15 dax15 0 dc {vdd}
Xax20 dax20 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.42 nf=1 m=1
Vax20 dax20 0 dc {vdd}

.control
op
let i_pd = -i(vpd)
let i_pu = -i(vpu)
let i_ax10 = -i(vax10)
let i_ax15 = -i(vax15)
let i_ax20 = -i(vax20)
print i_pd
print i_pu
print i_ax10
print i_ax15
print i_ax20
.endc

* grotile precharge cell currents into BL against BL and PRE_N, BLB at VDD
.option gmin=1e-15
Xpre bl blb pre_n vdd grotile_precharge
Vdd vdd 0 {vdd}
Vblb blb 0 {vdd}
Vpre pre_n 0 0
Vbl bl 0 0
.dc vbl 0 {vdd} 0.01 vpre 0 {vdd} 0.05

.control
set wr_singlescale
set wr_vecnames
run
let i_mp1 = -i(vdd)
let i_mp3 = -i(vblb)
wrdata currents.txt v(pre_n) i_mp1 i_mp3
.endc

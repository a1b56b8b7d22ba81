* probe: currents of a bitline beyond the rails through the 16x16's devices on it, geometry as extracted
.option gmin=1e-15
Vdd vdd 0 {vdd}

* above VDD: the line's precharge devices with PRE_N high, their n-well apart
Vover hi vdd 0
Vnw nw 0 {vdd}
Xmp1 hi vdd vdd nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.74 pd=4.74 as=3.12 ps=5.12
Xmp3 hi vdd vdd nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=2.18 pd=6.36 as=2.18 ps=6.36
* the extracted precharge cell, BL as high, BLB at VDD
Vcell hc vdd 0
Xpc hc vdd vdd vdd grotile_precharge

* below 0 V: two unselected cells' access devices, wordline low, one node at VDD and one at 0 V
Vunder lo 0 0
Vpw pw 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Xa1 lo 0 one pw sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2856 pd=2.36 as=0.1806 ps=1.27
Xa0 lo 0 zero pw sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2856 pd=2.36 as=0.1806 ps=1.27

.control
dc vover 0 0.3 0.005
let well_na = i(vnw) * 1e9
let line_na = -i(vover) * 1e9
meas dc well_100mv_na find well_na at=0.1
meas dc well_227mv_na find well_na at=0.227
meas dc well_245mv_na find well_na at=0.245
meas dc line_227mv_na find line_na at=0.227
meas dc line_245mv_na find line_na at=0.245
dc vcell 0 0.3 0.005
let cell_na = -i(vcell) * 1e9
meas dc cell_245mv_na find cell_na at=0.245
dc vunder -0.3 0 0.005
let sub_na = -i(vpw) * 1e9
let one_na = -i(vone) * 1e9
let zero_na = i(vzero) * 1e9
meas dc sub_162mv_na find sub_na at=-0.162
meas dc sub_274mv_na find sub_na at=-0.274
meas dc one_162mv_na find one_na at=-0.162
meas dc one_274mv_na find one_na at=-0.274
meas dc zero_162mv_na find zero_na at=-0.162
meas dc zero_274mv_na find zero_na at=-0.274
.endc

* grotile probe: on-resistance of a thick-oxide write driver, nfet 2/0.5 to VSS and pfet 4/0.5 to VDD
.option gmin=1e-15
Vdd vdd 0 {vdd}
Vn dn 0 0.1
Xn dn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Vp dp 0 {vdd - 0.1}
Xp dp 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.op
.control
run
print 0.1 / abs(i(vn)) 0.1 / abs(i(vp))
.endc

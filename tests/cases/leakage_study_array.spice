* leakage study test case: a 1x2 array, one dummy cell, one column's precharge
.subckt leakage_study_array WL[0] BL[0] BL[1] BLB[0] BLB[1] PRE_N VDD VSS
X0 BLB[0] WL[0] qb_r0_c0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X1 q_r0_c0 WL[0] BL[0] VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X2 qb_r0_c0 q_r0_c0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
X3 qb_r0_c0 q_r0_c0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X4 VDD qb_r0_c0 q_r0_c0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
X5 VSS qb_r0_c0 q_r0_c0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X6 BLB[1] WL[0] qb_r0_c1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X7 q_r0_c1 WL[0] BL[1] VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X8 qb_r0_c1 q_r0_c1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
X9 qb_r0_c1 q_r0_c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X10 VDD qb_r0_c1 q_r0_c1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
X11 VSS qb_r0_c1 q_r0_c1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X12 net_1 VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
X13 net_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
X14 VDD PRE_N BL[0] VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X15 BL[0] PRE_N BLB[0] VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Cw0 BL[0] VSS 1e-16
Rfloat0 net_2_m1 0 1e15
.ends leakage_study_array

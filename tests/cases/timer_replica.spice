* own case: replica devices and capacitors on rep, for tests/test_timer_hand.py
.subckt grotile_sample REQ PRE_N IB VDD VSS
X0 VDD PRE_N rep VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.1 as=0.6 ps=4.1 w=1.7 l=0.5
X1 VDD VDD rep VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3.12 pd=5.12 as=0.74 ps=4.74 w=2 l=0.5
X2 rep req_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.375 pd=2.75 as=0.375 ps=2.75 w=1 l=0.5
C0 rep VSS 2.5e-15
C1 VDD rep 1e-15
C2 x VSS 4e-15
.ends
.subckt grotile_two REQ PRE_N IB VDD VSS
X0 VDD PRE_N rep VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
X1 rep PRE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
C0 rep VSS 2.5e-15
.ends
.subckt grotile_none REQ PRE_N IB VDD VSS
X0 VDD PRE_N x VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
C0 rep VSS 2.5e-15
.ends
.subckt grotile_garbled REQ PRE_N IB VDD VSS
C0 rep VSS 2.5f oops
.ends

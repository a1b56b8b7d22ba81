* grotile precharge wiring case: 2.3 fF on BL of grotile_sample
.subckt grotile_sample BL BLB VDD
Cw0 BL BLB 1e-16
Cw1 bl VDD 2e-16
Cw2 VDD BL 4e-16
Cw3 BLB VDD 8e-16
C4 BL 0 1.6e-15
.ends grotile_sample
.subckt grotile_other BL VDD
Cw0 BL VDD 3.2e-15
.ends grotile_other

* grotile precharge wiring case: a capacitor value that is not a number
.subckt grotile_sample BL BLB VDD
Cw0 BL BLB 1e-16
Cw1 BL VDD two
.ends grotile_sample

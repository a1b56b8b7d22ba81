* grotile precharge wiring case: no capacitor on BL
.subckt grotile_sample BL BLB VDD
Cw0 BLB VDD 1e-16
.ends grotile_sample

* grotile precharge time: a 32-cell beta-1.0 column, BL written to 0, precharged for t_pre
.include stimulus.spice
.option gmin=1e-15
Xpre bl blb pre_n vdd grotile_precharge
Xc0 bl blb 0 q0 qb0 vdd 0 grotile_bitcell_b10
Xc1 bl blb 0 q1 qb1 vdd 0 grotile_bitcell_b10
Xc2 bl blb 0 q2 qb2 vdd 0 grotile_bitcell_b10
Xc3 bl blb 0 q3 qb3 vdd 0 grotile_bitcell_b10
Xc4 bl blb 0 q4 qb4 vdd 0 grotile_bitcell_b10
Xc5 bl blb 0 q5 qb5 vdd 0 grotile_bitcell_b10
Xc6 bl blb 0 q6 qb6 vdd 0 grotile_bitcell_b10
Xc7 bl blb 0 q7 qb7 vdd 0 grotile_bitcell_b10
Xc8 bl blb 0 q8 qb8 vdd 0 grotile_bitcell_b10
Xc9 bl blb 0 q9 qb9 vdd 0 grotile_bitcell_b10
Xc10 bl blb 0 q10 qb10 vdd 0 grotile_bitcell_b10
Xc11 bl blb 0 q11 qb11 vdd 0 grotile_bitcell_b10
Xc12 bl blb 0 q12 qb12 vdd 0 grotile_bitcell_b10
Xc13 bl blb 0 q13 qb13 vdd 0 grotile_bitcell_b10
Xc14 bl blb 0 q14 qb14 vdd 0 grotile_bitcell_b10
Xc15 bl blb 0 q15 qb15 vdd 0 grotile_bitcell_b10
Xc16 bl blb 0 q16 qb16 vdd 0 grotile_bitcell_b10
Xc17 bl blb 0 q17 qb17 vdd 0 grotile_bitcell_b10
Xc18 bl blb 0 q18 qb18 vdd 0 grotile_bitcell_b10
Xc19 bl blb 0 q19 qb19 vdd 0 grotile_bitcell_b10
Xc20 bl blb 0 q20 qb20 vdd 0 grotile_bitcell_b10
Xc21 bl blb 0 q21 qb21 vdd 0 grotile_bitcell_b10
Xc22 bl blb 0 q22 qb22 vdd 0 grotile_bitcell_b10
Xc23 bl blb 0 q23 qb23 vdd 0 grotile_bitcell_b10
Xc24 bl blb 0 q24 qb24 vdd 0 grotile_bitcell_b10
Xc25 bl blb 0 q25 qb25 vdd 0 grotile_bitcell_b10
Xc26 bl blb 0 q26 qb26 vdd 0 grotile_bitcell_b10
Xc27 bl blb 0 q27 qb27 vdd 0 grotile_bitcell_b10
Xc28 bl blb 0 q28 qb28 vdd 0 grotile_bitcell_b10
Xc29 bl blb 0 q29 qb29 vdd 0 grotile_bitcell_b10
Xc30 bl blb 0 q30 qb30 vdd 0 grotile_bitcell_b10
Xc31 bl blb 0 q31 qb31 vdd 0 grotile_bitcell_b10
Vdd vdd 0 {vdd}
Vpre pre_n 0 pwl(0 {vdd} 1n {vdd} {1n + t_edge} 0)
.ic v(bl)=0 v(blb)={vdd}
.param t_end={1n + t_edge + t_pre}
.tran 10p {t_end + 1n}
.meas tran bl_end find v(bl) at={t_end}
.meas tran blb_end find v(blb) at={t_end}
.meas tran bl_short_mv param='(vdd - bl_end) * 1000'
.meas tran blb_short_mv param='(vdd - blb_end) * 1000'
* time from PRE_N crossing VDD/2 to BL within 1 mV of VDD
.meas tran bl_settle trig v(pre_n) val='vdd / 2' fall=1 targ v(bl) val='vdd - 1m' rise=1

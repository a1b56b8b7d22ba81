* probe: the precharge window, the slice and the 16x16 with one line of each pair at 0 V, PRE_N falling at 1 ns (100 ps edge)
.include ../stimulus.spice
.options klu
Xs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sbl sblb pre_n vdd 0 grotile_column_16_b10
Xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pre_n vdd 0 grotile_array_16x16_b10
Vdd vdd 0 {vdd}
Vpre pre_n 0 pwl(0 {vdd} 1n {vdd} {1n + t_fast} 0)
.ic v(sbl)=0 v(sblb)={vdd}
.ic v(bl0)=0 v(blb0)={vdd} v(blb1)=0 v(bl1)={vdd} v(bl2)=0 v(blb2)={vdd} v(blb3)=0 v(bl3)={vdd}
.ic v(bl4)=0 v(blb4)={vdd} v(blb5)=0 v(bl5)={vdd} v(bl6)=0 v(blb6)={vdd} v(blb7)=0 v(bl7)={vdd}
.ic v(bl8)=0 v(blb8)={vdd} v(blb9)=0 v(bl9)={vdd} v(bl10)=0 v(blb10)={vdd} v(blb11)=0 v(bl11)={vdd}
.ic v(bl12)=0 v(blb12)={vdd} v(blb13)=0 v(bl13)={vdd} v(bl14)=0 v(blb14)={vdd} v(blb15)=0 v(bl15)={vdd}
.tran 5p 3.5n
.meas tran t_sbl trig v(pre_n) val='vdd/2' fall=1 targ v(sbl) val='vdd-0.01' rise=last
.meas tran t_sblb trig v(pre_n) val='vdd/2' fall=1 targ v(sblb) val='vdd-0.01' rise=last
.meas tran t_bl0 trig v(pre_n) val='vdd/2' fall=1 targ v(bl0) val='vdd-0.01' rise=last
.meas tran t_bl1 trig v(pre_n) val='vdd/2' fall=1 targ v(bl1) val='vdd-0.01' rise=last
.meas tran t_bl2 trig v(pre_n) val='vdd/2' fall=1 targ v(bl2) val='vdd-0.01' rise=last
.meas tran t_bl3 trig v(pre_n) val='vdd/2' fall=1 targ v(bl3) val='vdd-0.01' rise=last
.meas tran t_bl4 trig v(pre_n) val='vdd/2' fall=1 targ v(bl4) val='vdd-0.01' rise=last
.meas tran t_bl5 trig v(pre_n) val='vdd/2' fall=1 targ v(bl5) val='vdd-0.01' rise=last
.meas tran t_bl6 trig v(pre_n) val='vdd/2' fall=1 targ v(bl6) val='vdd-0.01' rise=last
.meas tran t_bl7 trig v(pre_n) val='vdd/2' fall=1 targ v(bl7) val='vdd-0.01' rise=last
.meas tran t_bl8 trig v(pre_n) val='vdd/2' fall=1 targ v(bl8) val='vdd-0.01' rise=last
.meas tran t_bl9 trig v(pre_n) val='vdd/2' fall=1 targ v(bl9) val='vdd-0.01' rise=last
.meas tran t_bl10 trig v(pre_n) val='vdd/2' fall=1 targ v(bl10) val='vdd-0.01' rise=last
.meas tran t_bl11 trig v(pre_n) val='vdd/2' fall=1 targ v(bl11) val='vdd-0.01' rise=last
.meas tran t_bl12 trig v(pre_n) val='vdd/2' fall=1 targ v(bl12) val='vdd-0.01' rise=last
.meas tran t_bl13 trig v(pre_n) val='vdd/2' fall=1 targ v(bl13) val='vdd-0.01' rise=last
.meas tran t_bl14 trig v(pre_n) val='vdd/2' fall=1 targ v(bl14) val='vdd-0.01' rise=last
.meas tran t_bl15 trig v(pre_n) val='vdd/2' fall=1 targ v(bl15) val='vdd-0.01' rise=last
.meas tran t_blb0 trig v(pre_n) val='vdd/2' fall=1 targ v(blb0) val='vdd-0.01' rise=last
.meas tran t_blb1 trig v(pre_n) val='vdd/2' fall=1 targ v(blb1) val='vdd-0.01' rise=last
.meas tran t_blb2 trig v(pre_n) val='vdd/2' fall=1 targ v(blb2) val='vdd-0.01' rise=last
.meas tran t_blb3 trig v(pre_n) val='vdd/2' fall=1 targ v(blb3) val='vdd-0.01' rise=last
.meas tran t_blb4 trig v(pre_n) val='vdd/2' fall=1 targ v(blb4) val='vdd-0.01' rise=last
.meas tran t_blb5 trig v(pre_n) val='vdd/2' fall=1 targ v(blb5) val='vdd-0.01' rise=last
.meas tran t_blb6 trig v(pre_n) val='vdd/2' fall=1 targ v(blb6) val='vdd-0.01' rise=last
.meas tran t_blb7 trig v(pre_n) val='vdd/2' fall=1 targ v(blb7) val='vdd-0.01' rise=last
.meas tran t_blb8 trig v(pre_n) val='vdd/2' fall=1 targ v(blb8) val='vdd-0.01' rise=last
.meas tran t_blb9 trig v(pre_n) val='vdd/2' fall=1 targ v(blb9) val='vdd-0.01' rise=last
.meas tran t_blb10 trig v(pre_n) val='vdd/2' fall=1 targ v(blb10) val='vdd-0.01' rise=last
.meas tran t_blb11 trig v(pre_n) val='vdd/2' fall=1 targ v(blb11) val='vdd-0.01' rise=last
.meas tran t_blb12 trig v(pre_n) val='vdd/2' fall=1 targ v(blb12) val='vdd-0.01' rise=last
.meas tran t_blb13 trig v(pre_n) val='vdd/2' fall=1 targ v(blb13) val='vdd-0.01' rise=last
.meas tran t_blb14 trig v(pre_n) val='vdd/2' fall=1 targ v(blb14) val='vdd-0.01' rise=last
.meas tran t_blb15 trig v(pre_n) val='vdd/2' fall=1 targ v(blb15) val='vdd-0.01' rise=last
.control
run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

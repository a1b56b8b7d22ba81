* probe: the precharge window, the 16-cell slice alone with BL at 0 V, PRE_N falling at 1 ns (100 ps edge)
.include ../stimulus.spice
.options klu
Xs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sbl sblb pre_n vdd 0 grotile_column_16_b10
Vdd vdd 0 {vdd}
Vpre pre_n 0 pwl(0 {vdd} 1n {vdd} {1n + t_fast} 0)
.ic v(sbl)=0 v(sblb)={vdd}
.tran 5p 3.5n
.meas tran t_sbl trig v(pre_n) val='vdd/2' fall=1 targ v(sbl) val='vdd-0.01' rise=last
.meas tran t_sblb trig v(pre_n) val='vdd/2' fall=1 targ v(sblb) val='vdd-0.01' rise=last
.control
run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

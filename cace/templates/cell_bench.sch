v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grotile cell testbench for CACE, one bitcell} -520 -660 0 0 0.4 0.4 {}
N -160 -140 -80 -140 {lab=bl}
N -160 -100 -80 -100 {lab=blb}
N -160 -60 -80 -60 {lab=wl}
N -160 -20 -80 -20 {lab=q}
N -160 20 -80 20 {lab=qb}
N -160 60 -80 60 {lab=vdd}
N -160 100 -80 100 {lab=GND}
C {CACE\{DUT_name\}.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -160 -140 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} -160 -100 0 0 {name=p2 sig_type=std_logic lab=blb}
C {lab_pin.sym} -160 -60 0 0 {name=p3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -160 -20 0 0 {name=p4 sig_type=std_logic lab=q}
C {lab_pin.sym} -160 20 0 0 {name=p5 sig_type=std_logic lab=qb}
C {lab_pin.sym} -160 60 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {gnd.sym} -160 100 0 0 {name=l1 lab=GND}
C {vsource.sym} -500 -300 0 0 {name=Vdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -330 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} -500 -270 0 0 {name=l2 lab=GND}
C {vsource.sym} -380 -300 0 0 {name=Vbl value="dc \{vdd\} pwl(0 \{vdd\} \{t1+5n\} \{vdd\} \{t1+5n+t_edge\} 0 \{t3+t_edge\} 0 \{t3+2*t_edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -380 -330 0 0 {name=p8 sig_type=std_logic lab=bl}
C {gnd.sym} -380 -270 0 0 {name=l3 lab=GND}
C {vsource.sym} -260 -300 0 0 {name=Vblb value="dc \{vdd\} pwl(0 \{vdd\} \{t5+10n\} \{vdd\} \{t5+10n+t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} -260 -330 0 0 {name=p9 sig_type=std_logic lab=blb}
C {gnd.sym} -260 -270 0 0 {name=l4 lab=GND}
C {vsource.sym} -140 -300 0 0 {name=Vwl value="dc \{vdd\} pwl(0 0 \{t2\} 0 \{t3\} \{wl_over*vdd\} \{t3+t_edge\} 0 \{t6\} 0 \{t7\} \{wl_over*vdd\} \{t7+t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} -140 -330 0 0 {name=p10 sig_type=std_logic lab=wl}
C {gnd.sym} -140 -270 0 0 {name=l5 lab=GND}
C {code_shown.sym} 200 -620 0 0 {name=SETUP only_toplevel=false value="
* models, conditions, stimulus values, the cell
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed=1\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{root\}/benches/stimulus.spice
.include CACE\{root\}/build/cace/signoff/netlists/CACE\{DUT_name\}.spice
.option gmin=1e-15 abstol=1e-15
"}
C {code_shown.sym} 200 -420 0 0 {name=NETWORKS only_toplevel=false value="
* write timeline
.param t1=\{t_reset\}
.param t2=\{t1+20n\}
.param t3=\{t2+t_ramp\}
.param t4=\{t3+20n\}
.param t5=\{t4+t_reset\}
.param t6=\{t5+20n\}
.param t7=\{t6+t_ramp\}
.param tend=\{t7+20n\}
.tran 0.5n \{tend\} 0 2n

* state hold for the write resets, zero once v(fade) reaches 1
Vfade fade 0 dc 1 pwl(0 0 \{t1\} 0 \{t1+t_edge\} 1 \{t4\} 1 \{t4+t_edge\} 0 \{t5\} 0 \{t5+t_edge\} 1)
Vtgt tgt 0 dc \{vdd\} pwl(0 \{vdd\} \{t4\} \{vdd\} \{t4+t_edge\} 0)
Bhold q 0 I = \{g_hold\}*(pow(10, -15*min(1, max(0, v(fade)))) - 1e-15)*(v(q) - v(tgt))

* leakage ties
Rup q vdd \{r_off\}
Rdn q 0 \{r_off\}

* butterfly forcing
Vs s 0 dc 0
Bnq nq 0 V = v(s)*v(vdd)
Rq nq q \{r_off\}
Rqb nq qb \{r_off\}
"}
C {code_shown.sym} 900 -620 0 0 {name=CONTROL only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
set appendwrite
set noaskquit

* write trip, both sides
run
wrdata cell_write.txt v(wl) v(q) v(qb)

* read butterfly: wordline and both bitlines at VDD
alter rq = 1e-3
dc vs 0 1 0.005
wrdata cell_read.txt v(vdd) v(q) v(qb)
alter rq = 1e16
alter rqb = 1e-3
dc vs 0 1 0.005
wrdata cell_read.txt v(vdd) v(q) v(qb)
alter rqb = 1e16

* leakage: wordline low, bitlines at VDD, Q tied high then low
alter vwl dc = 0
alter rup = 1e3
op
wrdata cell_leak.txt v(q) v(qb) i(vdd) i(vbl) i(vblb)
alter rup = 1e16
alter rdn = 1e3
op
wrdata cell_leak.txt v(q) v(qb) i(vdd) i(vbl) i(vblb)
alter rdn = 1e16

* hold butterflies on the cell bench's retention grid, wordline low
foreach sup 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.45 0.44 0.43 0.42 0.41 0.4 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.3 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.2 0.15 0.1
  set step = 0.01
  if $sup gt 0.5
    set step = 0.02
  end
  if $sup ge 1.5
    set step = 0.005
  end
  alter vdd dc = $sup
  alter vbl dc = $sup
  alter vblb dc = $sup
  alter rq = 1e-3
  dc vs 0 1 $step
  wrdata cell_hold.txt v(vdd) v(q) v(qb)
  alter rq = 1e16
  alter rqb = 1e-3
  dc vs 0 1 $step
  wrdata cell_hold.txt v(vdd) v(q) v(qb)
  alter rqb = 1e16
end

* figures into CACE's data file, and ngspice's CPU time
shell CACE\{root\}/build/venv/bin/python CACE\{root\}/cace/scripts/cell_figures.py CACE\{simpath\} CACE\{vdd\} CACE\{filename\}_CACE\{N\}.data
shell sh CACE\{root\}/benches/cpu_time.sh
.endc
"}

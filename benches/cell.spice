* grotile cell bench: SNM, write trip, leakage and retention of the three bitcells
.include stimulus.spice
.option gmin=1e-15 abstol=1e-15

* the cells, each with its own supply and bitline sources so that its currents are its own
Xb10 bl10 blb10 wl q10 qb10 vdd10 0 grotile_bitcell_b10
Xb15 bl15 blb15 wl q15 qb15 vdd15 0 grotile_bitcell_b15
Xb20 bl20 blb20 wl q20 qb20 vdd20 0 grotile_bitcell_b20
Vdd10 vdd10 0 dc {vdd}
Vdd15 vdd15 0 dc {vdd}
Vdd20 vdd20 0 dc {vdd}

* write timeline (transient only): phase A writes 0 into Q (BL low), phase B writes 1
*   0       reset A: hold Q at VDD; bitlines at VDD, WL low
*   t1      hold released; t1+5n BL falls
*   t2..t3  WL ramps from 0 to wl_over*VDD; then WL falls, BL rises
*   t4      reset B: hold Q at 0; t5 released; t5+10n BLB falls
*   t6..t7  WL ramps again; then WL falls
.param t1={t_reset}
.param t2={t1+20n}
.param t3={t2+t_ramp}
.param t4={t3+20n}
.param t5={t4+t_reset}
.param t6={t5+20n}
.param t7={t6+t_ramp}
.param tend={t7+20n}
Vbl10 bl10 0 dc {vdd} pwl(0 {vdd} {t1+5n} {vdd} {t1+5n+t_edge} 0 {t3+t_edge} 0 {t3+2*t_edge} {vdd})
Vbl15 bl15 0 dc {vdd} pwl(0 {vdd} {t1+5n} {vdd} {t1+5n+t_edge} 0 {t3+t_edge} 0 {t3+2*t_edge} {vdd})
Vbl20 bl20 0 dc {vdd} pwl(0 {vdd} {t1+5n} {vdd} {t1+5n+t_edge} 0 {t3+t_edge} 0 {t3+2*t_edge} {vdd})
Vblb10 blb10 0 dc {vdd} pwl(0 {vdd} {t5+10n} {vdd} {t5+10n+t_edge} 0)
Vblb15 blb15 0 dc {vdd} pwl(0 {vdd} {t5+10n} {vdd} {t5+10n+t_edge} 0)
Vblb20 blb20 0 dc {vdd} pwl(0 {vdd} {t5+10n} {vdd} {t5+10n+t_edge} 0)
Vwl wl 0 dc {vdd} pwl(0 0 {t2} 0 {t3} {wl_over*vdd} {t3+t_edge} 0 {t6} 0 {t7} {wl_over*vdd} {t7+t_edge} 0)

* state hold: a current that pulls Q to v(tgt) through a conductance that falls by 15
* decades as v(fade) goes from 0 to 1 and is exactly zero at v(fade) = 1, so that a sweep
* of v(fade) lets the cell settle into its state before the hold is gone (bench only;
* used by the write resets and the leakage sweeps)
Vfade fade 0 dc 1 pwl(0 0 {t1} 0 {t1+t_edge} 1 {t4} 1 {t4+t_edge} 0 {t5} 0 {t5+t_edge} 1)
Vtgt tgt 0 dc {vdd} pwl(0 {vdd} {t4} {vdd} {t4+t_edge} 0)
Bh10 q10 0 I = {g_hold}*(pow(10, -15*min(1, max(0, v(fade)))) - 1e-15)*(v(q10) - v(tgt))
Bh15 q15 0 I = {g_hold}*(pow(10, -15*min(1, max(0, v(fade)))) - 1e-15)*(v(q15) - v(tgt))
Bh20 q20 0 I = {g_hold}*(pow(10, -15*min(1, max(0, v(fade)))) - 1e-15)*(v(q20) - v(tgt))

* leakage state: Q tied to its own rail through r_hold (1 kohm) while the .op is solved.
* The tie's current returns through the cell's own supply or ground, so the currents of
* the cell's supply and bitline sources are those of the cell in that state.
Rup10 q10 vdd10 {r_off}
Rup15 q15 vdd15 {r_off}
Rup20 q20 vdd20 {r_off}
Rdn10 q10 0 {r_off}
Rdn15 q15 0 {r_off}
Rdn20 q20 0 {r_off}

* butterfly sweeps: v(s) from 0 to 1 forces Q (or QB) to s times the supply through r_on;
* the other switch stays at r_off (bench only)
Vs s 0 dc 0
Bnq nq 0 V = v(s)*v(vdd10)
Rq10 nq q10 {r_off}
Rq15 nq q15 {r_off}
Rq20 nq q20 {r_off}
Rqb10 nq qb10 {r_off}
Rqb15 nq qb15 {r_off}
Rqb20 nq qb20 {r_off}

.tran 0.5n {tend} 0 2n

.control
set wr_singlescale
set wr_vecnames
set appendwrite
set noaskquit

* 1. write trip, both sides (the .tran card above)
run
wrdata cell_write.txt v(wl) v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20)

* 2. read butterfly at VDD: WL and both bitlines at VDD
alter rq10 = 1e-3
alter rq15 = 1e-3
alter rq20 = 1e-3
dc vs 0 1 0.005
wrdata cell_read.txt v(vdd10) v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20)
alter rq10 = 1e16
alter rq15 = 1e16
alter rq20 = 1e16
alter rqb10 = 1e-3
alter rqb15 = 1e-3
alter rqb20 = 1e-3
dc vs 0 1 0.005
wrdata cell_read.txt v(vdd10) v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20)
alter rqb10 = 1e16
alter rqb15 = 1e16
alter rqb20 = 1e16

* 3. leakage: .op with WL low and the bitlines at VDD, Q tied high, then Q tied low
alter vwl dc = 0
alter rup10 = 1e3
alter rup15 = 1e3
alter rup20 = 1e3
op
wrdata cell_leak.txt v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20) i(vdd10) i(vbl10) i(vblb10) i(vdd15) i(vbl15) i(vblb15) i(vdd20) i(vbl20) i(vblb20)
alter rup10 = 1e16
alter rup15 = 1e16
alter rup20 = 1e16
alter rdn10 = 1e3
alter rdn15 = 1e3
alter rdn20 = 1e3
op
wrdata cell_leak.txt v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20) i(vdd10) i(vbl10) i(vblb10) i(vdd15) i(vbl15) i(vblb15) i(vdd20) i(vbl20) i(vblb20)
alter rdn10 = 1e16
alter rdn15 = 1e16
alter rdn20 = 1e16

* 4. hold butterflies, WL low, on the retention grid (1.5 V is the hold row)
* To save run time the grid steps 100 mV down to 0.5 V, where every cell holds with a
* wide margin, and the sweep step is 2 % of the supply there; 0.5 % for the hold row,
* 1 % at 0.5 V and below, where the retention is read (under 1 mV of SNM).
foreach sup 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5
+ 0.45 0.44 0.43 0.42 0.41 0.4 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.3 0.29 0.28 0.27 0.26 0.25
+ 0.24 0.23 0.22 0.21 0.2 0.15 0.1
  set step = 0.01
  if $sup gt 0.5
    set step = 0.02
  end
  if $sup ge 1.5
    set step = 0.005
  end
  alter vdd10 dc = $sup
  alter vdd15 dc = $sup
  alter vdd20 dc = $sup
  alter vbl10 dc = $sup
  alter vbl15 dc = $sup
  alter vbl20 dc = $sup
  alter vblb10 dc = $sup
  alter vblb15 dc = $sup
  alter vblb20 dc = $sup
  alter rq10 = 1e-3
  alter rq15 = 1e-3
  alter rq20 = 1e-3
  dc vs 0 1 $step
  wrdata cell_hold.txt v(vdd10) v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20)
  alter rq10 = 1e16
  alter rq15 = 1e16
  alter rq20 = 1e16
  alter rqb10 = 1e-3
  alter rqb15 = 1e-3
  alter rqb20 = 1e-3
  dc vs 0 1 $step
  wrdata cell_hold.txt v(vdd10) v(q10) v(qb10) v(q15) v(qb15) v(q20) v(qb20)
  alter rqb10 = 1e16
  alter rqb15 = 1e16
  alter rqb20 = 1e16
end
echo "cell bench: curves written"
* ngspice's CPU time into cpu_s.txt, summed over the runs by tests/run.sh
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

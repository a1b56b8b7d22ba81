* grotile sense bench: offset, kickback and standby current of the latch sense amplifier
.include stimulus.spice

X1 bl blb sae dout vdd vss grotile_sense
Vdd vdd 0 {vdd}
Vss vss 0 0
Cdout dout 0 20f

* the column's capacitance, 28 fF a line (the tile's Liberty)
Cbl bl 0 28f
Cblb blb 0 28f

* precharge: each line is joined to its source while PRE is high, then floats. A firing
* of differential d (BL - BLB) lowers one source by |d|, so both lines start near VDD.
* The first firing of a run sets DOUT to the complement of what the second should read,
* with 1 V so that even a broken amplifier reads it.
.param t_pre1=1n
.param t_recover=2n
.param t_sae1={t_pre1 + 0.1n}
.param t_fall1={t_sae1 + 1n}
.param t_join2={t_fall1 + t_fast + 0.1n}
.param t_pre2={t_join2 + t_recover}
.param t_sae2={t_pre2 + 0.1n}
.param t_high=2.5n
.param t_end={t_sae2 + t_high + t_fast + 0.1n}
Vpre pre 0 pwl(0 1 {t_pre1} 1 {t_pre1 + 10p} 0 {t_join2} 0 {t_join2 + 10p} 1 {t_pre2} 1 {t_pre2 + 10p} 0)
* a conductance of 10 mS while PRE is 1, 1e-15 S while it is 0; a smooth join keeps the
* time step out of trouble where an ideal switch would jump
Bjbl bl sbl I = (v(bl) - v(sbl)) * (0.01 * v(pre) + 1e-15)
Bjblb blb sblb I = (v(blb) - v(sblb)) * (0.01 * v(pre) + 1e-15)
Vfirst first 0 dc -1
Vtrial trial 0 dc 0
Bsbl sbl 0 V = v(vdd) - max(0, -(time < {t_fall1} ? v(first) : v(trial)))
Bsblb sblb 0 V = v(vdd) - max(0, (time < {t_fall1} ? v(first) : v(trial)))

* SAE: high for 1 ns after the first firing, t_high after the second
Vsae sae 0 pwl(0 0 {t_sae1} 0 {t_sae1 + t_fast} {vdd} {t_fall1} {vdd} {t_fall1 + t_fast} 0
+ {t_sae2} 0 {t_sae2 + t_fast} {vdd} {t_sae2 + t_high} {vdd} {t_sae2 + t_high + t_fast} 0)

* standby state: the output latch's XB tied to a rail through r_hold while the .op is solved
Rxb_low x1.xb vss {r_off}
Rxb_high x1.xb vdd {r_off}

* stop time and sampling instants for the post script
.csparam t_stop={t_end}
.csparam t_first={t_fall1 - 0.05n}
.csparam t_second={t_sae2 + t_high - 0.05n}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* offset: the two ends of +-128 mV, then eight halvings of the bracket (1 mV); each trial
* follows a firing of -1 V, so DOUT rises from 0 exactly when the trial reads BL > BLB
echo "trial first second" > sense_offset.txt
set lo = -0.128
set hi = 0.128
foreach mid -0.128 0.128
  alter vtrial dc = $mid
  tran 50p $&t_stop
  let dout_first = mean(v(dout) * (time ge t_first - 100p) * (time le t_first)) / mean((time ge t_first - 100p) * (time le t_first))
  let dout_second = mean(v(dout) * (time ge t_second - 100p) * (time le t_second)) / mean((time ge t_second - 100p) * (time le t_second))
  echo "$mid $&dout_first $&dout_second" >> sense_offset.txt
end
repeat 8
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alter vtrial dc = $mid
  tran 50p $&t_stop
  let dout_first = mean(v(dout) * (time ge t_first - 100p) * (time le t_first)) / mean((time ge t_first - 100p) * (time le t_first))
  let dout_second = mean(v(dout) * (time ge t_second - 100p) * (time le t_second)) / mean((time ge t_second - 100p) * (time le t_second))
  echo "$mid $&dout_first $&dout_second" >> sense_offset.txt
  if dout_second gt supply / 2
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end

* kickback: the lines float 100 mV apart, each sense after its complement
alter vfirst dc = -1
alter vtrial dc = 0.1
tran 10p $&t_stop
wrdata sense_kick.txt v(bl) v(blb) v(sae) v(dout)
set appendwrite
alter vfirst dc = 1
alter vtrial dc = -0.1
tran 10p $&t_stop
wrdata sense_kick.txt v(bl) v(blb) v(sae) v(dout)
unset appendwrite
echo "tran $&t_stop" > sense_stop.txt

* The junctions' leakage is picoamperes, so gmin comes down from its 1e-12 S default, which
* would add 3.3 pA across every reverse-biased junction.
option gmin=1e-15

* standby: the operating point at t = 0 (SAE low, the lines on their sources at VDD),
* DOUT held high, then low
alter vfirst dc = 0
alter rxb_low = 1e3
op
wrdata sense_standby.txt i(vss) i(vdd) v(dout)
set appendwrite
alter rxb_low = 1e16
alter rxb_high = 1e3
op
wrdata sense_standby.txt i(vss) i(vdd) v(dout)

shell sh $ROOT/benches/cpu_time.sh
.endc
.end

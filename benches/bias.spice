* grotile bias bench: output currents, supply change, start-up, standby and active current of the reference
.options method=gear

Xdut en iout0 iout1 vdd 0 grotile_bias
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vo0 iout0 0 dc 1.65
Vo1 iout1 0 dc 1.65
* EN is VDD times v(enable), a logic level that follows the supply; it rises at 0.2 us
Venable enable 0 dc 1 pwl(0 0 0.2u 0 0.21u 1)
Ben en 0 V = v(vdd) * v(enable)

* stop times of the two transients, written out for the post script
.csparam t_start=6.2u
.csparam t_ramp=16u

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* EN high, settled; IOUT at 1.65 V
op
let iout0 = 0 - i(vo0)
let iout1 = 0 - i(vo1)
let idd = 0 - i(vdd)
wrdata bias_op.txt iout0 iout1 idd
let supply = v(vdd)
set supply = $&supply

* EN low, settled
alter venable dc = 0
op
let idd = 0 - i(vdd)
wrdata bias_standby.txt idd

* EN rises after the operating point with EN low
tran 10n $&t_start
let iout0 = 0 - i(vo0)
let iout1 = 0 - i(vo1)
wrdata bias_start.txt v(en) iout0 iout1

* EN tied high, the supply ramped from 0 in 10 us
alter @venable[pwl] = [ 0 1 1 1 ]
alter @vdd[pwl] = [ 0 0 10u $supply ]
tran 20n $&t_ramp
let iout0 = 0 - i(vo0)
let iout1 = 0 - i(vo1)
wrdata bias_ramp.txt v(vdd) iout0 iout1
echo "start $&t_start" > bias_stop.txt
echo "ramp $&t_ramp" >> bias_stop.txt

* the supply from 3.0 to 3.6 V in 50 mV steps held 2.5 us each, EN still tied high
* The steps settle in a transient from VDD at 0 V rather than in a dc sweep or operating
* points: a Newton solve from a guess or from the last step can throw R1's bars hundreds of
* volts out, past the range of the res_xhigh_po model, whose body then overflows and voids
* the run. Linearize puts a point every 50 ns, so step k ends at point 300 + 50 k.
alter @vdd[pwl] = [ 0 0 10u 3.00 15u 3.00 15.1u 3.05 17.5u 3.05 17.6u 3.10 20u 3.10 20.1u 3.15 22.5u 3.15 22.6u 3.20 25u 3.20 25.1u 3.25 27.5u 3.25 27.6u 3.30 30u 3.30 30.1u 3.35 32.5u 3.35 32.6u 3.40 35u 3.40 35.1u 3.45 37.5u 3.45 37.6u 3.50 40u 3.50 40.1u 3.55 42.5u 3.55 42.6u 3.60 45u 3.60 ]
tran 50n 45u
linearize i(vo0) i(vo1)
set line = $curplot
setplot new
compose v-sweep start=3.0 stop=3.6 step=0.05
let iout0 = vector(13)
let iout1 = vector(13)
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  let iout0[$step] = 0 - {$line}.vo0#branch[300 + 50 * $step]
  let iout1[$step] = 0 - {$line}.vo1#branch[300 + 50 * $step]
end
wrdata bias_line.txt iout0 iout1

shell sh $ROOT/benches/cpu_time.sh
.endc
.end

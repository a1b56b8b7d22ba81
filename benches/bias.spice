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

* the supply from 3.0 to 3.6 V, EN following it
dc vdd 3.0 3.6 0.05
let iout0 = 0 - i(vo0)
let iout1 = 0 - i(vo1)
wrdata bias_line.txt iout0 iout1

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

shell sh $ROOT/benches/cpu_time.sh
.endc
.end

theda_ls level shifter: switching, idle current and power-up

.param vstart={vdd} tramp=1u dmode=1

* supplies
* The switching run keeps VDD flat (vstart = vdd). The power-up runs set vstart = 0 to ramp VDD
* over tramp, and dmode = 0 to hold VDDD and the pin at 0 V.
vvdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
vvddd vddd 0 {vddd*dmode}
vvss vss 0 0

* control pin, 1 kOhm source
va ain 0 pulse(0 {vddd*dmode} 1u 10n 10n 2u 100u)
ra ain a 1k

xdut vdd vddd vss a y yb theda_ls

* gate loads of the switches and bias
cy y vss 200f
cyb yb vss 200f

.control
set num_threads=1
save v(vdd) v(vddd) v(a) v(y) v(yb) i(vvdd) i(vvddd)

* switching at full supplies
* meas prints its own result line, which would be read as a figure, so that line is dropped.
* A failed measure still reports on stderr and leaves its vector undefined, which voids the run.
tran 0.1n 5u
let half_a = v(vddd)[0]/2
let half_y = v(vdd)[0]/2
meas tran delay_rise trig v(a) val=$&half_a rise=1 targ v(y) val=$&half_y rise=1 > /dev/null
meas tran delay_fall trig v(a) val=$&half_a fall=1 targ v(y) val=$&half_y fall=1 > /dev/null
let rise_ns = delay_rise*1e9
let fall_ns = delay_fall*1e9
echo "delay_ns = $&rise_ns"
echo "delay_ns = $&fall_ns"

* idle current in both settled states
let isupply = -(i(vvdd) + i(vvddd))
meas tran idle_high avg isupply from=2.2u to=2.9u > /dev/null
meas tran idle_low avg isupply from=4.2u to=4.9u > /dev/null
let high_na = idle_high*1e9
let low_na = idle_low*1e9
echo "static_na = $&high_na"
echo "static_na = $&low_na"

* power-up with VDDD at 0 V, fast ramp
alterparam vstart=0
alterparam dmode=0
alterparam tramp=10u
reset
tran 10n 11u
meas tran fast_y find v(y) at=10u > /dev/null
meas tran fast_yb find v(yb) at=10u > /dev/null
echo "ramp_y_v = $&fast_y"
echo "ramp_yb_v = $&fast_yb"

* power-up, slow ramp
alterparam tramp=10m
reset
tran 1u 11m 0 10u
meas tran slow_y find v(y) at=10m > /dev/null
meas tran slow_yb find v(yb) at=10m > /dev/null
echo "ramp_y_v = $&slow_y"
echo "ramp_yb_v = $&slow_yb"
.endc

.end

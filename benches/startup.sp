THEDA output-stage quiescent current after a slow and a fast supply ramp
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice
.param vdd_start=0
Vdm vdm 0 dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 fb fb vddo theda_wired
Vout_meter vdd vddo dc 0

* breakpoints through the ramp and the wake-up after it
* With a 5 us maximum step, mismatch seeds at ss_cold stopped with 'timestep too small' about
* 7 us after the 10 us ramp, where VBN comes up. This pulse, which drives nothing, puts a
* breakpoint every 1/50 of the ramp until five ramps have passed. It needs a nonzero width,
* since ngspice sets no breakpoints for a pulse of zero width.
Vtick tick 0 pulse(0 1 0 {t_ramp/50} {t_ramp/50} {t_ramp/50} {t_ramp*0.08} 63)

.control
save vout_meter#branch
alterparam t_ramp=10u
reset
tran 1u 2m 0 5u
meas tran iq_fast avg vout_meter#branch from=1.5m to=2m
set iq_fast_value = "$&iq_fast"
alterparam t_ramp=10m
reset
tran 10u 12m 0 5u
meas tran iq_slow avg vout_meter#branch from=11.5m to=12m
let iq_dev_pct = 100*abs(iq_slow/$iq_fast_value - 1)
let iq_fast_ua = $iq_fast_value*1e6
let iq_slow_ua = iq_slow*1e6
echo "iq_fast_ua = $&iq_fast_ua"
echo "iq_slow_ua = $&iq_slow_ua"
echo "iq_dev_pct = $&iq_dev_pct"
.endc
.end

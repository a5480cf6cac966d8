THEDA wake-up and gain-change settling with a known differential input
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param vdiff=5m
Vdm vdm 0 dc {vdiff}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref

* With zero input the step would only be the offset, so a known DC input goes in through
* the electrode resistors: 5 mV at gain 10 for the wake-up, 2 mV for the change to gain 50.
* Settled means OUT - REF stays within 1% of its step from then on.

* wake-up at gain 10, EN rises at 1 ms
alterparam en0=0
alterparam t_en=1m
alterparam vdiff=5m
reset
tran 1u 3m 0 2u
let vout = v(out) - v(ref)
meas tran before avg vout from=0.9m to=1m > /dev/null
meas tran final avg vout from=2.9m to=3m > /dev/null
let tolerance = 0.01*abs(final - before)
let deviation = abs(vout - final)
meas tran settled when deviation=tolerance cross=last from=1m > /dev/null
let wake_us = (settled - 1m)*1e6
let wake_step_mv = (final - before)*1e3
echo "wake_step_mv = $&wake_step_mv"
echo "wake_us = $&wake_us"

* gain 10 to gain 50 while enabled, G50 rises at 1 ms
alterparam en0=1
alterparam g50_0=0
alterparam g50_1=1
alterparam t_g50=1m
alterparam vdiff=2m
reset
tran 1u 3m 0 2u
let vout = v(out) - v(ref)
meas tran before avg vout from=0.9m to=1m > /dev/null
meas tran final avg vout from=2.9m to=3m > /dev/null
let tolerance = 0.01*abs(final - before)
let deviation = abs(vout - final)
meas tran settled when deviation=tolerance cross=last from=1m > /dev/null
let gain_settle_us = (settled - 1m)*1e6
let gain_step_mv = (final - before)*1e3
echo "gain_step_mv = $&gain_step_mv"
echo "gain_settle_us = $&gain_settle_us"
.endc
.end

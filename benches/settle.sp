THEDA wake-up and gain-change settling with a known differential input
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param vdiff=5m
Vdm vdm 0 dc {vdiff}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

* breakpoints through the bias start-up after the pin moves
* With the 2 us largest step, the wake-up at gain 10 at ss_cold and CM 0.8 V stopped with
* 'timestep too small' at the SoC mirror node 11 us after EN, while the bias started. This
* pulse, which drives nothing, puts a breakpoint every 0.2 us for 50 us from the pin's move at
* 1 ms. Its width is not zero, since ngspice sets no breakpoints for a pulse of zero width.
Vtick tick 0 pulse(0 1 1m 0.2u 0.2u 0.2u 0.8u 63)

.control
save out ref

* With zero input the step would only be the offset, so a known DC input goes in through
* the electrode resistors: 5 mV at gain 10, 2 mV wherever gain 50 is involved. Settled means
* OUT - REF stays within 1% of its step from then on. The pin moves at 1 ms in every run.
* A failed meas keeps whatever value its name held, so each run has its own names, each is
* preset to an impossible value, and a run whose measures did not all succeed prints no
* figure and makes the deck exit with an error.

* wake-up at gain 10
alterparam en0=0
alterparam g50_0=0
alterparam g50_1=0
alterparam t_en=1m
alterparam vdiff=5m
reset
tran 1u 3m 0 2u
let vout_wake = v(out) - v(ref)
let before_wake = 1e9
let final_wake = 1e9
meas tran before_wake avg vout_wake from=0.9m to=1m > /dev/null
meas tran final_wake avg vout_wake from=2.9m to=3m > /dev/null
let step_wake = final_wake - before_wake
let deviation_wake = abs(vout_wake - final_wake)
let tolerance_wake = 0.01*abs(step_wake)
let settled_wake = 1e9
meas tran settled_wake when deviation_wake=tolerance_wake cross=last from=1m > /dev/null
if before_wake >= 1e9 or final_wake >= 1e9 or settled_wake >= 1e9
  echo "settle: wake-up at gain 10, a measure failed"
  set failed
else
  if abs(step_wake) < 25m or settled_wake > 2.9m
    echo "settle: wake-up at gain 10, no clean step or not settled before the final window"
    set failed
  else
    let wake_step_mv = step_wake*1e3
    let wake_us = (settled_wake - 1m)*1e6
    echo "wake_step_mv = $&wake_step_mv"
    echo "wake_us = $&wake_us"
  end
end

* wake-up at gain 50
alterparam en0=0
alterparam g50_0=1
alterparam g50_1=1
alterparam t_en=1m
alterparam vdiff=2m
reset
tran 1u 3m 0 2u
let vout_wake50 = v(out) - v(ref)
let before_wake50 = 1e9
let final_wake50 = 1e9
meas tran before_wake50 avg vout_wake50 from=0.9m to=1m > /dev/null
meas tran final_wake50 avg vout_wake50 from=2.9m to=3m > /dev/null
let step_wake50 = final_wake50 - before_wake50
let deviation_wake50 = abs(vout_wake50 - final_wake50)
let tolerance_wake50 = 0.01*abs(step_wake50)
let settled_wake50 = 1e9
meas tran settled_wake50 when deviation_wake50=tolerance_wake50 cross=last from=1m > /dev/null
if before_wake50 >= 1e9 or final_wake50 >= 1e9 or settled_wake50 >= 1e9
  echo "settle: wake-up at gain 50, a measure failed"
  set failed
else
  if abs(step_wake50) < 50m or settled_wake50 > 2.9m
    echo "settle: wake-up at gain 50, no clean step or not settled before the final window"
    set failed
  else
    let wake_g50_step_mv = step_wake50*1e3
    let wake_g50_us = (settled_wake50 - 1m)*1e6
    echo "wake_g50_step_mv = $&wake_g50_step_mv"
    echo "wake_g50_us = $&wake_g50_us"
  end
end

* gain 10 to gain 50 while enabled
alterparam en0=1
alterparam g50_0=0
alterparam g50_1=1
alterparam t_g50=1m
alterparam vdiff=2m
reset
tran 1u 3m 0 2u
let vout_up = v(out) - v(ref)
let before_up = 1e9
let final_up = 1e9
meas tran before_up avg vout_up from=0.9m to=1m > /dev/null
meas tran final_up avg vout_up from=2.9m to=3m > /dev/null
let step_up = final_up - before_up
let deviation_up = abs(vout_up - final_up)
let tolerance_up = 0.01*abs(step_up)
let settled_up = 1e9
meas tran settled_up when deviation_up=tolerance_up cross=last from=1m > /dev/null
if before_up >= 1e9 or final_up >= 1e9 or settled_up >= 1e9
  echo "settle: change to gain 50, a measure failed"
  set failed
else
  if step_up < 40m or settled_up > 2.9m
    echo "settle: change to gain 50, no clean step or not settled before the final window"
    set failed
  else
    let gain_step_mv = step_up*1e3
    let gain_settle_us = (settled_up - 1m)*1e6
    echo "gain_step_mv = $&gain_step_mv"
    echo "gain_settle_us = $&gain_settle_us"
  end
end

* gain 50 to gain 10 while enabled
alterparam en0=1
alterparam g50_0=1
alterparam g50_1=0
alterparam t_g50=1m
alterparam vdiff=2m
reset
tran 1u 3m 0 2u
let vout_down = v(out) - v(ref)
let before_down = 1e9
let final_down = 1e9
meas tran before_down avg vout_down from=0.9m to=1m > /dev/null
meas tran final_down avg vout_down from=2.9m to=3m > /dev/null
let step_down = final_down - before_down
let deviation_down = abs(vout_down - final_down)
let tolerance_down = 0.01*abs(step_down)
let settled_down = 1e9
meas tran settled_down when deviation_down=tolerance_down cross=last from=1m > /dev/null
if before_down >= 1e9 or final_down >= 1e9 or settled_down >= 1e9
  echo "settle: change to gain 10, a measure failed"
  set failed
else
  if step_down > -40m or settled_down > 2.9m
    echo "settle: change to gain 10, no clean step or not settled before the final window"
    set failed
  else
    let gain_down_step_mv = step_down*1e3
    let gain_settle_down_us = (settled_down - 1m)*1e6
    echo "gain_down_step_mv = $&gain_down_step_mv"
    echo "gain_settle_down_us = $&gain_settle_down_us"
  end
end

if $?failed
  quit 1
end
.endc
.end

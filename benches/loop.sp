THEDA loop gain at gain 10, Middlebrook injection at the FB gate
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice
.param ac_v=0 ac_i=0
Vdm vdm 0 dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 fbt fbg vdd theda_wired
Vinj fbg fbt dc 0 ac {ac_v}
Iinj 0 fbt dc 0 ac {ac_i}

.control
save fbt fbg ref vinj#branch
alterparam ac_v=1
alterparam ac_i=0
reset
ac dec 40 0.1 10meg
* Port 2 sees FB against REF, and the load current moves REF through its 100 Ohm, so the
* voltage return ratio is taken from the port-2 difference on both sides of the injection.
let tv = -(v(fbt)-v(ref))/(v(fbg)-v(ref))
alterparam ac_v=0
alterparam ac_i=1
reset
ac dec 40 0.1 10meg
* current into the pair side and into the divider side
let ig = -ac2.vinj#branch
let id = 1 - ig
let ti = -id/ig
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac crossover when tdb=0 fall=1
let ph = 180 + tph
meas ac margin find ph when tdb=0 fall=1
meas ac loop_10hz find tdb at=10
echo "pm_deg = $&margin"
echo "t10hz_db = $&loop_10hz"
echo "fc_hz = $&crossover"
let fc_khz = crossover/1000
echo "fc_khz = $&fc_khz"
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_curve.txt tdb tph
.endc
.end

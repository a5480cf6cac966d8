THEDA common-mode rejection at 50 Hz
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref
foreach setting 0 1
  foreach level 0.8 1.2 1.6
    alterparam g50_0=$setting
    alterparam g50_1=$setting
    alterparam cm=$level
    alterparam ac_dm=1
    alterparam ac_cm=0
    reset
    ac lin 1 50 50
    let dm = mag(v(out)-v(ref))
    set dm_value = "$&dm"
    alterparam ac_dm=0
    alterparam ac_cm=1
    reset
    ac lin 1 50 50
    let cmg = mag(v(out)-v(ref))
    let cmrr_db = db($dm_value/cmg)
    echo "cmrr_db = $&cmrr_db"
  end
end

* curve for the datasheet, gain 10 at common mode 1.2 V
alterparam g50_0=0
alterparam g50_1=0
alterparam cm=1.2
alterparam ac_dm=1
alterparam ac_cm=0
reset
ac dec 10 1 100k
let dm_curve = mag(v(out)-v(ref))
set dm_plot = $curplot
alterparam ac_dm=0
alterparam ac_cm=1
reset
ac dec 10 1 100k
let cmrr_curve = db({$dm_plot}.dm_curve/mag(v(out)-v(ref)))
set wr_singlescale
set wr_vecnames
wrdata cmrr_curve.txt cmrr_curve
.endc
.end

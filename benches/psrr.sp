THEDA input-referred supply rejection at 50 Hz and 10 kHz
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref
foreach setting 0 1
  foreach hz 50 10k
    alterparam g50_0=$setting
    alterparam g50_1=$setting
    alterparam ac_dm=1
    alterparam ac_vdd=0
    alterparam ac_vss=0
    reset
    ac lin 1 $hz $hz
    let dm = mag(v(out)-v(ref))
    set dm_value = "$&dm"
    alterparam ac_dm=0
    alterparam ac_vdd=1
    reset
    ac lin 1 $hz $hz
    let fromvdd = mag(v(out)-v(ref))
    set vdd_value = "$&fromvdd"
    alterparam ac_vdd=0
    alterparam ac_vss=1
    reset
    ac lin 1 $hz $hz
    let psrr_vdd = db($dm_value/$vdd_value)
    let psrr_vss = db($dm_value/mag(v(out)-v(ref)))
    if $hz = 50
      echo "psrr_db = $&psrr_vdd"
      echo "psrr_db = $&psrr_vss"
    else
      echo "psrr10k_db = $&psrr_vdd"
      echo "psrr10k_db = $&psrr_vss"
    end
  end
end

* curves for the datasheet, gain 10
alterparam g50_0=0
alterparam g50_1=0
alterparam ac_dm=1
alterparam ac_vss=0
reset
ac dec 10 1 100k
let dm_curve = mag(v(out)-v(ref))
set dm_plot = $curplot
alterparam ac_dm=0
alterparam ac_vdd=1
reset
ac dec 10 1 100k
let vdd_curve = mag(v(out)-v(ref))
set vdd_plot = $curplot
alterparam ac_vdd=0
alterparam ac_vss=1
reset
ac dec 10 1 100k
let psrr_vdd_curve = db({$dm_plot}.dm_curve/{$vdd_plot}.vdd_curve)
let psrr_vss_curve = db({$dm_plot}.dm_curve/mag(v(out)-v(ref)))
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_vdd_curve psrr_vss_curve
.endc
.end

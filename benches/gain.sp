THEDA closed-loop gain at 50 Hz
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param ac_dm=1
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref inps inns
foreach level 0.8 1.2 1.6
  alterparam cm=$level
  alterparam g50_0=0
  alterparam g50_1=0
  reset
  ac lin 1 50 50
  let g10 = mag(v(out)-v(ref))/mag(v(inps)-v(inns))
  let g10_out_only = mag(v(out))/mag(v(inps)-v(inns))
  echo "g10 = $&g10"
  echo "g10_out_only = $&g10_out_only"
  alterparam g50_0=1
  alterparam g50_1=1
  reset
  ac lin 1 50 50
  let g50 = mag(v(out)-v(ref))/mag(v(inps)-v(inns))
  echo "g50 = $&g50"
end

* gain against common mode for the datasheet
foreach level 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alterparam cm=$level
  alterparam g50_0=0
  alterparam g50_1=0
  reset
  ac lin 1 50 50
  let curve10 = mag(v(out)-v(ref))/mag(v(inps)-v(inns))
  * a variable outlives the plot, which the next ac replaces
  set c10 = "$&curve10"
  alterparam g50_0=1
  alterparam g50_1=1
  reset
  ac lin 1 50 50
  let curve50 = mag(v(out)-v(ref))/mag(v(inps)-v(inns))
  echo "gain_cm $level $c10 $&curve50" >> gain_curve.txt
end
.endc
.end

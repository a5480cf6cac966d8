THEDA CMRR change with one feedback-divider section 1% low
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice
.param rpar=1e15
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 fbt fbg vdd theda_wired
Vsense fbg fbt dc 0
Rpar fbt ref {rpar}

* a bench copy of the divider, 1 V across it, to read the unit value at this corner
Vcopy copyout ref dc 1
XCOPY copyout ref copyfb vss vdd vdd vss theda_fb

.control
save out ref vcopy#branch
op
* lower section at gain 10 is 5 of the 50 units
let rlower = 0.1/abs(vcopy#branch)
let rshunt = 99*rlower
set rshunt_value = "$&rshunt"
foreach level 0.8 1.2 1.6
  alterparam cm=$level
  foreach shunt 0 1
    if $shunt = 0
      alterparam rpar=1e15
    else
      alterparam rpar=$rshunt_value
    end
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
    let cmrr_now = db($dm_value/cmg)
    if $shunt = 0
      set cmrr_clean = "$&cmrr_now"
      set gain_clean = "$dm_value"
    end
  end
  let dcmrr_db = abs(cmrr_now - $cmrr_clean)
  let dgain_pct = 100*($dm_value/$gain_clean - 1)
  echo "dcmrr_db = $&dcmrr_db"
  echo "dgain_pct = $&dgain_pct"
end
.endc
.end

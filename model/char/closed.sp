THEDA model characterisation: closed loop at the corner
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/theda.spice
.include @ROOT@/benches/fixture.spice
.param vdm_dc=0
Vdm vdm 0 dc {vdm_dc} ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref inps inns xdut.gp xdut.gn xdut.fb vref#branch

* operating point at gain 50: output gates for the port sweeps, and the offset
alterparam g50_0=1
alterparam g50_1=1
reset
op
print v(xdut.gp) v(xdut.gn) v(out) v(out)-v(ref) > op.txt

* output stage: output current against the gates' mean voltage under the load, at gain 50 from
* 0.4 to 2.6 V at OUT; the REF pin returns all of the output current at DC
dc vdm -0.022 0.022 0.0001
let vg = (v(xdut.gp)+v(xdut.gn))/2
let iout = vref#branch
let vo = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata output.txt vg iout vo

* closed-loop response at gain 50
alterparam ac_dm=1
reset
ac dec 40 10 1meg
let gain = (v(out)-v(ref))/(v(inps)-v(inns))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata closed_ac.txt gain_re gain_im

* closed-loop response at gain 10
alterparam g50_0=0
alterparam g50_1=0
reset
ac dec 40 10 1meg
let gain = (v(out)-v(ref))/(v(inps)-v(inns))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata closed10_ac.txt gain_re gain_im

* divider at both settings, in the loop
foreach setting 0 1
  alterparam g50_0=$setting
  alterparam g50_1=$setting
  reset
  ac lin 1 50 50
  let ratio = mag(v(out)-v(ref))/mag(v(xdut.fb)-v(ref))
  echo "divider $setting $&ratio" >> divider.txt
end

* rejection at gain 50, input-referred, at 50 Hz and 10 kHz
alterparam g50_0=1
alterparam g50_1=1
foreach hz 50 10000
  alterparam ac_dm=1
  alterparam ac_cm=0
  alterparam ac_vdd=0
  alterparam ac_vss=0
  reset
  ac lin 1 $hz $hz
  let dm = (v(out)-v(ref))/(v(inps)-v(inns))
  let dm_re = real(dm)
  let dm_im = imag(dm)
  echo "dm $hz $&dm_re $&dm_im" >> rejection.txt
  alterparam ac_dm=0
  alterparam ac_cm=1
  reset
  ac lin 1 $hz $hz
  let cm_re = real(v(out)-v(ref))
  let cm_im = imag(v(out)-v(ref))
  echo "cm $hz $&cm_re $&cm_im" >> rejection.txt
  alterparam ac_cm=0
  alterparam ac_vdd=1
  reset
  ac lin 1 $hz $hz
  let vdd_re = real(v(out)-v(ref))
  let vdd_im = imag(v(out)-v(ref))
  echo "vdd $hz $&vdd_re $&vdd_im" >> rejection.txt
  alterparam ac_vdd=0
  alterparam ac_vss=1
  reset
  ac lin 1 $hz $hz
  let vss_re = real(v(out)-v(ref))
  let vss_im = imag(v(out)-v(ref))
  echo "vss $hz $&vss_re $&vss_im" >> rejection.txt
end
alterparam ac_vss=0

* output swing at gain 10, driven far past full scale both ways
alterparam g50_0=0
alterparam g50_1=0
foreach drive -0.4 0.4
  alterparam vdm_dc=$drive
  reset
  op
  let swing = v(out)
  echo "swing $drive $&swing" >> swing.txt
end
.endc
.end

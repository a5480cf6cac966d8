THEDA whole circuit: enable, gain 10, then gain 50, ECG-like input with 50 Hz common mode
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/ecg_source.spice
.param en0=0 t_en=1m g50_0=0 g50_1=1 t_g50=1.1 cm_amp=0.3
* 60 mVpp ripple on both rails, off the signal and its harmonics: 217 Hz on VDD
* (a radio's burst rate) and 1 kHz on VSS
.param ripple_vdd=30m ripple_vss=30m
Vdm vdm ecg dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save inps inns out ref
tran 50u 2.2 0 100u
let vin = v(inps)-v(inns)
let vout = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vin vout
.endc
.end

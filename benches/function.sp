THEDA whole circuit at gain 50 from enable, 10 Hz input with 50 Hz common mode
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param en0=0 t_en=1m g50_0=1 g50_1=1 cm_amp=0.3
* 60 mVpp ripple on both rails, off the signal and its harmonics: 217 Hz on VDD
* (a radio's burst rate) and 1 kHz on VSS
.param ripple_vdd=30m ripple_vss=30m
Vdm vdm 0 dc 0 sin(0 10m 10)
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save inps inns out ref
* 20 us largest step: with 100 us, the step grows to 2.4 us before the bias starts
* 7 us after EN and ngspice stops at ss_cold (timestep too small at the SoC mirror node)
tran 50u 0.3 0 20u
let vin = v(inps)-v(inns)
let vout = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vin vout
.endc
.end

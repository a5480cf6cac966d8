THEDA input-referred noise, 0.5 to 150 Hz, gain 50
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param g50_0=1 g50_1=1
Vdm vdm 0 dc 0 ac 1
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
noise v(out,ref) vdm dec 20 0.5 150
setplot noise2
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
let in10 = inoise_spectrum[20]*1e9
echo "vn_10hz_nv = $&in10"
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt inoise_spectrum
.endc
.end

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
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt inoise_spectrum

* density at 10 Hz from a one-point run, since no point of the sweep lies there
noise v(out,ref) vdm lin 1 10 10
setplot noise3
let in10 = inoise_spectrum*1e9
let f10 = frequency
echo "vn_10hz_nv = $&in10"
echo "vn_density_hz = $&f10"
.endc
.end

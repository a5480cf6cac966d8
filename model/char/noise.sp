THEDA model characterisation: input-referred noise at gain 50
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/theda.spice
.include @ROOT@/benches/fixture.spice
.param g50_0=1 g50_1=1
Vdm vdm 0 dc 0 ac 1
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
noise v(out,ref) vdm dec 10 0.5 20k
setplot noise1
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end

THEDA model characterisation: open-loop response from port 1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/wired.spice
.include @ROOT@/benches/fixture.spice
.param g50_0=1 g50_1=1 ac_dm=1
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 fbt fbg vdd theda_wired
* the divider closes the loop at DC only; the FB gate is held at REF for AC
Lopen fbt fbg 1e12
Copen fbg ref 1e6

.control
save out ref inps inns
ac dec 20 1m 10meg
let gain = (v(out)-v(ref))/(v(inps)-v(inns))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata open_ac.txt gain_re gain_im
.endc
.end

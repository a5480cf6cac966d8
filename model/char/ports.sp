THEDA model characterisation: DC transfer of each port of the Gm stage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice
.param vdm_dc=0 vfb_dc=0 ac_port1=0 ac_port2=0 gp_v=@GP@ gn_v=@GN@
Vdm vdm 0 dc {vdm_dc} ac {ac_port1}
XBIAS vdd vss ibias enh enhb vbp vbpc vbn vbnc vbpo vbno theda_bias
XGM vdd vss vbp vbpc vbn vbnc vbpo vbno inp inn fbx refx gp gn theda_gm
Venh enh 0 dc {vdd}
Venhb enhb 0 dc 0
* port 2 about the REF level, the output gates held where the closed loop puts them
Vrefx refx 0 dc 1.5
Vfbx fbx refx dc {vfb_dc} ac {ac_port2}
Vgp gp 0 dc {gp_v}
Vgn gn 0 dc {gn_v}

* The ports' currents are read to a few pA on 2 uA of bias, so the tolerances are tightened: at
* the default reltol the sweep's own error of 100 pA reads as a cubic term of the port.
.options reltol=1e-6 abstol=1e-15

.control
save vgp#branch vgn#branch inps inns
set wr_singlescale
set wr_vecnames
dc vdm -0.3 0.3 0.005
let igp = i(vgp)
let ign = i(vgn)
wrdata port1.txt igp ign
dc vfbx -0.3 0.3 0.005
let igp = i(vgp)
let ign = i(vgn)
wrdata port2.txt igp ign

* each port's current into the gates against frequency, about the bias, for the mirrors' lag
alterparam ac_port1=1
reset
ac dec 20 1k 1meg
let current = (i(vgp)+i(vgn))/(v(inps)-v(inns))
let current_re = real(current)
let current_im = imag(current)
wrdata port1_ac.txt current_re current_im
alterparam ac_port1=0
alterparam ac_port2=1
reset
ac dec 20 1k 1meg
let current = i(vgp)+i(vgn)
let current_re = real(current)
let current_im = imag(current)
wrdata port2_ac.txt current_re current_im
.endc
.end

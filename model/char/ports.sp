THEDA model characterisation: DC transfer of each port of the Gm stage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice
.param vdm_dc=0 vfb_dc=0 gp_v=@GP@ gn_v=@GN@
Vdm vdm 0 dc {vdm_dc}
XBIAS vdd vss ibias enh enhb vbp vbpc vbn vbnc vbpo vbno theda_bias
XGM vdd vss vbp vbpc vbn vbnc vbpo vbno inp inn fbx refx gp gn theda_gm
Venh enh 0 dc {vdd}
Venhb enhb 0 dc 0
* port 2 about the REF level, the output gates held where the closed loop puts them
Vrefx refx 0 dc 1.5
Vfbx fbx refx dc {vfb_dc}
Vgp gp 0 dc {gp_v}
Vgn gn 0 dc {gn_v}

* The ports' currents are read to a few pA on 2 uA of bias, so the tolerances are tightened: at
* the default reltol the sweep's own error of 100 pA reads as a cubic term of the port.
.options reltol=1e-6 abstol=1e-15

.control
save vgp#branch vgn#branch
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
.endc
.end

THEDA model characterisation: capacitance of the output gates at the operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice
.param gp_v=@GP@ gn_v=@GN@ out_v=@OUT@
Vdm vdm 0 dc 0
XBIAS vdd vss ibias enh enhb vbp vbpc vbn vbnc vbpo vbno theda_bias
XGM vdd vss vbp vbpc vbn vbnc vbpo vbno inp inn fbx refx gp gn theda_gm
XSTAGE vdd vss vbp vbpc vbn vbnc gp gn outx enh enhb theda_out
Venh enh 0 dc {vdd}
Venhb enhb 0 dc 0
Vrefx refx 0 dc 1.5
Vfbx fbx refx dc 0

* Both gates and OUT move by the same AC volt, so the Miller capacitors and the gate-drain
* capacitance carry nothing and the current is what the gates hold to the rails and the bias.
Vgp gp 0 dc {gp_v} ac 1
Vgn gn 0 dc {gn_v} ac 1
Vout outx 0 dc {out_v} ac 1

.control
save vgp#branch vgn#branch
ac lin 1 @HZ@ @HZ@
let admittance = -(i(vgp)+i(vgn))
let cap = imag(admittance)/(2*pi*@HZ@)
let conductance = real(admittance)
echo "gates @HZ@ $&cap $&conductance" > gates.txt
.endc
.end

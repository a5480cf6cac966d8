THEDA output stage: quiescent current of MP, enabled, no signal, from transients
.include $ROOT/cells/theda_ls.spice
.include $ROOT/cells/theda_bias.spice
.include $ROOT/cells/theda_gm.spice
.include $ROOT/cells/theda_fb.spice
.include $ROOT/benches/fixture.spice
.param r_hold=1e15
Vdm vdm 0 dc 0

* blocks wired as in the top level, the output stage on its own supply pin
XLSEN vdd vddd vss en en_h en_hb theda_ls
XLSG50 vdd vddd vss g50 g50_h g50_hb theda_ls
XBIAS vdd vss ibias en_h en_hb vbp vbpc vbn vbnc vbpo vbno theda_bias
XGM vdd vss vbp vbpc vbn vbnc vbpo vbno inp inn fb ref gp gn theda_gm
XOUT vddo vss vbp vbpc vbn vbnc gp gn out en_h en_hb theda_out
XFB out ref fb g50_h g50_hb vdd vss theda_fb
Vout_meter vdd vddo dc 0

* MP held off from the main supply in the second run
* With GP at VDD only the two translinear stacks draw from VDDO, and their currents are set
* by the bias mirrors alone, so the difference of the two runs is the current of MP.
Rhold gp vdd {r_hold}

.control
save vout_meter#branch
tran 2u 2m 0 10u
meas tran stage_on avg vout_meter#branch from=1.5m to=2m
set stage_value = "$&stage_on"
alterparam r_hold=1
reset
tran 2u 2m 0 10u
meas tran stage_off avg vout_meter#branch from=1.5m to=2m
let iq_ua = ($stage_value - stage_off)*1e6
let stage_ua = $stage_value*1e6
let stacks_ua = stage_off*1e6
echo "iq_ua = $&iq_ua"
echo "stage_ua = $&stage_ua"
echo "stacks_ua = $&stacks_ua"
.endc
.end

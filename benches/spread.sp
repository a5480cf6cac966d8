THEDA closed-loop gain at 50 Hz, setting 10, at one common mode
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
Vdm vdm 0 dc 0 ac 1
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref inps inns cms
op
let cm_v = v(cms)
echo "cm_v = $&cm_v"
* input offset for the datasheet: OUT - REF at zero input over the nominal gain of 10
let vos_uv = 1e6*(v(out)-v(ref))/10
echo "vos_uv = $&vos_uv"
ac lin 1 50 50
let g10 = mag(v(out)-v(ref))/mag(v(inps)-v(inns))
echo "g10 = $&g10"
.endc
.end

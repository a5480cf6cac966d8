THEDA supply current, enabled, no signal, from a transient
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
Vdm vdm 0 dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save vdd#branch vddd#branch
tran 2u 2m 0 10u
let itotal = -(vdd#branch + vddd#branch)
meas tran iavg avg itotal from=1.5m to=2m
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

THEDA power-down current with the reference sink on, and EN_H after a supply ramp without VDDD
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param en0=0 en1=0
Vdm vdm 0 dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save vdd#branch vddd#branch out ref xdut.en_h xdut.en_hb
tran 2u 2m 0 20u
let itotal = -(vdd#branch + vddd#branch)
meas tran ipd avg itotal from=1.5m to=2m
meas tran park avg v(out) from=1.5m to=2m
meas tran refavg avg v(ref) from=1.5m to=2m
let ipd_ua = ipd*1e6
let park_mv = 1000*abs(park - refavg)
echo "ipd_ua = $&ipd_ua"
echo "park_mv = $&park_mv"
alterparam vddd_on=0
alterparam vdd_start=0
alterparam t_ramp=10m
reset
tran 10u 11m 0 20u
meas tran en_h_end find v(xdut.en_h) at=11m
meas tran en_h_max max v(xdut.en_h) from=1m to=11m
echo "en_h_v = $&en_h_max"
.endc
.end

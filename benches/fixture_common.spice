* THEDA bench fixture without the control pins: supplies, reference current, REF pin, electrodes, load

.param cm=1.2 cm_amp=0 ac_dm=0 ac_cm=0 ac_vdd=0 ac_vss=0
.param vdd_start=1 t_ramp=1u vddd_on=1
.param ripple_vdd=0 ripple_vss=0 f_ripple_vdd=217 f_ripple_vss=1k

* supplies; VSS is a net of its own so ripple can be put on it
Vdd vdd_ramp 0 dc {vdd} ac {ac_vdd} pwl(0 {vdd*vdd_start} {t_ramp} {vdd})
Vdd_ripple vdd vdd_ramp dc 0 sin(0 {ripple_vdd} {f_ripple_vdd})
Vss vss 0 dc 0 ac {ac_vss} sin(0 {ripple_vss} {f_ripple_vss})
Vddd vddd 0 dc {vddd*vddd_on}

* IREF: the SoC's hv NMOS mirror sinks 0.5 uA from IBIAS; its own input comes from a separate supply
Vsoc soc 0 dc 3.3
Iref soc irefd 0.5u
XMR1 irefd irefd 0 0 sg13_hv_nmos w=5u l=10u ng=1
XMR2 ibias irefd 0 0 sg13_hv_nmos w=5u l=10u ng=1

* REF pin from a 1.5 V reference through 100 Ohm
Vref refs 0 dc 1.5
Rref refs ref 100

* electrodes: common mode plus half the differential each, through 10 kOhm
Vcm cms 0 dc {cm} ac {ac_cm} sin({cm} {cm_amp} 50)
Einp inps cms vdm 0 0.5
Einn inns cms vdm 0 -0.5
Rsp inps inp 10k
Rsn inns inn 10k

* load to the REF pin
Rload out ref 50k
Cload out ref 10p

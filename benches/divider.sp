theda_fb divider ratio, lag, leakage and noise

vsupply vdd 0 {vdd}

* gain 10 setting, G50_H low
vref10 refsrc10 0 1.5
rref10 refsrc10 ref10 100
vout10 outsrc10 0 dc 1.5 ac 1
rout10 outsrc10 out10 10
vlow10 glow10 0 0
vhigh10 ghigh10 0 {vdd}
rg10 glow10 g10 1k
rgb10 ghigh10 gb10 1k
xdiv10 out10 ref10 fb10 g10 gb10 vdd 0 theda_fb
cload10 fb10 0 2p

* gain 50 setting, G50_H high
vref50 refsrc50 0 1.5
rref50 refsrc50 ref50 100
vout50 outsrc50 0 dc 1.5 ac 1
rout50 outsrc50 out50 10
vhigh50 ghigh50 0 {vdd}
vlow50 glow50 0 0
rg50 ghigh50 g50 1k
rgb50 glow50 gb50 1k
xdiv50 out50 ref50 fb50 g50 gb50 vdd 0 theda_fb
cload50 fb50 0 2p

* Switch leakage, both settings
* FB is forced to the selected tap's own voltage, so the on switch carries
* nothing and the forcing source takes exactly the off switch's channel
* current and the junction currents of all four switch devices at FB.
vrefl refsrcl 0 1.5
rrefl refsrcl refl 100
voutl outsrcl 0 dc 2.0
routl outsrcl outl 10
rgl10 glow10 gl10 1k
rgbl10 ghigh10 gbl10 1k
xleak10 outl refl fbl10 gl10 gbl10 vdd 0 theda_fb
eleak10 fbl10 0 xleak10.t10 0 1
rgl50 ghigh50 gl50 1k
rgbl50 glow50 gbl50 1k
xleak50 outl refl fbl50 gl50 gbl50 vdd 0 theda_fb
eleak50 fbl50 0 xleak50.t50 0 1

.control
set noaskquit

* ratio at 50 Hz
ac lin 1 50 50
let ratio10 = mag((v(out10) - v(ref10)) / (v(fb10) - v(ref10)))
let ratio50 = mag((v(out50) - v(ref50)) / (v(fb50) - v(ref50)))
echo "ratio10 = $&ratio10"
echo "ratio50 = $&ratio50"

* lag at 50 kHz, the gain 10 crossover
ac lin 1 50k 50k
let lag10_deg = -180 / pi * ph((v(fb10) - v(ref10)) / (v(out10) - v(ref10)))
echo "lag10_deg = $&lag10_deg"

* leakage at OUT = 2.0 V, the end of the sweep
dc voutl 1.0 2.0 0.5
let leak10 = abs(i(eleak10)[2]) * 1e12
let leak50 = abs(i(eleak50)[2]) * 1e12
let switch_leak_pa = leak10
if leak50 > leak10
  let switch_leak_pa = leak50
end
echo "switch_leak_pa = $&switch_leak_pa"

* FB noise at gain 50
* The spectrum plot is found by dropping the integrated plot that noise leaves
* current. Naming the rppd and switch vectors makes the run fail if either
* device stops making noise in the kit's models.
noise v(fb50) vout50 dec 10 1 1k 1
destroy $curplot
let f10 = frequency[10]
let density = onoise_spectrum[10]
let unit50 = onoise_n.xdiv50.xr50.nr1[10]
let nswitch50 = onoise_n.xdiv50.xn50.nsg13_hv_nmos[10]
let pswitch50 = onoise_n.xdiv50.xp50.nsg13_hv_pmos[10]
echo "fb noise density at $&f10 Hz: $&density V/rtHz"
echo "from rppd unit xr50: $&unit50 V/rtHz, switch xn50: $&nswitch50 V/rtHz, xp50: $&pswitch50 V/rtHz"
.endc

.end

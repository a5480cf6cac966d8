THEDA whole circuit at gain 50 from enable, 10 Hz input with 50 Hz common mode
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture_controller.spice
.param cm_amp=0.3
* 60 mVpp ripple on both rails, off the signal and its harmonics: 217 Hz on VDD
* (a radio's burst rate) and 1 kHz on VSS
.param ripple_vdd=30m ripple_vss=30m
Vdm vdm 0 dc 0 sin(0 10m 10)
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

* gain 50 from reset, then enable
* A request reaches its pin on the third clock edge: G50 rises about 0.2 ms after reset ends,
* and EN at 0.9918 ms from a request placed midway between two edges.
* ngspice lowers the case of these strings, so the file is named without its folder (see cd below).
.model controller d_cosim simulation="ivlng"
+ sim_args=["theda_ctrl_cosim.vvp" "+en_request_us=915" "+g50_request_us=0"]

.control
save inps inns out ref en g50
* d_cosim opens the .vvp when tran starts, from the working folder: a path in sim_args would
* lose its capitals, so we work in the build folder for the run and come back afterwards.
cd $ROOT/build/cosim
* A devices cut trtol from 7 to 1 unless xtrtol is set, which would slow the analog steps down.
set xtrtol=7
* 20 us largest step: with 100 us, the step grows to 2.4 us before the bias starts
* 7 us after EN and ngspice stops at ss_cold (timestep too small at the SoC mirror node)
tran 50u 0.3 0 20u
cd $inputdir

* pin edges; a controller that never ran fails here
meas tran en_rise when v(en)=0.5 rise=1
meas tran g50_rise when v(g50)=0.5 rise=1
let en_rise_ms = en_rise*1e3
let g50_rise_ms = g50_rise*1e3
echo "en_rise_ms = $&en_rise_ms"
echo "g50_rise_ms = $&g50_rise_ms"

let vin = v(inps)-v(inns)
let vout = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vin vout
.endc
.end

THEDA whole circuit: enable, gain 10, then gain 50, ECG-like input with 50 Hz common mode
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture_controller.spice
.include $ROOT/tests/cases/ecg_source.spice
.param cm_amp=0.3
* 60 mVpp ripple on both rails, off the signal and its harmonics: 217 Hz on VDD
* (a radio's burst rate) and 1 kHz on VSS
.param ripple_vdd=30m ripple_vss=30m
Vdm vdm ecg dc 0
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

* enable, then gain 50
* A request reaches its pin on the third clock edge, so each is placed midway between two edges,
* 2.5 cycles ahead: EN rises at 0.9918 ms and G50 at 1.099991 s.
* ngspice lowers the case of these strings, so the file is named without its folder (see cd below).
.model controller d_cosim simulation="ivlng"
+ sim_args=["theda_ctrl_cosim.vvp" "+en_request_us=915" "+g50_request_us=1099915"]

.control
save inps inns out ref en g50
* d_cosim opens the .vvp when tran starts, from the working folder: a path in sim_args would
* lose its capitals, so we work in the build folder for the run and come back afterwards.
cd $ROOT/build/cosim
* A devices cut trtol from 7 to 1 unless xtrtol is set, which would slow the analog steps down.
set xtrtol=7
* 50 us largest step: with 100 us the step grows during the idle first millisecond and ngspice
* stops just after EN at ff_hot (timestep too small at the SoC mirror node). 50 us got through at
* tt and ff_hot in about 4.5 min; 20 us did too, in 10 min.
tran 50u 2.2 0 50u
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

THEDA ready on the transistors: OUT - REF at ready's rise after enable and after each gain change
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture_common.spice
Vdm vdm 0 dc 5m
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

* controller: gain 50 from reset, enable, then gain 10, then gain 50 again
* The enable comes at gain 50 because that is the slowest wake-up in the settle bench.
* ngspice lowers the case of these strings, so the file is named without its folder (see cd below).
* The output delay is longer than the largest step (2 us), so every change of EN, G50 or READY
* lands in a step that ngspice has not taken yet. With the default 1 ns, d_cosim cuts back a step
* that Icarus has already run through, and with supply ripple and 50 us steps a change of READY
* then gave "time reversal" (doc/design_notes.rst). All three outputs move by the same 10 us, so
* READY keeps its place against EN and G50.
.model controller d_cosim simulation="ivlng" delay=10u
+ sim_args=["theda_ctrl_ready_cosim.vvp" "+en_request_us=300" "+g50_down_us=1300" "+g50_up_us=2300"]
Actrl null [en_logic g50_logic ready_logic] controller

* EN and G50 at the core level, 10 ns edges through 1 kOhm, and READY the same into a 10 fF input
Apins [en_logic g50_logic ready_logic] [ens g50s readys] pin_driver
.model pin_driver dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
Ren ens en 1k
Rg50 g50s g50 1k
Rready readys ready 1k
Cready ready 0 10f

* breakpoints through the bias start-up after EN
* EN reaches its pin at 391.47 us (the third clock edge after the request at 300 us, plus the
* 10 us output delay). With the 2 us largest step, ss_cold stopped with 'timestep too small' at
* the SoC mirror node 12 us later, while the bias started. This pulse, which drives nothing, puts
* a breakpoint every 0.2 us from 381 us for 50 us. Its width is not zero, since ngspice sets no
* breakpoints for a pulse of zero width.
Vtick tick 0 pulse(0 1 381u 0.2u 0.2u 0.2u 0.8u 63)

.control
save out ref en g50 ready vddd
* d_cosim opens the .vvp when tran starts, from the working folder: a path in sim_args would
* lose its capitals, so we work in the build folder for the run and come back afterwards.
cd $ROOT/build/cosim
* A devices cut trtol from 7 to 1 unless xtrtol is set, which would slow the analog steps down.
set xtrtol=7
* 2 us largest step: with 20 us (tt) and 5 us (ss_cold) ngspice stopped a few microseconds after
* EN at the SoC mirror node (timestep too small) while the bias started.
tran 1u 3.4m 0 2u
cd $inputdir

* A failed meas keeps whatever value its name held, so each measure is preset to an impossible
* value and checked before it is used; a failure prints no figure and ends the deck with an error.
let vout = v(out) - v(ref)
let half_level = 0.5*v(vddd)

* pin and ready edges (G50 first rises while the amplifier is still off)
let en_rise = 1e9
let g50_fall = 1e9
let g50_rise = 1e9
let ready_wake = 1e9
let ready_down = 1e9
let ready_up = 1e9
meas tran en_rise when v(en)=half_level rise=1 > /dev/null
meas tran g50_fall when v(g50)=half_level fall=1 > /dev/null
meas tran g50_rise when v(g50)=half_level rise=2 > /dev/null
meas tran ready_wake when v(ready)=half_level rise=1 > /dev/null
meas tran ready_down when v(ready)=half_level rise=2 > /dev/null
meas tran ready_up when v(ready)=half_level rise=3 > /dev/null
if en_rise >= 1e9 or g50_fall >= 1e9 or g50_rise >= 1e9 or ready_wake >= 1e9 or ready_down >= 1e9 or ready_up >= 1e9
  echo "ready: an edge of EN, G50 or READY is missing"
  quit 1
end

* Each settled value is the mean of the 100 us before the next pin change (or the end), which
* must come after ready's rise. Means of vectors keep full precision, where meas gives six digits.
if en_rise > ready_wake or ready_wake > g50_fall - 100u or ready_down > g50_rise - 100u or ready_up > 3.3m
  echo "ready: the edges are out of order or too close to the next pin change"
  quit 1
end
let off_start = en_rise - 50u
let wake_start = g50_fall - 100u
let down_start = g50_rise - 100u
let window_off = (time ge off_start) & (time le en_rise)
let window_wake = (time ge wake_start) & (time le g50_fall)
let window_down = (time ge down_start) & (time le g50_rise)
let window_up = time ge 3.3m
if mean(window_off) = 0 or mean(window_wake) = 0 or mean(window_down) = 0 or mean(window_up) = 0
  echo "ready: a window for OUT - REF holds no time point"
  quit 1
end
let before_wake = mean(vout*window_off)/mean(window_off)
let settled_wake = mean(vout*window_wake)/mean(window_wake)
let settled_down = mean(vout*window_down)/mean(window_down)
let settled_up = mean(vout*window_up)/mean(window_up)

* The steps are 250 mV, -200 mV and 200 mV with 5 mV in, plus the offset.
let step_wake = settled_wake - before_wake
let step_down = settled_down - settled_wake
let step_up = settled_up - settled_down
if step_wake < 125m or step_down > -100m or step_up < 100m
  echo "ready: a step of OUT - REF is missing or far from its expected size"
  quit 1
end

* distance from the settled value at ready's rise, in % of the step
let error_wake = 100*abs(vout - settled_wake)/abs(step_wake)
let error_down = 100*abs(vout - settled_down)/abs(step_down)
let error_up = 100*abs(vout - settled_up)/abs(step_up)
let ready_wake_err_pct = 1e9
let ready_down_err_pct = 1e9
let ready_up_err_pct = 1e9
meas tran ready_wake_err_pct find error_wake at=$&ready_wake > /dev/null
meas tran ready_down_err_pct find error_down at=$&ready_down > /dev/null
meas tran ready_up_err_pct find error_up at=$&ready_up > /dev/null
if ready_wake_err_pct >= 1e9 or ready_down_err_pct >= 1e9 or ready_up_err_pct >= 1e9
  echo "ready: OUT - REF at a rise of READY could not be read"
  quit 1
end

let ready_wake_us = (ready_wake - en_rise)*1e6
let ready_down_us = (ready_down - g50_fall)*1e6
let ready_up_us = (ready_up - g50_rise)*1e6
echo "ready_wake_err_pct = $&ready_wake_err_pct"
echo "ready_down_err_pct = $&ready_down_err_pct"
echo "ready_up_err_pct = $&ready_up_err_pct"
echo "ready_wake_us = $&ready_wake_us"
echo "ready_down_us = $&ready_down_us"
echo "ready_up_us = $&ready_up_us"
.endc
.end

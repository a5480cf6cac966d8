THEDA distortion at gain 50, 1 Vpp at OUT - REF, 50 Hz and 10 Hz, exact-period DFT
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param g50_0=1 g50_1=1 fsig=50
* 10 mV peak differential gives 1 Vpp at OUT - REF at gain 50
Vdm vdm 0 dc 0 sin(0 10m {fsig})
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
save out ref vdm

* Each run starts from the enabled operating point, and at tt it repeated itself within 1 nV
* from 0.5 ms on. 5 ms of settling precede the five analysed periods, so that a loop as slow as
* the 1 kHz closed-loop bandwidth that the loop budget allows at gain 50 (30 time constants)
* still gives a usable record. The drift check below fails a run that has not settled.
foreach hz 50 10
  alterparam fsig=$hz
  reset
  * 500 steps a period: at tt the THD moved by 0.006 dB against 5000 steps
  let period = 1/$hz
  let tstep = period/2000
  let tmax = period/500
  let tstop = 5m + 5*period
  tran $&tstep $&tstop 0 $&tmax

  * resample on a grid of 2000 points a period, then five whole periods from 5 ms
  linearize v(out) v(ref) v(vdm)
  let first = 5m/tstep
  let last = first + 5*2000 - 1
  let tw = time[first,last]
  let wave = v(out)[first,last] - v(ref)[first,last]
  let pure = v(vdm)[first,last]

  * a settled output repeats: first period against last
  let drift = vecmax(abs(wave[0,1999] - wave[8000,9999]))

  * harmonics 1 to 9 of OUT - REF and of the input source
  let harmonics = vector(9)
  let reference = vector(9)
  let k = 1
  while k <= 9
    let harmonics[k-1] = 2*sqrt(mean(wave*cos(2*pi*k*$hz*tw))^2 + mean(wave*sin(2*pi*k*$hz*tw))^2)
    let reference[k-1] = 2*sqrt(mean(pure*cos(2*pi*k*$hz*tw))^2 + mean(pure*sin(2*pi*k*$hz*tw))^2)
    let k = k + 1
  end
  let thd = 10*log10(8*mean(harmonics[1,8]^2)/harmonics[0]^2)
  let thd_reference = 10*log10(8*mean(reference[1,8]^2)/reference[0]^2)
  let h2 = 20*log10(harmonics[1]/harmonics[0])
  let h3 = 20*log10(harmonics[2]/harmonics[0])
  let out_vpp = 2*harmonics[0]
  let drift_uv = drift*1e6

  if $hz = 50
    echo "thd_reference_db = $&thd_reference"
    echo "out_vpp = $&out_vpp"
    echo "drift_uv = $&drift_uv"
  else
    echo "thd10_reference_db = $&thd_reference"
    echo "out10_vpp = $&out_vpp"
    echo "drift10_uv = $&drift_uv"
  end

  * The reference must come out 30 dB under the -70 dB aim, so that resampling and DFT move
  * a result by at most 0.3 dB. The drift bound is 24 dB under a -70 dB harmonic.
  if thd_reference > -100 | drift_uv > 10 | abs(out_vpp - 1) > 0.05
    echo "record at $hz Hz not usable (reference, drift or swing out of bounds): no THD printed"
  else
    if $hz = 50
      echo "thd_db = $&thd"
      echo "h2_dbc = $&h2"
      echo "h3_dbc = $&h3"
    else
      echo "thd10_db = $&thd"
      echo "h2_10hz_dbc = $&h2"
      echo "h3_10hz_dbc = $&h3"
    end
  end
end
.endc
.end

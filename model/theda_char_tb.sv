// Records of the fitted THEDA model for the model bench: tones for bandwidth and rejection, a sine for
// distortion and a quiet input for noise; and for the long records, a recorded input with 50 Hz common
// mode and rail ripple
`timescale 1ns / 1ps
`include "theda_fit.svh"

// another model step and noise step, from the compile line (-DTHEDA_STEP_NS=... -DTHEDA_NOISE_STEP_NS=...)
`ifdef THEDA_STEP_NS
`define THEDA_PARAMETERS `THEDA_FIT, .STEP_NS(`THEDA_STEP_NS), .NOISE_STEP_NS(`THEDA_NOISE_STEP_NS)
`else
`define THEDA_PARAMETERS `THEDA_FIT
`endif

module theda_char_tb;

  localparam real PI = 3.14159265358979;
  // drive update, 100 ns unless +update_ns gives another
  real UPDATE_NS = 100.0;
  localparam real CM = 1.2;
  localparam real REF_LEVEL = 1.5;
  localparam int DM = 0;
  localparam int SUPPLY = 1;
  localparam int GROUND = 2;
  localparam int COMMON = 3;

  real inp, inn, out;
  real vdd, vss;
  real ref_v = REF_LEVEL;
  logic en = 1'b1;
  logic g50 = 1'b1;

  theda #(`THEDA_PARAMETERS) amplifier (
    .INP(inp), .INN(inn), .REF(ref_v), .VDD(vdd), .VSS(vss),
    .EN(en), .G50(g50), .OUT(out)
  );

  string mode, path;
  real vdd_nominal;
  integer file, setting;

  // sine drive of one source, held between updates
  task automatic drive(input integer segment, input integer source, input real freq, input real amplitude,
                       input integer settle_cycles, input integer record_cycles, input integer per_cycle);
    real start, period, next_sample, now, value, wait_ns;
    integer written;
    start = $realtime;
    period = 1.0e9 / freq;
    written = 0;
    next_sample = start + settle_cycles * period;
    while (written < record_cycles * per_cycle) begin
      now = $realtime - start;
      value = amplitude * $sin(2.0 * PI * freq * now * 1.0e-9);
      inp = CM;
      inn = CM;
      vdd = vdd_nominal;
      vss = 0.0;
      if (source == DM) begin
        inp = CM + value / 2.0;
        inn = CM - value / 2.0;
      end else if (source == SUPPLY) begin
        vdd = vdd_nominal + value;
      end else if (source == GROUND) begin
        vss = value;
      end else begin
        inp = CM + value;
        inn = CM + value;
      end
      // The drive steps onto each sample's own time, so a whole record holds exactly its cycles even
      // where a sample interval is not a whole number of updates.
      if ($realtime >= next_sample - 0.001) begin
        $fdisplay(file, "%0d %.9e %.12e %.12e %.12e", segment, freq, now * 1.0e-9, value, out - ref_v);
        written++;
        next_sample = start + settle_cycles * period + written * period / per_cycle;
      end
      wait_ns = next_sample - $realtime;
      #((wait_ns > 0.0 && wait_ns < UPDATE_NS) ? wait_ns : UPDATE_NS);
    end
  endtask

  // bandwidth: a reference tone, then tones spaced evenly in log f
  task automatic run_bandwidth();
    real reference_hz, low_hz, high_hz, amplitude, freq;
    integer tones;
    if (!$value$plusargs("reference_hz=%f", reference_hz)) $fatal(1, "theda_char_tb: no +reference_hz");
    if (!$value$plusargs("low_hz=%f", low_hz)) $fatal(1, "theda_char_tb: no +low_hz");
    if (!$value$plusargs("high_hz=%f", high_hz)) $fatal(1, "theda_char_tb: no +high_hz");
    if (!$value$plusargs("tones=%d", tones)) $fatal(1, "theda_char_tb: no +tones");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "theda_char_tb: no +amplitude");
    drive(0, DM, reference_hz, amplitude, 4, 8, 64);
    for (int k = 0; k < tones; k++) begin
      freq = low_hz * $pow(high_hz / low_hz, k / (tones - 1.0));
      drive(k + 1, DM, freq, amplitude, 20, 20, 64);
    end
  endtask

  // rejection: the same frequency from the input, then on each rail and on the common mode
  task automatic run_rejection();
    real freq, amplitude, ripple;
    integer settle_cycles;
    if (!$value$plusargs("freq=%f", freq)) $fatal(1, "theda_char_tb: no +freq");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "theda_char_tb: no +amplitude");
    if (!$value$plusargs("ripple=%f", ripple)) $fatal(1, "theda_char_tb: no +ripple");
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) $fatal(1, "theda_char_tb: no +settle_cycles");
    drive(0, DM, freq, amplitude, settle_cycles, 20, 64);
    drive(1, SUPPLY, freq, ripple, settle_cycles, 20, 64);
    drive(2, GROUND, freq, ripple, settle_cycles, 20, 64);
    drive(3, COMMON, freq, ripple, settle_cycles, 20, 64);
  endtask

  // noise: inputs at the common mode, OUT - REF averaged over each sample interval, which keeps
  // the noise above half the sample rate out of the band
  task automatic run_noise();
    real settle_s, seconds, sample_s, sum;
    integer samples, count;
    if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "theda_char_tb: no +settle_s");
    if (!$value$plusargs("seconds=%f", seconds)) $fatal(1, "theda_char_tb: no +seconds");
    if (!$value$plusargs("sample_s=%f", sample_s)) $fatal(1, "theda_char_tb: no +sample_s");
    inp = CM;
    inn = CM;
    #(settle_s * 1.0e9);
    samples = $rtoi(seconds / sample_s + 0.5);
    for (int k = 0; k < samples; k++) begin
      sum = 0.0;
      count = 0;
      while ($realtime < (settle_s + (k + 1) * sample_s) * 1.0e9 - UPDATE_NS / 2.0) begin
        #(UPDATE_NS);
        sum += out - ref_v;
        count++;
      end
      if (count == 0) $fatal(1, "theda_char_tb: +sample_s is shorter than +update_ns");
      $fdisplay(file, "%0d %.9e %.12e %.12e %.12e", 0, 0.0, (k + 0.5) * sample_s, 0.0, sum / count);
    end
  endtask

  // distortion: whole cycles after the settling time, evenly sampled
  task automatic run_distortion();
    real freq, amplitude, settle_s;
    integer cycles, per_cycle, settle_cycles;
    if (!$value$plusargs("freq=%f", freq)) $fatal(1, "theda_char_tb: no +freq");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "theda_char_tb: no +amplitude");
    if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "theda_char_tb: no +settle_s");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "theda_char_tb: no +cycles");
    if (!$value$plusargs("per_cycle=%d", per_cycle)) $fatal(1, "theda_char_tb: no +per_cycle");
    settle_cycles = $rtoi($ceil(settle_s * freq));
    drive(0, DM, freq, amplitude, settle_cycles, cycles, per_cycle);
  endtask

  // record: a differential input read from a table of time and volts, linear between its samples,
  // on a 50 Hz common mode with ripple on both rails; OUT - REF is written at each input sample
  task automatic run_record();
    string input_path;
    real cm_amplitude, ripple_vdd, ripple_vss, f_vdd, f_vss;
    real t0, v0, t1, v1, now, value;
    integer source, got;
    if (!$value$plusargs("in=%s", input_path)) $fatal(1, "theda_char_tb: no +in");
    if (!$value$plusargs("cm_amplitude=%f", cm_amplitude)) $fatal(1, "theda_char_tb: no +cm_amplitude");
    if (!$value$plusargs("ripple_vdd=%f", ripple_vdd)) $fatal(1, "theda_char_tb: no +ripple_vdd");
    if (!$value$plusargs("ripple_vss=%f", ripple_vss)) $fatal(1, "theda_char_tb: no +ripple_vss");
    if (!$value$plusargs("f_vdd=%f", f_vdd)) $fatal(1, "theda_char_tb: no +f_vdd");
    if (!$value$plusargs("f_vss=%f", f_vss)) $fatal(1, "theda_char_tb: no +f_vss");
    source = $fopen(input_path, "r");
    if (source == 0) $fatal(1, "theda_char_tb: cannot read %s", input_path);
    got = $fscanf(source, "%f %f\n", t0, v0);
    if (got != 2 || t0 != 0.0) $fatal(1, "theda_char_tb: %s does not start with a sample at time 0", input_path);
    while ($fscanf(source, "%f %f\n", t1, v1) == 2) begin
      if (t1 <= t0) $fatal(1, "theda_char_tb: time in %s does not rise at %g s", input_path, t1);
      $fdisplay(file, "%0d %.9e %.12e %.12e %.12e", 0, 0.0, t0, v0, out - ref_v);
      while ($realtime * 1.0e-9 < t1) begin
        now = $realtime * 1.0e-9;
        value = v0 + (v1 - v0) * (now - t0) / (t1 - t0);
        inp = CM + cm_amplitude * $sin(2.0 * PI * 50.0 * now) + value / 2.0;
        inn = CM + cm_amplitude * $sin(2.0 * PI * 50.0 * now) - value / 2.0;
        vdd = vdd_nominal + ripple_vdd * $sin(2.0 * PI * f_vdd * now);
        vss = ripple_vss * $sin(2.0 * PI * f_vss * now);
        #(UPDATE_NS);
      end
      t0 = t1;
      v0 = v1;
    end
    if (!$feof(source)) $fatal(1, "theda_char_tb: %s has a line that is not time and volts after %g s", input_path, t0);
    $fclose(source);
  endtask

  initial begin
    inp = CM;
    inn = CM;
    vss = 0.0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "theda_char_tb: no +mode");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "theda_char_tb: no +out");
    if (!$value$plusargs("vdd=%f", vdd_nominal)) $fatal(1, "theda_char_tb: no +vdd");
    if ($value$plusargs("update_ns=%f", UPDATE_NS) && !(UPDATE_NS > 0.0))
      $fatal(1, "theda_char_tb: +update_ns must be above zero");
    // gain 50 unless +g50=0
    if ($value$plusargs("g50=%d", setting)) g50 = (setting != 0);
    vdd = vdd_nominal;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "theda_char_tb: cannot write %s", path);
    $fdisplay(file, "segment freq time drive out");

    if (mode == "bandwidth") run_bandwidth();
    else if (mode == "rejection") run_rejection();
    else if (mode == "distortion") run_distortion();
    else if (mode == "noise") run_noise();
    else if (mode == "record") run_record();
    else $fatal(1, "theda_char_tb: no mode %s", mode);

    $fclose(file);
    $display("theda_char_tb: %s done", mode);
    $finish;
  end

endmodule

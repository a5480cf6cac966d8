`timescale 1ns / 1ps

// THEDA real-number model. The two input ports are the Gm stage's swept transfer curves, and their
// currents drive the output gates, which are tied to OUT by the Miller capacitors. The output stage is
// its swept output current against gate voltage under the load, so the distortion comes from the same
// curve and the same Miller current as in the transistors. Common-mode and supply ripple and the input
// noise are added to port 1 as input-referred sources. The curves and the other parameters come from
// the model bench at one corner; the scalar defaults are its fits at tt (3.3 V, 27 C), rounded, from
// signoff sim signoff/theda.toml model --corner tt on commit 1c70309.
module theda #(
  parameter real STEP_NS = 500.0,

  // port curves and the output stage's curve: lines "port1|port2|output x y slope"
  parameter string CURVES = "model/theda_curves_tt.txt",

  // output gates, as one node: total Miller capacitance to OUT, own capacitance and conductance,
  // bias voltage and the ports' current into it at the operating point
  parameter real MILLER_CAP = 6.765e-12,
  parameter real GATE_CAP = 1.989e-12,
  parameter real GATE_CONDUCTANCE = 3.347e-10,
  parameter real GATE_BIAS = 1.6214,
  parameter real GATE_CURRENT = -1.955e-9,

  // lag of each port's current, from the mirrors
  parameter real PORT1_POLE_HZ = 2.009e5,
  parameter real PORT2_POLE_HZ = 2.064e5,

  // load seen by the output stage, divider included
  parameter real LOAD_RES = 4.412e4,
  parameter real LOAD_CAP = 1e-11,

  // divider, (OUT - REF) / (FB - REF)
  parameter real RATIO10 = 10.0001,
  parameter real RATIO50 = 50.0005,

  // rejection, input-referred at gain 50: GAIN + S1 s + S2 s^2 on the deviation from nominal. CM
  // carries the nominal circuit's systematic part only, since mismatch sets the part's real CMRR.
  parameter real CM_NOM = 1.2,
  parameter real CM_GAIN = -5.296e-8,
  parameter real CM_S1 = -2.937e-11,
  parameter real CM_S2 = 6.572e-16,
  parameter real VDD_NOM = 3.3,
  parameter real VDD_GAIN = -7.345e-5,
  parameter real VDD_S1 = 1.432e-7,
  parameter real VDD_S2 = 1.204e-13,
  parameter real VSS_GAIN = 7.349e-5,
  parameter real VSS_S1 = 1.384e-7,
  parameter real VSS_S2 = 1.16e-13,

  // input noise: white floor and flicker at 1 Hz, both in V/sqrt(Hz)
  parameter real NOISE_WHITE = 8.217e-8,
  parameter real NOISE_FLICKER = 2.029e-6,
  parameter integer NOISE_SEED = 1,
  parameter real NOISE_STEP_NS = 10000.0,

  // output swing at VDD_NOM; the high end follows VDD and the low end VSS
  parameter real OUT_LOW = 0.01624,
  parameter real OUT_HIGH = 3.282
) (
  input  real  INP,
  input  real  INN,
  input  real  REF,
  input  real  VDD,
  input  real  VSS,
  input  logic EN,
  input  logic G50,
  output real  OUT
);

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_NS * 1.0e-9;
  localparam integer NOISE_EVERY = (NOISE_STEP_NS / STEP_NS < 1.0) ? 1 : $rtoi(NOISE_STEP_NS / STEP_NS + 0.5);
  // a noise sample is held for whole model steps, so its level follows the hold, not NOISE_STEP_NS
  localparam real NOISE_HOLD = NOISE_EVERY * STEP;
  localparam integer POINTS = 1024;
  localparam integer PORT1 = 0;
  localparam integer PORT2 = 1;
  localparam integer OUTPUT = 2;

  // flicker: Ornstein-Uhlenbeck processes two a decade from 0.01 Hz to 100 kHz, each with the
  // variance flicker^2 ln(ratio), sum to flicker^2 / f between the outer corners
  localparam real PORT1_LAG = 2.0 * PI * PORT1_POLE_HZ * STEP / (1.0 + 2.0 * PI * PORT1_POLE_HZ * STEP);
  localparam real PORT2_LAG = 2.0 * PI * PORT2_POLE_HZ * STEP / (1.0 + 2.0 * PI * PORT2_POLE_HZ * STEP);

  localparam integer FLICKER_TERMS = 15;
  localparam real FLICKER_LOW_HZ = 0.01;
  localparam real FLICKER_RATIO = 3.16227766;
  localparam real FLICKER_VARIANCE = NOISE_FLICKER * NOISE_FLICKER * $ln(FLICKER_RATIO);

  // curves, each sorted by x
  real curve_x [3 * POINTS];
  real curve_y [3 * POINTS];
  real curve_slope [3 * POINTS];
  integer curve_size [3];
  integer curve_last [3];

  real out_value;
  real gate, out_rel;
  real cm_last, vdd_last, vss_last;
  real cm_slope, vdd_slope, vss_slope;
  real flicker_state [FLICKER_TERMS];
  real flicker_decay [FLICKER_TERMS];
  real flicker_drive [FLICKER_TERMS];
  real white_sigma, noise_value;
  integer noise_count;
  integer seed;
  bit warned_supply, warned_pin, started, held;

  // one step's working values, kept at module level since Icarus runs them several times faster there
  real cm, error, ratio, current, output_current, output_slope;
  real cm_rate, vdd_rate, vss_rate;
  real port1_current, port2_current, port2_slope;
  bit lagging;
  real a11, a12, a21, a22, b1, b2, determinant, gate_step, out_step;

  assign OUT = out_value;

  task automatic read_curves();
    integer file, line_number, got, index;
    string line, name;
    real x, y, slope;
    file = $fopen(CURVES, "r");
    if (file == 0) $fatal(1, "theda: cannot read the curves file '%s' (parameter CURVES)", CURVES);
    for (int c = 0; c < 3; c++) curve_size[c] = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %f %f %f", name, x, y, slope);
      if (got != 4) $fatal(1, "theda: %s line %0d is not 'curve x y slope'", CURVES, line_number);
      if (name == "port1") index = PORT1;
      else if (name == "port2") index = PORT2;
      else if (name == "output") index = OUTPUT;
      else $fatal(1, "theda: %s line %0d names no curve of the model ('%s')", CURVES, line_number, name);
      if (curve_size[index] == POINTS) $fatal(1, "theda: %s holds more than %0d points of %s", CURVES, POINTS, name);
      if (curve_size[index] > 0 && !(x > curve_x[index * POINTS + curve_size[index] - 1]))
        $fatal(1, "theda: %s line %0d: x of %s does not rise", CURVES, line_number, name);
      curve_x[index * POINTS + curve_size[index]] = x;
      curve_y[index * POINTS + curve_size[index]] = y;
      curve_slope[index * POINTS + curve_size[index]] = slope;
      curve_size[index]++;
    end
    $fclose(file);
    for (int c = 0; c < 3; c++) begin
      if (curve_size[c] < 4) $fatal(1, "theda: %s holds fewer than 4 points of curve %0d", CURVES, c);
      curve_last[c] = c * POINTS + curve_size[c] / 2;
    end
  endtask

  // cubic Hermite between the swept points; straight on from the end points with their slope. The
  // search starts from the last interval, since the signal moves little in one step. The slope at x
  // is left in curve_slope_at.
  real curve_slope_at;

  function real curve(input integer c, input real x);
    integer first, last, k;
    real h, t, y0, y1, m0, m1;
    first = c * POINTS;
    last = first + curve_size[c] - 1;
    if (x <= curve_x[first]) begin
      curve_slope_at = curve_slope[first];
      return curve_y[first] + curve_slope_at * (x - curve_x[first]);
    end
    if (x >= curve_x[last]) begin
      curve_slope_at = curve_slope[last];
      return curve_y[last] + curve_slope_at * (x - curve_x[last]);
    end
    k = curve_last[c];
    while (curve_x[k] > x) k = k - 1;
    while (curve_x[k + 1] <= x) k = k + 1;
    curve_last[c] = k;
    h = curve_x[k + 1] - curve_x[k];
    t = (x - curve_x[k]) / h;
    y0 = curve_y[k];
    y1 = curve_y[k + 1];
    m0 = h * curve_slope[k];
    m1 = h * curve_slope[k + 1];
    curve_slope_at = ((6.0 * t - 6.0) * t * (y0 - y1) + ((3.0 * t - 4.0) * t + 1.0) * m0 + (3.0 * t - 2.0) * t * m1) / h;
    return y0 + t * (m0 + t * (3.0 * (y1 - y0) - 2.0 * m0 - m1 + t * (2.0 * (y0 - y1) + m0 + m1)));
  endfunction

  function real limit(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // Box-Muller from the seeded generator, so a run repeats exactly
  function real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // input-referred noise, a new sample every noise step and held in between
  function real noise_step();
    real total;
    total = white_sigma * normal();
    for (int k = 0; k < FLICKER_TERMS; k++) begin
      flicker_state[k] = flicker_decay[k] * flicker_state[k] + flicker_drive[k] * normal();
      total += flicker_state[k];
    end
    return total;
  endfunction

  function void reset_states();
    gate = 0.0;
    out_rel = 0.0;
    lagging = 0;
    noise_count = 0;
    for (int k = 0; k < FLICKER_TERMS; k++) flicker_state[k] = $sqrt(FLICKER_VARIANCE) * normal();
  endfunction

  initial begin
    real fk;
    read_curves();
    seed = NOISE_SEED;
    white_sigma = NOISE_WHITE * $sqrt(1.0 / (2.0 * NOISE_HOLD));
    fk = FLICKER_LOW_HZ;
    for (int k = 0; k < FLICKER_TERMS; k++) begin
      flicker_decay[k] = $exp(-2.0 * PI * fk * NOISE_HOLD);
      flicker_drive[k] = $sqrt(FLICKER_VARIANCE * (1.0 - flicker_decay[k] * flicker_decay[k]));
      fk *= FLICKER_RATIO;
    end
    noise_value = 0.0;
    out_value = 0.0;
    cm_last = CM_NOM;
    vdd_last = VDD_NOM;
    vss_last = 0.0;
    cm_slope = 0.0;
    vdd_slope = 0.0;
    vss_slope = 0.0;
    warned_supply = 0;
    warned_pin = 0;
    started = 0;
    held = 1;
    reset_states();
  end

  always begin

    #(STEP_NS);

    cm = 0.5 * (INP + INN);
    if (!started) begin
      cm_last = cm;
      vdd_last = VDD;
      vss_last = VSS;
      started = 1;
    end

    cm_rate = (cm - cm_last) / STEP;
    vdd_rate = (VDD - vdd_last) / STEP;
    vss_rate = (VSS - vss_last) / STEP;

    if (EN === 1'b1 && (VDD - VSS < 3.0 || VDD - VSS > 3.6) && !warned_supply) begin
      $warning("theda: VDD - VSS = %.3f V is outside 3.0 to 3.6 V; the model's fits do not hold there", VDD - VSS);
      warned_supply = 1;
    end

    if ((EN !== 1'b0 && EN !== 1'b1) || (EN === 1'b1 && G50 !== 1'b0 && G50 !== 1'b1)) begin
      // an unknown pin gives no defined output: OUT goes to NaN so the error is seen downstream
      if (!warned_pin) $error("theda: EN or G50 is unknown at %0t", $time);
      warned_pin = 1;
      out_value = 0.0 / 0.0;
      if (!held) reset_states();
      held = 1;
    end else if (EN === 1'b0) begin
      // powered down: OUT parked at REF through the divider
      out_value = REF;
      if (!held) reset_states();
      held = 1;
    end else begin
      held = 0;

      // input-referred ripple and noise on port 1
      error = CM_GAIN * (cm - CM_NOM) + CM_S1 * cm_rate + CM_S2 * (cm_rate - cm_slope) / STEP
            + VDD_GAIN * (VDD - VDD_NOM) + VDD_S1 * vdd_rate + VDD_S2 * (vdd_rate - vdd_slope) / STEP
            + VSS_GAIN * VSS + VSS_S1 * vss_rate + VSS_S2 * (vss_rate - vss_slope) / STEP;
      if (noise_count == 0) noise_value = noise_step();
      noise_count = (noise_count + 1) % NOISE_EVERY;
      error += noise_value;

      // ports' current into the gates, beyond what the gates' own conductance takes at the bias
      ratio = (G50 === 1'b1) ? RATIO50 : RATIO10;
      current = curve(PORT1, INP - INN + error);
      port1_current = lagging ? port1_current + PORT1_LAG * (current - port1_current) : current;
      current = curve(PORT2, out_rel / ratio);
      port2_slope = (lagging ? PORT2_LAG : 1.0) * curve_slope_at / ratio;
      port2_current = lagging ? port2_current + PORT2_LAG * (current - port2_current) : current;
      lagging = 1;
      current = port1_current + port2_current - GATE_CURRENT;

      // gate node and OUT, tied by the Miller capacitors, one backward-Euler step with the output
      // stage's curve taken about the present gate voltage. Port 2's current is taken about the
      // present OUT as well, since fed back one step late it rings at a model step near 50 us.
      output_current = curve(OUTPUT, GATE_BIAS + gate);
      output_slope = curve_slope_at;
      a11 = (GATE_CAP + MILLER_CAP) / STEP + GATE_CONDUCTANCE;
      a12 = -MILLER_CAP / STEP - port2_slope;
      a21 = -MILLER_CAP / STEP - output_slope;
      a22 = (LOAD_CAP + MILLER_CAP) / STEP + 1.0 / LOAD_RES;
      b1 = current - GATE_CONDUCTANCE * gate;
      b2 = output_current - out_rel / LOAD_RES;
      determinant = a11 * a22 - a12 * a21;
      gate_step = (b1 * a22 - a12 * b2) / determinant;
      out_step = (a11 * b2 - a21 * b1) / determinant;
      gate += gate_step;
      out_rel += out_step;

      // the output saturates at its swing, and the gates at the rails
      out_rel = limit(out_rel, VSS + OUT_LOW - REF, VDD - VDD_NOM + OUT_HIGH - REF);
      gate = limit(gate, VSS - GATE_BIAS, VDD - GATE_BIAS);
      out_value = REF + out_rel;
    end

    cm_last = cm;
    vdd_last = VDD;
    vss_last = VSS;
    cm_slope = cm_rate;
    vdd_slope = vdd_rate;
    vss_slope = vss_rate;
  end

endmodule

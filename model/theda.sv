`timescale 1ns / 1ps

// THEDA real-number model. Each input port is a tanh transconductor, their currents sum into a
// transimpedance with two poles, and the output is limited at the measured swing and fed back through
// the divider to port 2, as in the transistors. Common-mode and supply ripple and the input noise are
// added to port 1 as input-referred sources. The parameters come from the model bench's fits at one
// corner, and the defaults are its fits at tt (3.3 V, 27 C), rounded.
module theda #(
  parameter real STEP_NS = 500.0,

  // port 1 (INP - INN) and port 2 (FB - REF): i = amp tanh((v - offset) / scale)
  parameter real PORT1_AMP = 2.062e-6,
  parameter real PORT1_SCALE = 0.08546,
  parameter real PORT1_OFFSET = -37.0e-6,
  parameter real PORT2_AMP = 2.061e-6,
  parameter real PORT2_SCALE = 0.08545,
  parameter real PORT2_OFFSET = 0.0,

  // summing node and output stage: OUT - REF = transres H(s) i, two real poles
  parameter real TRANSRES = 1.708e10,
  parameter real POLE1_HZ = 0.996,
  parameter real POLE2_HZ = 1.498e5,

  // divider, (OUT - REF) / (FB - REF)
  parameter real RATIO10 = 10.0001,
  parameter real RATIO50 = 50.0005,

  // rejection, input-referred: gain (1 + s / 2 pi zero) on the deviation from nominal; a negative
  // zero lies in the right half plane
  parameter real CM_NOM = 1.2,
  parameter real CM_GAIN = -5.33e-8,
  parameter real CM_ZERO_HZ = -9.74,
  parameter real VDD_NOM = 3.3,
  parameter real VDD_GAIN = -6.85e-5,
  parameter real VDD_ZERO_HZ = -87.6,
  parameter real VSS_GAIN = 6.74e-5,
  parameter real VSS_ZERO_HZ = 87.3,

  // input noise: white floor and flicker at 1 Hz, both in V/sqrt(Hz)
  parameter real NOISE_WHITE = 82.2e-9,
  parameter real NOISE_FLICKER = 2.03e-6,
  parameter integer NOISE_SEED = 1,
  parameter real NOISE_STEP_NS = 10000.0,

  // output swing
  parameter real OUT_LOW = 0.054,
  parameter real OUT_HIGH = 3.238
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
  localparam real NOISE_STEP = NOISE_STEP_NS * 1.0e-9;
  localparam integer NOISE_EVERY = (NOISE_STEP_NS / STEP_NS < 1.0) ? 1 : $rtoi(NOISE_STEP_NS / STEP_NS + 0.5);
  localparam real POLE1_SHARE = 1.0 - $exp(-2.0 * PI * POLE1_HZ * STEP);
  localparam real POLE2_SHARE = 1.0 - $exp(-2.0 * PI * POLE2_HZ * STEP);

  // flicker: Ornstein-Uhlenbeck processes two a decade from 0.01 Hz to 100 kHz, each with the
  // variance flicker^2 ln(ratio), sum to flicker^2 / f between the outer corners
  localparam integer FLICKER_TERMS = 15;
  localparam real FLICKER_LOW_HZ = 0.01;
  localparam real FLICKER_RATIO = 3.16227766;
  localparam real FLICKER_VARIANCE = NOISE_FLICKER * NOISE_FLICKER * $ln(FLICKER_RATIO);

  real out_value;
  real pole1_state, pole2_state;
  real cm_last, vdd_last, vss_last;
  real flicker_state [FLICKER_TERMS];
  real flicker_decay [FLICKER_TERMS];
  real flicker_drive [FLICKER_TERMS];
  real white_sigma, noise_value;
  integer noise_count;
  integer seed;
  bit warned_supply, warned_pin, started, held;

  assign OUT = out_value;

  function automatic real tanh_port(input real amp, input real scale, input real offset, input real v);
    real x;
    x = (v - offset) / scale;
    if (x > 20.0) x = 20.0;
    if (x < -20.0) x = -20.0;
    return amp * (1.0 - 2.0 / ($exp(2.0 * x) + 1.0));
  endfunction

  function automatic real limit(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // Box-Muller from the seeded generator, so a run repeats exactly
  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real pole_step(input real state, input real target, input real share);
    return state + (target - state) * share;
  endfunction

  // input-referred noise, a new sample every noise step and held in between
  function automatic real noise_step();
    real total;
    total = white_sigma * normal();
    for (int k = 0; k < FLICKER_TERMS; k++) begin
      flicker_state[k] = flicker_decay[k] * flicker_state[k] + flicker_drive[k] * normal();
      total += flicker_state[k];
    end
    return total;
  endfunction

  function automatic void reset_states();
    pole1_state = 0.0;
    pole2_state = 0.0;
    noise_count = 0;
    for (int k = 0; k < FLICKER_TERMS; k++) flicker_state[k] = $sqrt(FLICKER_VARIANCE) * normal();
  endfunction

  initial begin
    real fk;
    seed = NOISE_SEED;
    white_sigma = NOISE_WHITE * $sqrt(1.0 / (2.0 * NOISE_STEP));
    fk = FLICKER_LOW_HZ;
    for (int k = 0; k < FLICKER_TERMS; k++) begin
      flicker_decay[k] = $exp(-2.0 * PI * fk * NOISE_STEP);
      flicker_drive[k] = $sqrt(FLICKER_VARIANCE * (1.0 - flicker_decay[k] * flicker_decay[k]));
      fk *= FLICKER_RATIO;
    end
    noise_value = 0.0;
    out_value = 0.0;
    cm_last = CM_NOM;
    vdd_last = VDD_NOM;
    vss_last = 0.0;
    warned_supply = 0;
    warned_pin = 0;
    started = 0;
    held = 1;
    reset_states();
  end

  always begin
    real cm, error, port1, port2, current, ratio, high, low;

    #(STEP_NS);

    cm = 0.5 * (INP + INN);
    if (!started) begin
      cm_last = cm;
      vdd_last = VDD;
      vss_last = VSS;
      started = 1;
    end

    if (EN === 1'b1 && (VDD - VSS < 2.9 || VDD - VSS > 3.7) && !warned_supply) begin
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
      error = CM_GAIN * ((cm - CM_NOM) + (cm - cm_last) / (2.0 * PI * CM_ZERO_HZ * STEP))
            + VDD_GAIN * ((VDD - VDD_NOM) + (VDD - vdd_last) / (2.0 * PI * VDD_ZERO_HZ * STEP))
            + VSS_GAIN * (VSS + (VSS - vss_last) / (2.0 * PI * VSS_ZERO_HZ * STEP));
      if (noise_count == 0) noise_value = noise_step();
      noise_count = (noise_count + 1) % NOISE_EVERY;
      error += noise_value;

      ratio = (G50 === 1'b1) ? RATIO50 : RATIO10;
      port1 = tanh_port(PORT1_AMP, PORT1_SCALE, PORT1_OFFSET, INP - INN + error);
      port2 = tanh_port(PORT2_AMP, PORT2_SCALE, PORT2_OFFSET, (out_value - REF) / ratio);
      current = port1 - port2;

      // both states are held inside the swing, as the summing node saturates with the output
      high = OUT_HIGH - REF;
      low = OUT_LOW - REF;
      pole1_state = limit(pole_step(pole1_state, TRANSRES * current, POLE1_SHARE), low, high);
      pole2_state = limit(pole_step(pole2_state, pole1_state, POLE2_SHARE), low, high);
      out_value = REF + pole2_state;
    end

    cm_last = cm;
    vdd_last = VDD;
    vss_last = VSS;
  end

endmodule

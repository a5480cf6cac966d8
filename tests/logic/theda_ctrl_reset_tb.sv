// Reset test of theda_ctrl alone in Icarus
`timescale 1ns/1ps

module theda_ctrl_reset_tb;

  localparam real PERIOD_NS = 1.0e9 / 32768.0;
  localparam int RESETS = 8;
  localparam int TAIL_CYCLES = 200;
  localparam int MIN_READY_RISES = 10;

  // Every random draw comes from a fixed seed, one for each process, so a failure repeats.
  int en_seed = 11;
  int g50_seed = 23;
  int reset_seed = 37;

  logic clk = 1'b0;
  logic rst_n;
  logic en_req = 1'b0;
  logic g50_req = 1'b0;
  logic en, g50, ready;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  theda_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en_req(en_req), .g50_req(g50_req),
    .en(en), .g50(g50), .ready(ready)
  );

  task automatic draw(inout int seed, input int low, input int high, output int value);
    value = low + int'($unsigned($random(seed)) % (high - low + 1));
  endtask

  // A point in the cycle ahead: mostly anywhere, sometimes within 2 ns of the rising edge,
  // where a synchroniser's first stage samples the change or just misses it.
  task automatic random_phase(inout int seed);
    int kind, offset_ps;
    @(posedge clk);
    draw(seed, 0, 3, kind);
    if (kind == 0) begin
      draw(seed, 1, 2000, offset_ps);
      #(PERIOD_NS - offset_ps / 1000.0);
    end else if (kind == 1) begin
      draw(seed, 1, 2000, offset_ps);
      #(offset_ps / 1000.0);
    end else begin
      draw(seed, 1, 999, offset_ps);
      #(offset_ps * PERIOD_NS / 1000.0);
    end
  endtask

  // failure count
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // The checks start at the first rising edge after reset is first asserted.
  bit armed = 0;

  always @(posedge clk)
    if (rst_n === 1'b0) armed <= 1;

  // Icarus gives $isunknown of a concatenation of signals as 1 even when every bit is known, so
  // the outputs are tested by their reduction XOR, which is x for any x or z bit.
  function automatic bit unknown(input logic [2:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  // unknown outputs, at every change and in the middle of every cycle
  always @(en or g50 or ready)
    if (armed && unknown({en, g50, ready}))
      fail($sformatf("unknown output after a change: en %b, g50 %b, ready %b", en, g50, ready));

  always @(negedge clk) begin
    if (armed && unknown({en, g50, ready}))
      fail($sformatf("unknown output in mid-cycle: en %b, g50 %b, ready %b", en, g50, ready));
    if (armed && rst_n === 1'b0 && {en, g50, ready} !== 3'b000)
      fail($sformatf("outputs not low in reset: en %b, g50 %b, ready %b", en, g50, ready));
  end

  // activity, so that a quiet run cannot pass
  int en_rises = 0;
  int g50_changes = 0;
  int ready_rises = 0;

  always @(posedge en) if (armed) en_rises++;
  always @(g50) if (armed) g50_changes++;
  always @(posedge ready) if (armed) ready_rises++;

  // request drivers
  task automatic toggle(input bit gain);
    if (gain) g50_req = ~g50_req;
    else      en_req = ~en_req;
  endtask

  // Each request toggles after a random quiet stretch, or now and then gives a glitch that
  // lasts less than a cycle. Quiet stretches of up to 40 cycles let ready rise between changes.
  task automatic drive_request(input bit gain, inout int seed);
    int quiet, kind, width_ps;
    forever begin
      draw(seed, 1, 40, quiet);
      repeat (quiet) @(posedge clk);
      random_phase(seed);
      draw(seed, 0, 3, kind);
      toggle(gain);
      if (kind == 0) begin
        draw(seed, 100, 4000, width_ps);
        #(width_ps / 1000.0);
        toggle(gain);
      end
    end
  endtask

  initial begin
    #1;
    fork
      drive_request(1'b0, en_seed);
      drive_request(1'b1, g50_seed);
    join_none
  end

  // reset at the start, then asserted and released at random points of the run
  task automatic pulse_reset(input bit short);
    int hold, width_ps;
    random_phase(reset_seed);
    rst_n = 1'b0;
    #1;
    if ({en, g50, ready} !== 3'b000)
      fail($sformatf("outputs not low 1 ns after reset: en %b, g50 %b, ready %b", en, g50, ready));
    if (short) begin
      draw(reset_seed, 100, 10000, width_ps);
      #(width_ps / 1000.0);
    end else begin
      draw(reset_seed, 1, 5, hold);
      repeat (hold) @(posedge clk);
      random_phase(reset_seed);
    end
    rst_n = 1'b1;
  endtask

  initial begin
    int gap, kind;

    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    random_phase(reset_seed);
    rst_n = 1'b1;

    for (int k = 0; k < RESETS; k++) begin
      draw(reset_seed, 50, 400, gap);
      repeat (gap) @(posedge clk);
      draw(reset_seed, 0, 2, kind);
      pulse_reset(kind == 0);
    end

    repeat (TAIL_CYCLES) @(posedge clk);

    if (en_rises == 0) fail("en never rose");
    if (g50_changes == 0) fail("g50 never changed");
    if (ready_rises < MIN_READY_RISES)
      fail($sformatf("ready rose %0d times, expected at least %0d", ready_rises, MIN_READY_RISES));

    $display("en rose %0d times, g50 changed %0d times, ready rose %0d times", en_rises, g50_changes,
             ready_rises);
    $display("reset_fail = %0d", failures);
    $finish;
  end

endmodule

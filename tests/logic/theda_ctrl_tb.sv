// Self-checking testbench of theda_ctrl driving the real-number model of the amplifier
`timescale 1ns/1ps

module theda_ctrl_tb;

  localparam real PERIOD_NS = 1.0e9 / 32768.0;
  // SETTLE_US of 480 us at 32.768 kHz, rounded up to whole cycles
  localparam int SETTLE = 16;
  // A request reaches its pin, and ready falls, on the third clk edge after the write.
  localparam int HOST_WAIT_EDGES = 3;
  localparam int WATCHDOG_CYCLES = 2000;

  localparam real CM = 1.2;
  // 0.5 V and 1 V at OUT, so the model's offset (2 mV at gain 50) and noise stay well inside
  // the 1% gain window
  localparam real VDIFF_G10 = 50.0e-3;
  localparam real VDIFF_G50 = 20.0e-3;

  logic clk = 1'b0;
  logic rst_n;
  logic en_req = 1'b0;
  logic g50_req = 1'b0;
  logic en, g50, ready;

  real vdiff = VDIFF_G10;
  real inp, inn, out;
  real ref_v = 1.5;
  real vdd = 3.3;
  real vss = 0.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  theda_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en_req(en_req), .g50_req(g50_req),
    .en(en), .g50(g50), .ready(ready)
  );

  theda amplifier (
    .INP(inp), .INN(inn), .REF(ref_v), .VDD(vdd), .VSS(vss),
    .EN(en), .G50(g50), .OUT(out)
  );

  // Each gain setting has its own input, so the input steps with the G50 pin while ready
  // is low and the output has a known target at either gain.
  always @(g50) vdiff = (g50 === 1'b1) ? VDIFF_G50 : VDIFF_G10;

  assign inp = CM + vdiff / 2.0;
  assign inn = CM - vdiff / 2.0;

  // failure count
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Reference of the pins: the reset synchroniser holds the core for two edges, then each request
  // passes two synchroniser stages and the pin register.
  int released = 0;
  logic [2:0] en_expected = '0;
  logic [2:0] g50_expected = '0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      released     <= 0;
      en_expected  <= '0;
      g50_expected <= '0;
    end else if (released < 2) begin
      released     <= released + 1;
      en_expected  <= '0;
      g50_expected <= '0;
    end else begin
      en_expected  <= {en_expected[1:0], en_req};
      g50_expected <= {g50_expected[1:0], g50_req};
    end
  end

  // clk edges since the host last wrote a request
  int request_edges = 0;

  always @(en_req or g50_req) request_edges = 0;
  always @(posedge clk) if (request_edges < WATCHDOG_CYCLES) request_edges <= request_edges + 1;

  // checks in the middle of every cycle
  logic en_last = 1'b0;
  logic g50_last = 1'b0;
  int quiet = 0;
  int checked_g10 = 0;
  int checked_g50 = 0;
  int pin_changes = 0;
  int ready_rises = 0;
  logic ready_last = 1'b0;
  event checked;

  always @(negedge clk) begin
    real gain, expected, error;

    if (^{en, g50, ready} === 1'bx)
      fail($sformatf("unknown output: en %b, g50 %b, ready %b", en, g50, ready));

    if (en !== en_expected[2])
      fail($sformatf("en is %b but the synchronised request gives %b", en, en_expected[2]));
    if (g50 !== g50_expected[2])
      fail($sformatf("g50 is %b but the synchronised request gives %b", g50, g50_expected[2]));

    if (en !== en_last || g50 !== g50_last) begin
      quiet = 0;
      pin_changes++;
      if (ready !== 1'b0)
        fail($sformatf("ready is %b in the cycle in which en or g50 changed", ready));
    end else begin
      quiet++;
    end

    if (ready === 1'b1 && en !== 1'b1)
      fail("ready is high while en is low");
    if (ready === 1'b1 && quiet < SETTLE)
      fail($sformatf("ready is high %0d cycles after the last change of en or g50, before the settle count of %0d",
                     quiet, SETTLE));
    if (ready !== 1'b1 && en === 1'b1 && quiet >= SETTLE)
      fail($sformatf("ready is still low %0d cycles after the last change of en or g50, past the settle count of %0d",
                     quiet, SETTLE));
    if (ready === 1'b1 && request_edges >= HOST_WAIT_EDGES && (en !== en_req || g50 !== g50_req))
      fail($sformatf("ready is high %0d edges after a request, but en %b and g50 %b are not the requested %b and %b",
                     request_edges, en, g50, en_req, g50_req));

    if (ready === 1'b1 && ready_last !== 1'b1) ready_rises++;

    // output once ready
    if (ready === 1'b1) begin
      gain = (g50 === 1'b1) ? 50.0 : 10.0;
      expected = gain * vdiff;
      error = (out - ref_v) - expected;
      // Every comparison with NaN is false, so the window is tested for a pass, and only a
      // cycle that passed counts as checked.
      if (error >= -0.01 * expected && error <= 0.01 * expected) begin
        if (g50 === 1'b1) checked_g50++;
        else              checked_g10++;
      end else begin
        fail($sformatf("OUT - REF is %0.3f mV with ready high, expected %0.3f mV (gain %0.0f) within 1%%",
                       (out - ref_v) * 1.0e3, expected * 1.0e3, gain));
      end
    end

    en_last = en;
    g50_last = g50;
    ready_last = ready;
    -> checked;
  end

  // stimulus helpers
  task automatic at_phase(input real fraction);
    @(posedge clk);
    #(fraction * PERIOD_NS);
  endtask

  // Steps wait for the checks of each cycle, so that they read this cycle's counts.
  task automatic cycles(input int count);
    repeat (count) @(checked);
  endtask

  task automatic wait_ready(input string after);
    int waited = 0;
    while (ready !== 1'b1 && waited < SETTLE + 6) begin
      @(checked);
      waited++;
    end
    if (ready !== 1'b1) fail($sformatf("ready did not rise within %0d cycles after %s", waited, after));
  endtask

  // A request reaches its pin within three edges, and ready comes back after the settle count.
  task automatic wait_pins_then_ready(input string after);
    int waited = 0;
    pin_changes = 0;
    while (pin_changes == 0 && waited < 4) begin
      @(checked);
      waited++;
    end
    if (pin_changes == 0) fail($sformatf("en and g50 did not change within %0d cycles after %s", waited, after));
    wait_ready(after);
  endtask

  task automatic expect_changes(input int count, input string what);
    if (pin_changes != count)
      fail($sformatf("%s: en and g50 changed in %0d cycles, expected %0d", what, pin_changes, count));
  endtask

  // watchdog
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    fail($sformatf("watchdog: the sequence did not end within %0d cycles", WATCHDOG_CYCLES));
    $display("bench_fail = %0d", failures);
    $finish;
  end

  initial begin
    // Reset is asserted after time zero, so that the change from x reaches every process.
    #1 rst_n = 1'b0;
    #(0.27 * PERIOD_NS);
    if ({en, g50, ready} !== 3'b000) fail("outputs not low in reset");
    cycles(3);
    if ({en, g50, ready} !== 3'b000) fail("outputs not low in reset");
    at_phase(0.31);
    rst_n = 1'b1;
    cycles(6);
    if ({en, g50, ready} !== 3'b000) fail("outputs not low after reset with the requests low");

    // enable at gain 10
    at_phase(0.43);
    en_req = 1'b1;
    wait_pins_then_ready("enable");
    cycles(6);

    // gain change while enabled
    at_phase(0.71);
    g50_req = 1'b1;
    wait_pins_then_ready("the change to gain 50");
    cycles(6);

    // A request pulse shorter than a period between two edges is never sampled.
    pin_changes = 0;
    at_phase(0.12);
    g50_req = 1'b0;
    #(0.61 * PERIOD_NS);
    g50_req = 1'b1;
    cycles(6);
    expect_changes(0, "g50 request pulse between edges");
    if (ready !== 1'b1) fail("ready fell after a request pulse that no edge sampled");

    // A 0.8 ns pulse around an edge is sampled once, so g50 drops for exactly one cycle.
    pin_changes = 0;
    at_phase(1.0 - 0.4 / PERIOD_NS);
    g50_req = 1'b0;
    #0.8;
    g50_req = 1'b1;
    cycles(6);
    expect_changes(2, "g50 request pulse across an edge");
    wait_ready("a one-cycle g50 pulse");
    cycles(4);

    // request edges close to the clock edge: 0.5 ns before, then 0.3 ns after
    at_phase(1.0 - 0.5 / PERIOD_NS);
    g50_req = 1'b0;
    wait_pins_then_ready("the change to gain 10 just before an edge");
    cycles(4);
    at_phase(0.3 / PERIOD_NS);
    g50_req = 1'b1;
    wait_pins_then_ready("the change to gain 50 just after an edge");
    cycles(4);
    at_phase(0.83);
    g50_req = 1'b0;
    wait_pins_then_ready("the change back to gain 10");
    cycles(4);

    // An enable request that drops across one edge takes en low for exactly one cycle, and ready
    // waits out a whole settle count again.
    pin_changes = 0;
    at_phase(1.0 - 0.4 / PERIOD_NS);
    en_req = 1'b0;
    #0.8;
    en_req = 1'b1;
    cycles(6);
    expect_changes(2, "en request pulse across an edge");
    wait_ready("a one-cycle en pulse");
    cycles(4);

    // disable during the settle count, then enable again
    at_phase(0.19);
    en_req = 1'b0;
    cycles(12);
    at_phase(0.57);
    en_req = 1'b1;
    cycles(4);
    if (en !== 1'b1 || ready !== 1'b0) fail("en not high and ready not low four cycles into the settle count");
    at_phase(0.23);
    en_req = 1'b0;
    cycles(SETTLE + 4);
    if (en !== 1'b0 || ready !== 1'b0) fail("en or ready not low after a disable during the settle count");

    // gain set while disabled, then enable at gain 50
    at_phase(0.37);
    g50_req = 1'b1;
    cycles(6);
    if (g50 !== 1'b1 || ready !== 1'b0) fail("g50 not high or ready not low with the amplifier disabled");
    at_phase(0.66);
    en_req = 1'b1;
    wait_pins_then_ready("enable at gain 50");
    cycles(6);

    // asynchronous reset in the middle of a cycle while ready, then released with the requests held
    at_phase(0.41);
    rst_n = 1'b0;
    #1;
    if ({en, g50, ready} !== 3'b000) fail("outputs not low 1 ns after reset was asserted mid-cycle");
    cycles(3);
    at_phase(0.77);
    rst_n = 1'b1;
    wait_ready("release of a mid-run reset");
    cycles(6);

    // coverage of the output check
    if (checked_g10 == 0) fail("OUT was never checked at gain 10");
    if (checked_g50 == 0) fail("OUT was never checked at gain 50");
    if (ready_rises < 8) fail($sformatf("ready rose %0d times, expected at least 8", ready_rises));

    $display("OUT checked in %0d cycles at gain 10 and %0d at gain 50", checked_g10, checked_g50);
    $display("bench_fail = %0d", failures);
    $finish;
  end

endmodule

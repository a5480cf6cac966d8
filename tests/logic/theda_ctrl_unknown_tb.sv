// Unknown-input check of theda_ctrl alone in Icarus: x and z on each input in turn
`timescale 1ns/1ps

module theda_ctrl_unknown_tb;

  localparam real PERIOD_NS = 1.0e9 / 32768.0;
  localparam int SETTLE = 16;
  localparam int UNKNOWN_CYCLES = 5;
  localparam int WATCH_CYCLES = 40;

  // A request is sampled into the pin on the third clk edge after it is written, so after an
  // unknown request ends the last unknown change can come on that edge. After reset, two edges of
  // the reset synchroniser come first, so an unknown on rst_n can still be followed by a change
  // of en on the fifth edge.
  localparam int REQUEST_EDGES = 3;
  localparam int RESET_EDGES = 5;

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

  // failure count
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // state of the phase under way
  string input_name = "";
  bit unknown_on = 0;
  bit watching = 0;
  int edges_since_start = 0;
  int edges_since_end = 0;
  int edges_needed = 0;

  always @(posedge clk) begin
    if (unknown_on) edges_since_start++;
    else if (watching) edges_since_end++;
  end

  // ready may read 1 only while the host rule still lets it show the old setting, or once a
  // full settle count has passed after the last edge that an unknown could have reached.
  task automatic judge(input string when);
    if (ready !== 1'b1) return;
    if (unknown_on && (input_name == "rst_n" || edges_since_start >= REQUEST_EDGES))
      fail($sformatf("%s: ready is 1 %0d edges into an unknown on %s", when, edges_since_start, input_name));
    else if (!unknown_on && watching && edges_since_end < edges_needed + SETTLE)
      fail($sformatf("%s: ready is 1 %0d edges after an unknown on %s ended, before %0d",
                     when, edges_since_end, input_name, edges_needed + SETTLE));
  endtask

  // The reset is asynchronous, so ready is also judged 1 ns after every change of rst_n.
  always @(ready) #0.001 judge("at a change of ready");
  always @(negedge clk) judge("in mid-cycle");
  always @(rst_n) #1 judge("1 ns after a change of rst_n");

  // stimulus helpers
  task automatic at_phase(input real fraction);
    @(posedge clk);
    #(fraction * PERIOD_NS);
  endtask

  // Every phase starts from a reset and a settled ready, so that ready has something to lose.
  task automatic settle(input bit gain);
    int waited = 0;
    watching = 0;
    at_phase(0.3);
    rst_n = 1'b0;
    en_req = 1'b1;
    g50_req = gain;
    repeat (3) @(posedge clk);
    at_phase(0.6);
    rst_n = 1'b1;
    while (ready !== 1'b1 && waited < SETTLE + 10) begin
      @(negedge clk);
      waited++;
    end
    if (ready !== 1'b1) fail($sformatf("ready did not rise within %0d cycles before the %s phase", waited, input_name));
    repeat (2) @(posedge clk);
  endtask

  task automatic drive(input int which, input logic value);
    case (which)
      0: en_req = value;
      1: g50_req = value;
      default: rst_n = value;
    endcase
  endtask

  // One phase: the input goes unknown at a point in the cycle, stays so for a few cycles, then
  // takes a known value again while ready is watched.
  int phases = 0;

  task automatic phase(input int which, input logic unknown, input bit gain, input logic after,
                       input real fraction);
    string names[3] = '{"en_req", "g50_req", "rst_n"};
    input_name = names[which];
    settle(gain);
    at_phase(fraction);
    edges_since_start = 0;
    edges_since_end = 0;
    edges_needed = (which == 2) ? RESET_EDGES : REQUEST_EDGES;
    unknown_on = 1;
    drive(which, unknown);
    repeat (UNKNOWN_CYCLES) @(posedge clk);
    at_phase(fraction);
    unknown_on = 0;
    watching = 1;
    drive(which, after);
    repeat (WATCH_CYCLES) @(posedge clk);
    watching = 0;
    phases++;
  endtask

  initial begin
    #1 rst_n = 1'b0;

    // en_req and rst_n go back to 1, g50_req to its old setting or to the other one. clk is left
    // out, because an unknown clock only ticks or does not, and ready means nothing while the
    // clock is stopped.
    phase(0, 1'bx, 1'b0, 1'b1, 0.45);
    phase(0, 1'bz, 1'b1, 1'b1, 1.0 - 0.4 / PERIOD_NS);
    phase(1, 1'bx, 1'b1, 1'b1, 0.25);
    phase(1, 1'bz, 1'b0, 1'b0, 0.3 / PERIOD_NS);
    phase(1, 1'bx, 1'b0, 1'b1, 0.7);
    phase(1, 1'bz, 1'b1, 1'b0, 0.55);
    phase(2, 1'bx, 1'b0, 1'b1, 0.35);
    phase(2, 1'bz, 1'b1, 1'b1, 0.8);

    $display("%0d phases of x and z on en_req, g50_req and rst_n", phases);
    $display("unknown_fail = %0d", failures);
    $finish;
  end

endmodule

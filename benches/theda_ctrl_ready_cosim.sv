// theda_ctrl as run by ngspice's d_cosim in the ready bench, with READY brought out
`timescale 1ns / 1ps

module theda_ctrl_ready_cosim #(
  parameter int CLK_HZ = 32768
) (
  output logic en,
  output logic g50,
  output logic ready
);

  localparam realtime HALF_PERIOD_NS = 1.0e9 / (2.0 * CLK_HZ);

  logic clk;
  logic rst_n;
  logic en_req;
  logic g50_req;
  real en_request_us;
  real g50_down_us;
  real g50_up_us;
  real change_us;

  theda_ctrl #(.CLK_HZ(CLK_HZ)) controller (
    .clk(clk),
    .rst_n(rst_n),
    .en_req(en_req),
    .g50_req(g50_req),
    .en(en),
    .g50(g50),
    .ready(ready)
  );

  // clock
  initial clk = 1'b0;
  always #(HALF_PERIOD_NS) clk = ~clk;

  // reset, released on a falling edge to keep clear of the flops
  initial begin
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  end

  // request schedule: gain 50 from reset, enable, then gain 10, then gain 50 again
  // ngspice passes sim_args in lower case, so the plusarg names are lower case too. A missing
  // one stops the run with FATAL in the log, which fails the bench.
  initial begin
    en_req = 1'b0;
    g50_req = 1'b1;
    if (!$value$plusargs("en_request_us=%f", en_request_us))
      $fatal(1, "theda_ctrl_ready_cosim: no +en_request_us=TIME in sim_args");
    if (!$value$plusargs("g50_down_us=%f", g50_down_us))
      $fatal(1, "theda_ctrl_ready_cosim: no +g50_down_us=TIME in sim_args");
    if (!$value$plusargs("g50_up_us=%f", g50_up_us))
      $fatal(1, "theda_ctrl_ready_cosim: no +g50_up_us=TIME in sim_args");
    if (!(en_request_us < g50_down_us && g50_down_us < g50_up_us))
      $fatal(1, "theda_ctrl_ready_cosim: the requests must come in the order en, g50 down, g50 up");
    fork
      #(en_request_us * 1.0e3) en_req = 1'b1;
      #(g50_down_us * 1.0e3) g50_req = 1'b0;
      #(g50_up_us * 1.0e3) g50_req = 1'b1;
    join
  end

  // pin log
  always @(en or g50 or ready) begin
    change_us = $realtime / 1.0e3;
    $strobe("theda_ctrl_ready_cosim: at %.3f us en %b g50 %b ready %b", change_us, en, g50, ready);
  end

endmodule

// THEDA controller. It passes the asynchronous enable and gain requests through two-flop
// synchronisers into the registered EN and G50 pins of the amplifier, and raises ready once the
// amplifier has had time to settle. A request reaches its pin on the third rising clk edge after
// the write (the fourth if the write lands on an edge), ready falls on that edge and rises exactly
// SETTLE cycles later if en is high. ready is low in reset and while the amplifier is powered
// down, and it means nothing while clk is stopped.
module theda_ctrl #(
  parameter int CLK_HZ = 32768,
  // twice the worst wake-up or gain-change settling on the transistors, with margin
  parameter int SETTLE_US = 480
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en_req,
  input  logic g50_req,
  output logic en,
  output logic g50,
  output logic ready
);

  // The product is formed in 64 bits because CLK_HZ x SETTLE_US passes 2^31 above about 10 MHz.
  localparam longint SETTLE_CYCLES = (longint'(CLK_HZ) * longint'(SETTLE_US) + 64'd999_999) / 64'd1_000_000;
  localparam int SETTLE = int'(SETTLE_CYCLES);
  localparam int COUNT_WIDTH = (SETTLE > 1) ? $clog2(SETTLE) : 1;

  // Icarus takes a single string in an elaboration task, so the message cannot print CLK_HZ.
  if (CLK_HZ != 32768) begin : clock_check
    $error("theda_ctrl: CLK_HZ must be 32768, the clock for which SETTLE and the flow's constraints hold");
  end

  // reset release
  logic [1:0] reset_sync;
  logic core_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // rst_n is ANDed in again so that an unknown on the pin reaches the core at once, as a low
  // would. In hardware the term is redundant, since a low rst_n has already cleared reset_sync.
  assign core_rst_n = reset_sync[1] & rst_n;

  // request synchronisers
  logic [1:0] en_sync;
  logic [1:0] g50_sync;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      en_sync  <= 2'b00;
      g50_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], en_req};
      g50_sync <= {g50_sync[0], g50_req};
    end
  end

  // pins, settle count and ready
  // ready stays a plain register output, because the host samples it from another clock domain
  // and a combinational term could glitch there. It therefore describes a new request only from
  // the third clk edge after the write, which the datasheet gives as a rule for the host.
  logic [COUNT_WIDTH-1:0] count;
  logic change;

  // The count is loaded through a conditional expression and not an if, because an if reads an
  // unknown change as false and ready would come back without the count. An unknown reset in the
  // core counts as a change for the same reason. Once the count is unknown, ready stays unknown
  // until the next known change or reset.
  assign change = (en_sync[1] != en) || (g50_sync[1] != g50) || !core_rst_n;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      en    <= 1'b0;
      g50   <= 1'b0;
      count <= '0;
      ready <= 1'b0;
    end else begin
      en  <= en_sync[1];
      g50 <= g50_sync[1];

      count <= change     ? COUNT_WIDTH'(SETTLE - 1) :
               count != 0 ? count - 1'b1 : count;

      ready <= en_sync[1] && !change && (count == 0);
    end
  end

endmodule

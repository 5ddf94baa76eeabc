// Loop gain g x kp and the saturated kick

module shevrin_loop_gain (
  input  logic        clk_inverted,
  input  logic        reset_n,
  input  logic        refresh,
  input  logic        jump,
  input  logic [7:0]  gain,
  input  logic [7:0]  kp,
  input  logic [5:0]  saturation,
  output logic [15:0] loop_gain,
  output logic [19:0] kick_saturated
);

  // Saturate 2S x g x kp at the fine word's whole span (512 LSB in 2^-11 LSB steps), so that a
  // saturated kick still reaches either end from any integrator and the filter's sum stays in 22 bits
  localparam logic [19:0] KICK_MAX = 20'hFFFFF;

  logic        requested;
  logic        start;
  logic        high_due;
  logic        low_due;
  logic        step_clk;
  logic        product_clk;
  logic        high_clk;
  logic        kick_clk;
  logic [7:0]  factor_a;
  logic [7:0]  factor_b;
  logic [15:0] product;
  logic [12:0] kick_high;
  logic [12:0] kick_upper;

  // Word widths:
  //   loop_gain       16 bits, g x kp being at most 255 x 255 = 65,025
  //   kick_high       13 bits, 2S times the high byte (at most 112 x 254) with bit 12 set once
  //                   the kick passes 2^20
  //   kick_saturated  20 bits, the kick of a saturated code in 2^-11 LSB up to KICK_MAX

  // Start on the cycle after a port write of g, kp or S, or on a jump. A g loaded by the sequence
  // always comes with a jump, which skips both products, and the loop stays open for two more
  // updates after it, so the kick is ready when the loop closes.
  assign start = requested || jump;

  // Share one 8 x 8 multiplier between g x kp and 2S times each byte of it
  assign factor_a = start ? gain : {1'b0, saturation, 1'b0};
  assign factor_b = start ? kp : (high_due ? loop_gain[15:8] : loop_gain[7:0]);
  assign product  = factor_a * factor_b;

  // Add the high byte's part, 2^8 up, and saturate
  assign kick_upper = {1'b0, kick_high[11:0]} + 13'(product[14:8]);

  shevrin_clock_gate step_gate (
    .clk       (clk_inverted),
    .enable    (refresh || start || high_due || low_due),
    .gated_clk (step_clk)
  );

  always_ff @(posedge step_clk or negedge reset_n) begin
    if (!reset_n) begin
      requested <= 1'b0;
      high_due  <= 1'b0;
      low_due   <= 1'b0;
    end else begin
      requested <= refresh;
      high_due  <= start;
      low_due   <= high_due && !start;
    end
  end

  shevrin_clock_gate product_gate (
    .clk       (clk_inverted),
    .enable    (start),
    .gated_clk (product_clk)
  );

  always_ff @(posedge product_clk or negedge reset_n) begin
    if (!reset_n)
      loop_gain <= 16'd1472;
    else
      loop_gain <= product;
  end

  shevrin_clock_gate high_gate (
    .clk       (clk_inverted),
    .enable    (high_due && !start),
    .gated_clk (high_clk)
  );

  // Keep 2S times the high byte
  always_ff @(posedge high_clk or negedge reset_n) begin
    if (!reset_n)
      kick_high <= '0;
    else
      kick_high <= {product[15:12] != 4'd0, product[11:0]};
  end

  shevrin_clock_gate kick_gate (
    .clk       (clk_inverted),
    .enable    (low_due && !start),
    .gated_clk (kick_clk)
  );

  always_ff @(posedge kick_clk or negedge reset_n) begin
    if (!reset_n)
      kick_saturated <= 20'd94208;
    else if (kick_high[12] || kick_upper[12])
      kick_saturated <= KICK_MAX;
    else
      kick_saturated <= {kick_upper[11:0], product[7:0]};
  end

endmodule

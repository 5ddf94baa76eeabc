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
  // saturated kick still reaches either end from any integrator and the filter's sum stays in range
  localparam logic [19:0] KICK_MAX = 20'hFFFFF;

  // Steps of the shared shift-and-add unit: g x kp over the bits of kp, then S x g kp over the
  // bits of S
  localparam logic [3:0] GAIN_LAST  = 4'd7;
  localparam logic [3:0] KICK_FIRST = 4'd8;
  localparam logic [3:0] KICK_LAST  = 4'd13;

  logic        requested;
  logic        start;
  logic        busy;
  logic [3:0]  step;
  logic [3:0]  step_now;
  logic [23:0] work;
  logic [23:0] work_now;
  logic [15:0] addend;
  logic [16:0] sum;
  logic [23:0] work_next;
  logic        step_clk;
  logic        product_clk;
  logic        kick_clk;

  // Word widths:
  //   loop_gain       16 bits, g x kp being at most 255 x 255 = 65,025
  //   work            24 bits, a 16-bit partial sum above a byte that takes the product's low
  //                   bits as they shift out, so S x g kp (at most 56 x 65,025, under 2^22) sits
  //                   in bits 23 to 2 after six steps
  //   sum             17 bits, a partial sum below 2^16 plus an addend below 2^16
  //   kick_saturated  20 bits, the kick of a saturated code in 2^-11 LSB up to KICK_MAX

  // Start on the cycle after a port write of g, kp or S, or on a jump. A g loaded by the sequence
  // always comes with a jump, and a new start drops a run under way.
  assign start = requested || jump;

  always_comb begin
    step_now = start ? 4'd0 : step;

    // Clear the partial sum at the first step of each product
    work_now = (start || step == KICK_FIRST) ? {16'd0, work[7:0]} : work;

    // Add the multiplicand on the multiplier's bit of this step, then shift the pair down
    if (step_now < KICK_FIRST)
      addend = !kp[step_now[2:0]] ? 16'd0 : {8'd0, gain};
    else
      addend = !saturation[3'(step_now - KICK_FIRST)] ? 16'd0 : loop_gain;
    sum       = {1'b0, work_now[23:8]} + {1'b0, addend};
    work_next = {sum, work_now[7:1]};
  end

  shevrin_clock_gate step_gate (
    .clk       (clk_inverted),
    .enable    (refresh || start || busy),
    .gated_clk (step_clk)
  );

  always_ff @(posedge step_clk or negedge reset_n) begin
    if (!reset_n) begin
      requested <= 1'b0;
      busy      <= 1'b0;
      step      <= '0;
      work      <= '0;
    end else begin
      requested <= refresh;
      if (start || busy) begin
        busy <= step_now != KICK_LAST;
        step <= step_now + 4'd1;
        work <= work_next;
      end
    end
  end

  shevrin_clock_gate product_gate (
    .clk       (clk_inverted),
    .enable    (busy && !start && step == GAIN_LAST),
    .gated_clk (product_clk)
  );

  always_ff @(posedge product_clk or negedge reset_n) begin
    if (!reset_n)
      loop_gain <= 16'd1472;
    else
      loop_gain <= work_next[15:0];
  end

  shevrin_clock_gate kick_gate (
    .clk       (clk_inverted),
    .enable    (busy && !start && step == KICK_LAST),
    .gated_clk (kick_clk)
  );

  // Double S x g kp and saturate
  always_ff @(posedge kick_clk or negedge reset_n) begin
    if (!reset_n)
      kick_saturated <= 20'd94208;
    else if (work_next[23:21] != 3'd0)
      kick_saturated <= KICK_MAX;
    else
      kick_saturated <= {work_next[20:2], 1'b0};
  end

endmodule

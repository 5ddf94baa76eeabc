// Shared divider

module shevrin_divider (
  input  logic        clk_inverted,
  input  logic        reset_n,
  input  logic        start,
  input  logic [19:0] numerator,
  input  logic [17:0] denominator,
  output logic [19:0] quotient,
  output logic        done
);

  // Every division takes 20 quotient bits, the first 20 of its 34 cycles, which six bits count
  localparam logic [5:0] CYCLES    = 6'd34;
  localparam logic [5:0] LAST_STEP = 6'd15;

  logic        gated_clk;
  logic        data_clk;
  logic        divisor_clk;
  logic [5:0]  steps;
  logic        dividing;

  // The widest divisor is the gain normalisation's rate sum / 16, below 2^18. A band step's
  // 2 s takes 14 bits and a ramp's T 10. The remainder carries a sign, since the division
  // does not restore. A zero divisor gives no defined quotient, so every caller checks its own.
  logic [17:0] divisor;
  logic [18:0] remainder;
  logic        negative;
  logic [19:0] shifted;
  logic [19:0] total;

  // Add the divisor back after a negative remainder and subtract it otherwise, so every step
  // takes one add without a restoring multiplexer. The quotient bits are those of a
  // restoring division, and only the remainder, which is never read, would need a correction.
  assign negative = remainder[18];
  assign shifted  = {remainder, quotient[19]};
  assign total    = shifted + {{2{!negative}}, divisor ^ {18{!negative}}} + 20'(!negative);
  assign dividing = steps >= LAST_STEP;

  // Flag the quotient 34 cycles after the start. The calibration's cycle counts are built on
  // that wait, so the cycles after the last step stay idle.
  assign done = steps == 6'd1;

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (start || steps != 6'd0),
    .gated_clk (gated_clk)
  );

  // Clock the remainder and quotient only while they move, and the divisor only at a start,
  // so that they hold without a feedback path
  shevrin_clock_gate data_gate (
    .clk       (clk_inverted),
    .enable    (start || dividing),
    .gated_clk (data_clk)
  );

  shevrin_clock_gate divisor_gate (
    .clk       (clk_inverted),
    .enable    (start),
    .gated_clk (divisor_clk)
  );

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n)
      steps <= '0;
    else if (start)
      steps <= CYCLES;
    else
      steps <= steps - 6'd1;
  end

  always_ff @(posedge data_clk or negedge reset_n) begin
    if (!reset_n) begin
      remainder <= '0;
      quotient  <= '0;
    end else if (start) begin
      remainder <= '0;
      quotient  <= numerator;
    end else begin
      remainder <= total[18:0];
      quotient  <= {quotient[18:0], !total[19]};
    end
  end

  always_ff @(posedge divisor_clk or negedge reset_n) begin
    if (!reset_n)
      divisor <= '0;
    else
      divisor <= denominator;
  end

endmodule

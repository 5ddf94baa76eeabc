// Sequential divider

module shevrin_divider (
  input  logic        clk_ref,
  input  logic        reset_n,
  input  logic        start,
  input  logic [31:0] numerator,
  input  logic [31:0] denominator,
  output logic [31:0] quotient
);

  logic [5:0]  steps;
  logic [31:0] remainder;
  logic [31:0] divisor;
  logic [32:0] shifted;

  assign shifted = {remainder, quotient[31]};

  // Restoring division, one quotient bit a cycle; the quotient is final 32 cycles after the start
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      steps     <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
    end else if (start) begin
      steps     <= 6'd32;
      remainder <= '0;
      divisor   <= denominator;
      quotient  <= numerator;
    end else if (steps != 6'd0) begin
      steps <= steps - 6'd1;
      if (shifted >= {1'b0, divisor}) begin
        remainder <= 32'(shifted - {1'b0, divisor});
        quotient  <= {quotient[30:0], 1'b1};
      end else begin
        remainder <= shifted[31:0];
        quotient  <= {quotient[30:0], 1'b0};
      end
    end
  end

endmodule

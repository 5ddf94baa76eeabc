// TDC capture and code decode

module shevrin_tdc_decode (
  input  logic              clk_ref,
  input  logic              reset_n,
  input  logic [11:0]       tdc_q,
  input  logic [5:0]        saturation,
  output logic [3:0]        linear_count,
  output logic signed [7:0] code,
  output logic signed [7:0] linear_code,
  output logic              saturated_low,
  output logic              saturated_high
);

  // Tap k sits behind k + 1 inverters, so the even taps read low once the edge has passed
  localparam logic [11:0] INVERTED_TAPS = 12'h555;

  logic [11:0] passed;
  logic [3:0]  passed_count;

  // Count ones, so that a bubble costs nothing. The taps are valid from 0.4 ns after the rising
  // edge, so the count is formed in the half cycle before the falling edge that captures it.
  always_comb begin
    passed = tdc_q ^ INVERTED_TAPS;
    passed_count = '0;
    for (int k = 0; k < 12; k++)
      passed_count = passed_count + {3'b000, passed[k]};
  end

  // Capture half a cycle after the sample, with the ends of the line flagged and the count
  // clamped to 1..11 for the integrator
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      linear_count   <= 4'd1;
      saturated_low  <= 1'b1;
      saturated_high <= 1'b0;
    end else begin
      linear_count   <= passed_count == 4'd0 ? 4'd1 : (passed_count == 4'd12 ? 4'd11 : passed_count);
      saturated_low  <= passed_count == 4'd0;
      saturated_high <= passed_count == 4'd12;
    end
  end

  always_comb begin
    // Code in half steps, lock on the edge between six and seven taps
    if (saturated_low)
      code = -$signed({1'b0, saturation, 1'b0});
    else if (saturated_high)
      code = $signed({1'b0, saturation, 1'b0});
    else
      code = $signed({3'b000, linear_count, 1'b0}) - 8'sd13;

    // Give the integrator the largest unsaturated code instead of S. With ki = kp/128 an
    // integrator wound up by S takes some 300 cycles to unwind.
    linear_code = $signed({3'b000, linear_count, 1'b0}) - 8'sd13;
  end

endmodule

// TDC capture and code decode

module shevrin_tdc_decode (
  input  logic              clk_ref,
  input  logic              reset_n,
  input  logic [11:0]       tdc_q,
  input  logic [5:0]        saturation,
  output logic [2:0]        digit,
  output logic              positive,
  output logic signed [7:0] code,
  output logic              saturated_low,
  output logic              saturated_high
);

  // Tap k sits behind k + 1 inverters, so the even taps read low once the edge has passed
  localparam logic [11:0] INVERTED_TAPS = 12'h555;

  logic [11:0] passed;
  logic [3:0]  passed_count;
  logic [3:0]  linear_count;

  // Count ones, so that a bubble costs nothing. The taps are valid from 0.4 ns after the rising
  // edge, so the count is formed in the half cycle before the falling edge that captures it.
  always_comb begin
    passed = tdc_q ^ INVERTED_TAPS;
    passed_count = '0;
    for (int k = 0; k < 12; k++)
      passed_count = passed_count + {3'b000, passed[k]};
    linear_count = passed_count == 4'd0 ? 4'd1 : (passed_count == 4'd12 ? 4'd11 : passed_count);
  end

  // Capture half a cycle after the sample, with the ends of the line flagged and the count
  // clamped to 1..11 for the integrator. The linear code 2c - 13 is held as its sign and the
  // digit of its magnitude 2 digit + 1, which is what the filter's product takes.
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      digit          <= 3'd5;
      positive       <= 1'b0;
      saturated_low  <= 1'b1;
      saturated_high <= 1'b0;
    end else begin
      digit          <= linear_count > 4'd6 ? 3'(linear_count - 4'd7) : 3'(4'd6 - linear_count);
      positive       <= linear_count > 4'd6;
      saturated_low  <= passed_count == 4'd0;
      saturated_high <= passed_count == 4'd12;
    end
  end

  // Code in half steps, lock on the edge between six and seven taps
  always_comb begin
    if (saturated_low)
      code = -$signed({1'b0, saturation, 1'b0});
    else if (saturated_high)
      code = $signed({1'b0, saturation, 1'b0});
    else
      code = positive ? {4'b0000, digit, 1'b1} : {4'b1111, ~digit, 1'b1};
  end

endmodule

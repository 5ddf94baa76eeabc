// TDC code decode

module shevrin_tdc_decode (
  input  logic [11:0]       tdc_q,
  input  logic [5:0]        saturation,
  output logic signed [7:0] code,
  output logic signed [7:0] linear_code,
  output logic              saturated_low,
  output logic              saturated_high
);

  // Tap k sits behind k + 1 inverters, so the even taps read low once the edge has passed
  localparam logic [11:0] INVERTED_TAPS = 12'h555;

  logic [11:0] passed;
  logic [3:0]  count;

  always_comb begin
    passed = tdc_q ^ INVERTED_TAPS;

    // Count ones, so that a bubble costs nothing
    count = '0;
    for (int k = 0; k < 12; k++)
      count = count + {3'b000, passed[k]};

    // Flag the ends of the line
    saturated_low  = count == 4'd0;
    saturated_high = count == 4'd12;

    // Code in half steps, lock on the edge between six and seven taps
    if (count == 4'd0)
      code = -$signed({1'b0, saturation, 1'b0});
    else if (count == 4'd12)
      code = $signed({1'b0, saturation, 1'b0});
    else
      code = $signed({3'b000, count, 1'b0}) - 8'sd13;

    // Give the integrator the largest unsaturated code instead of S. With ki = kp/128 an
    // integrator wound up by S takes some 300 cycles to unwind.
    if (count == 4'd0)
      linear_code = -8'sd11;
    else if (count == 4'd12)
      linear_code = 8'sd9;
    else
      linear_code = code;
  end

endmodule

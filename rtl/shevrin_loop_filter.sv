// Proportional-integral loop filter

module shevrin_loop_filter (
  input  logic               clk_ref,
  input  logic               reset_n,
  input  logic               run,
  input  logic               load,
  input  logic [18:0]        load_value,
  input  logic               jump,
  input  logic [18:0]        jump_value,
  input  logic signed [19:0] adjust,
  input  logic signed [5:0]  offset,
  input  logic signed [7:0]  code,
  input  logic signed [7:0]  linear_code,
  input  logic [7:0]         gain,
  input  logic [7:0]         kp,
  input  logic [3:0]         kshift,
  output logic [18:0]        integ,
  output logic [8:0]         fine,
  output logic [6:0]         fine_t,
  output logic [5:0]         fine_b
);

  localparam logic signed [25:0] INTEG_TOP = 26'sd523264;
  localparam logic [18:0]        INTEG_RESET = 19'd262144;

  logic [15:0]        loop_gain;
  logic signed [4:0]  linear_short;
  logic signed [24:0] proportional;
  logic signed [24:0] integral;
  logic signed [24:0] increment;
  logic signed [25:0] integ_sum;
  logic [18:0]        integ_next;
  logic signed [27:0] total;
  logic signed [16:0] rounded;
  logic [8:0]         fine_next;

  always_comb begin
    // Scale the code by g (2^-7 steps) and kp (2^-11 LSB), formed once as an exact product
    loop_gain = gain * kp;
    proportional = -25'(code * $signed({1'b0, loop_gain}));

    // Integrate kp / 2^kshift on the unsaturated code, rounded to the integrator's 2^-10 LSB.
    // The linear code runs from -11 to 9, so five bits carry it into the product.
    linear_short = linear_code[4:0];
    integral = -25'(linear_short * $signed({1'b0, loop_gain}));
    increment = (integral + (25'sd1 <<< kshift)) >>> ({1'b0, kshift} + 5'd1);

    // Replace or shift the integrator, then clamp it at the fine word's ends
    if (jump)
      integ_sum = $signed({7'b0, jump_value});
    else if (run)
      integ_sum = $signed({7'b0, integ}) + 26'(increment) + 26'(adjust);
    else
      integ_sum = $signed({7'b0, integ}) + 26'(adjust);
    if (integ_sum < 0)
      integ_next = '0;
    else if (integ_sum > INTEG_TOP)
      integ_next = INTEG_TOP[18:0];
    else
      integ_next = integ_sum[18:0];

    // Add the proportional term, round, offset and clamp
    total = $signed({8'b0, integ_next, 1'b0}) + ((run && !jump) ? proportional : 25'sd0);
    rounded = 17'((total + 28'sd1024) >>> 11) + 17'(offset);
    if (rounded < 0)
      fine_next = '0;
    else if (rounded > 17'sd511)
      fine_next = 9'd511;
    else
      fine_next = rounded[8:0];
  end

  // Update on the falling edge, one cycle after the capture
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      integ  <= INTEG_RESET;
      fine   <= 9'd256;
      fine_t <= 7'b0001111;
      fine_b <= '0;
    end else begin
      if (load)
        integ <= (load_value > INTEG_TOP[18:0]) ? INTEG_TOP[18:0] : load_value;
      else
        integ <= integ_next;
      fine   <= fine_next;
      fine_b <= fine_next[5:0];
      for (int k = 0; k < 7; k++)
        fine_t[k] <= fine_next[8:6] > 3'(k);
    end
  end

endmodule

// Gain normalisation

module shevrin_gain_cal (
  input  logic               clk_inverted,
  input  logic               reset_n,
  input  logic               active,
  input  logic               gain_start,
  input  logic               saturated_low,
  input  logic               saturated_high,
  input  logic [19:0]        quotient,
  input  logic               divide_done,
  input  logic [7:0]         kp,

  output logic               gain_fail,
  output logic               gain_done,
  output logic [7:0]         gain_entry,
  output logic               divide_request,
  output logic [19:0]        numerator,
  output logic [17:0]        denominator,
  output logic signed [5:0]  offset,
  output logic [4:0]         state
);

  localparam logic [4:0] IDLE          = 5'd0;
  localparam logic [4:0] GAIN_FIRST    = 5'd16;
  localparam logic [4:0] GAIN_DWELL    = 5'd17;
  localparam logic [4:0] GAIN_RAMP     = 5'd18;
  localparam logic [4:0] GAIN_DIVIDE   = 5'd19;
  localparam logic [4:0] GAIN_CALC     = 5'd20;
  localparam logic [4:0] GAIN_QUOTIENT = 5'd21;

  // A ramp is abandoned at 1,023 cycles, so ten bits hold the ramp and its period T. The dwell
  // before a pass counts on the ramp's bits, since it never overlaps a ramp.
  localparam logic [9:0] RAMP_LAST = 10'd1023;

  // Ramp the fine word by K = 16 LSB in gain normalisation. A ramp then ends within about
  // 0.4 us, short against the bias filter's 2 us, so it sees the fine gain that the loop sees,
  // and not the part of a fine step that arrives through the filtered mirror gate.
  localparam logic signed [5:0] GAIN_OFFSET = 6'sd16;

  // Twice the g word's numerator over the rate sum / 16, for a design a kp of 0.09 with sixteen
  // rates of kp x 2^10 / T, K = 16 LSB and eleven TDC steps between the saturated ends. It is
  // 1124500528 / 2^12 rounded, the value for 2^18 / T rates in a 32-bit divider. The narrowing
  // moves the unrounded g by at most 0.22% over the corners' ramps of 18 to 34 cycles and every
  // kp whose g fits the word, well inside the 10% that calibration must hold the loop gain to.
  localparam logic [19:0] GAIN_NUMERATOR = 20'd274536;

  logic        gated_clk;
  logic        sum_clk;
  logic [4:0]  next_state;

  // Three bits count the eight passes
  logic [2:0]  pass;
  logic        rising;
  logic        started;
  logic [9:0]  ramp;
  logic [9:0]  period;
  logic        ramp_end;
  logic        ramp_out;
  logic        rate_done;
  logic        divide_gain;
  logic        sum_empty;
  logic [7:0]  rounded;
  logic        adding;
  logic [3:0]  pair;
  logic [1:0]  rate_bits;
  logic [1:0]  sum_bits;
  logic [2:0]  pair_sum;
  logic        carry;

  // Sixteen rates of at most 255 x 2^10 stay below 2^22, so the sum never wraps. Its top 18
  // bits are the divisor of g, zero only if kp was zero through the ramps.
  logic [21:0] rate_sum;

  assign ramp_end  = started && (rising ? saturated_high : saturated_low);
  assign ramp_out  = ramp == RAMP_LAST;
  assign rate_done = state == GAIN_DIVIDE && divide_done;
  assign sum_empty = rate_sum[21:4] == '0 || kp == '0;

  // Add each rate to the sum two bits a cycle, lowest first, in the eleven cycles after the
  // quotient is final and before the divider flags it. The sum rotates through its own bits,
  // and the first rate of a calibration replaces it.
  assign adding    = state == GAIN_DIVIDE && ramp >= 10'd20 && ramp <= 10'd30;
  assign pair      = 4'(ramp - 10'd20);
  assign rate_bits = (pair <= 4'd9) ? quotient[2 * pair +: 2] : 2'b0;
  assign sum_bits  = (pass == '0 && rising) ? 2'b0 : rate_sum[1:0];
  assign pair_sum  = 3'(sum_bits) + 3'(rate_bits) + 3'(carry);

  // Round the quotient, twice g, by its last bit
  assign rounded = quotient[8:1] + 8'(quotient[0]);

  always_comb begin
    gain_fail = active && ((state == GAIN_FIRST && !saturated_low && ramp_out)
                           || (state == GAIN_RAMP && !ramp_end && ramp_out)
                           || (state == GAIN_CALC && sum_empty));
    gain_done = active && state == GAIN_QUOTIENT && divide_done;

    if (quotient > 20'd510)
      gain_entry = 8'd255;
    else if (quotient == 20'd0)
      gain_entry = 8'd1;
    else
      gain_entry = rounded;

    // Divide for each rate kp x 2^10 / T, then for twice g from the rate sum / 16. Taking kp into
    // the rates leaves the divider without a multiplier.
    divide_request = active && ((state == GAIN_RAMP && ramp_end) || (state == GAIN_CALC && !sum_empty));
    divide_gain    = state == GAIN_CALC;
    numerator      = divide_gain ? GAIN_NUMERATOR : {2'b0, kp, 10'b0};
    denominator    = divide_gain ? rate_sum[21:4] : 18'(period);

    // Drive the code to the low end, then ramp by +K and -K LSB, each after a dwell at 1 LSB
    case (state)
      GAIN_FIRST:  offset = -6'sd4;
      GAIN_DWELL:  offset = rising ? -6'sd1 : 6'sd1;
      GAIN_RAMP,
      GAIN_DIVIDE: offset = rising ? GAIN_OFFSET : -GAIN_OFFSET;
      default:     offset = '0;
    endcase

    next_state = state;
    case (state)
      GAIN_FIRST:
        if (saturated_low)
          next_state = GAIN_DWELL;
        else if (ramp_out)
          next_state = IDLE;

      // Stagger the start of each pass by a dwell of one cycle more
      GAIN_DWELL:
        if (ramp[2:0] == pass)
          next_state = GAIN_RAMP;

      GAIN_RAMP:
        if (ramp_end)
          next_state = GAIN_DIVIDE;
        else if (ramp_out)
          next_state = IDLE;

      // Add each rate to the sum while the ramp runs on past the end
      GAIN_DIVIDE:
        if (divide_done)
          next_state = (!rising && pass == 3'd7) ? GAIN_CALC : GAIN_DWELL;

      GAIN_CALC:
        next_state = sum_empty ? IDLE : GAIN_QUOTIENT;

      GAIN_QUOTIENT:
        if (divide_done)
          next_state = IDLE;

      default: next_state = IDLE;
    endcase
    if (!active)
      next_state = IDLE;
    else if (gain_start)
      next_state = GAIN_FIRST;
  end

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (gain_start || state != IDLE),
    .gated_clk (gated_clk)
  );

  // Clock the sum only while it takes a rate, so that it holds without a feedback path
  shevrin_clock_gate sum_gate (
    .clk       (clk_inverted),
    .enable    (adding),
    .gated_clk (sum_clk)
  );

  // Count the ramp, the dwell and the time-outs from every change of state, and T from the
  // cycle that leaves the starting end
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= IDLE;
      pass    <= '0;
      rising  <= 1'b0;
      started <= 1'b0;
      ramp    <= '0;
      period  <= '0;
      carry   <= 1'b0;
    end else begin
      carry  <= adding && pair_sum[2];
      state  <= next_state;
      ramp   <= (next_state != state || gain_start) ? 10'd0 : ramp + 10'd1;
      period <= started ? period + 10'd1 : 10'd1;
      if (gain_start)
        pass <= '0;
      else if (rate_done && !rising)
        pass <= pass + 3'd1;
      if (state == GAIN_FIRST)
        rising <= 1'b1;
      else if (rate_done)
        rising <= !rising;
      if (state == GAIN_DWELL)
        started <= 1'b0;
      else if (state == GAIN_RAMP && (rising ? !saturated_low : !saturated_high))
        started <= 1'b1;
    end
  end

  always_ff @(posedge sum_clk or negedge reset_n) begin
    if (!reset_n)
      rate_sum <= '0;
    else
      rate_sum <= {pair_sum[1:0], rate_sum[21:2]};
  end

endmodule

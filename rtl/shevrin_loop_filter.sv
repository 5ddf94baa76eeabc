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
  input  logic [2:0]         digit,
  input  logic               positive,
  input  logic               saturated_low,
  input  logic               saturated_high,
  input  logic [3:0]         kshift,
  input  logic [15:0]        loop_gain,
  input  logic [19:0]        kick_saturated,
  output logic [18:0]        integ,
  output logic [8:0]         fine,
  output logic [6:0]         fine_t,
  output logic [5:0]         fine_b
);

  localparam logic [18:0] INTEG_TOP   = 19'd523264;
  localparam logic [18:0] INTEG_RESET = 19'd262144;

  logic               closed;
  logic               negative;
  logic               saturated;
  logic [15:0]        multiplicand;
  logic [19:0]        magnitude;
  logic [19:0]        shifted;
  logic [20:0]        increment;
  logic               increment_carry;
  logic [10:0]        moved;
  logic [20:0]        base;
  logic [18:0]        level;
  logic signed [21:0] integ_sum;
  logic [18:0]        integ_next;
  logic [19:0]        kick;
  logic signed [5:0]  offset_open;
  logic [21:0]        kick_word;
  logic [21:0]        total;
  logic               overflow;
  logic [8:0]         fine_next;

  // Word widths, in 2^-11 LSB for the kick and 2^-10 LSB for the integrator:
  //   magnitude  20 bits, since |code| g kp is at most 11 x 255 x 255 = 715,275
  //   base       21 bits signed, the integrator's 19 bits shifted by a band step of up to 512 LSB
  //   integ_sum  22 bits signed, the clamped base plus an increment of at most 357,638 (kshift
  //              of 0), so -357,638 to 880,902
  //   total      22 bits signed, twice the new integrator with the kick's negation, the rounding
  //              and a kick of at most 2^20 - 1 of the same sign (-1,763,851 to 2,811,403),
  //              which can pass 2^21 only upwards, or with the loop open the offset instead
  always_comb begin
    closed = run && !jump;

    negative  = closed && positive;
    saturated = closed && (saturated_low || saturated_high);

    // Zero the product's multiplicand while the loop is open
    multiplicand = closed ? loop_gain : 16'd0;

    // Form the shared product |code| g kp = (2 digit + 1) g kp from three partial products, the
    // digit being 0 to 5
    magnitude = 20'(multiplicand) + (digit[0] ? 20'(multiplicand) << 1 : 20'd0)
                + (digit[2] ? 20'(multiplicand) << 3 : (digit[1] ? 20'(multiplicand) << 2 : 20'd0));

    // Shift the product down by kshift + 1 for the integrator, rounding half away from zero. A
    // negative increment is the shifted one's complement, which mirrors the positive one exactly.
    shifted         = magnitude >> kshift;
    increment       = negative ? ~21'(shifted >> 1) : 21'(shifted >> 1);
    increment_carry = shifted[0] ^ negative;

    // Shift the integrator by a band step in whole LSB, or jump
    moved = {2'b00, integ[18:10]} + {adjust[19], adjust[19:10]};
    base  = jump ? {2'b00, jump_value} : {moved, integ[9:0]};

    // Clamp the base at the fine word's ends, then integrate and clamp again
    if (base[20])
      level = '0;
    else if (base > {2'b00, INTEG_TOP})
      level = INTEG_TOP;
    else
      level = base[18:0];
    integ_sum = $signed({3'b000, level} + {increment[20], increment} + 22'(increment_carry));
    if (integ_sum < 0)
      integ_next = '0;
    else if (integ_sum > $signed({3'b000, INTEG_TOP}))
      integ_next = INTEG_TOP;
    else
      integ_next = integ_sum[18:0];

    // Take the saturated kick at the line's ends, and the product inside it. The offset is
    // given only while the loop is open, so it takes the kick's place in the sum.
    kick        = saturated ? kick_saturated : magnitude;
    offset_open = closed ? 6'sd0 : offset;
    kick_word   = (negative ? ~{2'b00, kick} : {2'b00, kick}) | {{5{offset_open[5]}}, offset_open, 11'd0};

    // Add twice the new integrator before its clamp, the kick and the rounding 2^10, then clamp
    // to 0 to 511. Bit 0 carries the kick's negation. The integrator's clamp gives the same
    // word, since the increment and the kick share their sign.
    total    = {integ_sum[20:0], negative} + kick_word + 22'd1024;
    overflow = !negative && !offset_open[5] && total[21];
    if (overflow || (!total[21] && total[20]))
      fine_next = 9'd511;
    else if (total[21])
      fine_next = '0;
    else
      fine_next = total[19:11];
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
        integ <= (load_value > INTEG_TOP) ? INTEG_TOP : load_value;
      else
        integ <= integ_next;
      fine   <= fine_next;
      fine_b <= fine_next[5:0];
      for (int k = 0; k < 7; k++)
        fine_t[k] <= fine_next[8:6] > 3'(k);
    end
  end

endmodule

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
  input  logic [3:0]         linear_count,
  input  logic               saturated_low,
  input  logic               saturated_high,
  input  logic [5:0]         saturation,
  input  logic [15:0]        loop_gain,
  input  logic [30:0]        gain_scaled,
  output logic [18:0]        integ,
  output logic [8:0]         fine,
  output logic [6:0]         fine_t,
  output logic [5:0]         fine_b
);

  localparam logic signed [25:0] INTEG_TOP = 26'sd523264;
  localparam logic [18:0]        INTEG_RESET = 19'd262144;

  localparam int WIDTH = 45;

  logic [22:0]        saturated_term;
  logic               closed;
  logic [18:0]        base;
  logic signed [19:0] shift;
  logic [WIDTH-1:0]   scaled;
  logic [WIDTH-1:0]   terms [9];
  logic [WIDTH-1:0]   sum_1, carry_1, sum_2, carry_2, sum_3, carry_3, sum_4, carry_4;
  logic [WIDTH-1:0]   sum_5, carry_5, sum_6, carry_6, sum_7, carry_7;
  logic [WIDTH-1:0]   total_sum, total_carry;
  logic [WIDTH-1:0]   gain_closed;
  logic [WIDTH-1:0]   kicks [8];
  logic [WIDTH-1:0]   kick_sum_1, kick_carry_1, kick_sum_2, kick_carry_2, kick_sum_3, kick_carry_3;
  logic [WIDTH-1:0]   kick_sum_4, kick_carry_4, kick_sum_5, kick_carry_5, kick_sum_6, kick_carry_6;
  logic [WIDTH-1:0]   total_sum_1, total_carry_1;
  logic [16:0]        low_sum;
  logic               low_carry;
  logic signed [28:0] integ_sum;
  logic               integ_low;
  logic               integ_high;
  logic [18:0]        integ_next;
  logic signed [28:0] rounding;
  logic signed [28:0] total_free;
  logic signed [28:0] total_low;
  logic signed [28:0] total_high;
  logic [8:0]         fine_free;
  logic [8:0]         fine_low;
  logic [8:0]         fine_high;
  logic [8:0]         fine_next;

  // Clamp a total to the fine word after rounding away its 2^-11 LSB
  function automatic logic [8:0] fine_word(input logic signed [28:0] total);
    logic signed [17:0] rounded;
    rounded = 18'(total >>> 11);
    if (rounded < 0)
      return '0;
    else if (rounded > 18'sd511)
      return 9'd511;
    else
      return rounded[8:0];
  endfunction

  // Add three words in carry-save form
  task automatic compress(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b, input logic [WIDTH-1:0] c,
                          output logic [WIDTH-1:0] sum, output logic [WIDTH-1:0] carry);
    sum   = a ^ b ^ c;
    carry = ((a & b) | (a & c) | (b & c)) << 1;
  endtask

  always_comb begin
    // The code is 2c - 13 inside the line, and its negation scales g x kp (2^-7 steps, 2^-11
    // LSB). The integrator sees the count clamped to 1..11, the proportional path +-2S at the ends.
    saturated_term = {saturation, 1'b0} * loop_gain;
    closed = run && !jump;
    base   = jump ? jump_value : integ;
    shift  = jump ? 20'sd0 : adjust;

    // The increment is (13 - 2c) g kp + 2^k shifted down by k + 1. Scaling g kp up by 15 - k
    // turns that into a fixed shift of 16, so the increment joins the integrator's sum in
    // carry-save form, as 8, 4 and 1 times the scaled g kp less the count's partial products of
    // 2 g kp. The rounding 2^15 and the partial products' +4 sit in the integrator's empty
    // low bits.
    scaled   = closed ? WIDTH'(gain_scaled) : '0;
    terms[0] = WIDTH'({base, 16'b0}) | (closed ? WIDTH'(1 << 15) : WIDTH'(0));
    terms[1] = (WIDTH'(shift) << 16) | WIDTH'(4);
    terms[2] = scaled << 3;
    terms[3] = scaled << 2;
    terms[4] = scaled;
    for (int k = 0; k < 4; k++)
      terms[5 + k] = ~(linear_count[k] ? (scaled << (k + 1)) : WIDTH'(0));

    // Reduce the nine terms to two, with the count's terms on the shortest branches
    compress(terms[5], terms[6], terms[7], sum_1, carry_1);
    compress(terms[8], terms[0], terms[1], sum_2, carry_2);
    compress(terms[2], terms[3], terms[4], sum_3, carry_3);
    compress(sum_1, carry_1, sum_2, sum_4, carry_4);
    compress(carry_2, sum_3, carry_3, sum_5, carry_5);
    compress(sum_4, carry_4, sum_5, sum_6, carry_6);
    compress(sum_6, carry_6, carry_5, sum_7, carry_7);

    // Take the integrator's sum above the 16 scaled bits, with their carry
    low_sum   = {1'b0, sum_7[15:0]} + {1'b0, carry_7[15:0]};
    low_carry = low_sum[16];
    integ_sum = $signed(sum_7[44:16] + carry_7[44:16] + 29'(low_carry));

    // Clamp the integrator at the fine word's ends
    integ_low  = integ_sum < 0;
    integ_high = integ_sum > 29'(INTEG_TOP);
    if (integ_low)
      integ_next = '0;
    else if (integ_high)
      integ_next = INTEG_TOP[18:0];
    else
      integ_next = integ_sum[18:0];

    // Form the rounded and offset total for each clamp case in parallel, and pick one at the end
    rounding = 29'sd1024 + (29'(offset) <<< 11);

    // Form the kick and rounding in carry-save form beside the integrator's sum: 8, 4 and 1
    // times g kp less the count's partial products of 2 g kp, or +-2S g kp at the ends
    gain_closed = closed ? WIDTH'(loop_gain) : '0;
    if (closed && saturated_low)
      kicks[0] = WIDTH'(saturated_term);
    else if (closed && saturated_high)
      kicks[0] = ~WIDTH'(saturated_term);
    else
      kicks[0] = (saturated_low || saturated_high) ? '0 : gain_closed << 3;
    kicks[1] = (saturated_low || saturated_high) ? '0 : gain_closed << 2;
    kicks[2] = (saturated_low || saturated_high) ? '0 : gain_closed;
    for (int k = 0; k < 4; k++)
      kicks[3 + k] = ~((linear_count[k] && !saturated_low && !saturated_high) ? (gain_closed << (k + 1))
                                                                           : WIDTH'(0));
    kicks[7] = WIDTH'(rounding) + WIDTH'(4) + WIDTH'(closed && saturated_high);

    // Reduce the kick to two terms, then add the integrator's sum twice
    compress(kicks[3], kicks[4], kicks[5], kick_sum_1, kick_carry_1);
    compress(kicks[6], kicks[0], kicks[1], kick_sum_2, kick_carry_2);
    compress(kicks[2], kicks[7], kick_sum_1, kick_sum_3, kick_carry_3);
    compress(kick_carry_1, kick_sum_2, kick_carry_2, kick_sum_4, kick_carry_4);
    compress(kick_sum_3, kick_carry_3, kick_sum_4, kick_sum_5, kick_carry_5);
    compress(kick_sum_5, kick_carry_5, kick_carry_4, kick_sum_6, kick_carry_6);
    compress(WIDTH'({sum_7[43:16], 1'b0}), WIDTH'({carry_7[43:16], 1'b0}), kick_sum_6,
             total_sum_1, total_carry_1);
    compress(total_sum_1, total_carry_1, kick_carry_6, total_sum, total_carry);
    total_free = $signed(total_sum[28:0] + total_carry[28:0] + 29'({low_carry, 1'b0}));
    total_low  = $signed(kick_sum_6[28:0] + kick_carry_6[28:0]);
    total_high = $signed({9'b0, INTEG_TOP[18:0], 1'b0}) + total_low;
    fine_free  = fine_word(total_free);
    fine_low   = fine_word(total_low);
    fine_high  = fine_word(total_high);
    if (integ_low)
      fine_next = fine_low;
    else if (integ_high)
      fine_next = fine_high;
    else
      fine_next = fine_free;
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

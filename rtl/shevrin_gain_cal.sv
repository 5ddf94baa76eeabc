// Gain normalisation

module shevrin_gain_cal (
  input  logic               clk_inverted,
  input  logic               reset_n,
  input  logic               active,
  input  logic               gain_start,
  input  logic               saturated_low,
  input  logic               saturated_high,
  input  logic [31:0]        quotient,
  input  logic               divide_done,
  input  logic [7:0]         kp,

  output logic               gain_fail,
  output logic               gain_done,
  output logic [7:0]         gain_entry,
  output logic               divide_request,
  output logic               divide_gain,
  output logic [31:0]        denominator,
  output logic [21:0]        rate_sum,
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

  // A ramp is abandoned at 1,023 cycles, so ten bits hold the ramp and the period
  localparam logic [9:0] RAMP_LAST = 10'd1023;

  // Ramp the fine word by K = 16 LSB in gain normalisation. A ramp then ends within about
  // 0.4 us, short against the bias filter's 2 us, so it sees the fine gain that the loop sees,
  // and not the part of a fine step that arrives through the filtered mirror gate.
  localparam logic signed [5:0] GAIN_OFFSET = 6'sd16;

  logic        gated_clk;
  logic [2:0]  pass;
  logic [2:0]  timer;
  logic        rising;
  logic        started;
  logic [9:0]  ramp;
  logic [9:0]  period;
  logic        ramp_end;
  logic        ramp_out;

  assign ramp_end = started && (rising ? saturated_high : saturated_low);
  assign ramp_out = ramp == RAMP_LAST;

  always_comb begin
    gain_fail = active && ((state == GAIN_FIRST && !saturated_low && ramp_out)
                           || (state == GAIN_RAMP && !ramp_end && ramp_out)
                           || (state == GAIN_CALC && (rate_sum == '0 || kp == '0)));
    gain_done = active && state == GAIN_QUOTIENT && divide_done;

    if (quotient > 32'd255)
      gain_entry = 8'd255;
    else if (quotient == 32'd0)
      gain_entry = 8'd1;
    else
      gain_entry = quotient[7:0];

    // Divide for each rate 2^18 / T, then for g from the rate sum and kp
    divide_request = active && ((state == GAIN_RAMP && ramp_end)
                                || (state == GAIN_CALC && rate_sum != '0 && kp != '0));
    divide_gain    = state == GAIN_CALC;
    denominator    = 32'(period) + 32'd1;
  end

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (gain_start || state != IDLE || offset != '0),
    .gated_clk (gated_clk)
  );

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= IDLE;
      pass     <= '0;
      timer    <= '0;
      rising   <= 1'b0;
      started  <= 1'b0;
      ramp     <= '0;
      period   <= '0;
      rate_sum <= '0;
      offset   <= '0;
    end else if (!active) begin
      state  <= IDLE;
      offset <= '0;
    end else if (gain_start) begin
      offset   <= -6'sd4;
      ramp     <= '0;
      pass     <= '0;
      rate_sum <= '0;
      state    <= GAIN_FIRST;
    end else begin
      case (state)

        // Drive the code to the low end, then time ramps of +K and -K LSB
        GAIN_FIRST: begin
          ramp <= ramp + 10'd1;
          if (saturated_low) begin
            rising <= 1'b1;
            timer  <= '0;
            offset <= -6'sd1;
            state  <= GAIN_DWELL;
          end else if (ramp_out) begin
            offset <= '0;
            state  <= IDLE;
          end
        end

        // Stagger the start of each pass by a dwell of one cycle more at 1 LSB
        GAIN_DWELL:
          if (timer == pass) begin
            offset  <= rising ? GAIN_OFFSET : -GAIN_OFFSET;
            ramp    <= '0;
            period  <= '0;
            started <= 1'b0;
            state   <= GAIN_RAMP;
          end else begin
            timer <= timer + 3'd1;
          end

        GAIN_RAMP: begin
          ramp <= ramp + 10'd1;
          if (ramp_end) begin
            state <= GAIN_DIVIDE;
          end else if (ramp_out) begin
            offset <= '0;
            state  <= IDLE;
          end else if (started) begin
            period <= period + 10'd1;
          end else if (rising ? !saturated_low : !saturated_high) begin
            started <= 1'b1;
          end
        end

        // Add 2^18 / T to the sum while the ramp runs on past the end
        GAIN_DIVIDE:
          if (divide_done) begin
            rate_sum <= rate_sum + 22'(quotient[18:0]);
            if (!rising && pass == 3'd7) begin
              offset <= '0;
              state  <= GAIN_CALC;
            end else begin
              if (!rising)
                pass <= pass + 3'd1;
              rising <= !rising;
              offset <= rising ? 6'sd1 : -6'sd1;
              timer  <= '0;
              state  <= GAIN_DWELL;
            end
          end

        GAIN_CALC:
          state <= (rate_sum == '0 || kp == '0) ? IDLE : GAIN_QUOTIENT;

        GAIN_QUOTIENT:
          if (divide_done)
            state <= IDLE;

        default: state <= IDLE;
      endcase
    end
  end

endmodule

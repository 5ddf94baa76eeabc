// Range pick, band search and band steps

module shevrin_band_search (
  input  logic        clk_inverted,
  input  logic        reset_n,
  input  logic        active,
  input  logic        range_start,
  input  logic        search_start,
  input  logic        steps_start,
  input  logic        retry_load,
  input  logic [4:0]  retry_band,
  input  logic [3:0]  cal_n,
  input  logic        rerun,
  input  logic [4:0]  band,
  input  logic        count_done,
  input  logic [12:0] count,
  input  logic [31:0] quotient,
  input  logic        divide_done,

  output logic        range_done,
  output logic        search_done,
  output logic        steps_done,
  output logic        div_run,
  output logic [4:0]  best_band,
  output logic        crange_request,
  output logic [1:0]  crange_request_value,
  output logic        band_request,
  output logic [4:0]  band_request_value,
  output logic        jump_request,
  output logic [18:0] jump_request_value,
  output logic        n_request,
  output logic [3:0]  n_request_value,
  output logic        count_request,
  output logic        count_long,
  output logic        divide_request,
  output logic [31:0] numerator,
  output logic [31:0] denominator,
  output logic        band_write,
  output logic        step_write,
  output logic [4:0]  step_index,
  output logic [8:0]  step_entry,
  output logic [4:0]  state
);

  localparam logic [4:0] IDLE            = 5'd0;
  localparam logic [4:0] RANGE_ISSUE     = 5'd2;
  localparam logic [4:0] RANGE_WAIT      = 5'd3;
  localparam logic [4:0] RANGE_DONE      = 5'd4;
  localparam logic [4:0] SEARCH_ISSUE    = 5'd5;
  localparam logic [4:0] SEARCH_WAIT     = 5'd6;
  localparam logic [4:0] NEIGHBOUR_ISSUE = 5'd7;
  localparam logic [4:0] NEIGHBOUR_WAIT  = 5'd8;
  localparam logic [4:0] STEP_ISSUE      = 5'd10;
  localparam logic [4:0] STEP_WAIT       = 5'd11;
  localparam logic [4:0] STEP_SETTLE     = 5'd12;
  localparam logic [4:0] STEP_QUOTIENT   = 5'd13;

  localparam logic [12:0] COUNT_TARGET = 13'd128;
  localparam logic [18:0] INTEG_CENTRE = 19'd262144;
  localparam logic [18:0] INTEG_TOP    = 19'd523264;

  // Count every band at N = 5, whose counts are the largest that every band keeps below the
  // counter's top. Tracking must reach 40% of f past the bands of N = 10 and N = 5 for 40 C
  // of drift at 1 %/C, which covers a bank of 0.37 to 1.39 GHz from end to end, so the walk
  // takes every band.
  localparam logic [3:0] STEP_N = 4'd5;

  logic               gated_clk;
  logic [1:0]         range_index;
  logic [1:0]         best_range;

  // Bounds of the binary search, and the walk's band and last band in the band steps
  logic [4:0]         low;
  logic [4:0]         high;
  logic [1:0]         trial;

  // Distance of a count from 128, as wide as the counter
  logic [12:0]        best_error;

  // Wait 512 cycles after every band or fine jump, about 2.7 time constants of the bias
  // filter, so that the slow part of a fine step has landed to within 7% before the count
  logic [8:0]         settle_count;

  // The three counts held: the first count of this band (fine word 0), and the sum and the
  // span of the band before. At N = 5 a span stays below 512 counts for every band below
  // 1.6 GHz at the fast corner's LSB, so the span takes 9 bits and 0 marks one not measured.
  logic               at_top;
  logic               first_band;
  logic [12:0]        count_zero;
  logic [13:0]        sum_before;
  logic [8:0]         span_before;

  logic [12:0]        count_error;
  logic signed [2:0]  candidate_offset;
  logic signed [5:0]  candidate;
  logic signed [13:0] span;
  logic               span_valid;
  logic [13:0]        sum_here;
  logic signed [14:0] difference;
  logic [9:0]         span_pair;
  logic signed [11:0] low_part;
  logic               step_counted;
  logic               step_zero;
  logic               step_full;
  logic               walk_done;

  always_comb begin
    // Compare a count with the target
    count_error      = (count[12:7] != 6'd0) ? {count[12:7] - 6'd1, count[6:0]} : COUNT_TARGET - 13'(count[6:0]);
    candidate_offset = $signed({1'b0, trial}) - 3'sd1;
    candidate        = $signed({1'b0, low}) + 6'(candidate_offset);

    // Form the step to this band from the band before as its second count arrives. With the
    // sums M of the counts at fine words 0 and 511 and the spans s, the step is
    // 511 (M_before - M) / (s_before + s) in fine LSB, rounded.
    span         = $signed({1'b0, count}) - $signed({1'b0, count_zero});
    span_valid   = span[13:9] == 5'd0 && span[8:0] != 9'd0;
    sum_here     = 14'(count) + 14'(count_zero);
    difference   = $signed({1'b0, sum_before}) - $signed({1'b0, sum_here});
    span_pair    = 10'(span_before) + 10'(span[8:0]);
    low_part     = $signed({2'b0, span_pair}) - $signed({1'b0, difference[9:0], 1'b0});
    step_counted = state == STEP_WAIT && count_done && at_top && !first_band;
    step_zero    = !span_valid || span_before == 9'd0 || difference <= 0;
    step_full    = difference[13:10] != 4'd0 || difference[9:0] >= span_pair;
    walk_done    = low == high;
    divide_request = step_counted && !step_zero && !step_full;

    range_done  = state == RANGE_DONE;
    search_done = state == NEIGHBOUR_ISSUE && trial == 2'd3;
    steps_done  = (search_done && rerun)
                  || (walk_done && ((state == STEP_WAIT && count_done && at_top && !divide_request)
                                    || (state == STEP_QUOTIENT && divide_done)));

    // Commands of the issue states
    div_run              = state == RANGE_ISSUE;
    crange_request       = state == RANGE_ISSUE || state == RANGE_DONE;
    crange_request_value = (state == RANGE_ISSUE) ? range_index : best_range;
    band_request         = 1'b0;
    band_request_value   = low;
    jump_request_value   = INTEG_CENTRE;
    n_request            = 1'b0;
    n_request_value      = cal_n;
    count_request        = 1'b0;
    count_long           = 1'b0;
    case (state)
      RANGE_ISSUE: begin
        band_request       = 1'b1;
        band_request_value = 5'd16;
        n_request          = 1'b1;
        n_request_value    = 4'd6;
        count_request      = 1'b1;
      end
      SEARCH_ISSUE:
        if (low < high) begin
          band_request       = 1'b1;
          band_request_value = 5'((6'(low) + 6'(high)) >> 1);
          n_request          = 1'b1;
          count_request      = 1'b1;
        end
      NEIGHBOUR_ISSUE:
        if (trial != 2'd3 && !(candidate < 0 || candidate > 6'sd31)) begin
          band_request       = 1'b1;
          band_request_value = candidate[4:0];
          count_request      = 1'b1;
        end
      STEP_ISSUE: begin
        band_request       = 1'b1;
        jump_request_value = at_top ? INTEG_TOP : '0;
        n_request          = 1'b1;
        n_request_value    = STEP_N;
      end
      STEP_SETTLE:
        if (settle_count == 9'd511) begin
          count_request = 1'b1;
          count_long    = 1'b1;
        end
      default: ;
    endcase
    jump_request = band_request;

    // Divide by (1022 d + s) / 2 s with d = M_before - M and s = s_before + s, the divider's
    // step form. Below a full step d < s <= 1,022, so the numerator stays within 20 bits.
    numerator      = 32'({difference[9:0], 10'b0}) + 32'(signed'(low_part));
    denominator    = 32'({span_pair, 1'b0});

    // Table writes
    band_write = search_done;
    step_write = (step_counted && (step_zero || step_full)) || (state == STEP_QUOTIENT && divide_done);
    step_index = low - 5'd1;
    if (state == STEP_QUOTIENT)
      step_entry = quotient > 32'd511 ? 9'd511 : quotient[8:0];
    else
      step_entry = step_zero ? 9'd0 : 9'd511;
  end

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (state != IDLE || range_start || search_start || steps_start || retry_load),
    .gated_clk (gated_clk)
  );

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      range_index  <= '0;
      best_range   <= '0;
      low          <= '0;
      high         <= '0;
      trial        <= '0;
      best_band    <= '0;
      best_error   <= '0;
      settle_count <= '0;
      at_top       <= 1'b0;
      first_band   <= 1'b0;
      count_zero   <= '0;
      sum_before   <= '0;
      span_before  <= '0;
    end else if (!active) begin
      state <= IDLE;
    end else begin
      if (retry_load)
        best_band <= retry_band;

      case (state)

        // Count band 16 at N = 6 in each range
        RANGE_ISSUE: state <= RANGE_WAIT;

        RANGE_WAIT:
          if (count_done) begin
            if (range_index == 2'd0 || count_error < best_error) begin
              best_error <= count_error;
              best_range <= range_index;
            end
            if (range_index == 2'd3) begin
              state <= RANGE_DONE;
            end else begin
              range_index <= range_index + 2'd1;
              state       <= RANGE_ISSUE;
            end
          end

        RANGE_DONE: begin
          low   <= 5'd0;
          high  <= 5'd31;
          state <= SEARCH_ISSUE;
        end

        // Binary search, a higher band is slower
        SEARCH_ISSUE:
          if (low < high) begin
            state <= SEARCH_WAIT;
          end else begin
            trial      <= '0;
            best_error <= 13'h1fff;
            state      <= NEIGHBOUR_ISSUE;
          end

        SEARCH_WAIT:
          if (count_done) begin
            if (count > COUNT_TARGET)
              low <= band + 5'd1;
            else
              high <= band;
            state <= SEARCH_ISSUE;
          end

        // Count the result and both neighbours, keep the nearest. The band steps serve every N,
        // so a rerun keeps them.
        NEIGHBOUR_ISSUE:
          if (trial == 2'd3) begin
            if (rerun) begin
              state <= IDLE;
            end else if (cal_n == 4'd10) begin
              state <= IDLE;
            end else begin
              low   <= 5'd0;
              high  <= 5'd31;
              state <= SEARCH_ISSUE;
            end
          end else if (candidate < 0 || candidate > 6'sd31) begin
            trial <= trial + 2'd1;
          end else begin
            state <= NEIGHBOUR_WAIT;
          end

        NEIGHBOUR_WAIT:
          if (count_done) begin
            if (count_error < best_error) begin
              best_error <= count_error;
              best_band  <= band;
            end
            trial <= trial + 2'd1;
            state <= NEIGHBOUR_ISSUE;
          end

        // Walk the bands from fast to slow, each at fine word 0 and then 511
        STEP_ISSUE: begin
          settle_count <= '0;
          state        <= STEP_SETTLE;
        end

        STEP_SETTLE: begin
          settle_count <= settle_count + 9'd1;
          if (settle_count == 9'd511)
            state <= STEP_WAIT;
        end

        STEP_WAIT:
          if (count_done) begin
            if (!at_top) begin
              count_zero <= count;
              at_top     <= 1'b1;
              state      <= STEP_ISSUE;
            end else begin
              sum_before  <= sum_here;
              span_before <= span_valid ? span[8:0] : 9'd0;
              at_top      <= 1'b0;
              first_band  <= 1'b0;
              if (divide_request) begin
                state <= STEP_QUOTIENT;
              end else if (walk_done) begin
                state <= IDLE;
              end else begin
                low   <= low + 5'd1;
                state <= STEP_ISSUE;
              end
            end
          end

        STEP_QUOTIENT:
          if (divide_done) begin
            if (walk_done) begin
              state <= IDLE;
            end else begin
              low   <= low + 5'd1;
              state <= STEP_ISSUE;
            end
          end

        default: state <= IDLE;
      endcase

      // Enter the range pick, a search or the band steps from the sequencer
      if (range_start) begin
        range_index <= '0;
        state       <= RANGE_ISSUE;
      end
      if (search_start) begin
        low   <= 5'd0;
        high  <= 5'd31;
        state <= SEARCH_ISSUE;
      end
      if (steps_start) begin
        low        <= 5'd0;
        high       <= 5'd31;
        at_top     <= 1'b0;
        first_band <= 1'b1;
        state      <= STEP_ISSUE;
      end
    end
  end

endmodule

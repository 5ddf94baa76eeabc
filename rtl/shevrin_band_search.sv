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
  input  logic        count_done,
  input  logic [12:0] count,
  input  logic [8:0]  timer,
  input  logic [19:0] quotient,
  input  logic        divide_done,

  output logic        range_done,
  output logic        search_done,
  output logic        steps_done,
  output logic        div_run,
  output logic        timer_clear,
  output logic        timer_count,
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
  output logic [19:0] numerator,
  output logic [17:0] denominator,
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

  // The timer waits 512 cycles after every band or fine jump, about 2.7 time constants of the
  // bias filter, so that the slow part of a fine step has landed to within 7% before the count.
  // The sequencer's timer serves, since it is idle while the band search runs.
  localparam logic [8:0] SETTLE_LAST = 9'd511;

  // The step's form waits 34 cycles after the second count, as long as a division takes, so
  // that the walk keeps one pace whatever the step turns out to be
  localparam logic [8:0] FORM_LAST = 9'd33;

  // The step's serial passes take one bit a cycle over the first 16 cycles of a wait, and
  // the division starts in the last of them
  localparam logic [3:0] PASS_LAST = 4'd15;

  logic        gated_clk;
  logic        held_clk;
  logic        sums_clk;
  logic        spans_clk;

  // Band word of the search and of the walk, which never run together
  logic [4:0]  low;

  // Range, search trial or neighbour, 0 to 5
  logic [2:0]  index;

  // Distance of the best count from 128 in the picks, the first count of a band (fine word 0)
  // in the walk, as wide as the counter
  logic [12:0] held;

  // Sum of the band before's two counts (twice the counter's width), then the difference d
  // of the sums while a step is formed
  logic [13:0] sums;

  // Span of the band before (below 512 when valid), then the span pair, which stays within
  // 1,022 when both spans are valid
  logic [9:0]  spans;

  logic        at_top;
  logic        empty;
  logic        before_valid;
  logic        pending;
  logic        step_zero;
  logic        step_full;

  // Carries and flags of the serial passes
  logic        span_carry;
  logic        sum_carry;
  logic        difference_carry;
  logic        pair_carry;
  logic        span_low;
  logic        span_high;
  logic        difference_nonzero;
  logic        pair_below;

  logic [12:0] count_error;
  logic        take;
  logic        faster;
  logic [4:0]  trial_bit;
  logic [4:0]  trial_below;
  logic        outside;
  logic [4:0]  next_band;

  logic [3:0]  bit_index;
  logic        passing;
  logic        loading;
  logic        forming;
  logic        first;
  logic        count_bit;
  logic        held_bit;
  logic        sum_bit;
  logic        span_bit;
  logic        span_out;
  logic        sum_out;
  logic        difference_out;
  logic        pair_out;
  logic        deciding;
  logic        valid;
  logic [11:0] low_part;

  always_comb begin
    // Compare a count with the target
    count_error = (count[12:7] != 6'd0) ? {count[12:7] - 6'd1, count[6:0]} : COUNT_TARGET - 13'(count[6:0]);
    take        = empty || count_error < held;
    faster      = count > COUNT_TARGET;

    // Binary search as successive approximation, bit 4 - index under trial
    trial_bit   = 5'b10000 >> index;
    trial_below = 5'b01111 >> index;
    next_band   = low + 5'd1;

    // Neighbours from low - 1 to low + 1, which wrap outside the bank
    outside = (index == 3'd0 && low == 5'd31) || (index == 3'd2 && low == 5'd0);

    // Serial passes
    bit_index = timer[3:0];
    passing   = (state == STEP_SETTLE || state == STEP_QUOTIENT) && timer[8:4] == 5'd0;
    loading   = state == STEP_SETTLE && at_top;
    forming   = state == STEP_QUOTIENT;
    first     = bit_index == 4'd0;
    count_bit = bit_index < 4'd13 && count[bit_index];
    held_bit  = bit_index < 4'd13 && held[0];
    sum_bit   = bit_index < 4'd14 && sums[0];
    span_bit  = bit_index < 4'd10 && spans[0];

    // Span s = c - c0, sum M = c + c0, difference d = M_before - M, pair = s_before + s
    span_out       = count_bit ^ held_bit ^ (span_carry && !first);
    sum_out        = count_bit ^ held_bit ^ (sum_carry && !first);
    difference_out = sum_bit ^ sum_out ^ (difference_carry && !first);
    pair_out       = span_bit ^ span_out ^ (pair_carry && !first);

    // Decide the step once the first pass has ended
    deciding = forming && timer[8:4] == 5'd0 && bit_index == PASS_LAST;
    valid    = span_low && !span_high;

    range_done  = state == RANGE_DONE;
    search_done = state == NEIGHBOUR_ISSUE && index == 3'd3;
    steps_done  = (search_done && rerun) || (forming && timer == FORM_LAST && low == 5'd31);

    // Commands of the issue states
    div_run              = state == RANGE_ISSUE;
    crange_request       = state == RANGE_ISSUE || state == RANGE_DONE;
    crange_request_value = (state == RANGE_ISSUE) ? index[1:0] : best_band[1:0];
    band_request         = 1'b0;
    band_request_value   = low;
    jump_request_value   = INTEG_CENTRE;
    n_request            = 1'b0;
    n_request_value      = cal_n;
    count_request        = 1'b0;
    count_long           = 1'b0;
    case (state)
      RANGE_ISSUE: begin
        band_request    = 1'b1;
        n_request       = 1'b1;
        n_request_value = 4'd6;
        count_request   = 1'b1;
      end
      SEARCH_ISSUE:
        if (index != 3'd5) begin
          band_request       = 1'b1;
          band_request_value = low | trial_below;
          n_request          = 1'b1;
          count_request      = 1'b1;
        end
      NEIGHBOUR_ISSUE:
        if (index != 3'd3 && !outside) begin
          band_request  = 1'b1;
          count_request = 1'b1;
        end
      STEP_ISSUE: begin
        band_request       = 1'b1;
        jump_request_value = at_top ? INTEG_TOP : '0;
        n_request          = 1'b1;
        n_request_value    = STEP_N;
      end
      STEP_SETTLE:
        if (timer == SETTLE_LAST) begin
          count_request = 1'b1;
          count_long    = 1'b1;
        end
      default: ;
    endcase
    jump_request = band_request;

    // The sequencer's timer runs in the waits of the walk and clears ahead of them
    timer_clear = state == STEP_ISSUE || state == STEP_WAIT;
    timer_count = state == STEP_SETTLE || state == STEP_QUOTIENT;

    // Divide by 2 pair in the divider's step form 511 d / pair, rounded. Below a full step
    // d < pair <= 1,022, so the numerator stays within 20 bits and the quotient below 512.
    divide_request = deciding;
    low_part       = 12'(spans) - 12'({sums[9:0], 1'b0});
    numerator      = {sums[9:0] - 10'(low_part[11]), low_part[9:0]};
    denominator    = 18'({spans, 1'b0});

    // Table writes, the step two bands behind the walk once its division is done
    band_write = search_done;
    step_write = pending && divide_done;
    step_index = low - 5'd2;
    step_entry = step_zero ? 9'd0 : (step_full ? 9'd511 : quotient[8:0]);
  end

  // Keep the clock on after the walk until its last step is written, since that division
  // ends 15 cycles after the walk has handed over to lock and store
  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (state != IDLE || pending || range_start || search_start || steps_start || retry_load),
    .gated_clk (gated_clk)
  );

  // Clock the shift registers only while they take a bit or a pick's error, so that they
  // hold without a feedback path
  shevrin_clock_gate held_gate (
    .clk       (clk_inverted),
    .enable    ((passing && bit_index < 4'd13)
                || ((state == RANGE_WAIT || state == NEIGHBOUR_WAIT) && count_done && take)),
    .gated_clk (held_clk)
  );

  shevrin_clock_gate sums_gate (
    .clk       (clk_inverted),
    .enable    (passing && !loading && bit_index < 4'd14),
    .gated_clk (sums_clk)
  );

  shevrin_clock_gate spans_gate (
    .clk       (clk_inverted),
    .enable    (passing && !loading && bit_index < 4'd10),
    .gated_clk (spans_clk)
  );

  always_ff @(posedge held_clk or negedge reset_n) begin
    if (!reset_n)
      held <= '0;
    else if (!passing)
      held <= count_error;
    else
      held <= {loading ? count_bit : held[0], held[12:1]};
  end

  // The first pass turns the band before's sums and span into d and the pair, and the
  // second pass, in the next band's wait, stores this band's own
  always_ff @(posedge sums_clk or negedge reset_n) begin
    if (!reset_n)
      sums <= '0;
    else
      sums <= {forming ? difference_out : sum_out, sums[13:1]};
  end

  always_ff @(posedge spans_clk or negedge reset_n) begin
    if (!reset_n)
      spans <= '0;
    else
      spans <= {forming ? pair_out : span_out, spans[9:1]};
  end

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state              <= IDLE;
      low                <= '0;
      index              <= '0;
      best_band          <= '0;
      at_top             <= 1'b0;
      empty              <= 1'b0;
      before_valid       <= 1'b0;
      pending            <= 1'b0;
      step_zero          <= 1'b0;
      step_full          <= 1'b0;
      span_carry         <= 1'b0;
      sum_carry          <= 1'b0;
      difference_carry   <= 1'b0;
      pair_carry         <= 1'b0;
      span_low           <= 1'b0;
      span_high          <= 1'b0;
      difference_nonzero <= 1'b0;
      pair_below         <= 1'b0;
    end else if (!active) begin
      state   <= IDLE;
      pending <= 1'b0;
    end else begin
      if (retry_load)
        best_band <= retry_band;

      // Run the serial adders, a borrow for each difference
      span_carry       <= (!count_bit && held_bit) || (!(count_bit ^ held_bit) && span_carry && !first);
      sum_carry        <= (count_bit && held_bit) || ((count_bit ^ held_bit) && sum_carry && !first);
      difference_carry <= (!sum_bit && sum_out) || (!(sum_bit ^ sum_out) && difference_carry && !first);
      pair_carry       <= (span_bit && span_out) || ((span_bit ^ span_out) && pair_carry && !first);

      // Gather the span's checks, d != 0 and pair <= d
      span_low           <= (span_low && !first) || (bit_index < 4'd9 && span_out);
      span_high          <= (span_high && !first) || (bit_index >= 4'd9 && span_out);
      difference_nonzero <= (difference_nonzero && !first) || difference_out;
      if (difference_out != pair_out)
        pair_below <= difference_out;
      else if (first)
        pair_below <= 1'b1;

      if (state == STEP_SETTLE && !at_top && timer == 9'(PASS_LAST))
        before_valid <= valid;
      if (deciding) begin
        pending   <= 1'b1;
        step_zero <= !valid || !before_valid || difference_carry || !difference_nonzero;
        step_full <= pair_below;
      end else if (divide_done) begin
        pending <= 1'b0;
      end

      case (state)

        // Count band 16 at N = 6 in each range
        RANGE_ISSUE: state <= RANGE_WAIT;

        // The best range is kept in the best band's low bits until the search
        RANGE_WAIT:
          if (count_done) begin
            if (take) begin
              empty     <= 1'b0;
              best_band <= 5'(index[1:0]);
            end
            if (index == 3'd3) begin
              state <= RANGE_DONE;
            end else begin
              index <= index + 3'd1;
              state <= RANGE_ISSUE;
            end
          end

        RANGE_DONE: begin
          low   <= '0;
          index <= '0;
          state <= SEARCH_ISSUE;
        end

        // Binary search, a higher band is slower
        SEARCH_ISSUE:
          if (index == 3'd5) begin
            low   <= low - 5'd1;
            index <= '0;
            empty <= 1'b1;
            state <= NEIGHBOUR_ISSUE;
          end else begin
            state <= SEARCH_WAIT;
          end

        SEARCH_WAIT:
          if (count_done) begin
            if (faster)
              low <= low | trial_bit;
            index <= index + 3'd1;
            state <= SEARCH_ISSUE;
          end

        // Count the result and both neighbours, keep the nearest. The band steps serve every N,
        // so a rerun keeps them.
        NEIGHBOUR_ISSUE:
          if (index == 3'd3) begin
            if (rerun || cal_n == 4'd10) begin
              state <= IDLE;
            end else begin
              low   <= '0;
              index <= '0;
              state <= SEARCH_ISSUE;
            end
          end else if (outside) begin
            low   <= next_band;
            index <= index + 3'd1;
          end else begin
            state <= NEIGHBOUR_WAIT;
          end

        NEIGHBOUR_WAIT:
          if (count_done) begin
            if (take) begin
              empty     <= 1'b0;
              best_band <= low;
            end
            low   <= next_band;
            index <= index + 3'd1;
            state <= NEIGHBOUR_ISSUE;
          end

        // Walk the bands from fast to slow, each at fine word 0 and then 511
        STEP_ISSUE: state <= STEP_SETTLE;

        STEP_SETTLE:
          if (timer == SETTLE_LAST)
            state <= STEP_WAIT;

        STEP_WAIT:
          if (count_done) begin
            at_top <= !at_top;
            if (!at_top) begin
              state <= STEP_ISSUE;
            end else if (low == 5'd0) begin
              low   <= next_band;
              state <= STEP_ISSUE;
            end else begin
              state <= STEP_QUOTIENT;
            end
          end

        STEP_QUOTIENT:
          if (timer == FORM_LAST) begin
            low   <= next_band;
            state <= (low == 5'd31) ? IDLE : STEP_ISSUE;
          end

        default: state <= IDLE;
      endcase

      // Enter the range pick, a search or the band steps from the sequencer
      if (range_start) begin
        low   <= 5'd16;
        index <= '0;
        empty <= 1'b1;
        state <= RANGE_ISSUE;
      end
      if (search_start) begin
        low   <= '0;
        index <= '0;
        state <= SEARCH_ISSUE;
      end
      if (steps_start) begin
        low    <= '0;
        at_top <= 1'b0;
        state  <= STEP_ISSUE;
      end
    end
  end

endmodule

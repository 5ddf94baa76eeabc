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

  // Table entry of the N under calibration
  input  logic [4:0]  port_band,
  input  logic [8:0]  port_down,
  input  logic [8:0]  port_up,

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
  output logic [3:0]  step_write,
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
  localparam logic [4:0] STEP_DIVIDE     = 5'd12;
  localparam logic [4:0] STEP_QUOTIENT   = 5'd13;

  localparam logic [12:0] COUNT_TARGET = 13'd128;
  localparam logic [18:0] INTEG_CENTRE = 19'd262144;
  localparam logic [18:0] INTEG_TOP    = 19'd523264;

  logic               gated_clk;
  logic [6:0]         count_write;
  logic [6:0]         count_clk;
  logic [12:0]        counts [7];
  logic [1:0]         range_index;
  logic [1:0]         best_range;
  logic [4:0]         low;
  logic [4:0]         high;
  logic [2:0]         trial;
  logic [12:0]        best_error;
  logic [12:0]        count_mid;
  logic [12:0]        count_zero;
  logic [12:0]        count_top;
  logic [12:0]        count_down;
  logic [12:0]        count_up;
  logic [12:0]        count_far_down;
  logic [12:0]        count_far_up;

  logic [12:0]        count_error;
  logic signed [5:0]  candidate;
  logic signed [13:0] span;
  logic signed [13:0] difference;
  logic               skip_count;
  logic               copy_step;
  logic               zero_step;

  always_comb begin
    // Compare a count with the target
    count_error = (count >= COUNT_TARGET) ? count - COUNT_TARGET : COUNT_TARGET - count;
    candidate = $signed({1'b0, low}) + $signed({3'b0, trial}) - 6'sd1;

    // Band steps from the seven long counts
    span = $signed({1'b0, count_top}) - $signed({1'b0, count_zero});
    case (trial)
      3'd0:    difference = $signed({1'b0, count_down}) - $signed({1'b0, count_mid});
      3'd1:    difference = $signed({1'b0, count_mid}) - $signed({1'b0, count_up});
      3'd2:    difference = $signed({1'b0, count_far_down}) - $signed({1'b0, count_down});
      default: difference = $signed({1'b0, count_up}) - $signed({1'b0, count_far_up});
    endcase

    // A band at an end of the bank, or a rerun's second neighbours, reuse a nearer count
    skip_count = (trial == 3'd3 && port_band == 5'd0) || (trial == 3'd4 && port_band == 5'd31)
                 || (trial == 3'd5 && (port_band <= 5'd1 || rerun))
                 || (trial == 3'd6 && (port_band >= 5'd30 || rerun));

    range_done  = state == RANGE_DONE;
    search_done = state == NEIGHBOUR_ISSUE && trial == 3'd3;
    steps_done  = state == STEP_DIVIDE && trial == 3'd4;
    copy_step   = state == STEP_DIVIDE && trial != 3'd4 && trial >= 3'd2 && rerun;
    zero_step   = state == STEP_DIVIDE && trial != 3'd4 && !copy_step && !(span > 0 && difference > 0);

    // Commands of the issue states
    div_run              = state == RANGE_ISSUE;
    crange_request       = state == RANGE_ISSUE || state == RANGE_DONE;
    crange_request_value = (state == RANGE_ISSUE) ? range_index : best_range;
    band_request         = 1'b0;
    band_request_value   = port_band;
    jump_request_value   = INTEG_CENTRE;
    n_request            = 1'b0;
    n_request_value      = cal_n;
    count_long           = 1'b0;
    case (state)
      RANGE_ISSUE: begin
        band_request       = 1'b1;
        band_request_value = 5'd16;
        n_request          = 1'b1;
        n_request_value    = 4'd6;
      end
      SEARCH_ISSUE:
        if (low < high) begin
          band_request       = 1'b1;
          band_request_value = 5'((6'(low) + 6'(high)) >> 1);
          n_request          = 1'b1;
        end
      NEIGHBOUR_ISSUE:
        if (trial != 3'd3 && !(candidate < 0 || candidate > 6'sd31)) begin
          band_request       = 1'b1;
          band_request_value = candidate[4:0];
        end
      STEP_ISSUE:
        if (trial != 3'd7 && !skip_count) begin
          band_request = 1'b1;
          n_request    = 1'b1;
          count_long   = 1'b1;
          case (trial)
            3'd1: jump_request_value = '0;
            3'd2: jump_request_value = INTEG_TOP;
            3'd3: band_request_value = port_band - 5'd1;
            3'd4: band_request_value = port_band + 5'd1;
            3'd5: band_request_value = port_band - 5'd2;
            3'd6: band_request_value = port_band + 5'd2;
            default: ;
          endcase
        end
      default: ;
    endcase
    jump_request  = band_request;
    count_request = band_request;

    // Divide each step by the fine span, in fine LSB rounded: (1022 d + s) / 2 s
    divide_request = state == STEP_DIVIDE && trial != 3'd4 && !copy_step && span > 0 && difference > 0;
    numerator      = 32'({difference, 10'b0}) - 32'({difference, 1'b0}) + 32'(span);
    denominator    = 32'(span) << 1;

    // Table writes
    band_write = search_done;
    step_write = '0;
    step_entry = '0;
    if (copy_step) begin
      step_write = (trial == 3'd2) ? 4'b0100 : 4'b1000;
      step_entry = (trial == 3'd2) ? port_down : port_up;
    end else if (zero_step || (state == STEP_QUOTIENT && divide_done)) begin
      step_write = 4'b0001 << trial[1:0];
      step_entry = zero_step ? 9'd0 : ((quotient > 32'd511) ? 9'd511 : quotient[8:0]);
    end
  end

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (state != IDLE || range_start || search_start || steps_start || retry_load),
    .gated_clk (gated_clk)
  );

  // Take each long count, or the nearer count that a skipped one reuses, on its own gate
  for (genvar k = 0; k < 7; k++) begin : long_count
    localparam int REUSED = (k == 5) ? 3 : ((k == 6) ? 4 : 0);

    assign count_write[k] = active && trial == 3'(k)
                            && ((state == STEP_WAIT && count_done) || (state == STEP_ISSUE && skip_count));

    shevrin_clock_gate gate (
      .clk       (clk_inverted),
      .enable    (trial == 3'(k) && (state == STEP_WAIT || state == STEP_ISSUE)),
      .gated_clk (count_clk[k])
    );

    always_ff @(posedge count_clk[k] or negedge reset_n) begin
      if (!reset_n)
        counts[k] <= '0;
      else if (count_write[k] && state == STEP_WAIT)
        counts[k] <= count;
      else if (count_write[k])
        counts[k] <= counts[REUSED];
    end
  end

  assign count_mid      = counts[0];
  assign count_zero     = counts[1];
  assign count_top      = counts[2];
  assign count_down     = counts[3];
  assign count_up       = counts[4];
  assign count_far_down = counts[5];
  assign count_far_up   = counts[6];

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      range_index    <= '0;
      best_range     <= '0;
      low            <= '0;
      high           <= '0;
      trial          <= '0;
      best_band      <= '0;
      best_error     <= '0;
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

        // Count the result and both neighbours, keep the nearest
        NEIGHBOUR_ISSUE:
          if (trial == 3'd3) begin
            if (rerun) begin
              trial <= '0;
              state <= STEP_ISSUE;
            end else if (cal_n == 4'd10) begin
              state <= IDLE;
            end else begin
              low   <= 5'd0;
              high  <= 5'd31;
              state <= SEARCH_ISSUE;
            end
          end else if (candidate < 0 || candidate > 6'sd31) begin
            trial <= trial + 3'd1;
          end else begin
            state <= NEIGHBOUR_WAIT;
          end

        NEIGHBOUR_WAIT:
          if (count_done) begin
            if (count_error < best_error) begin
              best_error <= count_error;
              best_band  <= band;
            end
            trial <= trial + 3'd1;
            state <= NEIGHBOUR_ISSUE;
          end

        // Count the stored band at fine 256, 0 and 511, then the bands one and two away at 256.
        // A rerun skips the second neighbours to keep the re-acquisition short.
        STEP_ISSUE:
          if (trial == 3'd7) begin
            trial <= '0;
            state <= STEP_DIVIDE;
          end else if (skip_count) begin
            trial <= trial + 3'd1;
          end else begin
            state <= STEP_WAIT;
          end

        STEP_WAIT:
          if (count_done) begin
            trial <= trial + 3'd1;
            state <= STEP_ISSUE;
          end

        // A rerun copies the first steps to the second ones
        STEP_DIVIDE:
          if (trial == 3'd4)
            state <= IDLE;
          else if (divide_request)
            state <= STEP_QUOTIENT;
          else
            trial <= trial + 3'd1;

        STEP_QUOTIENT:
          if (divide_done) begin
            trial <= trial + 3'd1;
            state <= STEP_DIVIDE;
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
        trial <= '0;
        state <= STEP_ISSUE;
      end
    end
  end

endmodule

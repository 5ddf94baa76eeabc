// Shevrin loop control

module shevrin_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [11:0] tdc_q,
  input  logic        div_clk,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic        dco_en,
  output logic        settle,
  output logic [1:0]  crange,
  output logic [4:0]  band,
  output logic [6:0]  fine_t,
  output logic [5:0]  fine_b,
  output logic [3:0]  n_sel,
  output logic        div_rst_n,
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail
);

  // Register addresses
  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_NDIV   = 4'h1;
  localparam logic [3:0] ADDR_RANGE  = 4'h2;
  localparam logic [3:0] ADDR_BAND   = 4'h3;
  localparam logic [3:0] ADDR_TSEL   = 4'h4;
  localparam logic [3:0] ADDR_TBAND  = 4'h5;
  localparam logic [3:0] ADDR_TINTEG = 4'h6;
  localparam logic [3:0] ADDR_TFRAC  = 4'h7;
  localparam logic [3:0] ADDR_TGAIN  = 4'h8;
  localparam logic [3:0] ADDR_KP     = 4'h9;
  localparam logic [3:0] ADDR_SAT    = 4'hA;
  localparam logic [3:0] ADDR_PRESET = 4'hB;
  localparam logic [3:0] ADDR_VIEW   = 4'hC;
  localparam logic [3:0] ADDR_CODE   = 4'hD;
  localparam logic [3:0] ADDR_INTEG  = 4'hE;
  localparam logic [3:0] ADDR_IFRAC  = 4'hF;

  // Items behind the view register
  localparam logic [3:0] VIEW_FINE   = 4'd0;
  localparam logic [3:0] VIEW_STATUS = 4'd1;
  localparam logic [3:0] VIEW_WAIT   = 4'd2;
  localparam logic [3:0] VIEW_DOWN   = 4'd3;
  localparam logic [3:0] VIEW_UP     = 4'd4;
  localparam logic [3:0] VIEW_DRIFT  = 4'd5;
  localparam logic [3:0] VIEW_LIVE   = 4'd6;
  localparam logic [3:0] VIEW_COUNT  = 4'd7;
  localparam logic [3:0] VIEW_FAR_DOWN = 4'd8;
  localparam logic [3:0] VIEW_FAR_UP   = 4'd9;

  // Sequencer states
  localparam logic [4:0] IDLE            = 5'd0;
  localparam logic [4:0] BIAS            = 5'd1;
  localparam logic [4:0] RANGE_ISSUE     = 5'd2;
  localparam logic [4:0] RANGE_WAIT      = 5'd3;
  localparam logic [4:0] RANGE_DONE      = 5'd4;
  localparam logic [4:0] SEARCH_ISSUE    = 5'd5;
  localparam logic [4:0] SEARCH_WAIT     = 5'd6;
  localparam logic [4:0] NEIGHBOUR_ISSUE = 5'd7;
  localparam logic [4:0] NEIGHBOUR_WAIT  = 5'd8;
  localparam logic [4:0] SETTLE_WAIT     = 5'd9;
  localparam logic [4:0] STEP_ISSUE      = 5'd10;
  localparam logic [4:0] STEP_WAIT       = 5'd11;
  localparam logic [4:0] STEP_DIVIDE     = 5'd12;
  localparam logic [4:0] STEP_QUOTIENT   = 5'd13;
  localparam logic [4:0] LOCK_START      = 5'd14;
  localparam logic [4:0] LOCK_RUN        = 5'd15;
  localparam logic [4:0] GAIN_FIRST      = 5'd16;
  localparam logic [4:0] GAIN_DWELL      = 5'd17;
  localparam logic [4:0] GAIN_RAMP       = 5'd18;
  localparam logic [4:0] GAIN_DIVIDE     = 5'd19;
  localparam logic [4:0] GAIN_CALC       = 5'd20;
  localparam logic [4:0] GAIN_QUOTIENT   = 5'd21;
  localparam logic [4:0] FINISH          = 5'd22;
  localparam logic [4:0] PRESET          = 5'd23;
  localparam logic [4:0] OPERATE         = 5'd24;
  localparam logic [4:0] PRESET_STEP     = 5'd25;

  localparam logic [5:0]  SATURATION_MAX = 6'd56;
  localparam logic [18:0] INTEG_CENTRE   = 19'd262144;
  localparam logic [18:0] INTEG_TOP      = 19'd523264;
  localparam logic [18:0] INTEG_NEAR_TOP = 19'd522240;
  localparam logic [12:0] COUNT_TARGET   = 13'd128;
  localparam logic [15:0] BIAS_CYCLES    = 16'd200;
  localparam logic [15:0] LOCK_CYCLES    = 16'd8192;
  localparam logic [10:0] RAMP_CYCLES    = 11'd1024;
  localparam logic [15:0] DIVIDE_CYCLES  = 16'd33;
  localparam logic [8:0]  BLANK_CYCLES   = 9'd255;

  // Drift tracking steps a band once the integrator reaches 447 or falls below 64. The margin
  // of 64 LSB holds the proportional kick of any unsaturated code at the largest calibrated g,
  // and the 383 LSB between the thresholds hold the largest band step, so a step never lands
  // past the other threshold.
  localparam logic [8:0] DRIFT_HIGH = 9'd447;
  localparam logic [8:0] DRIFT_LOW  = 9'd64;

  // Ramp the fine word by K = 16 LSB in gain normalisation. A ramp then ends within about
  // 0.4 us, short against the bias filter's 2 us, so it sees the fine gain that the loop sees,
  // and not the part of a fine step that arrives through the filtered mirror gate.
  localparam logic signed [5:0] GAIN_OFFSET = 6'sd16;

  // Twice the g word's numerator for a design a kp of 0.09, with the sum of sixteen 2^18 / T
  // rates, K = 16 LSB and eleven TDC steps between the saturated ends
  localparam logic [31:0] GAIN_NUMERATOR = 32'd1124500528;

  logic [1:0]         reset_sync;
  logic               reset_n;

  // Register file
  logic [4:0]         control;
  logic               auto_mode;
  logic [3:0]         target_n;
  logic [3:0]         table_select;
  logic [4:0]         table_band [5:0];
  logic [18:0]        table_integ [5:0];
  logic [7:0]         table_gain [5:0];
  logic [8:0]         table_down [5:0];
  logic [8:0]         table_up [5:0];
  logic [8:0]         table_far_down [5:0];
  logic [8:0]         table_far_up [5:0];
  logic signed [23:0] table_offset [5:0];
  logic [7:0]         gain;
  logic [7:0]         kp;
  logic [3:0]         kshift;
  logic [5:0]         saturation;
  logic [3:0]         view;
  logic [14:0]        settle_wait;

  // Sequencer
  logic [4:0]         state;
  logic [15:0]        timer;
  logic [3:0]         cal_n;
  logic [1:0]         range_index;
  logic [1:0]         best_range;
  logic [4:0]         low;
  logic [4:0]         high;
  logic [2:0]         trial;
  logic [4:0]         best_band;
  logic [12:0]        best_error;
  logic [12:0]        count_mid;
  logic [12:0]        count_zero;
  logic [12:0]        count_top;
  logic [12:0]        count_down;
  logic [12:0]        count_up;
  logic [12:0]        count_far_down;
  logic [12:0]        count_far_up;
  logic               retried;
  logic               rerun;
  logic [2:0]         pass;
  logic               rising;
  logic               started;
  logic [10:0]        ramp;
  logic [10:0]        period;
  logic [21:0]        rate_sum;
  logic [6:0]         lock_count;
  logic [3:0]         saturated_run;
  logic [4:0]         end_run;
  logic [8:0]         blank;
  logic [1:0]         hold;
  logic               failures;
  logic               searched;
  logic               halted;
  logic               lost;
  logic [5:0]         fail_mask;
  logic signed [23:0] drift;
  logic signed [23:0] anchor;
  logic signed [23:0] step_level;
  logic [4:0]         step_band;

  // Sequencer outputs and commands for the next update
  logic               seq_bias;
  logic               seq_dco;
  logic               seq_settle;
  logic               seq_div_run;
  logic               seq_run;
  logic               band_load;
  logic [4:0]         band_value;
  logic               jump;
  logic [18:0]        jump_value;
  logic signed [19:0] adjust;
  logic signed [5:0]  offset;
  logic               count_start;
  logic               count_long;
  logic               divide_start;
  logic [31:0]        numerator;
  logic [31:0]        denominator;

  // Data path
  logic [11:0]        tdc_capture;
  logic signed [7:0]  code;
  logic signed [7:0]  linear_code;
  logic signed [7:0]  last_code;
  logic               saturated_low;
  logic               saturated_high;
  logic [18:0]        integ;
  logic [8:0]         fine;
  logic               count_done;
  logic [12:0]        count;
  logic [31:0]        quotient;
  logic               run;
  logic               preset_load;
  logic               div_run;

  // Decoded writes and table indices
  logic               write_ctrl;
  logic               start;
  logic               stop;
  logic               write_ndiv;
  logic               write_preset;
  logic [3:0]         written_n;
  logic [2:0]         select_index;
  logic [2:0]         live_index;
  logic [2:0]         target_index;
  logic [2:0]         cal_index;

  // Intermediate values of the sequencer
  logic [12:0]        count_error;
  logic signed [5:0]  candidate;
  logic signed [13:0] span;
  logic signed [13:0] difference;
  logic [29:0]        rate_product;
  logic               in_window;
  logic               saturated;
  logic               integ_at_end;
  logic               loss_saturated;
  logic               loss_end;
  logic signed [23:0] live_drift;
  logic [4:0]         source_band;
  logic signed [23:0] source_level;
  logic signed [23:0] preset_shifted;
  logic [4:0]         preset_band;
  logic               preset_again;
  logic [18:0]        preset_integ;
  logic [8:0]         step_down;
  logic [8:0]         step_up;
  logic [8:0]         preset_down;
  logic [8:0]         preset_up;
  logic [15:0]        view_value;
  logic [15:0]        read_value;

  // Clamp a written N into 5 to 10
  function automatic logic [3:0] clamp_n(input logic [15:0] value);
    if (value < 16'd5)
      return 4'd5;
    else if (value > 16'd10)
      return 4'd10;
    else
      return value[3:0];
  endfunction

  // Pick the steps to the faster and the slower band of a band, from the four measured around
  // the calibrated band. A band further out reuses the outermost measured step.
  function automatic logic [17:0] band_steps(input logic [4:0] current, input logic [4:0] calibrated,
                                             input logic [8:0] down, input logic [8:0] up,
                                             input logic [8:0] far_down, input logic [8:0] far_up);
    logic signed [5:0] distance;
    distance = $signed({1'b0, current}) - $signed({1'b0, calibrated});
    if (distance <= -6'sd2)
      return {far_down, far_down};
    else if (distance == -6'sd1)
      return {far_down, down};
    else if (distance == 6'sd0)
      return {down, up};
    else if (distance == 6'sd1)
      return {up, far_up};
    else
      return {far_up, far_up};
  endfunction

  // Synchronise the reset release to the falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Hand the enables and the loop to the register port in manual mode
  assign bias_en     = auto_mode ? seq_bias : control[0];
  assign dco_en      = auto_mode ? seq_dco : control[1];
  assign settle      = auto_mode ? seq_settle : control[2];
  assign div_run     = auto_mode ? seq_div_run : control[3];
  assign run         = auto_mode ? seq_run : control[4];
  assign preset_load = !auto_mode && write_preset;

  // Decode the register writes
  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign start        = write_ctrl && reg_wdata[8] && !auto_mode;
  assign stop         = write_ctrl && !reg_wdata[8] && auto_mode;
  assign write_ndiv   = reg_we && reg_addr == ADDR_NDIV;
  assign write_preset = reg_we && reg_addr == ADDR_PRESET;
  assign written_n    = clamp_n(reg_wdata);
  assign select_index = 3'(table_select - 4'd5);
  assign live_index   = 3'(n_sel - 4'd5);
  assign target_index = 3'(target_n - 4'd5);
  assign cal_index    = 3'(cal_n - 4'd5);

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
    rate_product = rate_sum * kp;

    // Lock and loss of lock
    in_window = code == 8'sd1 || code == -8'sd1;
    saturated = saturated_low || saturated_high;
    integ_at_end = integ < 19'd1024 || integ >= INTEG_NEAR_TOP;
    loss_saturated = saturated && saturated_run == 4'd7;
    loss_end = integ_at_end && end_run == 5'd15;
    live_drift = $signed({5'b0, integ}) - anchor;
    {step_down, step_up} = band_steps(band, table_band[live_index], table_down[live_index],
                                      table_up[live_index], table_far_down[live_index],
                                      table_far_up[live_index]);

    // Preset of the target N, moved by the drift and by one band a cycle until it is inside the
    // margins
    if (state == PRESET) begin
      source_band = table_band[target_index];
      source_level = $signed({5'b0, table_integ[target_index]}) + table_offset[target_index] + drift;
    end else begin
      source_band = step_band;
      source_level = step_level;
    end
    {preset_down, preset_up} = band_steps(source_band, table_band[target_index],
                                          table_down[target_index], table_up[target_index],
                                          table_far_down[target_index], table_far_up[target_index]);
    if (source_level > $signed({5'b0, DRIFT_HIGH, 10'b0}) && source_band != 5'd0
        && preset_down != 9'd0) begin
      preset_band = source_band - 5'd1;
      preset_shifted = source_level - $signed({5'b0, preset_down, 10'b0});
      preset_again = preset_shifted > $signed({5'b0, DRIFT_HIGH, 10'b0}) && preset_band != 5'd0;
    end else if (source_level < $signed({5'b0, DRIFT_LOW, 10'b0}) && source_band != 5'd31
                 && preset_up != 9'd0) begin
      preset_band = source_band + 5'd1;
      preset_shifted = source_level + $signed({5'b0, preset_up, 10'b0});
      preset_again = preset_shifted < $signed({5'b0, DRIFT_LOW, 10'b0}) && preset_band != 5'd31;
    end else begin
      preset_band = source_band;
      preset_shifted = source_level;
      preset_again = 1'b0;
    end
    if (preset_shifted < 0)
      preset_integ = '0;
    else if (preset_shifted > $signed({5'b0, INTEG_TOP}))
      preset_integ = INTEG_TOP;
    else
      preset_integ = preset_shifted[18:0];
  end

  // Move calibration on to the next N, or finish after N = 10
  task automatic next_n();
    if (cal_n == 4'd10) begin
      state <= FINISH;
    end else begin
      cal_n <= cal_n + 4'd1;
      trial <= '0;
      state <= STEP_ISSUE;
    end
  endtask

  // Registers and sequencer
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      control        <= '0;
      auto_mode      <= 1'b0;
      target_n       <= 4'd10;
      n_sel          <= 4'd10;
      crange         <= '0;
      band           <= 5'd16;
      table_select   <= 4'd5;
      gain           <= 8'd64;
      kp             <= 8'd23;
      kshift         <= 4'd7;
      saturation     <= 6'd32;
      view           <= VIEW_FINE;
      settle_wait    <= 15'd2048;
      for (int k = 0; k < 6; k++) begin
        table_band[k]  <= 5'd16;
        table_integ[k] <= INTEG_CENTRE;
        table_gain[k]  <= 8'd64;
        table_down[k]  <= '0;
        table_up[k]    <= '0;
        table_far_down[k] <= '0;
        table_far_up[k] <= '0;
        table_offset[k] <= '0;
      end
      state          <= IDLE;
      timer          <= '0;
      cal_n          <= 4'd5;
      range_index    <= '0;
      best_range     <= '0;
      low            <= '0;
      high           <= '0;
      trial          <= '0;
      best_band      <= '0;
      best_error     <= '0;
      count_mid      <= '0;
      count_zero     <= '0;
      count_top      <= '0;
      count_down     <= '0;
      count_up       <= '0;
      count_far_down <= '0;
      count_far_up   <= '0;
      retried        <= 1'b0;
      rerun          <= 1'b0;
      pass           <= '0;
      rising         <= 1'b0;
      started        <= 1'b0;
      ramp           <= '0;
      period         <= '0;
      rate_sum       <= '0;
      lock_count     <= '0;
      saturated_run  <= '0;
      end_run        <= '0;
      blank          <= '0;
      hold           <= '0;
      failures       <= 1'b0;
      searched       <= 1'b0;
      halted         <= 1'b0;
      lost           <= 1'b0;
      fail_mask      <= '0;
      drift          <= '0;
      anchor         <= '0;
      step_level     <= '0;
      step_band      <= '0;
      locked         <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      seq_bias       <= 1'b0;
      seq_dco        <= 1'b0;
      seq_settle     <= 1'b0;
      seq_div_run    <= 1'b0;
      seq_run        <= 1'b0;
      band_load      <= 1'b0;
      band_value     <= '0;
      jump           <= 1'b0;
      jump_value     <= '0;
      adjust         <= '0;
      offset         <= '0;
      count_start    <= 1'b0;
      count_long     <= 1'b0;
      divide_start   <= 1'b0;
      numerator      <= '0;
      denominator    <= '0;
    end else begin

      // Write the registers
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            control   <= reg_wdata[4:0];
            auto_mode <= reg_wdata[8];
          end
          ADDR_NDIV: begin
            target_n <= written_n;
            if (!auto_mode)
              n_sel <= written_n;
          end
          ADDR_RANGE:  crange <= reg_wdata[1:0];
          ADDR_BAND:   band <= reg_wdata[4:0];
          ADDR_TSEL:   table_select <= clamp_n(reg_wdata);
          ADDR_TBAND:  table_band[select_index] <= reg_wdata[4:0];
          ADDR_TINTEG: table_integ[select_index][18:10] <= reg_wdata[8:0];
          ADDR_TFRAC:  table_integ[select_index][9:0] <= reg_wdata[9:0];
          ADDR_TGAIN:  table_gain[select_index] <= reg_wdata[7:0];
          ADDR_KP: begin
            kp     <= reg_wdata[7:0];
            kshift <= reg_wdata[11:8];
          end
          ADDR_SAT: saturation <= reg_wdata[5:0] > SATURATION_MAX ? SATURATION_MAX : reg_wdata[5:0];
          ADDR_PRESET:
            if (!auto_mode) begin
              band <= table_band[live_index];
              gain <= table_gain[live_index];
            end
          ADDR_VIEW:
            if (!reg_wdata[15])
              view <= reg_wdata[3:0];
            else if (view == VIEW_WAIT)
              settle_wait <= reg_wdata[14:0];
            else if (view == VIEW_DOWN)
              table_down[select_index] <= reg_wdata[8:0];
            else if (view == VIEW_UP)
              table_up[select_index] <= reg_wdata[8:0];
            else if (view == VIEW_FAR_DOWN)
              table_far_down[select_index] <= reg_wdata[8:0];
            else if (view == VIEW_FAR_UP)
              table_far_up[select_index] <= reg_wdata[8:0];
          default: ;
        endcase
      end

      // Carry out last cycle's band command, in step with the filter's jump or shift, and clear
      // the one-cycle commands
      if (band_load)
        band <= band_value;
      band_load    <= 1'b0;
      jump         <= 1'b0;
      adjust       <= '0;
      count_start  <= 1'b0;
      divide_start <= 1'b0;

      if (start) begin
        // Start the bias with the filter short
        state       <= BIAS;
        timer       <= '0;
        seq_bias    <= 1'b1;
        seq_settle  <= 1'b1;
        seq_dco     <= 1'b0;
        seq_div_run <= 1'b0;
        seq_run     <= 1'b0;
        offset      <= '0;
        locked      <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
        lost        <= 1'b0;
        fail_mask   <= '0;
        failures    <= 1'b0;
        searched    <= 1'b0;
        halted      <= 1'b0;
        rerun       <= 1'b0;
        drift       <= '0;
        for (int k = 0; k < 6; k++)
          table_offset[k] <= '0;
      end else if (stop || !auto_mode) begin
        // Return the outputs to the register port
        state       <= IDLE;
        seq_bias    <= 1'b0;
        seq_dco     <= 1'b0;
        seq_settle  <= 1'b0;
        seq_div_run <= 1'b0;
        seq_run     <= 1'b0;
        offset      <= '0;
        locked      <= 1'b0;
      end else begin
        case (state)

          // Wait for the bias, then start the DCO with the divider held
          BIAS:
            if (timer == BIAS_CYCLES - 16'd1) begin
              seq_dco     <= 1'b1;
              range_index <= '0;
              state       <= RANGE_ISSUE;
            end else begin
              timer <= timer + 16'd1;
            end

          // Count band 16 at N = 6 in each range
          RANGE_ISSUE: begin
            crange      <= range_index;
            band_load   <= 1'b1;
            band_value  <= 5'd16;
            jump        <= 1'b1;
            jump_value  <= INTEG_CENTRE;
            n_sel       <= 4'd6;
            seq_div_run <= 1'b1;
            count_start <= 1'b1;
            count_long  <= 1'b0;
            state       <= RANGE_WAIT;
          end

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
            crange <= best_range;
            cal_n  <= 4'd5;
            low    <= 5'd0;
            high   <= 5'd31;
            state  <= SEARCH_ISSUE;
          end

          // Binary search, a higher band is slower
          SEARCH_ISSUE:
            if (low < high) begin
              band_load   <= 1'b1;
              band_value  <= 5'((6'(low) + 6'(high)) >> 1);
              jump        <= 1'b1;
              jump_value  <= INTEG_CENTRE;
              n_sel       <= cal_n;
              count_start <= 1'b1;
              count_long  <= 1'b0;
              state       <= SEARCH_WAIT;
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
              table_band[cal_index] <= best_band;
              if (rerun) begin
                trial <= '0;
                state <= STEP_ISSUE;
              end else if (cal_n == 4'd10) begin
                seq_settle <= 1'b0;
                timer      <= '0;
                state      <= SETTLE_WAIT;
              end else begin
                cal_n <= cal_n + 4'd1;
                low   <= 5'd0;
                high  <= 5'd31;
                state <= SEARCH_ISSUE;
              end
            end else if (candidate < 0 || candidate > 6'sd31) begin
              trial <= trial + 3'd1;
            end else begin
              band_load   <= 1'b1;
              band_value  <= candidate[4:0];
              jump        <= 1'b1;
              jump_value  <= INTEG_CENTRE;
              count_start <= 1'b1;
              count_long  <= 1'b0;
              state       <= NEIGHBOUR_WAIT;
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

          // Let the bias filter settle in the operating state
          SETTLE_WAIT:
            if (timer >= 16'(settle_wait)) begin
              cal_n <= 4'd5;
              trial <= '0;
              state <= STEP_ISSUE;
            end else begin
              timer <= timer + 16'd1;
            end

          // Count the stored band at fine 256, 0 and 511, then the bands one and two away at 256.
          // A rerun skips the second neighbours to keep the re-acquisition short.
          STEP_ISSUE:
            if (trial == 3'd7) begin
              trial <= '0;
              state <= STEP_DIVIDE;
            end else if (trial == 3'd3 && table_band[cal_index] == 5'd0) begin
              count_down <= count_mid;
              trial      <= trial + 3'd1;
            end else if (trial == 3'd4 && table_band[cal_index] == 5'd31) begin
              count_up <= count_mid;
              trial    <= trial + 3'd1;
            end else if (trial == 3'd5 && (table_band[cal_index] <= 5'd1 || rerun)) begin
              count_far_down <= count_down;
              trial          <= trial + 3'd1;
            end else if (trial == 3'd6 && (table_band[cal_index] >= 5'd30 || rerun)) begin
              count_far_up <= count_up;
              trial        <= trial + 3'd1;
            end else begin
              band_load   <= 1'b1;
              band_value  <= table_band[cal_index];
              jump        <= 1'b1;
              jump_value  <= INTEG_CENTRE;
              n_sel       <= cal_n;
              count_start <= 1'b1;
              count_long  <= 1'b1;
              state       <= STEP_WAIT;
              case (trial)
                3'd1: jump_value <= '0;
                3'd2: jump_value <= INTEG_TOP;
                3'd3: band_value <= table_band[cal_index] - 5'd1;
                3'd4: band_value <= table_band[cal_index] + 5'd1;
                3'd5: band_value <= table_band[cal_index] - 5'd2;
                3'd6: band_value <= table_band[cal_index] + 5'd2;
                default: ;
              endcase
            end

          STEP_WAIT:
            if (count_done) begin
              case (trial)
                3'd0: count_mid <= count;
                3'd1: count_zero <= count;
                3'd2: count_top <= count;
                3'd3: count_down <= count;
                3'd4: count_up <= count;
                3'd5: count_far_down <= count;
                default: count_far_up <= count;
              endcase
              trial <= trial + 3'd1;
              state <= STEP_ISSUE;
            end

          // Divide each step by the fine span, in fine LSB rounded. A rerun copies the first
          // steps to the second ones.
          STEP_DIVIDE:
            if (trial == 3'd4) begin
              retried <= 1'b0;
              state   <= LOCK_START;
            end else if (trial >= 3'd2 && rerun) begin
              if (trial == 3'd2)
                table_far_down[cal_index] <= table_down[cal_index];
              else
                table_far_up[cal_index] <= table_up[cal_index];
              trial <= trial + 3'd1;
            end else if (span > 0 && difference > 0) begin
              numerator    <= 32'(difference) * 32'd1022 + 32'(span);
              denominator  <= 32'(span) << 1;
              divide_start <= 1'b1;
              timer        <= '0;
              state        <= STEP_QUOTIENT;
            end else begin
              case (trial)
                3'd0:    table_down[cal_index] <= '0;
                3'd1:    table_up[cal_index] <= '0;
                3'd2:    table_far_down[cal_index] <= '0;
                default: table_far_up[cal_index] <= '0;
              endcase
              trial <= trial + 3'd1;
            end

          STEP_QUOTIENT:
            if (timer == DIVIDE_CYCLES) begin
              case (trial)
                3'd0:    table_down[cal_index] <= (quotient > 32'd511) ? 9'd511 : quotient[8:0];
                3'd1:    table_up[cal_index] <= (quotient > 32'd511) ? 9'd511 : quotient[8:0];
                3'd2:    table_far_down[cal_index] <= (quotient > 32'd511) ? 9'd511 : quotient[8:0];
                default: table_far_up[cal_index] <= (quotient > 32'd511) ? 9'd511 : quotient[8:0];
              endcase
              trial <= trial + 3'd1;
              state <= STEP_DIVIDE;
            end else begin
              timer <= timer + 16'd1;
            end

          // Close the loop from the stored band at fine 256 with g = 1
          LOCK_START: begin
            band_load   <= 1'b1;
            band_value  <= retried ? best_band : table_band[cal_index];
            jump        <= 1'b1;
            jump_value  <= INTEG_CENTRE;
            gain        <= 8'd64;
            n_sel       <= cal_n;
            seq_div_run <= 1'b0;
            seq_run     <= 1'b0;
            hold        <= 2'd3;
            timer       <= '0;
            lock_count  <= '0;
            state       <= LOCK_RUN;
          end

          LOCK_RUN: begin
            seq_div_run <= 1'b1;
            seq_run     <= (hold <= 2'd1);
            if (hold != 2'd0)
              hold <= hold - 2'd1;
            timer <= timer + 16'd1;
            if (seq_run && in_window && lock_count == 7'd63) begin
              // Store the locked integrator, then measure the gain
              table_integ[cal_index] <= integ;
              table_band[cal_index]  <= band;
              if (rerun) begin
                // Keep the drift record for the other N and cancel it for this one
                table_offset[cal_index] <= -drift;
                state                   <= FINISH;
              end else begin
                seq_run  <= 1'b0;
                offset   <= -6'sd4;
                ramp     <= '0;
                pass     <= '0;
                rate_sum <= '0;
                state    <= GAIN_FIRST;
              end
            end else if (timer == LOCK_CYCLES - 16'd1) begin
              if (!retried) begin
                // Try the band the integrator points to
                retried   <= 1'b1;
                best_band <= integ[18] ? ((band == 5'd0) ? band : band - 5'd1)
                                       : ((band == 5'd31) ? band : band + 5'd1);
                state     <= LOCK_START;
              end else begin
                cal_fail             <= 1'b1;
                fail_mask[cal_index] <= 1'b1;
                if (rerun)
                  state <= FINISH;
                else
                  next_n();
              end
            end else if (seq_run) begin
              lock_count <= in_window ? lock_count + 7'd1 : 7'd0;
            end
          end

          // Drive the code to the low end, then time ramps of +K and -K LSB
          GAIN_FIRST: begin
            ramp <= ramp + 11'd1;
            if (saturated_low) begin
              rising <= 1'b1;
              timer  <= '0;
              offset <= -6'sd1;
              state  <= GAIN_DWELL;
            end else if (ramp == RAMP_CYCLES - 11'd1) begin
              cal_fail             <= 1'b1;
              fail_mask[cal_index] <= 1'b1;
              offset               <= '0;
              next_n();
            end
          end

          // Stagger the start of each pass by a dwell of one cycle more at 1 LSB
          GAIN_DWELL:
            if (timer == 16'(pass)) begin
              offset  <= rising ? GAIN_OFFSET : -GAIN_OFFSET;
              ramp    <= '0;
              period  <= '0;
              started <= 1'b0;
              state   <= GAIN_RAMP;
            end else begin
              timer <= timer + 16'd1;
            end

          GAIN_RAMP: begin
            ramp <= ramp + 11'd1;
            if (started && (rising ? saturated_high : saturated_low)) begin
              numerator    <= 32'd262144;
              denominator  <= 32'(period) + 32'd1;
              divide_start <= 1'b1;
              timer        <= '0;
              state        <= GAIN_DIVIDE;
            end else if (ramp == RAMP_CYCLES - 11'd1) begin
              cal_fail             <= 1'b1;
              fail_mask[cal_index] <= 1'b1;
              offset               <= '0;
              next_n();
            end else if (started) begin
              period <= period + 11'd1;
            end else if (rising ? !saturated_low : !saturated_high) begin
              started <= 1'b1;
            end
          end

          // Add 2^18 / T to the sum while the ramp runs on past the end
          GAIN_DIVIDE:
            if (timer == DIVIDE_CYCLES) begin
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
            end else begin
              timer <= timer + 16'd1;
            end

          GAIN_CALC:
            if (rate_product == '0) begin
              cal_fail             <= 1'b1;
              fail_mask[cal_index] <= 1'b1;
              next_n();
            end else begin
              numerator    <= GAIN_NUMERATOR + 32'(rate_product);
              denominator  <= 32'(rate_product) << 1;
              divide_start <= 1'b1;
              timer        <= '0;
              state        <= GAIN_QUOTIENT;
            end

          GAIN_QUOTIENT:
            if (timer == DIVIDE_CYCLES) begin
              if (quotient > 32'd255)
                table_gain[cal_index] <= 8'd255;
              else if (quotient == 32'd0)
                table_gain[cal_index] <= 8'd1;
              else
                table_gain[cal_index] <= quotient[7:0];
              next_n();
            end else begin
              timer <= timer + 16'd1;
            end

          // Leave a rerun still judged as a re-acquisition
          FINISH: begin
            cal_done <= 1'b1;
            rerun    <= 1'b0;
            state    <= PRESET;
          end

          // Preset band, integrator and g of the target N, hold the divider one cycle
          PRESET, PRESET_STEP:
            if (write_ndiv || write_preset) begin
              state <= PRESET;
            end else if (preset_again) begin
              step_band  <= preset_band;
              step_level <= preset_shifted;
              state      <= PRESET_STEP;
            end else begin
              band_load     <= 1'b1;
              band_value    <= preset_band;
              jump          <= 1'b1;
              jump_value    <= preset_integ;
              anchor        <= $signed({5'b0, preset_integ}) - drift;
              gain          <= table_gain[target_index];
              n_sel         <= target_n;
              seq_div_run   <= 1'b0;
              seq_run       <= 1'b0;
              hold          <= 2'd3;
              timer         <= '0;
              blank         <= BLANK_CYCLES;
              locked        <= 1'b0;
              lock_count    <= '0;
              saturated_run <= '0;
              end_run       <= '0;
              state         <= OPERATE;
            end

          OPERATE: begin
            seq_div_run <= 1'b1;
            seq_run     <= (hold <= 2'd1);
            if (hold != 2'd0)
              hold <= hold - 2'd1;
            if (blank != 9'd0)
              blank <= blank - 9'd1;
            if (failures && !halted)
              timer <= timer + 16'd1;

            // Lock detect
            if (seq_run) begin
              lock_count <= in_window ? ((lock_count == 7'd64) ? lock_count : lock_count + 7'd1) : 7'd0;
              if (in_window && lock_count == 7'd63) begin
                locked   <= 1'b1;
                failures <= 1'b0;
                searched <= 1'b0;
              end
            end

            // Count saturated codes and fine words at an end
            if (blank == 9'd0 && seq_run) begin
              saturated_run <= saturated ? ((saturated_run == 4'd7) ? saturated_run : saturated_run + 4'd1) : 4'd0;
              end_run <= integ_at_end ? ((end_run == 5'd15) ? end_run : end_run + 5'd1) : 5'd0;
            end

            if (write_ndiv || write_preset) begin
              // Hop: carry the drift of the old N over to the new one
              if (write_ndiv && locked)
                drift <= live_drift;
              failures <= 1'b0;
              searched <= 1'b0;
              halted   <= 1'b0;
              state    <= PRESET;
            end else if (failures && !halted && timer == LOCK_CYCLES - 16'd1) begin
              // A pull-in that slips cycles never leaves the integrator at an end, so the
              // time-out reruns the band search before it gives up
              if (searched) begin
                cal_fail              <= 1'b1;
                fail_mask[live_index] <= 1'b1;
                halted                <= 1'b1;
              end else begin
                timer    <= '0;
                failures <= 1'b1;
                searched <= 1'b1;
                rerun    <= 1'b1;
                cal_n    <= target_n;
                low      <= 5'd0;
                high     <= 5'd31;
                seq_run  <= 1'b0;
                state    <= SEARCH_ISSUE;
              end
            end else if (blank == 9'd0 && seq_run && !halted
                         && (loss_end || (loss_saturated && !failures))) begin
              // Pull-in saturates the code, so a re-acquisition is judged by the integrator's ends
              // and by the lock time-out alone
              lost   <= 1'b1;
              locked <= 1'b0;
              timer  <= '0;
              if (locked)
                drift <= live_drift;
              if (failures && searched) begin
                cal_fail              <= 1'b1;
                fail_mask[live_index] <= 1'b1;
                halted                <= 1'b1;
              end else if (loss_end) begin
                // Search the band again with the loop open
                failures <= 1'b1;
                searched <= 1'b1;
                rerun    <= 1'b1;
                cal_n    <= target_n;
                low      <= 5'd0;
                high     <= 5'd31;
                seq_run  <= 1'b0;
                state    <= SEARCH_ISSUE;
              end else begin
                failures <= 1'b1;
                state    <= PRESET;
              end
            end else if (locked && blank == 9'd0 && integ[18:10] >= DRIFT_HIGH && band != 5'd0
                         && step_down != 9'd0) begin
              // Step to the faster band and take its step off the integrator
              band_load     <= 1'b1;
              band_value    <= band - 5'd1;
              adjust        <= -$signed({1'b0, step_down, 10'b0});
              anchor        <= anchor - $signed({5'b0, step_down, 10'b0});
              blank         <= BLANK_CYCLES;
              saturated_run <= '0;
              end_run       <= '0;
            end else if (locked && blank == 9'd0 && integ[18:10] < DRIFT_LOW && band != 5'd31
                         && step_up != 9'd0) begin
              band_load     <= 1'b1;
              band_value    <= band + 5'd1;
              adjust        <= $signed({1'b0, step_up, 10'b0});
              anchor        <= anchor + $signed({5'b0, step_up, 10'b0});
              blank         <= BLANK_CYCLES;
              saturated_run <= '0;
              end_run       <= '0;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Capture the TDC half a cycle after its sample
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      tdc_capture <= 12'h555;
      last_code   <= '0;
    end else begin
      tdc_capture <= tdc_q;
      last_code   <= code;
    end
  end

  shevrin_tdc_decode decode (
    .tdc_q          (tdc_capture),
    .saturation     (saturation),
    .code           (code),
    .linear_code    (linear_code),
    .saturated_low  (saturated_low),
    .saturated_high (saturated_high)
  );

  shevrin_loop_filter filter (
    .clk_ref     (clk_ref),
    .reset_n     (reset_n),
    .run         (run),
    .load        (preset_load),
    .load_value  (table_integ[live_index]),
    .jump        (jump),
    .jump_value  (jump_value),
    .adjust      (adjust),
    .offset      (offset),
    .code        (code),
    .linear_code (linear_code),
    .gain        (gain),
    .kp          (kp),
    .kshift      (kshift),
    .integ       (integ),
    .fine        (fine),
    .fine_t      (fine_t),
    .fine_b      (fine_b)
  );

  shevrin_freq_counter counter (
    .clk_ref     (clk_ref),
    .reset_n     (reset_n),
    .div_clk     (div_clk),
    .start       (count_start),
    .long_window (count_long),
    .done        (count_done),
    .count       (count)
  );

  shevrin_divider divider (
    .clk_ref     (clk_ref),
    .reset_n     (reset_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .quotient    (quotient)
  );

  // Release the divider on the rising edge, so it starts on a reference edge
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= div_run;
  end

  // Read back
  always_comb begin
    case (view)
      VIEW_FINE:   view_value = {7'b0, fine};
      VIEW_STATUS: view_value = {1'b0, fail_mask, lost, cal_fail, cal_done, locked, state};
      VIEW_WAIT:   view_value = {1'b0, settle_wait};
      VIEW_DOWN:   view_value = {7'b0, table_down[select_index]};
      VIEW_UP:     view_value = {7'b0, table_up[select_index]};
      VIEW_DRIFT:  view_value = 16'(drift >>> 10);
      VIEW_LIVE:   view_value = 16'(live_drift >>> 10);
      VIEW_COUNT:  view_value = {3'b0, count};
      VIEW_FAR_DOWN: view_value = {7'b0, table_far_down[select_index]};
      VIEW_FAR_UP: view_value = {7'b0, table_far_up[select_index]};
      default:     view_value = '0;
    endcase

    case (reg_addr)
      ADDR_CTRL:   read_value = {7'b0, auto_mode, cal_fail, cal_done, locked, control};
      ADDR_NDIV:   read_value = {12'b0, target_n};
      ADDR_RANGE:  read_value = {14'b0, crange};
      ADDR_BAND:   read_value = {11'b0, band};
      ADDR_TSEL:   read_value = {12'b0, table_select};
      ADDR_TBAND:  read_value = {11'b0, table_band[select_index]};
      ADDR_TINTEG: read_value = {7'b0, table_integ[select_index][18:10]};
      ADDR_TFRAC:  read_value = {6'b0, table_integ[select_index][9:0]};
      ADDR_TGAIN:  read_value = {8'b0, table_gain[select_index]};
      ADDR_KP:     read_value = {4'b0, kshift, kp};
      ADDR_SAT:    read_value = {10'b0, saturation};
      ADDR_PRESET: read_value = {8'b0, gain};
      ADDR_VIEW:   read_value = view_value;
      ADDR_CODE:   read_value = {{8{last_code[7]}}, last_code};
      ADDR_INTEG:  read_value = {7'b0, integ[18:10]};
      default:     read_value = {6'b0, integ[9:0]};
    endcase
  end

  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule

// Start-up and calibration sequencer

module shevrin_sequencer (
  input  logic               clk_ref,
  input  logic               clk_inverted,
  input  logic               reset_n,
  input  logic               start,
  input  logic               active,
  input  logic               write_ndiv,
  input  logic               write_preset,
  input  logic [3:0]         target_n,
  input  logic [3:0]         n_sel,
  input  logic [14:0]        settle_wait,
  input  logic [4:0]         band,
  input  logic [18:0]        integ,
  input  logic [4:0]         port_band,

  // Band search
  output logic               range_start,
  output logic               steps_start,
  output logic               search_start,
  input  logic               range_done,
  input  logic               search_done,
  input  logic               steps_done,
  input  logic               search_div_run,
  input  logic [4:0]         best_band,
  input  logic               search_timer_clear,
  input  logic               search_timer_count,
  output logic [8:0]         search_timer,
  output logic               retry_load,
  output logic [4:0]         retry_band,

  // Lock and store
  input  logic               lock_reached,
  input  logic               lock_timeout,
  output logic               lock_restart,
  output logic               lock_running,

  // Gain normalisation
  output logic               gain_start,
  input  logic               gain_fail,
  input  logic               gain_done,

  // Preset and operation
  output logic               preset_start,
  input  logic               preset_done,
  output logic               operating,
  input  logic               search_again,
  input  logic               preset_again,
  input  logic               live_fail,

  // Commands and table writes
  output logic               band_request,
  output logic [4:0]         band_request_value,
  output logic               jump_request,
  output logic               n_request,
  output logic               gain_request,
  output logic               table_write,

  output logic [3:0]         cal_n,
  output logic               rerun,
  output logic               seq_bias,
  output logic               seq_dco,
  output logic               seq_settle,
  output logic               seq_div_run,
  output logic               seq_run,
  output logic               cal_done,
  output logic               cal_fail,
  output logic [5:0]         fail_mask,
  output logic [4:0]         state_code
);

  // States keep the numbers that the status view reports, and ENGINE waits on a module
  localparam logic [4:0] IDLE        = 5'd0;
  localparam logic [4:0] BIAS        = 5'd1;
  localparam logic [4:0] SETTLE_WAIT = 5'd9;
  localparam logic [4:0] LOCK_START  = 5'd14;
  localparam logic [4:0] LOCK_RUN    = 5'd15;
  localparam logic [4:0] FINISH      = 5'd22;
  localparam logic [4:0] OPERATE     = 5'd24;
  localparam logic [4:0] ENGINE      = 5'd31;

  localparam logic [7:0] BIAS_CYCLES = 8'd200;

  logic [4:0]  state;
  logic        timer_clk;
  logic [14:0] timer;
  logic [1:0]  hold;
  logic        retried;
  logic [2:0]  cal_index;
  logic [2:0]  live_index;
  logic        next_n;
  logic        calibration_fail;

  assign cal_index    = 3'(cal_n - 4'd5);
  assign search_timer = timer[8:0];
  assign live_index = 3'(n_sel - 4'd5);
  assign state_code = (state == ENGINE) ? 5'd0 : state;

  // Hand-overs to the modules, on the edge that the sequence enters their first state
  assign range_start  = active && state == BIAS && timer == 15'(BIAS_CYCLES - 8'd1);
  assign steps_start  = active && state == SETTLE_WAIT && timer >= settle_wait;
  assign search_start = active && state == OPERATE && search_again;
  assign gain_start   = active && state == LOCK_RUN && lock_reached && !rerun;
  assign preset_start = active && (state == FINISH || (state == OPERATE && preset_again));
  assign lock_restart = active && state == LOCK_START;
  assign lock_running = active && state == LOCK_RUN;
  assign operating    = active && state == OPERATE;

  // Move on to the next N after a gain result or a failed lock
  assign calibration_fail = (state == LOCK_RUN && !lock_reached && lock_timeout && retried)
                            || (state == ENGINE && gain_fail);
  assign next_n = active && ((state == ENGINE && (gain_fail || gain_done))
                             || (state == LOCK_RUN && !lock_reached && lock_timeout && retried && !rerun));

  // Try the band the integrator points to
  assign retry_load = active && state == LOCK_RUN && !lock_reached && lock_timeout && !retried;
  assign retry_band = integ[18] ? ((band == 5'd0) ? band : band - 5'd1)
                                : ((band == 5'd31) ? band : band + 5'd1);

  // Close the loop from the stored band at fine 256 with g = 1
  assign band_request       = lock_restart;
  assign band_request_value = retried ? best_band : port_band;
  assign jump_request       = lock_restart;
  assign n_request          = lock_restart;
  assign gain_request       = lock_restart;

  // Store the locked integrator and band
  assign table_write = active && state == LOCK_RUN && lock_reached;

  // Time the bias, the settling wait and the band search's waits, idle from then on
  shevrin_clock_gate timer_gate (
    .clk       (clk_inverted),
    .enable    (start || state == BIAS || state == SETTLE_WAIT || (state == ENGINE && search_done)
                || search_timer_clear || search_timer_count),
    .gated_clk (timer_clk)
  );

  always_ff @(posedge timer_clk or negedge reset_n) begin
    if (!reset_n)
      timer <= '0;
    else if (start)
      timer <= '0;
    else if (active && ((state == BIAS && !range_start) || (state == SETTLE_WAIT && !steps_start)))
      timer <= timer + 15'd1;
    else if (active && ((state == ENGINE && search_done && !rerun && cal_n == 4'd10) || search_timer_clear))
      timer <= '0;
    else if (active && search_timer_count)
      timer <= timer + 15'd1;
  end

  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      state       <= IDLE;
      hold        <= '0;
      retried     <= 1'b0;
      cal_n       <= 4'd5;
      rerun       <= 1'b0;
      seq_bias    <= 1'b0;
      seq_dco     <= 1'b0;
      seq_settle  <= 1'b0;
      seq_div_run <= 1'b0;
      seq_run     <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      fail_mask   <= '0;
    end else if (start) begin
      // Start the bias with the filter short
      state       <= BIAS;
      seq_bias    <= 1'b1;
      seq_settle  <= 1'b1;
      seq_dco     <= 1'b0;
      seq_div_run <= 1'b0;
      seq_run     <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      fail_mask   <= '0;
      rerun       <= 1'b0;
    end else if (!active) begin
      // Return the outputs to the register port
      state       <= IDLE;
      seq_bias    <= 1'b0;
      seq_dco     <= 1'b0;
      seq_settle  <= 1'b0;
      seq_div_run <= 1'b0;
      seq_run     <= 1'b0;
    end else begin
      if (search_div_run)
        seq_div_run <= 1'b1;
      if (next_n) begin
        if (cal_n == 4'd10) begin
          state <= FINISH;
        end else begin
          // The band steps serve every N, so the next N goes straight to its lock
          cal_n   <= cal_n + 4'd1;
          retried <= 1'b0;
          state   <= LOCK_START;
        end
      end
      if (calibration_fail) begin
        cal_fail             <= 1'b1;
        fail_mask[cal_index] <= 1'b1;
      end

      case (state)

        // Wait for the bias, then start the DCO with the divider held
        BIAS:
          if (range_start) begin
            seq_dco <= 1'b1;
            state   <= ENGINE;
          end

        // Follow the band search, the band steps, the gain and the preset
        ENGINE: begin
          if (range_done)
            cal_n <= 4'd5;
          if (search_done && !rerun) begin
            if (cal_n == 4'd10) begin
              seq_settle <= 1'b0;
              state      <= SETTLE_WAIT;
            end else begin
              cal_n <= cal_n + 4'd1;
            end
          end
          if (steps_done) begin
            retried <= 1'b0;
            state   <= LOCK_START;
          end
          if (preset_done) begin
            seq_div_run <= 1'b0;
            seq_run     <= 1'b0;
            hold        <= 2'd3;
            state       <= OPERATE;
          end
        end

        // Let the bias filter settle in the operating state
        SETTLE_WAIT:
          if (steps_start) begin
            cal_n <= 4'd5;
            state <= ENGINE;
          end

        LOCK_START: begin
          seq_div_run <= 1'b0;
          seq_run     <= 1'b0;
          hold        <= 2'd3;
          state       <= LOCK_RUN;
        end

        LOCK_RUN: begin
          seq_div_run <= 1'b1;
          seq_run     <= (hold <= 2'd1);
          if (hold != 2'd0)
            hold <= hold - 2'd1;
          if (lock_reached) begin
            if (rerun) begin
              state <= FINISH;
            end else begin
              seq_run <= 1'b0;
              state   <= ENGINE;
            end
          end else if (lock_timeout) begin
            if (!retried) begin
              retried <= 1'b1;
              state   <= LOCK_START;
            end else if (rerun) begin
              state <= FINISH;
            end
          end
        end

        // Leave a rerun still judged as a re-acquisition
        FINISH: begin
          cal_done <= 1'b1;
          rerun    <= 1'b0;
          state    <= ENGINE;
        end

        OPERATE: begin
          seq_div_run <= 1'b1;
          seq_run     <= (hold <= 2'd1);
          if (hold != 2'd0)
            hold <= hold - 2'd1;
          if (live_fail) begin
            cal_fail              <= 1'b1;
            fail_mask[live_index] <= 1'b1;
          end
          if (preset_again) begin
            state <= ENGINE;
          end else if (search_again) begin
            // Search the band again with the loop open
            rerun   <= 1'b1;
            cal_n   <= target_n;
            seq_run <= 1'b0;
            state   <= ENGINE;
          end
        end

        IDLE: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule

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

  localparam logic [3:0]  ADDR_CTRL    = 4'h0;
  localparam logic [3:0]  ADDR_NDIV    = 4'h1;
  localparam logic [3:0]  ADDR_KP      = 4'h9;
  localparam logic [3:0]  ADDR_SAT     = 4'hA;
  localparam logic [3:0]  ADDR_PRESET  = 4'hB;
  localparam logic [9:0]  JUMP_CENTRE  = 10'd512;  // 256.0 in half LSB

  logic [1:0]         reset_sync;
  logic               reset_n;
  logic               clk_inverted;
  logic               command_clk;

  // Register file
  logic [4:0]         control;
  logic               auto_mode;
  logic [3:0]         target_n;
  logic [7:0]         gain;
  logic [7:0]         kp;
  logic [3:0]         kshift;
  logic [15:0]        loop_gain;
  logic [19:0]        kick_saturated;
  logic [5:0]         saturation;
  logic [14:0]        settle_wait;
  logic [2:0]         select_index;
  logic [4:0]         step_select;
  logic [2:0]         port_index;
  logic [4:0]         port_band;
  logic [9:0]         port_integ;
  logic [7:0]         port_gain;
  logic signed [11:0] port_offset;
  logic [4:0]         step_index;
  logic [8:0]         port_step;

  // Decoded writes
  logic               write_ctrl;
  logic               start;
  logic               stop;
  logic               active;
  logic               write_ndiv;
  logic               write_preset;
  logic               hop;
  logic               write_gain_word;
  logic [2:0]         target_index;
  logic [2:0]         cal_index;
  logic               restart_state;
  logic               operate_state;
  logic               drift_armed;
  logic               loss_near;
  logic               sequence_moves;
  logic               timer_enable;
  logic               command_enable;
  logic               drift_near;
  logic [4:0]         tracking_index;

  // Sequencer
  logic [3:0]         cal_n;
  logic               rerun;
  logic               seq_bias;
  logic               seq_dco;
  logic               seq_settle;
  logic               seq_div_run;
  logic               seq_run;
  logic [5:0]         fail_mask;
  logic [4:0]         seq_state;
  logic               range_start;
  logic               steps_start;
  logic               search_start;
  logic               gain_start;
  logic               preset_start;
  logic               lock_restart;
  logic               lock_running;
  logic               operating;
  logic               retry_load;
  logic [4:0]         retry_band;
  logic               seq_band_request;
  logic [4:0]         seq_band_value;
  logic               seq_jump_request;
  logic               seq_n_request;
  logic               seq_gain_request;
  logic               seq_table_write;

  // Band search
  logic               range_done;
  logic               search_done;
  logic               steps_done;
  logic               search_div_run;
  logic [4:0]         best_band;
  logic               search_crange_request;
  logic [1:0]         search_crange_value;
  logic               search_band_request;
  logic [4:0]         search_band_value;
  logic               search_jump_request;
  logic [18:0]        search_jump_value;
  logic               search_n_request;
  logic [3:0]         search_n_value;
  logic               count_request;
  logic               count_long_request;
  logic               search_divide;
  logic [19:0]        search_numerator;
  logic [17:0]        search_denominator;
  logic               search_timer_clear;
  logic               search_timer_count;
  logic [8:0]         search_timer;
  logic               search_band_write;
  logic               step_write;
  logic [4:0]         step_write_index;
  logic [8:0]         step_entry;
  logic [4:0]         search_state;

  // Gain normalisation
  logic               gain_fail;
  logic               gain_done;
  logic [7:0]         gain_entry;
  logic               gain_divide;
  logic [19:0]        gain_numerator;
  logic [17:0]        gain_denominator;
  logic signed [5:0]  offset;
  logic [4:0]         gain_state;

  // Lock detect
  logic               lock_reached;
  logic               lock_timeout;
  logic               search_again;
  logic               preset_again;
  logic               live_fail;
  logic               record_drift;
  logic               drift_allowed;
  logic               lost;
  logic               lock_failures;

  // Hop and drift
  logic               presetting;
  logic               preset_done;
  logic               drift_step;
  logic               drift_band_request;
  logic [4:0]         drift_band_value;
  logic               drift_jump_request;
  logic [9:0]         drift_jump_value;
  logic signed [9:0]  adjust_value;
  logic signed [11:0] drift;
  logic signed [13:0] live_drift;
  logic [4:0]         preset_state;

  // Commands for the next update
  logic               band_request;
  logic               jump_request;
  logic               band_load;
  logic [4:0]         band_value;
  logic               jump;
  logic [9:0]         jump_value;  // integrator in half LSB, the stored integrator's own step
  logic [1:0]         crange_state;
  logic               filter_jump;
  logic [4:0]         band_state;
  logic signed [9:0]  adjust_step; // whole LSB, a band step of at most 511 either way
  logic signed [19:0] adjust;
  logic               count_start;
  logic               count_long;

  // Data path
  logic [2:0]         digit;
  logic               positive;
  logic signed [7:0]  code;
  logic signed [7:0]  last_code;
  logic               saturated_low;
  logic               saturated_high;
  logic [18:0]        integ;
  logic [8:0]         fine;
  logic               count_done;
  logic [12:0]        count;
  logic [19:0]        quotient;
  logic               divide_done;
  logic               run;
  logic               preset_load;
  logic               div_run;

  // Synchronise the reset release to the falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Gate the inverted reference, so that gated flops still take data on the falling edge
  assign clk_inverted = ~clk_ref;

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
  assign active       = auto_mode && !start && !stop;
  assign write_ndiv   = reg_we && reg_addr == ADDR_NDIV;
  assign write_preset = reg_we && reg_addr == ADDR_PRESET;
  assign hop          = write_ndiv || write_preset;
  assign write_gain_word = reg_we && (reg_addr == ADDR_KP || reg_addr == ADDR_SAT || write_preset);
  assign target_index = 3'(target_n - 4'd5);
  assign cal_index    = 3'(cal_n - 4'd5);

  // Decode the sequencer's own state, without the register port's start and stop
  assign restart_state = seq_state == 5'd14;
  assign operate_state = seq_state == 5'd24;

  // One table port serves calibration and the presets, which never overlap, and the read-back
  // sees the N that the port serves. Manual mode and operation leave it to the selected N. The
  // band step port follows drift tracking in presets and operation and the selected band
  // otherwise. Both indices are taken from registers alone, to keep the register port off the
  // tables' read paths.
  assign port_index = presetting ? target_index : ((!auto_mode || operate_state) ? select_index : cal_index);
  assign step_index = (auto_mode && (presetting || operate_state)) ? tracking_index : step_select;

  // Open the gates for every state that may load their registers. Each register keeps its own
  // load enable, so an enable that opens early costs only a clock pulse.
  assign sequence_moves = band_load || restart_state || search_state != 5'd0 || presetting;
  assign timer_enable   = restart_state || seq_state == 5'd15 || presetting
                          || (operate_state && (lock_failures || loss_near));
  // A band step's shift always comes with its band load, which opens the gate to clear both.
  assign command_enable = band_load || jump || count_start || restart_state || search_state != 5'd0
                          || presetting || drift_near;

  shevrin_registers registers (
    .clk_ref, .clk_inverted, .reset_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .control, .auto_mode, .target_n, .n_sel, .gain, .kp, .kshift, .saturation,
    .crange (crange_state), .band (band_state), .crange_word (crange), .band_word (band),
    .settle_wait, .select_index, .step_select,
    .crange_load   (search_crange_request),
    .crange_value  (search_crange_value),
    .band_load, .band_value,
    .n_load        (seq_n_request || search_n_request || preset_done),
    .n_value       (preset_done ? target_n : (search_n_request ? search_n_value : cal_n)),
    .gain_load     (seq_gain_request || preset_done),
    .gain_value    (preset_done ? port_gain : 8'd64),
    .sequence_moves,
    .cal_index,
    .band_write    (search_band_write || seq_table_write),
    .band_entry    (search_band_write ? best_band : band_state),
    .integ_write   (seq_table_write),
    .integ_entry   (integ[18:9]),
    .gain_write    (gain_done),
    .gain_entry,
    .offset_write  (seq_table_write && rerun),
    .offset_entry  (drift),  // taken off again by the N's presets
    .tables_clear  (start),
    .step_write, .step_write_index, .step_entry,
    .port_index, .port_band, .port_integ, .port_gain, .port_offset, .step_index, .port_step,
    .state         (seq_state | search_state | gain_state | preset_state),
    .fail_mask, .lost, .cal_fail, .cal_done, .locked, .drift,
    .live_drift    (15'(live_drift)),
    .count, .fine, .integ,
    .last_code
  );

  shevrin_sequencer sequencer (
    .clk_ref, .clk_inverted, .reset_n, .start, .active, .write_ndiv, .write_preset, .target_n, .n_sel,
    .settle_wait, .band (band_state), .integ, .port_band,
    .range_start, .steps_start, .search_start, .range_done, .search_done, .steps_done,
    .search_div_run, .best_band, .search_timer_clear, .search_timer_count, .search_timer,
    .retry_load, .retry_band,
    .lock_reached, .lock_timeout, .lock_restart, .lock_running,
    .gain_start, .gain_fail, .gain_done,
    .preset_start, .preset_done, .operating, .search_again, .preset_again, .live_fail,
    .band_request       (seq_band_request),
    .band_request_value (seq_band_value),
    .jump_request       (seq_jump_request),
    .n_request          (seq_n_request),
    .gain_request       (seq_gain_request),
    .table_write        (seq_table_write),
    .cal_n, .rerun, .seq_bias, .seq_dco, .seq_settle, .seq_div_run, .seq_run, .cal_done,
    .cal_fail, .fail_mask,
    .state_code         (seq_state)
  );

  shevrin_band_search band_search (
    .clk_inverted, .reset_n, .active, .range_start, .search_start, .steps_start,
    .retry_load, .retry_band, .cal_n, .rerun, .count_done, .count,
    .timer                (search_timer),
    .quotient, .divide_done,
    .range_done, .search_done, .steps_done,
    .div_run              (search_div_run),
    .timer_clear          (search_timer_clear),
    .timer_count          (search_timer_count),
    .best_band,
    .crange_request       (search_crange_request),
    .crange_request_value (search_crange_value),
    .band_request         (search_band_request),
    .band_request_value   (search_band_value),
    .jump_request         (search_jump_request),
    .jump_request_value   (search_jump_value),
    .n_request            (search_n_request),
    .n_request_value      (search_n_value),
    .count_request,
    .count_long           (count_long_request),
    .divide_request       (search_divide),
    .numerator            (search_numerator),
    .denominator          (search_denominator),
    .band_write           (search_band_write),
    .step_write,
    .step_index           (step_write_index),
    .step_entry,
    .state                (search_state)
  );

  shevrin_gain_cal gain_cal (
    .clk_inverted, .reset_n, .active, .gain_start, .saturated_low, .saturated_high,
    .quotient, .divide_done, .kp,
    .gain_fail, .gain_done, .gain_entry,
    .divide_request (gain_divide),
    .numerator      (gain_numerator),
    .denominator    (gain_denominator),
    .offset,
    .state          (gain_state)
  );

  shevrin_lock_detect lock_detect (
    .clk_ref, .clk_inverted, .reset_n, .start, .active, .lock_restart, .lock_running, .operating, .preset_done,
    .hop, .write_ndiv, .drift_step, .seq_run, .code,
    .saturated (saturated_low || saturated_high),
    .integ,
    .timer_enable,
    .lock_reached, .lock_timeout, .search_again, .preset_again, .live_fail, .record_drift,
    .drift_allowed, .locked, .lost,
    .failures (lock_failures),
    .drift_armed, .loss_near
  );

  shevrin_drift drift_tracking (
    .clk_inverted, .reset_n, .start, .active, .preset_start, .hop, .record_drift,
    .drift_allowed,
    .drift_armed (operate_state && drift_armed),
    .band (band_state), .integ,
    .port_band, .port_integ, .port_offset, .port_step,
    .presetting, .preset_done, .drift_step, .drift_near,
    .step_index           (tracking_index),
    .band_request         (drift_band_request),
    .band_request_value   (drift_band_value),
    .jump_request         (drift_jump_request),
    .jump_request_value   (drift_jump_value),
    .adjust_request_value (adjust_value),
    .drift, .live_drift,
    .state                (preset_state)
  );

  // Join the band, integrator and count commands of the modules, at most one a cycle
  assign band_request = seq_band_request || search_band_request || drift_band_request;
  assign jump_request = seq_jump_request || search_jump_request || drift_jump_request;

  shevrin_clock_gate command_gate (
    .clk       (clk_inverted),
    .enable    (command_enable),
    .gated_clk (command_clk)
  );

  // Carry the commands out on the next update, in step with the filter's jump or shift
  always_ff @(posedge command_clk or negedge reset_n) begin
    if (!reset_n) begin
      band_load   <= 1'b0;
      band_value  <= '0;
      jump        <= 1'b0;
      jump_value  <= '0;
      adjust_step <= '0;
      count_start <= 1'b0;
      count_long  <= 1'b0;
    end else begin
      band_load   <= band_request;
      jump        <= jump_request;
      adjust_step <= adjust_value;
      count_start <= count_request;
      if (band_request)
        band_value <= seq_band_request ? seq_band_value
                      : (search_band_request ? search_band_value : drift_band_value);
      if (jump_request)
        jump_value <= seq_jump_request ? JUMP_CENTRE
                      : (search_jump_request ? search_jump_value[18:9] : drift_jump_value);
      if (count_request)
        count_long <= count_long_request;
    end
  end

  // Give the filter its own copy of the jump on the ungated reference. It zeroes the product's
  // input at the head of the filter's longest path, and the command gate's delay ahead of the
  // jump register took 0.45 ns of that path at the slow corner. The copy loads on the gate's
  // own enable, so both always hold the same bit.
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      filter_jump <= 1'b0;
    else if (command_enable)
      filter_jump <= jump_request;
  end

  // Hold only the bits that a command can set. A jump lands on the stored integrator's half
  // LSB or on the band search's 0, 256.0 and 511.0, and a band step moves by whole LSB.
  assign adjust = {adjust_step, 10'b0};

  // Keep the last code for the read-back
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      last_code <= '0;
    else
      last_code <= code;
  end

  shevrin_tdc_decode decode (
    .clk_ref        (clk_ref),
    .reset_n        (reset_n),
    .tdc_q          (tdc_q),
    .saturation     (saturation),
    .digit          (digit),
    .positive       (positive),
    .code           (code),
    .saturated_low  (saturated_low),
    .saturated_high (saturated_high)
  );

  shevrin_loop_gain loop_gain_product (
    .clk_inverted   (clk_inverted),
    .reset_n        (reset_n),
    .refresh        (write_gain_word),
    .jump           (jump),
    .gain           (gain),
    .kp             (kp),
    .saturation     (saturation),
    .loop_gain      (loop_gain),
    .kick_saturated (kick_saturated)
  );

  shevrin_loop_filter filter (
    .clk_ref        (clk_ref),
    .reset_n        (reset_n),
    .run            (run),
    .load           (preset_load),
    .load_value     ({port_integ, 9'b0}),
    .jump           (filter_jump),
    .jump_value     ({jump_value, 9'b0}),
    .adjust         (adjust),
    .offset         (offset),
    .digit          (digit),
    .positive       (positive),
    .saturated_low  (saturated_low),
    .saturated_high (saturated_high),
    .kshift         (kshift),
    .loop_gain      (loop_gain),
    .kick_saturated (kick_saturated),
    .integ          (integ),
    .fine           (fine),
    .fine_t         (fine_t),
    .fine_b         (fine_b)
  );

  shevrin_freq_counter counter (
    .clk_ref      (clk_ref),
    .clk_inverted (clk_inverted),
    .reset_n      (reset_n),
    .div_clk      (div_clk),
    .start        (count_start),
    .long_window  (count_long),
    .done         (count_done),
    .count        (count)
  );

  shevrin_divider divider (
    .clk_inverted (clk_inverted),
    .reset_n      (reset_n),
    .start        (search_divide || gain_divide),
    .numerator    (search_divide ? search_numerator : gain_numerator),
    .denominator  (search_divide ? search_denominator : gain_denominator),
    .quotient     (quotient),
    .done         (divide_done)
  );

  // Release the divider on the rising edge, so it starts on a reference edge
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= div_run;
  end

endmodule

// Hop presets and drift tracking

module shevrin_drift (
  input  logic               clk_inverted,
  input  logic               reset_n,
  input  logic               start,
  input  logic               active,
  input  logic               preset_start,
  input  logic               hop,
  input  logic               record_drift,
  input  logic               drift_allowed,
  input  logic               drift_armed,
  input  logic [4:0]         band,
  input  logic [18:0]        integ,

  // Table entry of the target N, which is also the live N in operation
  input  logic [4:0]         port_band,
  input  logic [18:0]        port_integ,
  input  logic [8:0]         port_down,
  input  logic [8:0]         port_up,
  input  logic [8:0]         port_far_down,
  input  logic [8:0]         port_far_up,
  input  logic signed [23:0] port_offset,

  output logic               presetting,
  output logic               preset_done,
  output logic               drift_step,
  output logic               drift_near,
  output logic               band_request,
  output logic [4:0]         band_request_value,
  output logic               jump_request,
  output logic [18:0]        jump_request_value,
  output logic               adjust_request,
  output logic signed [19:0] adjust_request_value,
  output logic signed [23:0] drift,
  output logic signed [23:0] live_drift,
  output logic [4:0]         state
);

  localparam logic [4:0]  IDLE        = 5'd0;
  localparam logic [4:0]  PRESET      = 5'd23;
  localparam logic [4:0]  PRESET_STEP = 5'd25;

  localparam logic [18:0] INTEG_TOP   = 19'd523264;

  // Drift tracking steps a band once the integrator reaches 447 or falls below 64. The margin
  // of 64 LSB holds the proportional kick of any unsaturated code at the largest calibrated g,
  // and the 383 LSB between the thresholds hold the largest band step, so a step never lands
  // past the other threshold.
  localparam logic [8:0] DRIFT_HIGH = 9'd447;
  localparam logic [8:0] DRIFT_LOW  = 9'd64;

  logic               state_clk;
  logic               drift_clk;
  logic               anchor_clk;
  logic               step_clk;
  logic               hold_step;
  logic signed [23:0] anchor;
  logic signed [23:0] step_level;
  logic [4:0]         step_band;

  logic [4:0]         source_band;
  logic signed [23:0] source_level;
  logic [4:0]         steps_band;
  logic [8:0]         step_down;
  logic [8:0]         step_up;
  logic [4:0]         preset_band;
  logic signed [23:0] preset_shifted;
  logic               preset_repeat;
  logic [18:0]        preset_integ;
  logic signed [23:0] level_down;
  logic signed [23:0] level_up;
  logic signed [23:0] anchor_level;
  logic signed [23:0] anchor_down;
  logic signed [23:0] anchor_up;
  logic signed [23:0] anchor_shifted;
  logic signed [23:0] anchor_next;
  logic               step_down_taken;
  logic               shifted_low;
  logic               shifted_high;
  logic               step_up_taken;
  logic               step_faster;
  logic               step_slower;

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

  assign presetting = state != IDLE;
  assign live_drift = $signed({5'b0, integ}) - anchor;

  always_comb begin
    // Preset of the target N, moved by the drift and by one band a cycle until it is inside the
    // margins
    if (state == PRESET) begin
      source_band  = port_band;
      source_level = $signed({5'b0, port_integ}) + port_offset + drift;
    end else begin
      source_band  = step_band;
      source_level = step_level;
    end

    // Share one step look-up between the preset and operation
    steps_band = presetting ? source_band : band;
    {step_down, step_up} = band_steps(steps_band, port_band, port_down, port_up, port_far_down, port_far_up);

    // Form both stepped levels beside the level itself, each as one sum of the table words
    if (state == PRESET) begin
      level_down = $signed({5'b0, port_integ}) + port_offset + drift - $signed({5'b0, step_down, 10'b0});
      level_up   = $signed({5'b0, port_integ}) + port_offset + drift + $signed({5'b0, step_up, 10'b0});
    end else begin
      level_down = step_level - $signed({5'b0, step_down, 10'b0});
      level_up   = step_level + $signed({5'b0, step_up, 10'b0});
    end

    step_down_taken = source_level > $signed({5'b0, DRIFT_HIGH, 10'b0}) && source_band != 5'd0
                      && step_down != 9'd0;
    step_up_taken   = !step_down_taken && source_level < $signed({5'b0, DRIFT_LOW, 10'b0})
                      && source_band != 5'd31 && step_up != 9'd0;
    if (step_down_taken) begin
      preset_band    = source_band - 5'd1;
      preset_shifted = level_down;
      preset_repeat  = preset_shifted > $signed({5'b0, DRIFT_HIGH, 10'b0}) && preset_band != 5'd0;
    end else if (step_up_taken) begin
      preset_band    = source_band + 5'd1;
      preset_shifted = level_up;
      preset_repeat  = preset_shifted < $signed({5'b0, DRIFT_LOW, 10'b0}) && preset_band != 5'd31;
    end else begin
      preset_band    = source_band;
      preset_shifted = source_level;
      preset_repeat  = 1'b0;
    end
    if (preset_shifted < 0)
      preset_integ = '0;
    else if (preset_shifted > $signed({5'b0, INTEG_TOP}))
      preset_integ = INTEG_TOP;
    else
      preset_integ = preset_shifted[18:0];

    // Anchor the preset's integrator less the drift. The drift cancels in an unclamped level,
    // so that case skips the sum's last adder and each clamp case needs only the drift.
    anchor_level = (state == PRESET) ? $signed({5'b0, port_integ}) + port_offset : step_level - drift;
    anchor_down  = anchor_level - $signed({5'b0, step_down, 10'b0});
    anchor_up    = anchor_level + $signed({5'b0, step_up, 10'b0});
    if (step_down_taken)
      anchor_shifted = anchor_down;
    else if (step_up_taken)
      anchor_shifted = anchor_up;
    else
      anchor_shifted = anchor_level;

    // Compare each level with the clamp's ends before the pick, so that the pick comes last
    if (step_down_taken) begin
      shifted_low  = level_down < 0;
      shifted_high = level_down > $signed({5'b0, INTEG_TOP});
    end else if (step_up_taken) begin
      shifted_low  = level_up < 0;
      shifted_high = level_up > $signed({5'b0, INTEG_TOP});
    end else begin
      shifted_low  = source_level < 0;
      shifted_high = source_level > $signed({5'b0, INTEG_TOP});
    end
    if (shifted_low)
      anchor_next = -drift;
    else if (shifted_high)
      anchor_next = $signed({5'b0, INTEG_TOP}) - drift;
    else
      anchor_next = anchor_shifted;

    preset_done = active && presetting && !hop && !preset_repeat;
    hold_step   = active && presetting && !hop && preset_repeat;

    // Step to the faster band and take its step off the integrator, or the other way
    step_faster = drift_allowed && integ[18:10] >= DRIFT_HIGH && band != 5'd0 && step_down != 9'd0;
    step_slower = drift_allowed && !step_faster && integ[18:10] < DRIFT_LOW && band != 5'd31
                  && step_up != 9'd0;
    drift_step  = step_faster || step_slower;

    // Superset of a step from the registers alone, for the anchor's gate
    drift_near = drift_armed && ((integ[18:10] >= DRIFT_HIGH && band != 5'd0 && step_down != 9'd0)
                                 || (integ[18:10] < DRIFT_LOW && band != 5'd31 && step_up != 9'd0));

    band_request         = preset_done || drift_step;
    band_request_value   = preset_done ? preset_band : (step_faster ? band - 5'd1 : band + 5'd1);
    jump_request         = preset_done;
    jump_request_value   = preset_integ;
    adjust_request       = drift_step;
    adjust_request_value = step_faster ? -$signed({1'b0, step_down, 10'b0}) : $signed({1'b0, step_up, 10'b0});
  end

  shevrin_clock_gate state_gate (
    .clk       (clk_inverted),
    .enable    (start || preset_start || presetting),
    .gated_clk (state_clk)
  );

  shevrin_clock_gate drift_gate (
    .clk       (clk_inverted),
    .enable    (start || record_drift),
    .gated_clk (drift_clk)
  );

  shevrin_clock_gate anchor_gate (
    .clk       (clk_inverted),
    .enable    (presetting || drift_near),
    .gated_clk (anchor_clk)
  );

  shevrin_clock_gate step_gate (
    .clk       (clk_inverted),
    .enable    (presetting),
    .gated_clk (step_clk)
  );

  always_ff @(posedge state_clk or negedge reset_n) begin
    if (!reset_n)
      state <= IDLE;
    else if (!active)
      state <= IDLE;
    else if (preset_start || hop)
      state <= PRESET;
    else if (preset_repeat)
      state <= PRESET_STEP;
    else
      state <= IDLE;
  end

  // Record the drift at a hop or a loss of lock, and clear it at a start
  always_ff @(posedge drift_clk or negedge reset_n) begin
    if (!reset_n)
      drift <= '0;
    else
      drift <= start ? 24'sd0 : live_drift;
  end

  // Anchor the drift at a preset and move the anchor with each band step
  always_ff @(posedge anchor_clk or negedge reset_n) begin
    if (!reset_n)
      anchor <= '0;
    else if (preset_done)
      anchor <= anchor_next;
    else if (step_faster)
      anchor <= anchor - $signed({5'b0, step_down, 10'b0});
    else if (step_slower)
      anchor <= anchor + $signed({5'b0, step_up, 10'b0});
  end

  // Hold a preset that moves on by one band a cycle
  always_ff @(posedge step_clk or negedge reset_n) begin
    if (!reset_n) begin
      step_band  <= '0;
      step_level <= '0;
    end else if (hold_step) begin
      step_band  <= preset_band;
      step_level <= preset_shifted;
    end
  end

endmodule

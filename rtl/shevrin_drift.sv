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

  // Table entry of the target N, which is also the live N in operation. The offset entry holds
  // the drift recorded at the N's last rerun, which the preset takes off again.
  input  logic [4:0]         port_band,
  input  logic [9:0]         port_integ,
  input  logic signed [11:0] port_offset,
  input  logic [8:0]         port_step,

  output logic               presetting,
  output logic               preset_done,
  output logic               drift_step,
  output logic               drift_near,
  output logic [4:0]         step_index,
  output logic               band_request,
  output logic [4:0]         band_request_value,
  output logic               jump_request,
  output logic [9:0]         jump_request_value,   // half LSB, as the stored integrator
  output logic signed [9:0]  adjust_request_value, // whole LSB, a step of at most 511, or 0

  // Drift record in whole LSB, saturated at the 12 bits that the tables store, and the live
  // drift as the adder forms it, which covers the anchor's span
  output logic signed [11:0] drift,
  output logic signed [13:0] live_drift,
  output logic [4:0]         state
);

  localparam logic [1:0] IDLE      = 2'd0;
  localparam logic [1:0] LOAD      = 2'd1;
  localparam logic [1:0] ADD_DRIFT = 2'd2;
  localparam logic [1:0] WALK      = 2'd3;

  // Landing codes, so that bit 0 is the adder's subtraction and a band step has one bit set
  localparam logic [1:0] LAND_NONE   = 2'd0;
  localparam logic [1:0] LAND_FASTER = 2'd1;
  localparam logic [1:0] LAND_SLOWER = 2'd2;
  localparam logic [1:0] LAND_PRESET = 2'd3;

  // Drift tracking steps a band once the integrator reaches 447 or falls below 64. The margin
  // of 64 LSB holds the proportional kick of any unsaturated code at the largest calibrated g,
  // and the 383 LSB between the thresholds hold the largest band step, so a step never lands
  // past the other threshold.
  localparam logic [8:0] DRIFT_HIGH = 9'd447;
  localparam logic [8:0] DRIFT_LOW  = 9'd64;

  logic               phase_clk;
  logic               anchor_clk;
  logic               drift_clk;

  logic [1:0]         phase;
  logic [1:0]         landing;
  logic               record_pending;

  // Anchor in whole LSB, which also holds the preset's level while a preset runs, because the
  // anchor is dead from the hop's capture to the landing. As a level it is the stored
  // integrator less the offset entry plus the drift, -4,095 to 4,606, and the band steps walk
  // it back inside 0 to 511. As an anchor it is the landed integrator less the drift, moved by
  // band steps that the integrator's shifts cancel.
  logic signed [13:0] anchor;
  logic [4:0]         level_band;

  logic [8:0]         integer_part;
  logic               integer_high;
  logic               integer_low;
  logic               level_high;
  logic               level_low;
  logic               level_inside;
  logic [8:0]         level_clamped;
  logic               step_given;
  logic               walking;
  logic               faster_side;
  logic [4:0]         next_band;
  logic               landed;
  logic               stall;
  logic               capture;
  logic               load;
  logic               add_drift;
  logic               walk;
  logic               live;
  logic               walk_faster;
  logic               walk_slower;
  logic               step_faster;
  logic               step_slower;

  // Adder of 14 bits signed, the anchor's width
  logic signed [13:0] addend_a;
  logic signed [13:0] addend_b;
  logic               subtract;
  logic signed [13:0] sum;
  logic               overflow;

  assign presetting   = phase != IDLE;
  assign integer_part = integ[18:10];

  // Compare the integrator and the level with the thresholds of drift tracking
  assign integer_high = integer_part >= DRIFT_HIGH;
  assign integer_low  = integer_part < DRIFT_LOW;
  assign level_inside = !anchor[13] && anchor[12:9] == 4'd0;
  assign level_high   = !anchor[13] && (anchor[12:9] != 4'd0 || anchor[8:0] >= DRIFT_HIGH);
  assign level_low    = anchor[13] || anchor[12:6] == 7'd0;
  assign step_given   = port_step != 9'd0;

  // Clamp the landed level to the fine word's ends
  assign level_clamped = anchor[13] ? 9'd0 : (level_inside ? anchor[8:0] : 9'd511);

  // Look at the step to the faster band while the level or the integrator is high. Band 0 has
  // no faster step and band 31 no slower one, and both read as a step of 0.
  assign walking     = phase == WALK;
  assign faster_side = walking ? level_high : integ[18];
  assign step_index  = (walking ? level_band : band) - 5'(faster_side);
  assign next_band   = step_index + 5'(!faster_side);

  // Share one adder. A landing moves the anchor, a capture or an idle cycle forms the live
  // drift, and the preset takes the cycles that are left, so it stalls while the others run.
  // A hop's record comes in operation alone, where no preset runs, so the preset stalls only
  // for a record left pending, which keeps the register port off the adder's operands.
  assign landed    = landing != LAND_NONE;
  assign stall     = landed || record_pending;
  assign capture   = (record_drift || record_pending) && !landed;
  assign load      = !stall && phase == LOAD;
  assign add_drift = !stall && phase == ADD_DRIFT;
  assign walk      = !stall && walking;
  assign live      = !landed && !load && !add_drift && !walk;

  assign walk_faster = walk && level_high && step_given;
  assign walk_slower = walk && level_low && step_given;

  // Select the operands from the landing and the phase
  always_comb begin
    addend_a = ({14{landing == LAND_FASTER || landing == LAND_SLOWER || add_drift || walk}} & anchor)
               | ({14{landing == LAND_PRESET}} & 14'(level_clamped))
               | ({14{live}} & 14'(integer_part))
               | ({14{load}} & 14'(port_integ[9:1]));
    addend_b = ({14{landing == LAND_FASTER || landing == LAND_SLOWER || walk}} & 14'(port_step))
               | ({14{landing == LAND_PRESET || add_drift}} & 14'(drift))
               | ({14{live}} & anchor)
               | ({14{load}} & 14'(port_offset));
    subtract = landing[0] || live || load || (walk && level_high);
    sum      = addend_a + (addend_b ^ {14{subtract}}) + 14'(subtract);
  end

  assign live_drift = sum;
  assign overflow   = sum[13:11] != 3'b000 && sum[13:11] != 3'b111;

  always_comb begin
    preset_done = active && walk && !hop && !walk_faster && !walk_slower;

    // Step to the faster band and take its step off the integrator, or the other way
    step_faster = drift_allowed && integer_high && step_given;
    step_slower = drift_allowed && integer_low && step_given;
    drift_step  = step_faster || step_slower;

    // Superset of a step from the registers alone, for the command gate
    drift_near = drift_armed && (integer_high || integer_low) && step_given;

    band_request         = preset_done || drift_step;
    band_request_value   = preset_done ? level_band : next_band;
    jump_request         = preset_done;
    jump_request_value   = {level_clamped, port_integ[0] && level_inside};
    adjust_request_value = ({10{step_faster}} & -$signed({1'b0, port_step}))
                           | ({10{step_slower}} & $signed({1'b0, port_step}));
  end

  // Give the preset's phases their codes in the status view (23, 26 and 25)
  assign state = {presetting, phase[1], phase == LOAD, phase[1] ^ phase[0], phase[0]};

  shevrin_clock_gate phase_gate (
    .clk       (clk_inverted),
    .enable    (start || preset_start || presetting || band_request || landed || record_drift
                || record_pending),
    .gated_clk (phase_clk)
  );

  shevrin_clock_gate anchor_gate (
    .clk       (clk_inverted),
    .enable    (landed || (active && (load || add_drift || walk_faster || walk_slower))),
    .gated_clk (anchor_clk)
  );

  shevrin_clock_gate drift_gate (
    .clk       (clk_inverted),
    .enable    (start || capture),
    .gated_clk (drift_clk)
  );

  // Step the preset's phases, and hold the landing and a capture that waits for the adder
  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase          <= IDLE;
      landing        <= LAND_NONE;
      record_pending <= 1'b0;
    end else if (!active) begin
      phase          <= IDLE;
      landing        <= LAND_NONE;
      record_pending <= 1'b0;
    end else begin
      if (preset_start || hop)
        phase <= LOAD;
      else if (!stall)
        case (phase)
          LOAD:      phase <= ADD_DRIFT;
          ADD_DRIFT: phase <= WALK;
          WALK:      phase <= preset_done ? IDLE : WALK;
          default:   phase <= IDLE;
        endcase
      landing        <= preset_done ? LAND_PRESET : (step_faster ? LAND_FASTER : (step_slower ? LAND_SLOWER : LAND_NONE));
      record_pending <= (record_drift || record_pending) && !capture;
    end
  end

  // Form the level, stored integrator less the offset entry, then the drift, then the walk, and
  // move the anchor on the edge that the loop takes the jump or the shift. The band is needed
  // from the drift's cycle to the preset's end alone, so it takes the next band in the other
  // cycles of the gate.
  always_ff @(posedge anchor_clk or negedge reset_n) begin
    if (!reset_n) begin
      anchor     <= '0;
      level_band <= '0;
    end else begin
      anchor     <= sum;
      level_band <= add_drift ? port_band : next_band;
    end
  end

  // Record the drift at a hop or a loss of lock, and clear it at a start
  always_ff @(posedge drift_clk or negedge reset_n) begin
    if (!reset_n)
      drift <= '0;
    else if (start)
      drift <= '0;
    else
      drift <= overflow ? {sum[13], {11{!sum[13]}}} : sum[11:0];
  end

endmodule

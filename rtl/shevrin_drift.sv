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
  output logic [18:0]        jump_request_value,
  output logic               adjust_request,
  output logic signed [19:0] adjust_request_value,

  // Drift record in whole LSB, saturated at +-2,047 so that the correction -D fits the tables'
  // 12 bits, and the live drift as the adder forms it
  output logic signed [11:0] drift,
  output logic signed [14:0] live_drift,
  output logic [4:0]         state
);

  localparam logic [4:0] IDLE         = 5'd0;
  localparam logic [4:0] PRESET       = 5'd23;
  localparam logic [4:0] PRESET_STEP  = 5'd25;
  localparam logic [4:0] PRESET_DRIFT = 5'd26;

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

  // The preset's level in half LSB, as the stored integrator
  localparam logic signed [14:0] LEVEL_HIGH = 15'sd894;
  localparam logic signed [14:0] LEVEL_LOW  = 15'sd128;
  localparam logic signed [14:0] LEVEL_TOP  = 15'sd1022;
  localparam logic signed [11:0] DRIFT_MAX  = 12'sd2047;

  logic               state_clk;
  logic               drift_clk;
  logic               anchor_clk;
  logic               level_clk;
  logic               flags_clk;

  // Level of a preset in half LSB: a 10-bit stored integrator plus twice the 12-bit offset and
  // drift, which reach 9,211, and the band steps then walk it back inside 0 to 1,022
  logic signed [14:0] level;
  logic [4:0]         level_band;

  // Anchor in whole LSB: the landed integrator less a drift of at most 2,047 LSB, so -2,047 to
  // 2,558, moved by band steps that the integrator's shifts cancel
  logic signed [12:0] anchor;
  logic [1:0]         landing;
  logic               record_pending;

  logic               level_high;
  logic               level_low;
  logic               walk_faster;
  logic               walk_slower;
  logic signed [14:0] level_clamped;
  logic [8:0]         integer_part;
  logic               capture;
  logic               stall;
  logic               step_faster;
  logic               step_slower;
  logic signed [14:0] addend_a;
  logic signed [14:0] addend_b;
  logic               subtract;
  logic signed [14:0] sum;
  logic signed [11:0] drift_saturated;

  assign presetting   = state != IDLE;
  assign integer_part = integ[18:10];

  // Walk the preset's level one band a cycle while it is outside the thresholds, on the same
  // tests as drift tracking, so that a preset never lands where tracking steps at once. Band 0
  // has no faster step and band 31 no slower one, and both read as a step of 0.
  assign level_high    = level >= LEVEL_HIGH;
  assign level_low     = level < LEVEL_LOW;
  assign step_index    = (state == PRESET_STEP) ? (level_high ? level_band - 5'd1 : level_band)
                                                : (integ[18] ? band - 5'd1 : band);
  assign walk_faster   = state == PRESET_STEP && !stall && level_high && port_step != 9'd0;
  assign walk_slower   = state == PRESET_STEP && !stall && level_low && port_step != 9'd0;
  assign level_clamped = (level < 0) ? 15'sd0 : ((level > LEVEL_TOP) ? LEVEL_TOP : level);

  // Share one adder. A landing moves the anchor, a capture or an idle cycle forms the live
  // drift, and the preset takes the cycles that are left, so it stalls while the others run.
  assign capture = (record_drift || record_pending) && landing == LAND_NONE;
  assign stall   = landing != LAND_NONE || record_drift || record_pending;

  always_comb begin
    addend_a = 15'(anchor);
    addend_b = 15'(port_step);
    subtract = 1'b0;
    case (landing)
      LAND_FASTER: subtract = 1'b1;
      LAND_SLOWER: ;
      LAND_PRESET: begin
        addend_a = level_clamped >>> 1;
        addend_b = 15'(drift);
        subtract = 1'b1;
      end
      default:
        if (stall) begin
          addend_a = $signed({6'b0, integer_part});
          addend_b = 15'(anchor);
          subtract = 1'b1;
        end else if (state == PRESET) begin
          addend_a = $signed({5'b0, port_integ});
          addend_b = 15'(port_offset) <<< 1;
        end else if (state == PRESET_DRIFT) begin
          addend_a = level;
          addend_b = 15'(drift) <<< 1;
        end else if (state == PRESET_STEP) begin
          addend_a = level;
          addend_b = $signed({5'b0, port_step, 1'b0});
          subtract = level_high;
        end else begin
          addend_a = $signed({6'b0, integer_part});
          addend_b = 15'(anchor);
          subtract = 1'b1;
        end
    endcase
    sum = addend_a + (subtract ? ~addend_b : addend_b) + 15'(subtract);
  end

  assign live_drift      = sum;
  assign drift_saturated = (sum > 15'(DRIFT_MAX)) ? DRIFT_MAX : ((sum < -15'(DRIFT_MAX)) ? -DRIFT_MAX : 12'(sum));

  always_comb begin
    preset_done = active && state == PRESET_STEP && !stall && !hop && !walk_faster && !walk_slower;

    // Step to the faster band and take its step off the integrator, or the other way
    step_faster = drift_allowed && integer_part >= DRIFT_HIGH && port_step != 9'd0;
    step_slower = drift_allowed && integer_part < DRIFT_LOW && port_step != 9'd0;
    drift_step  = step_faster || step_slower;

    // Superset of a step from the registers alone, for the command gate
    drift_near = drift_armed && (integer_part >= DRIFT_HIGH || integer_part < DRIFT_LOW) && port_step != 9'd0;

    band_request         = preset_done || drift_step;
    band_request_value   = preset_done ? level_band : (step_faster ? band - 5'd1 : band + 5'd1);
    jump_request         = preset_done;
    jump_request_value   = {level_clamped[9:0], 9'b0};
    adjust_request       = drift_step;
    adjust_request_value = step_faster ? -$signed({1'b0, port_step, 10'b0}) : $signed({1'b0, port_step, 10'b0});
  end

  shevrin_clock_gate state_gate (
    .clk       (clk_inverted),
    .enable    (start || preset_start || presetting),
    .gated_clk (state_clk)
  );

  shevrin_clock_gate drift_gate (
    .clk       (clk_inverted),
    .enable    (start || capture),
    .gated_clk (drift_clk)
  );

  shevrin_clock_gate anchor_gate (
    .clk       (clk_inverted),
    .enable    (landing != LAND_NONE),
    .gated_clk (anchor_clk)
  );

  shevrin_clock_gate level_gate (
    .clk       (clk_inverted),
    .enable    (presetting),
    .gated_clk (level_clk)
  );

  shevrin_clock_gate flags_gate (
    .clk       (clk_inverted),
    .enable    (start || band_request || landing != LAND_NONE || record_drift || record_pending),
    .gated_clk (flags_clk)
  );

  always_ff @(posedge state_clk or negedge reset_n) begin
    if (!reset_n)
      state <= IDLE;
    else if (!active)
      state <= IDLE;
    else if (preset_start || hop)
      state <= PRESET;
    else if (!stall)
      case (state)
        PRESET:       state <= PRESET_DRIFT;
        PRESET_DRIFT: state <= PRESET_STEP;
        PRESET_STEP:  state <= preset_done ? IDLE : PRESET_STEP;
        default:      state <= IDLE;
      endcase
  end

  // Form the preset's level: stored integrator and offset, then the drift, then the walk
  always_ff @(posedge level_clk or negedge reset_n) begin
    if (!reset_n) begin
      level      <= '0;
      level_band <= '0;
    end else if (state == PRESET && !stall) begin
      level      <= sum;
      level_band <= port_band;
    end else if (state == PRESET_DRIFT && !stall) begin
      level <= sum;
    end else if (walk_faster || walk_slower) begin
      level      <= sum;
      level_band <= walk_faster ? level_band - 5'd1 : level_band + 5'd1;
    end
  end

  // Record the drift at a hop or a loss of lock, and clear it at a start
  always_ff @(posedge drift_clk or negedge reset_n) begin
    if (!reset_n)
      drift <= '0;
    else
      drift <= start ? 12'sd0 : drift_saturated;
  end

  // Move the anchor on the edge that the loop takes the jump or the shift
  always_ff @(posedge anchor_clk or negedge reset_n) begin
    if (!reset_n)
      anchor <= '0;
    else
      anchor <= 13'(sum);
  end

  // Hold the landing and a capture that waits for the adder
  always_ff @(posedge flags_clk or negedge reset_n) begin
    if (!reset_n) begin
      landing        <= LAND_NONE;
      record_pending <= 1'b0;
    end else if (!active) begin
      landing        <= LAND_NONE;
      record_pending <= 1'b0;
    end else begin
      landing        <= preset_done ? LAND_PRESET : (step_faster ? LAND_FASTER : (step_slower ? LAND_SLOWER : LAND_NONE));
      record_pending <= (record_drift || record_pending) && !capture;
    end
  end

endmodule

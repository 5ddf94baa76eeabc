// Register file and calibration tables

module shevrin_registers (
  input  logic               clk_ref,
  input  logic               clk_inverted,
  input  logic               reset_n,
  input  logic [3:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  input  logic               reg_we,
  output logic [15:0]        reg_rdata,

  output logic [4:0]         control,
  output logic               auto_mode,
  output logic [3:0]         target_n,
  output logic [3:0]         n_sel,
  output logic [1:0]         crange,
  output logic [4:0]         band,
  output logic [7:0]         gain,
  output logic [7:0]         kp,
  output logic [3:0]         kshift,
  output logic [5:0]         saturation,
  output logic [14:0]        settle_wait,

  // Updates from the sequence, which take priority over the register port
  input  logic               crange_load,
  input  logic [1:0]         crange_value,
  input  logic               band_load,
  input  logic [4:0]         band_value,
  input  logic               n_load,
  input  logic [3:0]         n_value,
  input  logic               gain_load,
  input  logic [7:0]         gain_value,
  input  logic               sequence_moves,

  // Table writes at the N under calibration
  input  logic [2:0]         cal_index,
  input  logic               band_write,
  input  logic [4:0]         band_entry,
  input  logic               integ_write,
  input  logic [18:0]        integ_entry,
  input  logic               gain_write,
  input  logic [7:0]         gain_entry,
  input  logic [3:0]         step_write,
  input  logic [8:0]         step_entry,
  input  logic               offset_write,
  input  logic signed [23:0] offset_entry,
  input  logic               offset_clear,

  // Table port shared by calibration, preset, drift tracking and manual presets
  input  logic [2:0]         port_index,
  output logic [4:0]         port_band,
  output logic [18:0]        port_integ,
  output logic [7:0]         port_gain,
  output logic [8:0]         port_down,
  output logic [8:0]         port_up,
  output logic [8:0]         port_far_down,
  output logic [8:0]         port_far_up,
  output logic signed [23:0] port_offset,

  // Read-back
  input  logic [4:0]         state,
  input  logic [5:0]         fail_mask,
  input  logic               lost,
  input  logic               cal_fail,
  input  logic               cal_done,
  input  logic               locked,
  input  logic signed [23:0] drift,
  input  logic signed [23:0] live_drift,
  input  logic [12:0]        count,
  input  logic [8:0]         fine,
  input  logic [18:0]        integ,
  input  logic signed [7:0]  last_code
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

  // Items behind the view register
  localparam logic [3:0] VIEW_FINE     = 4'd0;
  localparam logic [3:0] VIEW_STATUS   = 4'd1;
  localparam logic [3:0] VIEW_WAIT     = 4'd2;
  localparam logic [3:0] VIEW_DOWN     = 4'd3;
  localparam logic [3:0] VIEW_UP       = 4'd4;
  localparam logic [3:0] VIEW_DRIFT    = 4'd5;
  localparam logic [3:0] VIEW_LIVE     = 4'd6;
  localparam logic [3:0] VIEW_COUNT    = 4'd7;
  localparam logic [3:0] VIEW_FAR_DOWN = 4'd8;
  localparam logic [3:0] VIEW_FAR_UP   = 4'd9;

  localparam logic [5:0]  SATURATION_MAX = 6'd56;
  localparam logic [18:0] INTEG_CENTRE   = 19'd262144;

  logic [3:0]         table_select;
  logic [3:0]         view;
  logic [4:0]         table_band [6];
  logic [18:0]        table_integ [6];
  logic [7:0]         table_gain [6];
  logic [8:0]         table_down [6];
  logic [8:0]         table_up [6];
  logic [8:0]         table_far_down [6];
  logic [8:0]         table_far_up [6];
  logic signed [23:0] table_offset [6];

  logic               fields_clk;
  logic               moved_clk;
  logic [2:0]         select_index;
  logic               step_view;
  logic [3:0]         written_n;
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

  assign written_n    = clamp_n(reg_wdata);
  assign select_index = 3'(table_select - 4'd5);

  // Decode a write of a band step behind the view register
  assign step_view = reg_addr == ADDR_VIEW && reg_wdata[15];

  // Fields that only the register port writes
  shevrin_clock_gate fields_gate (
    .clk       (clk_inverted),
    .enable    (reg_we),
    .gated_clk (fields_clk)
  );

  always_ff @(posedge fields_clk or negedge reset_n) begin
    if (!reset_n) begin
      control      <= '0;
      auto_mode    <= 1'b0;
      target_n     <= 4'd10;
      table_select <= 4'd5;
      kp           <= 8'd23;
      kshift       <= 4'd7;
      saturation   <= 6'd32;
      view         <= VIEW_FINE;
      settle_wait  <= 15'd2048;
    end else begin
      case (reg_addr)
        ADDR_CTRL: begin
          control   <= reg_wdata[4:0];
          auto_mode <= reg_wdata[8];
        end
        ADDR_NDIV: target_n <= written_n;
        ADDR_TSEL: table_select <= written_n;
        ADDR_KP: begin
          kp     <= reg_wdata[7:0];
          kshift <= reg_wdata[11:8];
        end
        ADDR_SAT: saturation <= reg_wdata[5:0] > SATURATION_MAX ? SATURATION_MAX : reg_wdata[5:0];
        ADDR_VIEW:
          if (!reg_wdata[15])
            view <= reg_wdata[3:0];
          else if (view == VIEW_WAIT)
            settle_wait <= reg_wdata[14:0];
        default: ;
      endcase
    end
  end

  // Fields that the sequence also moves
  shevrin_clock_gate moved_gate (
    .clk       (clk_inverted),
    .enable    (reg_we || sequence_moves),
    .gated_clk (moved_clk)
  );

  always_ff @(posedge moved_clk or negedge reset_n) begin
    if (!reset_n) begin
      n_sel  <= 4'd10;
      crange <= '0;
      band   <= 5'd16;
      gain   <= 8'd64;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          ADDR_NDIV:
            if (!auto_mode)
              n_sel <= written_n;
          ADDR_RANGE: crange <= reg_wdata[1:0];
          ADDR_BAND:  band <= reg_wdata[4:0];
          ADDR_PRESET:
            if (!auto_mode) begin
              band <= port_band;
              gain <= port_gain;
            end
          default: ;
        endcase
      end
      if (crange_load)
        crange <= crange_value;
      if (band_load)
        band <= band_value;
      if (n_load)
        n_sel <= n_value;
      if (gain_load)
        gain <= gain_value;
    end
  end

  // Gate every field of every entry on its own writes, so that a field needs no hold path.
  // Calibration writes after the register port and wins.
  for (genvar k = 0; k < 6; k++) begin : entry
    logic       port_write;
    logic       cal_write;
    logic [8:0] field_write;
    logic [8:0] field_clk;

    assign port_write = reg_we && select_index == 3'(k);
    assign cal_write  = cal_index == 3'(k);

    // Decode the writes of each field
    assign field_write[0] = (port_write && reg_addr == ADDR_TBAND) || (cal_write && band_write);
    assign field_write[1] = (port_write && reg_addr == ADDR_TINTEG) || (cal_write && integ_write);
    assign field_write[2] = (port_write && reg_addr == ADDR_TFRAC) || (cal_write && integ_write);
    assign field_write[3] = (port_write && reg_addr == ADDR_TGAIN) || (cal_write && gain_write);
    assign field_write[4] = (port_write && step_view && view == VIEW_DOWN) || (cal_write && step_write[0]);
    assign field_write[5] = (port_write && step_view && view == VIEW_UP) || (cal_write && step_write[1]);
    assign field_write[6] = (port_write && step_view && view == VIEW_FAR_DOWN) || (cal_write && step_write[2]);
    assign field_write[7] = (port_write && step_view && view == VIEW_FAR_UP) || (cal_write && step_write[3]);
    assign field_write[8] = offset_clear || (cal_write && offset_write);

    for (genvar f = 0; f < 9; f++) begin : field
      shevrin_clock_gate gate (
        .clk       (clk_inverted),
        .enable    (field_write[f]),
        .gated_clk (field_clk[f])
      );
    end

    always_ff @(posedge field_clk[0] or negedge reset_n) begin
      if (!reset_n)
        table_band[k] <= 5'd16;
      else
        table_band[k] <= (cal_write && band_write) ? band_entry : reg_wdata[4:0];
    end

    always_ff @(posedge field_clk[1] or negedge reset_n) begin
      if (!reset_n)
        table_integ[k][18:10] <= INTEG_CENTRE[18:10];
      else
        table_integ[k][18:10] <= (cal_write && integ_write) ? integ_entry[18:10] : reg_wdata[8:0];
    end

    always_ff @(posedge field_clk[2] or negedge reset_n) begin
      if (!reset_n)
        table_integ[k][9:0] <= INTEG_CENTRE[9:0];
      else
        table_integ[k][9:0] <= (cal_write && integ_write) ? integ_entry[9:0] : reg_wdata[9:0];
    end

    always_ff @(posedge field_clk[3] or negedge reset_n) begin
      if (!reset_n)
        table_gain[k] <= 8'd64;
      else
        table_gain[k] <= (cal_write && gain_write) ? gain_entry : reg_wdata[7:0];
    end

    always_ff @(posedge field_clk[4] or negedge reset_n) begin
      if (!reset_n)
        table_down[k] <= '0;
      else
        table_down[k] <= (cal_write && step_write[0]) ? step_entry : reg_wdata[8:0];
    end

    always_ff @(posedge field_clk[5] or negedge reset_n) begin
      if (!reset_n)
        table_up[k] <= '0;
      else
        table_up[k] <= (cal_write && step_write[1]) ? step_entry : reg_wdata[8:0];
    end

    always_ff @(posedge field_clk[6] or negedge reset_n) begin
      if (!reset_n)
        table_far_down[k] <= '0;
      else
        table_far_down[k] <= (cal_write && step_write[2]) ? step_entry : reg_wdata[8:0];
    end

    always_ff @(posedge field_clk[7] or negedge reset_n) begin
      if (!reset_n)
        table_far_up[k] <= '0;
      else
        table_far_up[k] <= (cal_write && step_write[3]) ? step_entry : reg_wdata[8:0];
    end

    always_ff @(posedge field_clk[8] or negedge reset_n) begin
      if (!reset_n)
        table_offset[k] <= '0;
      else
        table_offset[k] <= offset_clear ? 24'sd0 : offset_entry;
    end
  end

  // Read the shared port
  assign port_band     = table_band[port_index];
  assign port_integ    = table_integ[port_index];
  assign port_gain     = table_gain[port_index];
  assign port_down     = table_down[port_index];
  assign port_up       = table_up[port_index];
  assign port_far_down = table_far_down[port_index];
  assign port_far_up   = table_far_up[port_index];
  assign port_offset   = table_offset[port_index];

  // Read back
  always_comb begin
    case (view)
      VIEW_FINE:     view_value = {7'b0, fine};
      VIEW_STATUS:   view_value = {1'b0, fail_mask, lost, cal_fail, cal_done, locked, state};
      VIEW_WAIT:     view_value = {1'b0, settle_wait};
      VIEW_DOWN:     view_value = {7'b0, table_down[select_index]};
      VIEW_UP:       view_value = {7'b0, table_up[select_index]};
      VIEW_DRIFT:    view_value = 16'(drift >>> 10);
      VIEW_LIVE:     view_value = 16'(live_drift >>> 10);
      VIEW_COUNT:    view_value = {3'b0, count};
      VIEW_FAR_DOWN: view_value = {7'b0, table_far_down[select_index]};
      VIEW_FAR_UP:   view_value = {7'b0, table_far_up[select_index]};
      default:       view_value = '0;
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

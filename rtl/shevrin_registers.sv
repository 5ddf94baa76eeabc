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
  output logic [1:0]         crange_word,
  output logic [4:0]         band_word,
  output logic [7:0]         gain,
  output logic [7:0]         kp,
  output logic [3:0]         kshift,
  output logic [5:0]         saturation,
  output logic [14:0]        settle_wait,
  output logic [2:0]         select_index,
  output logic [4:0]         step_select,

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
  input  logic [9:0]         integ_entry,
  input  logic               gain_write,
  input  logic [7:0]         gain_entry,
  input  logic               offset_write,
  input  logic signed [11:0] offset_entry,
  input  logic               tables_clear,

  // Band step writes from the band search
  input  logic               step_write,
  input  logic [4:0]         step_write_index,
  input  logic [8:0]         step_entry,

  // Read ports shared by calibration, the presets, drift tracking and the read-back
  input  logic [2:0]         port_index,
  output logic [4:0]         port_band,
  output logic [9:0]         port_integ,
  output logic [7:0]         port_gain,
  output logic signed [11:0] port_offset,
  input  logic [4:0]         step_index,
  output logic [8:0]         port_step,

  // Read-back
  input  logic [4:0]         state,
  input  logic [5:0]         fail_mask,
  input  logic               lost,
  input  logic               cal_fail,
  input  logic               cal_done,
  input  logic               locked,
  input  logic signed [11:0] drift,
  input  logic signed [14:0] live_drift,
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
  localparam logic [3:0] ADDR_TSTEP  = 4'h7;
  localparam logic [3:0] ADDR_TGAIN  = 4'h8;
  localparam logic [3:0] ADDR_KP     = 4'h9;
  localparam logic [3:0] ADDR_SAT    = 4'hA;
  localparam logic [3:0] ADDR_PRESET = 4'hB;
  localparam logic [3:0] ADDR_VIEW   = 4'hC;
  localparam logic [3:0] ADDR_CODE   = 4'hD;
  localparam logic [3:0] ADDR_INTEG  = 4'hE;

  // Items behind the view register
  localparam logic [3:0] VIEW_FINE   = 4'd0;
  localparam logic [3:0] VIEW_STATUS = 4'd1;
  localparam logic [3:0] VIEW_WAIT   = 4'd2;
  localparam logic [3:0] VIEW_DRIFT  = 4'd5;
  localparam logic [3:0] VIEW_LIVE   = 4'd6;
  localparam logic [3:0] VIEW_COUNT  = 4'd7;

  localparam logic [5:0] SATURATION_MAX = 6'd56;
  localparam logic [4:0] BAND_RESET     = 5'd16;
  localparam logic [9:0] INTEG_CENTRE   = 10'd512;
  localparam logic [7:0] GAIN_RESET     = 8'd64;

  // One step a band pair, step k between band k and band k + 1, so band 31 has none
  localparam int STEPS = 31;

  logic [3:0]         table_select;
  logic [3:0]         view;

  // Tables of each N: the band code, the integrator's top 10 bits in half LSB (hops land within
  // 0.07 us of those from all 19), g as the filter takes it, and the drift record of the N's
  // last rerun in whole LSB (the correction C negated), in the record's own 12 bits. Each entry
  // is held as its difference (XOR) from the reset value, because the kit's latch has only a clear.
  logic [4:0]         table_band [6];
  logic [9:0]         table_integ [6];
  logic [7:0]         table_gain [6];
  logic signed [11:0] table_offset [6];

  // Band steps in fine LSB, 9 bits because a step reaches 350 LSB at the slow corner
  logic [8:0]         steps [STEPS];

  logic               fields_clk;
  logic               moved_clk;
  logic               moved_enable;
  logic [3:0]         n_sel_next;
  logic [1:0]         crange_next;
  logic [4:0]         band_next;
  logic [7:0]         gain_next;
  logic [3:0]         written_n;
  logic               port_table_write;
  logic               cal_table_write;
  logic [2:0]         write_index;
  logic [3:0]         field_load;
  logic [4:0]         band_bus;
  logic [9:0]         integ_bus;
  logic [7:0]         gain_bus;
  logic signed [11:0] offset_bus;
  logic               port_step_write;
  logic [4:0]         step_bus_index;
  logic [8:0]         step_bus;
  logic               table_bus_clk;
  logic               step_bus_clk;
  logic [4:0]         band_held;
  logic [9:0]         integ_held;
  logic [7:0]         gain_held;
  logic signed [11:0] offset_held;
  logic [8:0]         step_held;
  logic [34:0]        entry_word [6];
  logic [34:0]        entry_low;
  logic [34:0]        port_word;
  logic [71:0]        step_quarter;
  logic [17:0]        step_half;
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
      step_select  <= '0;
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
        ADDR_TSTEP:
          if (!reg_wdata[15])
            step_select <= reg_wdata[4:0];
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
  assign moved_enable = reg_we || sequence_moves;

  shevrin_clock_gate moved_gate (
    .clk       (clk_inverted),
    .enable    (moved_enable),
    .gated_clk (moved_clk)
  );

  always_comb begin
    n_sel_next  = n_sel;
    crange_next = crange;
    band_next   = band;
    gain_next   = gain;
    if (reg_we) begin
      case (reg_addr)
        ADDR_NDIV:
          if (!auto_mode)
            n_sel_next = written_n;
        ADDR_RANGE: crange_next = reg_wdata[1:0];
        ADDR_BAND:  band_next = reg_wdata[4:0];
        ADDR_PRESET:
          if (!auto_mode) begin
            band_next = port_band;
            gain_next = port_gain;
          end
        default: ;
      endcase
    end
    if (crange_load)
      crange_next = crange_value;
    if (band_load)
      band_next = band_value;
    if (n_load)
      n_sel_next = n_value;
    if (gain_load)
      gain_next = gain_value;
  end

  always_ff @(posedge moved_clk or negedge reset_n) begin
    if (!reset_n) begin
      n_sel  <= 4'd10;
      crange <= '0;
      band   <= 5'd16;
      gain   <= 8'd64;
    end else begin
      n_sel  <= n_sel_next;
      crange <= crange_next;
      band   <= band_next;
      gain   <= gain_next;
    end
  end

  // Drive the DCO's range and band from copies on the ungated reference. They leave the logic
  // 2.5 ns before the rising edge, and the moved group's gate and fan-out alone took 0.2 ns more
  // than that at the slow corner.
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      crange_word <= '0;
      band_word   <= 5'd16;
    end else if (moved_enable) begin
      crange_word <= crange_next;
      band_word   <= band_next;
    end
  end

  // Steer the one table write port. Calibration takes the port over the register port, whose
  // table write in the same cycle is lost.
  assign cal_table_write  = band_write || integ_write || gain_write || offset_write;
  assign port_table_write = reg_we && !cal_table_write
                            && (reg_addr == ADDR_TBAND || reg_addr == ADDR_TINTEG || reg_addr == ADDR_TGAIN);
  assign write_index      = cal_table_write ? cal_index : select_index;

  // Decode the fields written, one bus a field for every entry
  assign field_load[0] = band_write || (port_table_write && reg_addr == ADDR_TBAND);
  assign field_load[1] = integ_write || (port_table_write && reg_addr == ADDR_TINTEG);
  assign field_load[2] = gain_write || (port_table_write && reg_addr == ADDR_TGAIN);
  assign field_load[3] = offset_write;

  assign band_bus   = band_write ? band_entry : reg_wdata[4:0];
  assign integ_bus  = integ_write ? integ_entry : reg_wdata[9:0];
  assign gain_bus   = gain_write ? gain_entry : reg_wdata[7:0];
  assign offset_bus = tables_clear ? 12'sd0 : offset_entry;

  // Hold the tables and band steps in latches. Each bus is registered on the falling edge of its
  // write, and the field's gated clock keeps the entry's latches open from that edge to the next
  // rising edge. The registered bus settles within a flop's delay of the opening, half a cycle
  // before the close, and changes again only at a falling edge, half a cycle after it. Readers
  // sample on falling edges only, and the old bus that a latch passes as it opens is a hold path
  // like any flop's output.
  shevrin_clock_gate table_bus_gate (
    .clk       (clk_inverted),
    .enable    (cal_table_write || port_table_write || tables_clear),
    .gated_clk (table_bus_clk)
  );

  always_ff @(posedge table_bus_clk or negedge reset_n) begin
    if (!reset_n) begin
      band_held   <= '0;
      integ_held  <= '0;
      gain_held   <= '0;
      offset_held <= '0;
    end else begin
      band_held   <= band_bus ^ BAND_RESET;
      integ_held  <= integ_bus ^ INTEG_CENTRE;
      gain_held   <= gain_bus ^ GAIN_RESET;
      offset_held <= offset_bus;
    end
  end

  // Gate every field of every entry on its own writes
  for (genvar k = 0; k < 6; k++) begin : entry
    logic       hit;
    logic [3:0] field_write;
    logic [3:0] field_clk;

    assign hit         = write_index == 3'(k);
    assign field_write = {tables_clear || (hit && field_load[3]), hit ? field_load[2:0] : 3'b000};

    for (genvar f = 0; f < 4; f++) begin : field
      shevrin_clock_gate gate (
        .clk       (clk_inverted),
        .enable    (field_write[f]),
        .gated_clk (field_clk[f])
      );
    end

    shevrin_latch #(.WIDTH(5)) band_latch (
      .gate (field_clk[0]), .reset_n, .d (band_held), .q (table_band[k])
    );

    shevrin_latch #(.WIDTH(10)) integ_latch (
      .gate (field_clk[1]), .reset_n, .d (integ_held), .q (table_integ[k])
    );

    shevrin_latch #(.WIDTH(8)) gain_latch (
      .gate (field_clk[2]), .reset_n, .d (gain_held), .q (table_gain[k])
    );

    shevrin_latch #(.WIDTH(12)) offset_latch (
      .gate (field_clk[3]), .reset_n, .d (offset_held), .q (table_offset[k])
    );
  end

  // Steer the band step write port, the band search over the register port
  assign port_step_write = reg_we && reg_addr == ADDR_TSTEP && reg_wdata[15] && !step_write;
  assign step_bus_index  = step_write ? step_write_index : step_select;
  assign step_bus        = tables_clear ? 9'd0 : (step_write ? step_entry : reg_wdata[8:0]);

  shevrin_clock_gate step_bus_gate (
    .clk       (clk_inverted),
    .enable    (tables_clear || step_write || port_step_write),
    .gated_clk (step_bus_clk)
  );

  always_ff @(posedge step_bus_clk or negedge reset_n) begin
    if (!reset_n)
      step_held <= '0;
    else
      step_held <= step_bus;
  end

  for (genvar k = 0; k < STEPS; k++) begin : band_step
    logic step_clk;

    shevrin_clock_gate gate (
      .clk       (clk_inverted),
      .enable    (tables_clear || ((step_write || port_step_write) && step_bus_index == 5'(k))),
      .gated_clk (step_clk)
    );

    shevrin_latch #(.WIDTH(9)) step_latch (
      .gate (step_clk), .reset_n, .d (step_held), .q (steps[k])
    );
  end

  // Read the shared ports through the kit's four-way multiplexer cells. The table index never
  // passes 5, so entries 4 and 5 are told apart by its low bit alone.
  for (genvar k = 0; k < 6; k++) begin : entry_read
    assign entry_word[k] = {table_band[k], table_integ[k], table_gain[k], table_offset[k]};
  end

  shevrin_mux4 #(.WIDTH(35)) entry_mux (
    .select (port_index[1:0]),
    .d0 (entry_word[0]), .d1 (entry_word[1]), .d2 (entry_word[2]), .d3 (entry_word[3]),
    .q (entry_low)
  );

  assign port_word   = port_index[2] ? (port_index[0] ? entry_word[5] : entry_word[4]) : entry_low;
  assign port_band   = port_word[34:30] ^ BAND_RESET;
  assign port_integ  = port_word[29:20] ^ INTEG_CENTRE;
  assign port_gain   = port_word[19:12] ^ GAIN_RESET;
  assign port_offset = port_word[11:0];

  // Read band 31's missing step as zero
  for (genvar k = 0; k < 8; k++) begin : step_read
    logic [8:0] last;

    if (k == 7)
      assign last = '0;
    else
      assign last = steps[4 * k + 3];

    shevrin_mux4 #(.WIDTH(9)) quarter_mux (
      .select (step_index[1:0]),
      .d0 (steps[4 * k]), .d1 (steps[4 * k + 1]), .d2 (steps[4 * k + 2]), .d3 (last),
      .q (step_quarter[9 * k +: 9])
    );
  end

  for (genvar k = 0; k < 2; k++) begin : step_half_read
    shevrin_mux4 #(.WIDTH(9)) half_mux (
      .select (step_index[3:2]),
      .d0 (step_quarter[36 * k +: 9]), .d1 (step_quarter[36 * k + 9 +: 9]),
      .d2 (step_quarter[36 * k + 18 +: 9]), .d3 (step_quarter[36 * k + 27 +: 9]),
      .q (step_half[9 * k +: 9])
    );
  end

  assign port_step = step_index[4] ? step_half[17:9] : step_half[8:0];

  // Read back the table words through the shared ports, so that a read sees the N and the
  // band that the ports serve at the time
  always_comb begin
    case (view)
      VIEW_FINE:   view_value = {7'b0, fine};
      VIEW_STATUS: view_value = {1'b0, fail_mask, lost, cal_fail, cal_done, locked, state};
      VIEW_WAIT:   view_value = {1'b0, settle_wait};
      VIEW_DRIFT:  view_value = 16'(drift);
      VIEW_LIVE:   view_value = 16'(live_drift);
      VIEW_COUNT:  view_value = {3'b0, count};
      default:     view_value = '0;
    endcase

    case (reg_addr)
      ADDR_CTRL:   read_value = {7'b0, auto_mode, cal_fail, cal_done, locked, control};
      ADDR_NDIV:   read_value = {12'b0, target_n};
      ADDR_RANGE:  read_value = {14'b0, crange};
      ADDR_BAND:   read_value = {11'b0, band};
      ADDR_TSEL:   read_value = {12'b0, table_select};
      ADDR_TBAND:  read_value = {11'b0, port_band};
      ADDR_TINTEG: read_value = {6'b0, port_integ};
      ADDR_TSTEP:  read_value = {7'b0, port_step};
      ADDR_TGAIN:  read_value = {8'b0, port_gain};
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

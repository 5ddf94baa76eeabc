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
  localparam logic [3:0] ADDR_FINE   = 4'hC;
  localparam logic [3:0] ADDR_CODE   = 4'hD;
  localparam logic [3:0] ADDR_INTEG  = 4'hE;
  localparam logic [3:0] ADDR_IFRAC  = 4'hF;

  localparam logic [5:0] SATURATION_MAX = 6'd56;

  logic [1:0]        reset_sync;
  logic              reset_n;
  logic [7:0]        control;
  logic              div_run;
  logic              loop_run;
  logic [3:0]        table_select;
  logic [4:0]        table_band [5:0];
  logic [18:0]       table_integ [5:0];
  logic [7:0]        table_gain [5:0];
  logic [7:0]        gain;
  logic [7:0]        kp;
  logic [3:0]        kshift;
  logic [5:0]        saturation;
  logic              preset;
  logic [11:0]       tdc_capture;
  logic signed [7:0] code;
  logic signed [7:0] linear_code;
  logic signed [7:0] last_code;
  logic [18:0]       integ;
  logic [8:0]        fine;
  logic [2:0]        table_index;
  logic [2:0]        n_index;
  logic [15:0]       read_value;

  // Clamp a written N into 5 to 10
  function automatic logic [3:0] clamp_n(input logic [15:0] value);
    if (value < 16'd5)
      return 4'd5;
    else if (value > 16'd10)
      return 4'd10;
    else
      return value[3:0];
  endfunction

  // Synchronise the reset release to the falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Control bits; the sequencer will drive locked, cal_done and cal_fail
  assign bias_en  = control[0];
  assign dco_en   = control[1];
  assign settle   = control[2];
  assign div_run  = control[3];
  assign loop_run = control[4];
  assign locked   = control[5];
  assign cal_done = control[6];
  assign cal_fail = control[7];

  assign table_index = 3'(table_select - 4'd5);
  assign n_index     = 3'(n_sel - 4'd5);
  assign preset      = reg_we && reg_addr == ADDR_PRESET;

  // Write the registers
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      control      <= '0;
      n_sel        <= 4'd10;
      crange       <= '0;
      band         <= 5'd16;
      table_select <= 4'd5;
      gain         <= 8'd64;
      kp           <= 8'd23;
      kshift       <= 4'd7;
      saturation   <= 6'd32;
      for (int k = 0; k < 6; k++) begin
        table_band[k]  <= 5'd16;
        table_integ[k] <= 19'd262144;
        table_gain[k]  <= 8'd64;
      end
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:   control <= reg_wdata[7:0];
        ADDR_NDIV:   n_sel <= clamp_n(reg_wdata);
        ADDR_RANGE:  crange <= reg_wdata[1:0];
        ADDR_BAND:   band <= reg_wdata[4:0];
        ADDR_TSEL:   table_select <= clamp_n(reg_wdata);
        ADDR_TBAND:  table_band[table_index] <= reg_wdata[4:0];
        ADDR_TINTEG: table_integ[table_index][18:10] <= reg_wdata[8:0];
        ADDR_TFRAC:  table_integ[table_index][9:0] <= reg_wdata[9:0];
        ADDR_TGAIN:  table_gain[table_index] <= reg_wdata[7:0];
        ADDR_KP: begin
          kp     <= reg_wdata[7:0];
          kshift <= reg_wdata[11:8];
        end
        ADDR_SAT:    saturation <= reg_wdata[5:0] > SATURATION_MAX ? SATURATION_MAX : reg_wdata[5:0];
        ADDR_PRESET: begin
          band <= table_band[n_index];
          gain <= table_gain[n_index];
        end
        default: ;
      endcase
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
    .tdc_q       (tdc_capture),
    .saturation  (saturation),
    .code        (code),
    .linear_code (linear_code)
  );

  shevrin_loop_filter filter (
    .clk_ref     (clk_ref),
    .reset_n     (reset_n),
    .run         (loop_run),
    .load        (preset),
    .load_value  (table_integ[n_index]),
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

  // Release the divider on the rising edge, so it starts on a reference edge
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= div_run;
  end

  // Read back
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   read_value = {8'b0, control};
      ADDR_NDIV:   read_value = {12'b0, n_sel};
      ADDR_RANGE:  read_value = {14'b0, crange};
      ADDR_BAND:   read_value = {11'b0, band};
      ADDR_TSEL:   read_value = {12'b0, table_select};
      ADDR_TBAND:  read_value = {11'b0, table_band[table_index]};
      ADDR_TINTEG: read_value = {7'b0, table_integ[table_index][18:10]};
      ADDR_TFRAC:  read_value = {6'b0, table_integ[table_index][9:0]};
      ADDR_TGAIN:  read_value = {8'b0, table_gain[table_index]};
      ADDR_KP:     read_value = {4'b0, kshift, kp};
      ADDR_SAT:    read_value = {10'b0, saturation};
      ADDR_PRESET: read_value = {8'b0, gain};
      ADDR_FINE:   read_value = {7'b0, fine};
      ADDR_CODE:   read_value = {{8{last_code[7]}}, last_code};
      ADDR_INTEG:  read_value = {7'b0, integ[18:10]};
      ADDR_IFRAC:  read_value = {6'b0, integ[9:0]};
      default:     read_value = '0;
    endcase
  end

  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule

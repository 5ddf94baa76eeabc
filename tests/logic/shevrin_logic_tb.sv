// Logic bench top

`timescale 1ps/1ps

module shevrin_logic_tb;

  localparam int EDGES = 6;
  localparam int TDC_VALID = 5300;
  localparam int MAX_CYCLES = 600000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] tdc_q = 12'h555;
  logic        div_clk = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, settle, div_rst_n, locked, cal_done, cal_fail;
  logic [1:0]  crange;
  logic [4:0]  band;
  logic [6:0]  fine_t;
  logic [5:0]  fine_b;
  logic [3:0]  n_sel;

  // Staged by the plant each cycle: fall and rise times in ps, edge count, TDC word
  logic [EDGES*32+15:0] stage = 16'h0555;
  logic [11:0]          stage_tdc;
  logic [3:0]           stage_count;
  logic [EDGES*16-1:0]  stage_rise;
  logic [EDGES*16-1:0]  stage_fall;
  logic                 tick = 1'b0;
  logic                 div_release;
  logic [47:0]          status;

  shevrin_ctrl dut (
    .clk_ref, .rst_n, .tdc_q, .div_clk, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bias_en, .dco_en, .settle, .crange, .band, .fine_t, .fine_b, .n_sel, .div_rst_n,
    .locked, .cal_done, .cal_fail
  );

  // The divider hold is a rising-edge flop, and the plant needs the value it will take half a
  // cycle after the falling edge, so its input is read here.
  assign div_release = dut.div_run;

  assign {stage_fall, stage_rise, stage_count, stage_tdc} = stage;

  assign status = {reg_rdata, bias_en, dco_en, settle, crange, band, fine_t, fine_b, n_sel,
                   div_release, div_rst_n, locked, cal_done, cal_fail};

  // Reference clock, falling edges at multiples of 10 ns
  always #5000 clk_ref = ~clk_ref;

  // End a run whose cases never finish, so that it reports instead of hanging
  initial begin
    #(64'(MAX_CYCLES) * 10000);
    $display("logic bench top: stopped after %0d reference cycles", MAX_CYCLES);
    $finish;
  end

  // Hand the settled outputs to the plant just after each falling edge
  always @(negedge clk_ref) begin
    #1 tick = ~tick;
  end

  // Apply what the plant staged, timed from the falling edge
  always @(negedge clk_ref) begin
    #2;
    tdc_q <= #(TDC_VALID - 2) stage_tdc;
    for (int k = 0; k < EDGES; k++) begin
      if (k < stage_count) begin
        div_clk <= #(int'(stage_rise[k*16 +: 16]) - 2) 1'b1;
        div_clk <= #(int'(stage_fall[k*16 +: 16]) - 2) 1'b0;
      end
    end
  end

endmodule

// Reset testbench

`timescale 1ns/1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [11:0] tdc_q = 'x;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, settle, div_rst_n, locked, cal_done, cal_fail;
  logic [1:0]  crange;
  logic [4:0]  band;
  logic [6:0]  fine_t;
  logic [5:0]  fine_b;
  logic [3:0]  n_sel;
  logic [63:0] outputs;
  int          failures = 0;

  shevrin_ctrl dut (
    .clk_ref, .rst_n, .tdc_q, .div_clk(1'b0), .reg_addr(4'h0), .reg_wdata(16'h0), .reg_we(1'b0),
    .reg_rdata, .bias_en, .dco_en, .settle, .crange, .band, .fine_t, .fine_b, .n_sel, .div_rst_n,
    .locked, .cal_done, .cal_fail
  );

  assign outputs = {reg_rdata, bias_en, dco_en, settle, crange, band, fine_t, fine_b, n_sel,
                    div_rst_n, locked, cal_done, cal_fail};

  task automatic check_known(input string when);
    int unknown = 0;
    for (int k = 0; k < 64; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        unknown++;
    $display("%-34s reset_unknowns = %0d", when, unknown);
    if (unknown != 0)
      failures++;
  endtask

  task automatic check_safe(input string when);
    if ({bias_en, dco_en, settle, div_rst_n, locked, cal_done, cal_fail} !== 7'b0) begin
      $display("FAIL  %s: a start-up or status output is not low", when);
      failures++;
    end
  endtask

  initial begin
    // Assert reset with no clock running
    #3 rst_n = 1'b0;
    #1 check_known("asserted, before any clock");
    check_safe("asserted, before any clock");

    // Run the clock in reset, with the TDC inputs unknown
    repeat (4) #5 clk_ref = ~clk_ref;
    check_known("asserted, clock running");

    // Release reset and run on
    rst_n = 1'b1;
    repeat (20) #5 clk_ref = ~clk_ref;
    check_known("released, 10 cycles later");
    check_safe("released, 10 cycles later");

    if (failures == 0)
      $display("ALL PASS");
    else
      $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule

// Co-simulation wrapper

`timescale 1ps/1ps
`include "presets.svh"

`ifndef PRESET_KSHIFT
`define PRESET_KSHIFT 7
`endif
`ifndef PRESET_SATURATION
`define PRESET_SATURATION 32
`endif

module shevrin_cosim (
  input  logic [14:0] from_spice,
  output logic [30:0] to_spice
);

  logic        rst_n, clk_ref, div_clk;
  logic [11:0] tdc_q;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, settle, div_rst_n, locked, cal_done, cal_fail;
  logic [1:0]  crange;
  logic [4:0]  band;
  logic [6:0]  fine_t;
  logic [5:0]  fine_b;
  logic [3:0]  n_sel;
  int unsigned cycle;
  int          trace;

  // The first node of a d_cosim vector is its most significant bit
  assign {rst_n, clk_ref, div_clk, tdc_q} = from_spice;
  assign to_spice = {bias_en, dco_en, settle, crange, band, fine_t, fine_b, n_sel, div_rst_n,
                     locked, cal_done, cal_fail};

  shevrin_ctrl ctrl (.*);

  // Count reference cycles from the reset release
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      cycle <= 0;
    else if (cycle < 32'hffff_ffff)
      cycle <= cycle + 1;
  end

  // Start the bias, write the presets, start the DCO, release the divider, then close the
  // loop. settle stays high, as in the block runs that give the presets. The first write
  // waits for the reset synchroniser.
  always_comb begin
    reg_we = 1'b1;
    reg_addr = 4'h0;
    reg_wdata = '0;
    case (cycle)
      2:  begin reg_addr = 4'h0; reg_wdata = 16'h0005; end
      3:  begin reg_addr = 4'h2; reg_wdata = 16'(`PRESET_RANGE); end
      4:  begin reg_addr = 4'h1; reg_wdata = 16'(`PRESET_N); end
      5:  begin reg_addr = 4'h4; reg_wdata = 16'(`PRESET_N); end
      6:  begin reg_addr = 4'h5; reg_wdata = 16'(`PRESET_BAND); end
      7:  begin reg_addr = 4'h6; reg_wdata = 16'((`PRESET_INTEG) >> 9); end
      9:  begin reg_addr = 4'h8; reg_wdata = 16'(`PRESET_GAIN); end
      10: begin reg_addr = 4'h9; reg_wdata = 16'((`PRESET_KSHIFT << 8) | `PRESET_KP); end
      11: begin reg_addr = 4'hA; reg_wdata = 16'(`PRESET_SATURATION); end
      12: begin reg_addr = 4'hB; end
      13: begin reg_addr = 4'h0; reg_wdata = 16'h0007; end
      `PRESET_LOOP_AT - 2: begin reg_addr = 4'h0; reg_wdata = 16'h000f; end
      `PRESET_LOOP_AT: begin reg_addr = 4'h0; reg_wdata = 16'h001f; end
      default: reg_we = 1'b0;
    endcase
  end

  // Trace the filter once a cycle, so a model run can start from its state
  // Columns: time (ps), cycle, last code (half steps), fine word, integrator (2^-10 LSB)
  initial trace = $fopen("cosim_trace.txt", "w");

  always @(negedge clk_ref) begin
    if (rst_n)
      $fdisplay(trace, "%0d %0d %0d %0d %0d", $time, cycle, ctrl.last_code, ctrl.fine,
                ctrl.integ);
  end

endmodule

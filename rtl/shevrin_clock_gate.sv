// Latch-based clock gate

module shevrin_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic latched;

  // Hold the enable while the clock is high
  always_latch begin
    if (!clk)
      latched <= enable;
  end

  assign gated_clk = clk & latched;
`endif

endmodule

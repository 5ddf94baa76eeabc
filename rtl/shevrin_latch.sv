// Resettable data latch

module shevrin_latch #(
  parameter int WIDTH = 1
) (
  input  logic             gate,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

`ifdef SYNTHESIS
  for (genvar k = 0; k < WIDTH; k++) begin : bit_latch
    sg13g2_dlhrq_1 data_latch (
      .D       (d[k]),
      .GATE    (gate),
      .RESET_B (reset_n),
      .Q       (q[k])
    );
  end
`else
  // Pass the data while the gate is high
  always_latch begin
    if (!reset_n)
      q <= '0;
    else if (gate)
      q <= d;
  end
`endif

endmodule

// Four-way multiplexer

module shevrin_mux4 #(
  parameter int WIDTH = 1
) (
  input  logic [1:0]       select,
  input  logic [WIDTH-1:0] d0,
  input  logic [WIDTH-1:0] d1,
  input  logic [WIDTH-1:0] d2,
  input  logic [WIDTH-1:0] d3,
  output logic [WIDTH-1:0] q
);

`ifdef SYNTHESIS
  // Place the kit's four-way cell, which the flow's area mapping does not pick by itself
  for (genvar k = 0; k < WIDTH; k++) begin : bit_mux
    sg13g2_mux4_1 data_mux (
      .A0 (d0[k]),
      .A1 (d1[k]),
      .A2 (d2[k]),
      .A3 (d3[k]),
      .S0 (select[0]),
      .S1 (select[1]),
      .X  (q[k])
    );
  end
`else
  always_comb begin
    case (select)
      2'd0:    q = d0;
      2'd1:    q = d1;
      2'd2:    q = d2;
      default: q = d3;
    endcase
  end
`endif

endmodule

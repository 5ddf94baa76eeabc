// Co-simulation wrapper testbench

`timescale 1ps/1ps

module cosim_tb;

  localparam int PERIOD = 10000;
  localparam int CYCLES = 200;

  logic        rst_n = 1'b1;
  logic        clk_ref = 1'b1;
  logic        div_clk = 1'b0;
  logic [11:0] tdc_q = 12'h555;
  logic [30:0] to_spice;
  logic [31:0] seed = 32'd20261;
  string       path;
  int          vectors;

  shevrin_cosim wrapper (.from_spice({rst_n, clk_ref, div_clk, tdc_q}), .to_spice);

  always #(PERIOD / 2) clk_ref = ~clk_ref;
  always #1300 div_clk = ~div_clk;

  // Scripted TDC words: a count from a fixed pseudo-random sequence, every seventh with a bubble
  function automatic logic [11:0] taps(input int cycle, input logic [31:0] random);
    logic [11:0] word;
    int count;
    count = int'(random[27:24]) % 13;
    word = 12'((1 << count) - 1);
    if (cycle % 7 == 3 && count > 1 && count < 12)
      word ^= 12'(3 << (count - 2));
    return word ^ 12'h555;
  endfunction

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("FAIL  give +vectors=");
      $finish;
    end
    vectors = $fopen(path, "w");

    // Reset, then release before the first falling edge
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;

    // Record the 31-bit vector once a cycle, after the rising edge that moves div_rst_n
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk_ref);
      #300;
      seed = seed * 32'd1664525 + 32'd1013904223;
      tdc_q = taps(cycle, seed);
      #(PERIOD / 2 + 500);
      $fdisplay(vectors, "%08x", to_spice);
    end
    $fclose(vectors);
    $display("recorded %0d vectors", CYCLES);
    $finish;
  end

endmodule

// Gate-level testbench in lock

`timescale 1ps/1ps

module lock_tb;

  localparam int PERIOD = 10000;

  logic        clk_ref = 1'b1;
  logic        rst_n = 1'b1;
  logic        div_clk = 1'b0;
  logic [11:0] tdc_q = 12'h555;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata;
  wire         bias_en, dco_en, settle, div_rst_n, locked, cal_done, cal_fail;
  wire  [1:0]  crange;
  wire  [4:0]  band;
  wire  [6:0]  fine_t;
  wire  [5:0]  fine_b;
  wire  [3:0]  n_sel;
  string       inputs_path, trace_path, line;
  int          inputs, fields, step, window_start, window_steps;
  int          mismatches, window_mismatches, window_unlocked, first_locked;
  int          value_tdc, value_rises, value_we, value_addr, value_data, value_read;
  int          value_locked, value_band, value_fine_t, value_fine_b;

  shevrin_ctrl dut (.*);

  // Rising edges at whole periods, falling edges half way
  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // Place the divided clock's rising edges evenly before the next falling edge
  task automatic divided_edges(input int count);
    int spacing;
    if (count > 0) begin
      spacing = PERIOD / (count + 1);
      fork
        for (int k = 0; k < count; k++) begin
          #(spacing / 2) div_clk = 1'b1;
          #(spacing - spacing / 2) div_clk = 1'b0;
        end
      join_none
    end
  endtask

  // Compare the outputs with the Python copy once the rising-edge flop has taken div_rst_n
  task automatic compare(input int index, input int expect_locked, input int expect_band,
                         input int expect_fine_t, input int expect_fine_b);
    fork
      begin
        #(PERIOD / 2 + 100);
        if (locked === 1'b1 && first_locked < 0)
          first_locked = index;
        if (locked !== expect_locked[0] || band !== expect_band[4:0] ||
            fine_t !== expect_fine_t[6:0] || fine_b !== expect_fine_b[5:0]) begin
          if (mismatches == 0)
            $display("lock_tb: first mismatch at step %0d: locked %b band %0d fine_t %b fine_b %b, expected %0d %0d %0d %0d",
                     index, locked, band, fine_t, fine_b, expect_locked, expect_band,
                     expect_fine_t, expect_fine_b);
          mismatches++;
          if (index >= window_start - 1)
            window_mismatches++;
        end
        if (index >= window_start - 1 && locked !== 1'b1)
          window_unlocked++;
      end
    join_none
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("trace=%s", trace_path) ||
        !$value$plusargs("window_start=%d", window_start) ||
        !$value$plusargs("window_steps=%d", window_steps)) begin
      $display("FAIL  give +inputs= +trace= +window_start= +window_steps=");
      $finish;
    end
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) begin
      $display("FAIL  cannot open %s", inputs_path);
      $finish;
    end
    mismatches = 0;
    window_mismatches = 0;
    window_unlocked = 0;
    first_locked = -1;

    // Release reset before the first falling edge; the third falling edge is the first step
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    @(negedge clk_ref);
    @(negedge clk_ref);

    step = 0;
    while (step < window_start + window_steps) begin
      if ($fgets(line, inputs) == 0) begin
        $display("FAIL  the inputs end at step %0d, before the window's end", step);
        $finish;
      end
      if (line.len() == 0 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d", value_tdc, value_rises, value_we,
                       value_addr, value_data, value_read, value_locked, value_band,
                       value_fine_t, value_fine_b);
      if (fields != 10) begin
        $display("FAIL  step %0d has %0d fields", step, fields);
        $finish;
      end

      // Trace whole reference cycles from the falling edge that opens the window
      if (step == window_start) begin
        $dumpfile(trace_path);
        $dumpvars(0, dut);
      end

      // Present the inputs of this step just after the last falling edge
      #100;
      reg_we = value_we[0];
      reg_addr = value_we[0] ? 4'(value_addr) : 4'(value_read);
      reg_wdata = 16'(value_data);
      divided_edges(value_rises);

      // The TDC outputs change 300 ps after the rising edge
      @(posedge clk_ref);
      #300 tdc_q = 12'(value_tdc);

      @(negedge clk_ref);
      compare(step, value_locked, value_band, value_fine_t, value_fine_b);
      step++;
      if (step % 10000 == 0)
        $display("lock_tb: step %0d", step);
    end

    // End the trace on the falling edge that closes the window. The outputs seen inside it
    // are those of the steps before, so the last step's own outputs are not compared.
    $display("lock_tb: %0d steps, first locked at step %0d", step, first_locked);
    $display("lock_tb: window of %0d steps from step %0d, %0d ps traced", window_steps,
             window_start, window_steps * PERIOD);
    $display("lock_tb: %0d mismatches with the Python copy, %0d in the window", mismatches,
             window_mismatches);
    $display("lock_tb: %0d steps in the window without lock", window_unlocked);
    $dumpflush;
    $finish;
  end

endmodule

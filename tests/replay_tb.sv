// Replay testbench

`timescale 1ps/1ps

module replay_tb;

  localparam int PERIOD = 10000;

  logic        clk_ref = 1'b1;
  logic        rst_n = 1'b1;
  logic        div_clk = 1'b0;
  logic [11:0] tdc_q = 12'h555;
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
  string       inputs_path, outputs_path, gates_path, line;
  int          inputs, outputs, gates, fields, cycle;
  logic [23:0] field_open;
  logic [30:0] step_open;
  logic [24:0] block_open;
  int          value_tdc, value_rises, value_we, value_addr, value_data, value_read;

  shevrin_ctrl dut (.*);

  // Rising edges at whole periods, falling edges half way
  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // Place the divided clock's rising edges evenly inside the interval before the next falling edge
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

  // Collect the clock gates that are open for the next falling edge
  for (genvar k = 0; k < 6; k++) begin : entry
    for (genvar f = 0; f < 4; f++) begin : field
      assign field_open[k * 4 + f] = dut.registers.entry[k].field[f].gate.enable;
    end
  end

  for (genvar k = 0; k < 31; k++) begin : band_step
    assign step_open[k] = dut.registers.band_step[k].gate.enable;
  end

  assign block_open = {dut.registers.fields_gate.enable, dut.registers.moved_gate.enable,
                       dut.registers.table_bus_gate.enable, dut.registers.step_bus_gate.enable,
                       dut.loop_gain_product.step_gate.enable, dut.loop_gain_product.product_gate.enable,
                       dut.loop_gain_product.kick_gate.enable,
                       dut.band_search.gate.enable, dut.band_search.held_gate.enable,
                       dut.band_search.sums_gate.enable, dut.band_search.spans_gate.enable,
                       dut.gain_cal.gate.enable,
                       dut.drift_tracking.phase_gate.enable, dut.drift_tracking.drift_gate.enable,
                       dut.drift_tracking.anchor_gate.enable,
                       dut.divider.gate.enable, dut.divider.data_gate.enable,
                       dut.divider.divisor_gate.enable, dut.gain_cal.sum_gate.enable,
                       dut.counter.reference_gate.enable, dut.counter.count_gate.enable,
                       dut.counter.divided_gate.enable, dut.command_gate.enable,
                       dut.sequencer.timer_gate.enable, dut.lock_detect.timer_gate.enable};

  // Record every output once the rising-edge flop has taken div_rst_n
  task automatic record();
    fork
      begin
        #(PERIOD / 2 + 100);
        $fdisplay(outputs, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                  bias_en, dco_en, settle, crange, band, fine_t, fine_b, n_sel, div_rst_n, locked,
                  cal_done, cal_fail, reg_rdata, dut.fine, dut.integ, dut.last_code);
        if (gates != 0)
          $fdisplay(gates, "%0d", $countones(field_open) + $countones(step_open) + $countones(block_open));
      end
    join_none
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("outputs=%s", outputs_path)) begin
      $display("FAIL  give +inputs= and +outputs=");
      $finish;
    end
    inputs = $fopen(inputs_path, "r");
    outputs = $fopen(outputs_path, "w");
    gates = $value$plusargs("gates=%s", gates_path) ? $fopen(gates_path, "w") : 0;
    if (inputs == 0 || outputs == 0) begin
      $display("FAIL  cannot open %s or %s", inputs_path, outputs_path);
      $finish;
    end

    // Release reset before the first falling edge; the third falling edge is the first step
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    @(negedge clk_ref);
    @(negedge clk_ref);

    cycle = 0;
    while (!$feof(inputs)) begin
      // Skip the title line
      if ($fgets(line, inputs) == 0)
        break;
      if (line.len() == 0 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%d %d %d %d %d %d", value_tdc, value_rises, value_we, value_addr,
                       value_data, value_read);
      if (fields != 6) begin
        $display("FAIL  step %0d has %0d fields", cycle, fields);
        break;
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
      record();
      cycle++;
    end
    #(PERIOD);
    $fclose(outputs);
    if (gates != 0)
      $fclose(gates);
    $display("replayed %0d cycles", cycle);
    $finish;
  end

endmodule

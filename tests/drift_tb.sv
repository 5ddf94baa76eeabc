// Drift record and preset clamp testbench

`timescale 1ps/1ps

module drift_tb;

  logic               clk_inverted = 1'b0;
  logic               reset_n = 1'b1;
  logic               start = 1'b0;
  logic               active = 1'b1;
  logic               preset_start = 1'b0;
  logic               hop = 1'b0;
  logic               record_drift = 1'b0;
  logic               drift_allowed = 1'b0;
  logic               drift_armed = 1'b0;
  logic [4:0]         band = 5'd10;
  logic [18:0]        integ = 19'd300 << 10;
  logic [4:0]         port_band = 5'd20;
  logic [9:0]         port_integ = '0;
  logic signed [11:0] port_offset = '0;
  logic [8:0]         port_step = '0;
  logic               presetting, preset_done, drift_step, drift_near;
  logic [4:0]         step_index, band_request_value, state;
  logic               band_request, jump_request;
  logic [9:0]         jump_request_value;
  logic signed [9:0]  adjust_request_value;
  logic signed [11:0] drift;
  logic signed [13:0] live_drift;
  int                 checks = 0;
  int                 failures = 0;

  shevrin_drift dut (.*);

  always #5000 clk_inverted = ~clk_inverted;

  task automatic cycle();
    @(posedge clk_inverted);
    #100;
  endtask

  task automatic check(input string name, input int value, input int expected);
    checks++;
    if (value != expected) begin
      failures++;
      $display("FAIL  %s: %0d, expected %0d", name, value, expected);
    end else begin
      $display("pass  %s: %0d", name, value);
    end
  endtask

  // Run a preset with no band step to walk, and return the jump it requests
  task automatic preset(output int jump);
    preset_start = 1'b1;
    cycle();
    preset_start = 1'b0;
    for (int k = 0; k < 8 && !preset_done; k++)
      cycle();
    jump = preset_done ? int'(jump_request_value) : -1;
    cycle();
    cycle();
  endtask

  // Record the live drift at an integrator's integer part
  task automatic record(input int integer_part, output int recorded);
    integ = 19'(integer_part) << 10;
    record_drift = 1'b1;
    cycle();
    record_drift = 1'b0;
    recorded = int'(drift);
  endtask

  int expected_positive[5] = '{511, 1022, 1533, 2044, 2047};
  int expected_negative[9] = '{1536, 1025, 514, 3, -508, -1019, -1530, -2041, -2048};

  initial begin
    int jump, recorded;

    // Reset between two edges
    #100 reset_n = 1'b0;
    #1900 reset_n = 1'b1;
    cycle();

    // Climb the record from 0 by 511 LSB a hop. The level sits below 0 until the record reaches
    // 2,047, and the stored 0.5 LSB lands only inside the fine word.
    port_integ  = 10'd1;
    port_offset = 12'sd2047;
    for (int k = 0; k < 5; k++) begin
      preset(jump);
      check($sformatf("jump before record %0d, half LSB", k), jump, 0);
      record(511, recorded);
      check($sformatf("record %0d", k), recorded, expected_positive[k]);
    end
    preset(jump);
    check("jump at a level of 0, half LSB", jump, 1);
    record(511, recorded);
    check("record held at the top", recorded, 2047);

    // Walk it down by 511 LSB a hop from the level's largest value, 4,606
    port_integ  = 10'd1023;
    port_offset = -12'sd2048;
    for (int k = 0; k < 9; k++) begin
      preset(jump);
      check($sformatf("jump before record %0d, half LSB", k + 6), jump, 1022);
      record(0, recorded);
      check($sformatf("record %0d", k + 6), recorded, expected_negative[k]);
    end
    preset(jump);
    check("jump at a level of 511, half LSB", jump, 1023);
    record(0, recorded);
    check("record held at the bottom", recorded, -2048);

    $display("%0d checks, %0d failures", checks, failures);
    if (failures == 0)
      $display("PASS");
    $finish;
  end

endmodule

// Loop filter, decode and divider testbench

`timescale 1ns/1ps

module filter_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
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
  int          failures = 0;
  int          checks = 0;
  logic        unit_start = 1'b0;
  logic [1:0]  unit_operation = '0;
  logic [31:0] unit_numerator = '0;
  logic [31:0] unit_denominator = '0;
  logic [21:0] unit_rate_sum = '0;
  logic [7:0]  unit_kp = '0;
  logic [31:0] unit_quotient;
  logic        unit_done;

  shevrin_ctrl dut (
    .clk_ref, .rst_n, .tdc_q, .div_clk(1'b0), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bias_en, .dco_en, .settle, .crange, .band, .fine_t, .fine_b, .n_sel, .div_rst_n,
    .locked, .cal_done, .cal_fail
  );

  always #5 clk_ref = ~clk_ref;

  // The shared arithmetic unit on its own, started by this testbench
  shevrin_divider unit (
    .clk_inverted (~clk_ref),
    .reset_n      (rst_n),
    .start        (unit_start),
    .operation    (unit_operation),
    .numerator    (unit_numerator),
    .denominator  (unit_denominator),
    .rate_sum     (unit_rate_sum),
    .kp           (unit_kp),
    .quotient     (unit_quotient),
    .done         (unit_done)
  );

  // Taps passed, as the TDC delivers them with even taps inverted
  function automatic logic [11:0] taps(input int count);
    return 12'((1 << count) - 1) ^ 12'h555;
  endfunction

  function automatic int fine_pins();
    int units = 0;
    for (int k = 0; k < 7; k++)
      units += fine_t[k];
    return 64 * units + fine_b;
  endfunction

  task automatic check(input string name, input int actual, input int expected);
    checks++;
    if (actual === expected) begin
      $display("pass  %-28s %0d", name, actual);
    end else begin
      failures++;
      $display("FAIL  %-28s %0d, expected %0d", name, actual, expected);
    end
  endtask

  // Write one register on the next falling edge
  task automatic write(input logic [3:0] addr, input int data);
    @(posedge clk_ref);
    reg_addr = addr;
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge clk_ref);
    #1 reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, output int data);
    @(posedge clk_ref);
    reg_addr = addr;
    @(negedge clk_ref);
    #1 data = reg_rdata;
  endtask

  task automatic read_integ(output int word);
    int high, low;
    read(4'hE, high);
    read(4'hF, low);
    word = high * 1024 + low;
  endtask

  // Load the integrator, band and gain of N = 10 and open the loop
  task automatic preset(input int integ, input int gain);
    write(4'h0, 0);
    write(4'h4, 10);
    write(4'h6, integ >> 9);
    write(4'h8, gain);
    write(4'hB, 0);
  endtask

  // Run the filter for exactly one update on the given count
  task automatic update(input int count);
    @(posedge clk_ref);
    tdc_q = taps(count);
    write(4'h0, 16'h10);
    write(4'h0, 0);
  endtask

  task automatic run_case(input string name, input int integ, input int gain, input int count,
                          input int expected_integ, input int expected_fine);
    int word;
    preset(integ, gain);
    update(count);
    check({name, ": fine word"}, fine_pins(), expected_fine);
    read_integ(word);
    check({name, ": integrator"}, word, expected_integ);
  endtask

  // Start one operation of the unit and return its quotient as the calibration clamps it, and
  // the falling edge after the start that first sees it done
  task automatic divide(input int operation, input longint numerator, input longint denominator,
                        input int rate_sum, input int kp, output int result, output int edges);
    @(posedge clk_ref);
    unit_start = 1'b1;
    unit_operation = 2'(operation);
    unit_numerator = 32'(numerator);
    unit_denominator = 32'(denominator);
    unit_rate_sum = 22'(rate_sum);
    unit_kp = 8'(kp);
    @(negedge clk_ref);
    #1 unit_start = 1'b0;
    edges = 1;
    @(posedge clk_ref);
    while (!unit_done && edges < 100) begin
      @(negedge clk_ref);
      edges++;
      @(posedge clk_ref);
    end
    case (operation)
      0:       result = int'(unit_quotient[18:0]);
      1:       result = (unit_quotient > 511) ? 511 : int'(unit_quotient);
      default: result = (unit_quotient > 255) ? 255 : ((unit_quotient == 0) ? 1 : int'(unit_quotient));
    endcase
  endtask

  task automatic check_division(input string name, input int operation, input longint numerator,
                                input longint denominator, input int rate_sum, input int kp,
                                input int expected);
    int result, edges;
    divide(operation, numerator, denominator, rate_sum, kp, result, edges);
    check({name, ": quotient"}, result, expected);
    check({name, ": done on the 34th edge"}, edges, 34);
  endtask

  initial begin
    int value;

    // Release reset
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    $display("reset released");

    // Check register limits
    write(4'hA, 60);
    read(4'hA, value);
    check("saturation clamps at 56", value, 56);
    write(4'hA, 32);
    write(4'h1, 3);
    read(4'h1, value);
    check("N clamps at 5", value, 5);
    write(4'h1, 12);
    read(4'h1, value);
    check("N clamps at 10", value, 10);

    // Check the decoded codes in half steps
    preset(262144, 64);
    @(posedge clk_ref) tdc_q = taps(9);
    read(4'hD, value);
    read(4'hD, value);
    check("code of count 9", value, 5);
    @(posedge clk_ref) tdc_q = taps(3);
    read(4'hD, value);
    read(4'hD, value);
    check("code of count 3", value, 16'hfff9);
    @(posedge clk_ref) tdc_q = 12'b0000_0111_1011 ^ 12'h555;
    read(4'hD, value);
    read(4'hD, value);
    check("code of count 6 with a bubble", value, 16'hffff);
    @(posedge clk_ref) tdc_q = taps(12);
    read(4'hD, value);
    read(4'hD, value);
    check("code of count 12", value, 64);
    @(posedge clk_ref) tdc_q = taps(0);
    read(4'hD, value);
    read(4'hD, value);
    check("code of count 0", value, 16'hffc0);

    // Check one update against known words; a saturated count integrates code -11 or +9
    run_case("count 9", 262144, 64, 9, 262115, 252);
    run_case("count 3", 262144, 64, 3, 262184, 261);
    run_case("count 0", 262144, 64, 0, 262207, 302);
    run_case("count 12", 262144, 64, 12, 262092, 210);
    run_case("g of one half", 262144, 32, 9, 262130, 254);
    run_case("clamp at 511", 523264, 64, 0, 523264, 511);
    run_case("clamp at 0", 0, 64, 12, 0, 0);

    // Check a larger S and a shorter integrator shift
    write(4'hA, 56);
    run_case("S of 56", 262144, 64, 0, 262207, 337);
    write(4'hA, 32);
    write(4'h9, 16'h0417);
    run_case("kshift of 4", 262144, 64, 3, 262466, 261);
    write(4'h9, 16'h0717);

    // Check that an open loop holds the rounded preset
    preset(307712, 64);
    @(posedge clk_ref) tdc_q = taps(0);
    repeat (3) @(negedge clk_ref);
    #1 check("open loop holds 300.5", fine_pins(), 301);

    // Check that a code reaches the fine word 1.5 cycles after its sample
    preset(262144, 64);
    @(posedge clk_ref) tdc_q = taps(6);
    write(4'h0, 16'h10);
    repeat (3) @(negedge clk_ref);
    #1 check("count 6 settles", fine_pins(), 257);
    @(posedge clk_ref) #1 tdc_q = taps(7);
    @(negedge clk_ref) #1 check("capture edge keeps the word", fine_pins(), 257);
    @(negedge clk_ref) #1 check("next edge applies count 7", fine_pins(), 255);
    write(4'h0, 0);

    // Check that the divider is released on a rising edge
    write(4'h0, 16'h08);
    check("divider held at the falling edge", div_rst_n, 0);
    @(posedge clk_ref) #1 check("divider released at the rising edge", div_rst_n, 1);

    // Check the shared unit's rates, band steps and g against full divisions, clamped
    check_division("rate of T = 1", 0, 262144, 1, 0, 0, 262144);
    check_division("rate of T = 1023", 0, 262144, 1023, 0, 0, 256);
    check_division("rate of T = 700", 0, 262144, 700, 0, 0, 374);
    check_division("step of 170", 1, 1022 * 100 + 300, 600, 0, 0, 170);
    check_division("step clamped at 511", 1, 1022 * 8000 + 10, 20, 0, 0, 511);
    check_division("step of 511.5", 1, 1022 * 1000 + 1000, 2000, 0, 0, 511);
    check_division("step of 256", 1, 1022 * 500 + 1000, 2000, 0, 0, 256);
    check_division("g of 100", 2, 1124500528, 0, 28253, 200, 100);
    check_division("g of 1", 2, 1124500528, 0, 2109497, 255, 1);
    check_division("g clamped at 255", 2, 1124500528, 0, 5000, 23, 255);
    check_division("g of 255", 2, 1124500528, 0, 88127, 25, 255);

    if (failures == 0)
      $display("ALL PASS, %0d checks", checks);
    else
      $display("FAILED %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule

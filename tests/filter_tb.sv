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
  logic [19:0] unit_numerator = '0;
  logic [17:0] unit_denominator = '0;
  logic [19:0] unit_quotient;
  logic        unit_done;

  shevrin_ctrl dut (
    .clk_ref, .rst_n, .tdc_q, .div_clk(1'b0), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bias_en, .dco_en, .settle, .crange, .band, .fine_t, .fine_b, .n_sel, .div_rst_n,
    .locked, .cal_done, .cal_fail
  );

  always #5 clk_ref = ~clk_ref;

  // The shared divider on its own, started by this testbench
  shevrin_divider unit (
    .clk_inverted (~clk_ref),
    .reset_n      (rst_n),
    .start        (unit_start),
    .numerator    (unit_numerator),
    .denominator  (unit_denominator),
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

  // Give g kp and the saturated kick the fourteen edges they take after a preset
  task automatic run_settled_case(input string name, input int integ, input int gain, input int count,
                                  input int expected_integ, input int expected_fine);
    run_case_after(name, integ, gain, count, 14, expected_integ, expected_fine);
  endtask

  // Run one update a given number of edges after a preset, before the update's own two writes
  task automatic run_case_after(input string name, input int integ, input int gain, input int count,
                                input int edges, input int expected_integ, input int expected_fine);
    int word;
    preset(integ, gain);
    repeat (edges) @(negedge clk_ref);
    update(count);
    check({name, ": fine word"}, fine_pins(), expected_fine);
    read_integ(word);
    check({name, ": integrator"}, word, expected_integ);
  endtask

  // Start one division and return its quotient, and the falling edge after the start that
  // first sees it done
  task automatic divide(input int numerator, input int denominator, output int result, output int edges);
    @(posedge clk_ref);
    unit_start = 1'b1;
    unit_numerator = 20'(numerator);
    unit_denominator = 18'(denominator);
    @(negedge clk_ref);
    #1 unit_start = 1'b0;
    unit_numerator = '0;
    unit_denominator = '0;
    edges = 1;
    @(posedge clk_ref);
    while (!unit_done && edges < 100) begin
      @(negedge clk_ref);
      edges++;
      @(posedge clk_ref);
    end
    result = int'(unit_quotient);
  endtask

  task automatic check_division(input string name, input int numerator, input int denominator,
                                input int expected);
    int result, edges;
    divide(numerator, denominator, result, edges);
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
    run_settled_case("g of one half", 262144, 32, 9, 262130, 254);
    run_settled_case("clamp at 511", 523264, 64, 0, 523264, 511);
    run_case("clamp at 0", 0, 64, 12, 0, 0);

    // Check a larger S and a shorter integrator shift
    write(4'hA, 56);
    run_settled_case("S of 56", 262144, 64, 0, 262207, 337);
    write(4'hA, 32);
    write(4'h9, 16'h0417);
    run_case("kshift of 4", 262144, 64, 3, 262466, 261);

    // Check kshift at both ends
    write(4'h9, 16'h0017);
    run_case("kshift of 0", 262144, 64, 3, 267296, 266);
    write(4'h9, 16'h0F17);
    run_settled_case("kshift of 15, count 0", 262144, 255, 0, 262145, 439);
    run_settled_case("kshift of 15, count 12", 262144, 255, 12, 262143, 73);
    write(4'h9, 16'h0717);

    // Check that a new g reaches the product from the ninth edge after the preset and the
    // saturated kick from the fifteenth, each case from g kp and the kick of g = 1
    run_settled_case("g of one", 262144, 64, 9, 262115, 252);
    run_case("new g, old g kp", 262144, 128, 0, 262207, 302);
    run_settled_case("g of one again", 262144, 64, 0, 262207, 302);
    run_case_after("new g, old g kp on the eighth edge", 262144, 128, 0, 5, 262207, 302);
    run_settled_case("g of one again", 262144, 64, 0, 262207, 302);
    run_case_after("new g kp, old kick", 262144, 128, 0, 6, 262271, 302);
    run_settled_case("g of one again", 262144, 64, 0, 262207, 302);
    run_case_after("new g kp, old kick on the 14th edge", 262144, 128, 0, 11, 262271, 302);
    run_settled_case("g of one again", 262144, 64, 0, 262207, 302);
    run_case_after("new g kp and kick", 262144, 128, 0, 12, 262271, 348);

    // Check the largest kick the port accepts, S = 56, g = 255 and kp = 255, at both ends
    write(4'hA, 63);
    read(4'hA, value);
    check("saturation 63 clamps at 56", value, 56);
    write(4'h9, 16'h07FF);
    run_settled_case("largest kick at the top", 523264, 255, 0, 523264, 511);
    run_settled_case("largest kick at zero", 0, 255, 12, 0, 0);
    run_settled_case("largest kick from the centre", 262144, 255, 0, 264938, 511);
    write(4'hA, 32);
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

    // Check the divider's rates kp 2^10 / T, band steps (1022 d + s) / 2 s and twice g,
    // 274536 over the rate sum / 16, against full divisions
    check_division("rate of kp 23 at T = 30", 23 << 10, 30, 785);
    check_division("rate of kp 255 at T = 1", 255 << 10, 1, 261120);
    check_division("rate of kp 1 at T = 1023", 1 << 10, 1023, 1);
    check_division("rate of kp 200 at T = 7", 200 << 10, 7, 29257);
    check_division("step of 170", 1022 * 100 + 300, 600, 170);
    check_division("step of 511.5", 1022 * 1000 + 1000, 2000, 511);
    check_division("step of 256", 1022 * 500 + 1000, 2000, 256);
    check_division("step past the clamp", 1022 * 1023 + 1022, 2, 523264);
    check_division("twice g of 175", 274536, 785, 349);
    check_division("twice g at the top", 274536, 538, 510);
    check_division("twice g of 1", 274536, 183024, 1);
    check_division("twice g below 1", 274536, 262143, 1);
    check_division("every bit", 20'hFFFFF, 3, 349525);
    check_division("by the widest divisor", 20'hFFFFF, 18'h3FFFF, 4);

    if (failures == 0)
      $display("ALL PASS, %0d checks", checks);
    else
      $display("FAILED %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule

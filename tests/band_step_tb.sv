// Band step testbench

`timescale 1ns / 1ps

module band_step_tb;

  localparam int PERIOD = 10;
  localparam int CASES  = 5;

  logic        clk_inverted = 1'b0;
  logic        reset_n = 1'b0;
  logic        active = 1'b0;
  logic        steps_start = 1'b0;
  logic        count_done = 1'b0;
  logic [12:0] count = '0;
  logic [14:0] timer = '0;
  logic        timer_clear;
  logic        timer_count;
  logic        count_request;
  logic        divide_request;
  logic [19:0] numerator;
  logic [17:0] denominator;
  logic [19:0] quotient;
  logic        divide_done;
  logic        step_write;
  logic [4:0]  step_index;
  logic [8:0]  step_entry;
  logic [4:0]  state;

  // Counts of band 0 at fine 0 and 511, of band 1 at fine 0 and 511, and the step between them
  int counts [CASES][4] = '{'{1080, 1230, 1000, 1150}, '{1000, 1150, 1080, 1230}, '{1080, 1230, 1150, 1000},
                            '{2600, 2900, 1000, 1150}, '{1080, 1230, 1001, 1150}};
  int expected [CASES] = '{273, 0, 0, 511, 272};

  int checks = 0;
  int failures = 0;

  always #(PERIOD / 2) clk_inverted = ~clk_inverted;

  shevrin_band_search dut (
    .clk_inverted, .reset_n, .active,
    .range_start (1'b0), .search_start (1'b0), .steps_start,
    .retry_load (1'b0), .retry_band (5'd0), .cal_n (4'd5), .rerun (1'b0),
    .count_done, .count,
    .timer (timer[8:0]),
    .quotient, .divide_done,
    .range_done (), .search_done (), .steps_done (), .div_run (),
    .timer_clear, .timer_count,
    .best_band (), .crange_request (), .crange_request_value (), .band_request (), .band_request_value (),
    .jump_request (), .jump_request_value (), .n_request (), .n_request_value (),
    .count_request, .count_long (),
    .divide_request, .numerator, .denominator,
    .band_write (), .step_write, .step_index, .step_entry, .state
  );

  shevrin_divider divider (
    .clk_inverted, .reset_n,
    .start (divide_request), .numerator, .denominator, .quotient, .done (divide_done)
  );

  // Stand in for the sequencer's timer
  always_ff @(posedge clk_inverted)
    if (timer_clear)
      timer <= '0;
    else if (timer_count)
      timer <= timer + 15'd1;

  // Answer each count request with the next count, as the counter would after its window
  task automatic answer(input int value);
    int waited;
    waited = 0;
    while (!count_request && waited < 2000) begin
      @(posedge clk_inverted);
      waited++;
    end
    if (!count_request) begin
      $display("FAIL: no count request");
      failures++;
    end
    repeat (20) @(posedge clk_inverted);
    #1 count = 13'(value);
    count_done = 1'b1;
    @(posedge clk_inverted);
    #1 count_done = 1'b0;
  endtask

  initial begin
    for (int k = 0; k < CASES; k++) begin
      int written;
      int entry;
      int index;

      // Start a walk from reset
      reset_n = 1'b0;
      active  = 1'b0;
      repeat (3) @(posedge clk_inverted);
      #1 reset_n = 1'b1;
      active  = 1'b1;
      steps_start = 1'b1;
      @(posedge clk_inverted);
      #1 steps_start = 1'b0;

      // Give bands 0 and 1 their two counts and wait for the first step
      for (int c = 0; c < 4; c++)
        answer(counts[k][c]);
      written = 0;
      for (int cycle = 0; cycle < 200 && !written; cycle++) begin
        @(negedge clk_inverted);
        if (step_write) begin
          written = 1;
          entry   = step_entry;
          index   = step_index;
        end
      end

      checks++;
      if (!written) begin
        $display("FAIL: case %0d wrote no step", k);
        failures++;
      end else if (index != 0 || entry != expected[k]) begin
        $display("FAIL: case %0d wrote step %0d = %0d, expected step 0 = %0d", k, index, entry, expected[k]);
        failures++;
      end else begin
        $display("case %0d: counts %0d %0d %0d %0d, step %0d", k, counts[k][0], counts[k][1], counts[k][2],
                 counts[k][3], entry);
      end
    end

    if (failures == 0)
      $display("ALL PASS, %0d checks", checks);
    $finish;
  end

endmodule

// Divided clock frequency counter

module shevrin_freq_counter (
  input  logic        clk_ref,
  input  logic        clk_inverted,
  input  logic        reset_n,
  input  logic        div_clk,
  input  logic        start,
  input  logic        long_window,
  output logic        done,
  output logic [12:0] count
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] WINDOW = 2'd2;
  localparam logic [1:0] DRAIN  = 2'd3;

  // The window is the longest wait, 1,024 cycles, so ten bits count every phase
  logic [1:0]  phase;
  logic [9:0]  timer;
  logic        long_held;
  logic        window;
  logic        seen;
  logic [1:0]  done_sync;
  logic [1:0]  window_sync;
  logic [12:0] edges;
  logic [3:0]  edges_low;
  logic [3:0]  edges_middle;
  logic [4:0]  edges_high;
  logic        low_full;
  logic        middle_full;
  logic        counting;
  logic        reference_clk;
  logic        divided_clk;
  logic        count_clk;
  logic [1:0]  next_phase;
  logic        reading;

  // Clock the reference side from the start until the done pulse has cleared
  shevrin_clock_gate reference_gate (
    .clk       (clk_inverted),
    .enable    (start || phase != IDLE || done),
    .gated_clk (reference_clk)
  );

  // The enable of the edge counter's gate comes from the reference domain, asynchronously to
  // div_clk. It rises eight reference cycles before the window opens and falls only once the
  // count has been read, and at both moments the counter holds its value, so a gate pulse cut
  // short by a changing enable can only clock flops that hold. The two synchronisers stay on
  // their clocks, so that a divided clock that stops inside a window leaves the same state.
  shevrin_clock_gate divided_gate (
    .clk       (div_clk),
    .enable    (counting),
    .gated_clk (divided_clk)
  );

  // Open the window eight cycles after the start, for 128 or 1,024 cycles, then read the count
  // once the window's fall has crossed back
  always_comb begin
    next_phase = phase;
    case (phase)
      IDLE:    if (start) next_phase = SETTLE;
      SETTLE:  if (timer == 10'd7) next_phase = WINDOW;
      WINDOW:  if (timer == (long_held ? 10'd1023 : 10'd127)) next_phase = DRAIN;
      default: if (!done_sync[1] || timer == 10'd63) next_phase = IDLE;
    endcase
  end

  assign reading = phase == DRAIN && next_phase == IDLE;

  always_ff @(posedge reference_clk or negedge reset_n) begin
    if (!reset_n) begin
      counting  <= 1'b0;
      phase     <= IDLE;
      timer     <= '0;
      long_held <= 1'b0;
      window    <= 1'b0;
      seen      <= 1'b0;
      done      <= 1'b0;
    end else begin
      phase  <= next_phase;
      timer  <= (next_phase != phase) ? 10'd0 : timer + 10'd1;
      window <= next_phase == WINDOW;
      done   <= reading;
      if (phase == IDLE && start) begin
        counting  <= 1'b1;
        long_held <= long_window;
      end else if (reading) begin
        counting <= 1'b0;
      end
      if (phase == SETTLE)
        seen <= 1'b0;
      else if (phase == WINDOW && done_sync[1])
        seen <= 1'b1;
    end
  end

  // Take the count on its own gate, so that it holds without a feedback path. A divided clock
  // that never opened the window, or stopped inside it, reads zero.
  shevrin_clock_gate count_gate (
    .clk       (clk_inverted),
    .enable    (reading),
    .gated_clk (count_clk)
  );

  always_ff @(posedge count_clk or negedge reset_n) begin
    if (!reset_n)
      count <= '0;
    else
      count <= (seen && !done_sync[1]) ? edges : '0;
  end

  // Bring the window's fall back to the reference
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      done_sync <= '0;
    else
      done_sync <= {done_sync[0], window_sync[1]};
  end

  // Synchronise the window to the divided clock. The reset is released without regard to
  // div_clk, which is safe because the DCO stays off until the sequencer enables it.
  always_ff @(posedge div_clk or negedge reset_n) begin
    if (!reset_n)
      window_sync <= '0;
    else
      window_sync <= {window_sync[0], window};
  end

  // Count divided clock edges inside the synchronised window, in three parts. A part steps
  // when every part below it is full, and the flags that say so are registered one edge ahead,
  // so no carry runs further than five bits inside the divided clock's 2.4 ns. The count needs
  // no saturation, since 1,024 reference cycles at 0.42 GHz give about 4,300 edges of the
  // 8,191 that 13 bits hold.
  always_ff @(posedge divided_clk or negedge reset_n) begin
    if (!reset_n) begin
      edges_low    <= '0;
      edges_middle <= '0;
      edges_high   <= '0;
      low_full     <= 1'b0;
      middle_full  <= 1'b0;
    end else if (window_sync[1]) begin
      edges_low   <= edges_low + 4'd1;
      low_full    <= edges_low == 4'd14;
      middle_full <= edges_low == 4'd14 && edges_middle == 4'd15;
      if (low_full)
        edges_middle <= edges_middle + 4'd1;
      if (middle_full)
        edges_high <= edges_high + 5'd1;
    end else if (window_sync[0]) begin
      edges_low    <= '0;
      edges_middle <= '0;
      edges_high   <= '0;
      low_full     <= 1'b0;
      middle_full  <= 1'b0;
    end
  end

  assign edges = {edges_high, edges_middle, edges_low};

endmodule

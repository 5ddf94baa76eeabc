// Lock and loss-of-lock detector

module shevrin_lock_detect (
  input  logic              clk_ref,
  input  logic              clk_inverted,
  input  logic              reset_n,
  input  logic              start,
  input  logic              active,
  input  logic              lock_restart,
  input  logic              lock_running,
  input  logic              operating,
  input  logic              preset_done,
  input  logic              hop,
  input  logic              write_ndiv,
  input  logic              drift_step,
  input  logic              seq_run,
  input  logic signed [7:0] code,
  input  logic              saturated,
  input  logic [18:0]       integ,
  input  logic              timer_enable,

  output logic              lock_reached,
  output logic              lock_timeout,
  output logic              search_again,
  output logic              preset_again,
  output logic              live_fail,
  output logic              record_drift,
  output logic              drift_allowed,
  output logic              locked,
  output logic              lost,
  output logic              failures,
  output logic              drift_armed,
  output logic              loss_near
);

  // Count the time-out in a 14-bit linear feedback shift register, which needs no carry. From
  // zero it passes 8,191 steps at LOCK_CYCLES and repeats only after 16,383.
  localparam logic [13:0] LOCK_CYCLES    = 14'd8149;
  localparam logic [7:0]  BLANK_CYCLES   = 8'd255;
  localparam logic [18:0] INTEG_NEAR_TOP = 19'd522240;

  // Each count stops at the value that it is compared with: 63 codes within +-1 before the one
  // that locks, 7 saturated codes, 15 fine words at an end and 255 blanked cycles
  logic        timer_clk;
  logic [13:0] timer;
  logic [5:0]  lock_count;
  logic [2:0]  saturated_run;
  logic [3:0]  end_run;
  logic [7:0]  blank;
  logic        searched;
  logic        halted;

  logic        in_window;
  logic        integ_at_end;
  logic        loss_saturated;
  logic        loss_end;
  logic        timed_out;
  logic        loss;
  logic        second_failure;

  always_comb begin
    in_window      = code == 8'sd1 || code == -8'sd1;
    integ_at_end   = integ < 19'd1024 || integ >= INTEG_NEAR_TOP;
    loss_saturated = saturated && saturated_run == 3'd7;
    loss_end       = integ_at_end && end_run == 4'd15;

    lock_reached = seq_run && in_window && lock_count == 6'd63;
    lock_timeout = timer == LOCK_CYCLES;

    // Events in operation, in priority order: a hop, the re-acquisition time-out, loss of lock
    timed_out = operating && !hop && failures && !halted && lock_timeout;
    loss = operating && !hop && !timed_out && blank == 8'd0 && seq_run && !halted
           && (loss_end || (loss_saturated && !failures));
    second_failure = failures && searched;

    // Pull-in saturates the code, so a re-acquisition is judged by the integrator's ends and by
    // the time-out alone
    search_again  = (timed_out && !searched) || (loss && !second_failure && loss_end);
    preset_again  = (operating && hop) || (loss && !second_failure && !loss_end);
    live_fail     = (timed_out && searched) || (loss && second_failure);
    record_drift  = locked && ((operating && write_ndiv) || loss);
    drift_allowed = operating && locked && blank == 8'd0 && !hop && !timed_out && !loss;
  end

  // Flag from the registers alone when a drift step or a loss of lock can come next
  assign drift_armed = locked && blank == 8'd0;
  assign loss_near   = saturated_run == 3'd7 || end_run == 4'd15;

  // Clock the time-out only where it may count or clear. It starts from zero at every lock run
  // and every preset, and every failure that it times leads through one of them, so it may run
  // on freely elsewhere.
  shevrin_clock_gate timer_gate (
    .clk       (clk_inverted),
    .enable    (timer_enable),
    .gated_clk (timer_clk)
  );

  always_ff @(posedge timer_clk or negedge reset_n) begin
    if (!reset_n)
      timer <= '0;
    else if (lock_restart || preset_done)
      timer <= '0;
    else
      timer <= {timer[12:0], !(timer[13] ^ timer[12] ^ timer[11] ^ timer[1])};
  end

  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      lock_count    <= '0;
      saturated_run <= '0;
      end_run       <= '0;
      blank         <= '0;
      failures      <= 1'b0;
      searched      <= 1'b0;
      halted        <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else if (start) begin
      locked   <= 1'b0;
      lost     <= 1'b0;
      failures <= 1'b0;
      searched <= 1'b0;
      halted   <= 1'b0;
    end else if (!active) begin
      locked <= 1'b0;
    end else begin
      // Count the codes within +-1 in a row, in the lock run and in operation
      if (lock_restart)
        lock_count <= '0;
      else if ((lock_running || operating) && seq_run)
        lock_count <= in_window ? ((lock_count == 6'd63) ? lock_count : lock_count + 6'd1) : 6'd0;

      // Start operation blanked after a preset
      if (preset_done) begin
        blank         <= BLANK_CYCLES;
        locked        <= 1'b0;
        lock_count    <= '0;
        saturated_run <= '0;
        end_run       <= '0;
      end

      if (operating) begin
        if (blank != 8'd0)
          blank <= blank - 8'd1;

        // Lock detect
        if (lock_reached) begin
          locked   <= 1'b1;
          failures <= 1'b0;
          searched <= 1'b0;
        end

        // Count saturated codes and fine words at an end
        if (blank == 8'd0 && seq_run) begin
          saturated_run <= saturated ? ((saturated_run == 3'd7) ? saturated_run : saturated_run + 3'd1) : 3'd0;
          end_run <= integ_at_end ? ((end_run == 4'd15) ? end_run : end_run + 4'd1) : 4'd0;
        end

        if (hop) begin
          failures <= 1'b0;
          searched <= 1'b0;
          halted   <= 1'b0;
        end else if (timed_out) begin
          // A pull-in that slips cycles never leaves the integrator at an end, so the time-out
          // reruns the band search before it gives up
          if (searched) begin
            halted <= 1'b1;
          end else begin
            failures <= 1'b1;
            searched <= 1'b1;
          end
        end else if (loss) begin
          lost   <= 1'b1;
          locked <= 1'b0;
          if (second_failure) begin
            halted <= 1'b1;
          end else begin
            failures <= 1'b1;
            if (loss_end)
              searched <= 1'b1;
          end
        end else if (drift_step) begin
          blank         <= BLANK_CYCLES;
          saturated_run <= '0;
          end_run       <= '0;
        end
      end
    end
  end

endmodule

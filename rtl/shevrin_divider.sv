// Shared divider and multiplier

module shevrin_divider (
  input  logic        clk_inverted,
  input  logic        reset_n,
  input  logic        start,
  input  logic [1:0]  operation,
  input  logic [31:0] numerator,
  input  logic [31:0] denominator,
  input  logic [21:0] rate_sum,
  input  logic [7:0]  kp,
  output logic [31:0] quotient,
  output logic        done
);

  // A rate is 2^18 / T, a band step the numerator (1022 d + s) over 2 s clamped at 511, and g
  // the quotient (GAIN_NUMERATOR + P) / 2 P clamped at 255, with P = rate sum x kp
  localparam logic [1:0] RATE = 2'd0;
  localparam logic [1:0] STEP = 2'd1;
  localparam logic [1:0] GAIN = 2'd2;

  // Twice the g word's numerator for a design a kp of 0.09, with the sum of sixteen 2^18 / T
  // rates, K = 16 LSB and eleven TDC steps between the saturated ends
  localparam logic [31:0] GAIN_NUMERATOR = 32'd1124500528;

  logic        gated_clk;
  logic [5:0]  steps;
  logic [4:0]  bits;
  logic        multiplying;
  logic        loading;
  logic [7:0]  multiplier;
  logic [31:0] remainder;
  logic [31:0] divisor;
  logic [32:0] shifted;
  logic [32:0] addend;
  logic [33:0] total;
  logic        bit_set;
  logic [31:0] sum;

  // Share one adder between the division's trial subtraction and the multiplication's add
  assign shifted = {remainder, multiplying ? 1'b0 : quotient[31]};
  assign addend  = multiplying ? (multiplier[7] ? {1'b0, divisor} : 33'd0) : ~{1'b0, divisor};
  assign total   = {1'b0, shifted} + {1'b0, addend} + 34'(!multiplying);
  assign bit_set = total[33];
  assign sum     = GAIN_NUMERATOR + remainder;

  // Flag the quotient 34 cycles after the start. The calibration's cycle counts are built on
  // that wait, so the cycles after the last step stay idle.
  assign done = steps == 6'd1;

  shevrin_clock_gate gate (
    .clk       (clk_inverted),
    .enable    (start || steps != 6'd0),
    .gated_clk (gated_clk)
  );

  // Start each division at the first quotient bit that its clamp reads. The steps skipped
  // before it subtract nothing, so the remainder there is the numerator's top bits. A rate
  // takes 19 bits from 2^18, a band step 10 and g 9, the top one flagging a clamped quotient.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      steps       <= '0;
      bits        <= '0;
      multiplying <= 1'b0;
      loading     <= 1'b0;
      multiplier  <= '0;
      remainder   <= '0;
      divisor     <= '0;
      quotient    <= '0;
    end else if (start) begin
      steps <= 6'd34;
      case (operation)
        RATE: begin
          bits      <= 5'd19;
          remainder <= '0;
          quotient  <= 32'h8000_0000;
          divisor   <= denominator;
        end
        STEP: begin
          bits      <= 5'd10;
          remainder <= numerator >> 10;
          quotient  <= numerator << 22;
          divisor   <= denominator;
        end
        default: begin
          // Form P by shift and add over the bits of kp
          bits        <= 5'd8;
          multiplying <= 1'b1;
          multiplier  <= kp;
          remainder   <= '0;
          divisor     <= 32'(rate_sum);
        end
      endcase
    end else if (steps != 6'd0) begin
      steps <= steps - 6'd1;
      if (multiplying) begin
        remainder  <= total[31:0];
        multiplier <= multiplier << 1;
        bits       <= bits - 5'd1;
        if (bits == 5'd1) begin
          multiplying <= 1'b0;
          loading     <= 1'b1;
        end
      end else if (loading) begin
        // Divide GAIN_NUMERATOR + P by 2 P
        loading   <= 1'b0;
        bits      <= 5'd9;
        remainder <= sum >> 9;
        quotient  <= sum << 23;
        divisor   <= remainder << 1;
      end else if (bits != 5'd0) begin
        bits <= bits - 5'd1;
        if (bit_set) begin
          remainder <= total[31:0];
          quotient  <= {quotient[30:0], 1'b1};
        end else begin
          remainder <= shifted[31:0];
          quotient  <= {quotient[30:0], 1'b0};
        end
      end
    end
  end

endmodule

// Pump code from the gain count
`timescale 1ns / 1ps

module pll_divide #(
  parameter int GAIN = 116,
  parameter int CODE_BITS = 7,
  parameter int DELTA_BITS = 11
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic [4:0]                   n,
  input  logic signed [DELTA_BITS-1:0] delta,
  output logic [CODE_BITS-1:0]         code,
  output logic                         clamped,
  output logic                         busy
);

  // An even number of quotient bits, two found each cycle
  localparam int QUOTIENT_BITS = 2 * ((CODE_BITS + 2) / 2);
  localparam int DIVIDEND_BITS = $clog2(2 * GAIN * 31 + 2 ** DELTA_BITS);
  localparam int WIDTH = DELTA_BITS + QUOTIENT_BITS + 1 > DIVIDEND_BITS
                         ? DELTA_BITS + QUOTIENT_BITS + 1 : DIVIDEND_BITS;
  localparam int CODE_MAX = 2 ** CODE_BITS - 1;
  localparam int STEP_BITS = $clog2(QUOTIENT_BITS / 2 + 1);

  logic [WIDTH-1:0] remainder, divisor, dividend, divisor_full;
  logic [WIDTH-1:0] remainder_half, remainder_step, divisor_half;
  logic [QUOTIENT_BITS-3:0] quotient;
  logic [QUOTIENT_BITS-1:0] quotient_step;
  logic [1:0] bits;
  logic [STEP_BITS-1:0] steps;
  logic running, overflow;

  assign busy = start || running;

  // Round by dividing 2 G N + delta by 2 delta
  assign dividend = WIDTH'(2 * GAIN) * WIDTH'(n) + WIDTH'(unsigned'(delta));
  assign divisor_full = WIDTH'(unsigned'(delta)) << 1;

  // Two restoring steps
  assign divisor_half = divisor >> 1;
  assign bits[1] = remainder >= divisor;
  assign remainder_half = bits[1] ? remainder - divisor : remainder;
  assign bits[0] = remainder_half >= divisor_half;
  assign remainder_step = bits[0] ? remainder_half - divisor_half : remainder_half;
  assign quotient_step = {quotient, bits};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      steps <= '0;
      running <= 1'b0;
      overflow <= 1'b0;
      code <= '0;
      clamped <= 1'b0;
    end else if (start) begin
      if (delta <= 0) begin
        code <= CODE_BITS'(CODE_MAX);
        clamped <= 1'b1;
        running <= 1'b0;
      end else begin
        remainder <= dividend;
        divisor <= divisor_full << (QUOTIENT_BITS - 1);
        overflow <= dividend >= (divisor_full << QUOTIENT_BITS);
        quotient <= '0;
        steps <= STEP_BITS'(QUOTIENT_BITS / 2);
        running <= 1'b1;
      end
    end else if (running) begin
      remainder <= remainder_step;
      divisor <= divisor_half >> 1;
      quotient <= quotient_step[QUOTIENT_BITS-3:0];
      steps <= steps - 1'b1;

      // Clamp the code with the last two bits
      if (steps == STEP_BITS'(1)) begin
        running <= 1'b0;
        if (overflow || quotient_step > QUOTIENT_BITS'(CODE_MAX)) begin
          code <= CODE_BITS'(CODE_MAX);
          clamped <= 1'b1;
        end else if (quotient_step == 0) begin
          code <= CODE_BITS'(1);
          clamped <= 1'b1;
        end else begin
          code <= CODE_BITS'(quotient_step);
          clamped <= 1'b0;
        end
      end
    end

endmodule

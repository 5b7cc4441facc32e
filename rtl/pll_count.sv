// Count window on the feedback clock
`timescale 1ns / 1ps

module pll_count #(
  parameter int COUNT_BITS = 10
) (
  input  logic                  fb,
  input  logic                  rst_n,
  input  logic                  window_early,
  input  logic                  window_late,
  output logic [COUNT_BITS-1:0] count,
  output logic                  done
);

  logic window_seen, window_last, early_seen, late_seen;

  // Calibration windows start on the reference's rising edge, lock windows on its falling edge
  sync_bit early_sync (.clk(fb), .rst_n(rst_n), .d(window_early), .q(early_seen));
  sync_bit late_sync (.clk(fb), .rst_n(rst_n), .d(window_late), .q(late_seen));

  assign window_seen = early_seen || late_seen;

  // Count every fb edge that sees the window open, then hold the count
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      window_last <= 1'b0;
      count <= '0;
      done <= 1'b0;
    end else begin
      window_last <= window_seen;
      if (window_seen && !window_last) begin
        count <= COUNT_BITS'(1);
        done <= 1'b0;
      end else if (window_seen) begin
        if (count != '1)
          count <= count + 1'b1;
      end else if (window_last) begin
        done <= 1'b1;
      end
    end

endmodule

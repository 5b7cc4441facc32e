// Reference-loss monitor
`timescale 1ns / 1ps

module pll_refmon #(
  // Edges without a new count, judged one edge behind the count, so the trip comes on the third
  parameter int MISS_CLOSED = 2
) (
  input  logic       fb,
  input  logic       rst_n,
  input  logic [2:0] tick_count,
  input  logic       arm,
  input  logic       closed,
  input  logic [4:0] n,
  input  logic       acknowledge,
  output logic       missing,
  output logic       event_toggle
);

  logic [2:0] tick_seen, tick_last;
  logic arm_seen, closed_seen, closed_last, acknowledge_seen, moved;
  localparam int SPAN = 17;

  logic [4:0] limit, calibrating_limit;
  logic [SPAN-1:0] remaining, load_pattern;

  // The reference count crosses as a Gray code, one bit moving a cycle, so each sample is a
  // whole count and stands still only over a multiple of eight reference cycles. A single
  // toggle looked still over two cycles, and fb runs 1.5 to 2 reference periods while a band
  // that is too slow pulls in.
  for (genvar index = 0; index < 3; index++) begin : tick_syncs
    sync_bit tick_sync (.clk(fb), .rst_n(rst_n), .d(tick_count[index]), .q(tick_seen[index]));
  end
  sync_bit arm_sync (.clk(fb), .rst_n(rst_n), .d(arm), .q(arm_seen));
  sync_bit closed_sync (.clk(fb), .rst_n(rst_n), .d(closed), .q(closed_seen));
  sync_bit acknowledge_sync (.clk(fb), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_seen));

  // Allow N + 1 edges while fb counts at N_CAL, and few once the loop is closed, because DN
  // then pumps the controls from the first missing edge
  assign limit = closed_seen ? 5'(MISS_CLOSED) : calibrating_limit;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      tick_last <= '0;
      closed_last <= 1'b0;
      moved <= 1'b1;
      remaining <= '0;
      load_pattern <= '0;
      calibrating_limit <= 5'd17;
      missing <= 1'b0;
      event_toggle <= 1'b0;
    end else begin
      tick_last <= tick_seen;
      closed_last <= closed_seen;

      // Register whether the count, the arm or the closed flag moved, so that no compare sits
      // in front of the count below. Every limit is one less to make up for the edge.
      moved <= !arm_seen || tick_seen != tick_last || closed_seen != closed_last;

      // Decode the limit ahead of the load, one-hot at the edges left less one
      load_pattern <= SPAN'(1) << (limit - 5'd1);

      // Take the ratio while disarmed, when the sequencer holds it still
      if (!arm_seen)
        calibrating_limit <= n + 5'd1;

      // Count again from a new reference count, and from a change of limit, which comes with a
      // new divider ratio. The edges left shift down one-hot, so the trip reads one bit.
      if (acknowledge_seen) begin
        missing <= 1'b0;
        remaining <= load_pattern;
      end else if (moved) begin
        remaining <= load_pattern;
      end else if (!missing) begin
        if (remaining[0]) begin
          missing <= 1'b1;
          event_toggle <= !event_toggle;
        end
        remaining <= remaining >> 1;
      end
    end

endmodule

// Non-overlapping C2 phases

`timescale 1ns/1fs

module phases_model (
  input  logic ref_clk,
  input  logic ph_run,
  input  logic ph_sel,
  input  logic hold,
  output logic sa,
  output logic sb,
  output logic ra,
  output logic rb
);
  import model_params::*;

  real select_off, select_on, reset_off, reset_on;
  logic q = 0, next, ra_q, rb_q;

  // q low holds C2A and resets C2B
  initial begin
    sa = 1;
    sb = 0;
    ra_q = 0;
    rb_q = 1;
    wait (loaded);
    select_off = get("phases_select_off_ns");
    select_on = get("phases_select_on_ns");
    reset_off = get("phases_reset_off_ns");
    reset_on = get("phases_reset_on_ns");
  end

  // Toggle on ref, or take ph_sel while frozen
  always @(posedge ref_clk) begin
    next = ph_run ? ~q : ph_sel;
    if (next !== q) begin
      q = next;
      if (q) begin
        sa <= #(select_off) 0;
        rb_q <= #(reset_off) 0;
        ra_q <= #(reset_on) 1;
        sb <= #(select_on) 1;
      end else begin
        sb <= #(select_off) 0;
        ra_q <= #(reset_off) 0;
        rb_q <= #(reset_on) 1;
        sa <= #(select_on) 1;
      end
    end
  end

  // Hold closes both resets at once, so the held C2 returns to VDD/2 without a reference edge
  assign ra = ra_q || hold;
  assign rb = rb_q || hold;
endmodule

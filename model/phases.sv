// Non-overlapping C2 phases

`timescale 1ns/1fs

module phases_model (
  input  logic ref_clk,
  input  logic ph_run,
  input  logic ph_sel,
  output logic sa,
  output logic sb,
  output logic ra,
  output logic rb
);
  import model_params::*;

  real select_off, select_on, reset_off, reset_on;
  logic q = 0, next;

  // q low holds C2A and resets C2B
  initial begin
    sa = 1;
    sb = 0;
    ra = 0;
    rb = 1;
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
        rb <= #(reset_off) 0;
        ra <= #(reset_on) 1;
        sb <= #(select_on) 1;
      end else begin
        sb <= #(select_off) 0;
        ra <= #(reset_off) 0;
        rb <= #(reset_on) 1;
        sa <= #(select_on) 1;
      end
    end
  end
endmodule

// Tristate phase detector

`timescale 1ns/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic pfd_en,
  output logic up,
  output logic dn,
  output logic wide
);
  import model_params::*;

  real delay, reset_delay, width_offset, wide_delay;
  logic up_fast = 0, dn_fast = 0;
  logic ref_late = 0, fb_late = 0;
  logic wide_up = 0, wide_dn = 0;

  initial begin
    up = 0;
    dn = 0;
    wait (loaded);
    delay = get("pfd_delay_ns");
    reset_delay = get("pfd_reset_ns");
    width_offset = get("pfd_width_offset_ns");
    wide_delay = get("pfd_wide_ns");
  end

  // Set on each edge, held clear while disabled
  always @(posedge ref_clk or negedge pfd_en)
    if (!pfd_en) up_fast <= 0;
    else up_fast <= 1;

  always @(posedge fb or negedge pfd_en)
    if (!pfd_en) dn_fast <= 0;
    else dn_fast <= 1;

  // Clear both after the reset delay
  always @(posedge up_fast or posedge dn_fast)
    if (up_fast && dn_fast) begin
      #(reset_delay);
      up_fast <= 0;
      dn_fast <= 0;
    end

  // Matched delay lines to the pumps
  always @(up_fast) up <= #(up_fast ? delay : delay + width_offset) up_fast;
  always @(dn_fast) dn <= #(delay) dn_fast;

  // Pulse still high a wide delay after its own edge
  always @(ref_clk) ref_late <= #(wide_delay) ref_clk;
  always @(fb) fb_late <= #(wide_delay) fb;

  always @(posedge ref_late or negedge pfd_en)
    if (!pfd_en) wide_up <= 0;
    else wide_up <= up_fast;

  always @(posedge fb_late or negedge pfd_en)
    if (!pfd_en) wide_dn <= 0;
    else wide_dn <= dn_fast;

  assign wide = wide_up | wide_dn;
endmodule

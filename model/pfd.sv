// Tristate phase detector

`timescale 1ns/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic pfd_en,
  input  logic lim,
  output logic up,
  output logic dn,
  output logic wide
);
  import model_params::*;

  real delay, reset_delay, width_offset, wide_delay, limit;
  real up_start = 0.0, dn_start = 0.0;
  logic up_fast = 0, dn_fast = 0, up_pump = 0, dn_pump = 0, up_long = 0, dn_long = 0;
  logic ref_late = 0, fb_late = 0;
  logic wide_up = 0, wide_dn = 0;

  initial begin
    wait (loaded);
    delay = get("pfd_delay_ns");
    reset_delay = get("pfd_reset_ns");
    width_offset = get("pfd_width_offset_ns");
    wide_delay = get("pfd_wide_ns");
    limit = get("pfd_limit_ns");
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
  always @(up_fast) up_pump <= #(up_fast ? delay : delay + width_offset) up_fast;
  always @(dn_fast) dn_pump <= #(delay) dn_fast;

  // Mark a pump pulse that outlasts the limit
  always @(posedge up_pump) begin
    up_start = $realtime;
    #(limit);
    if (up_pump && $realtime - up_start >= 0.999 * limit) up_long = 1;
  end
  always @(negedge up_pump) up_long = 0;

  always @(posedge dn_pump) begin
    dn_start = $realtime;
    #(limit);
    if (dn_pump && $realtime - dn_start >= 0.999 * limit) dn_long = 1;
  end
  always @(negedge dn_pump) dn_long = 0;

  // End it while lim is high, as in lock, where the error stays under a nanosecond
  assign up = up_pump && !(lim && up_long);
  assign dn = dn_pump && !(lim && dn_long);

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

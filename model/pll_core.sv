// Analog core of the model

`timescale 1ns/1fs

module pll_core (
  input  logic       ref_clk,
  input  logic       en_bias,
  input  logic       pre,
  input  logic       pfd_en,
  input  logic       ph_run,
  input  logic       ph_sel,
  input  logic       cal_up,
  input  logic       cal_dn,
  input  logic       oe,
  input  logic       range,
  input  logic [2:0] band,
  input  logic [6:0] ip,
  input  logic [5:0] ii,
  input  logic [3:0] nload,
  input  logic       lim,
  input  logic       hold,
  input  real        vdd,
  input  real        heat,
  output logic       clkout,
  output logic       fb,
  output logic       fbq,
  output logic       wide,
  output real        vci,
  output real        vcp
);
  logic up, dn, sa, sb, ra, rb, ring_out, clkfb, kick;
  real i_ci, i_cp, kick_ci, kick_cp;

  pfd_model detector (.ref_clk, .fb, .pfd_en, .lim, .up, .dn, .wide);
  cp_model pumps (.up, .dn, .cal_up, .cal_dn, .en_bias, .ip, .ii, .i_ci, .i_cp, .kick, .kick_ci,
                  .kick_cp);
  phases_model phases (.ref_clk, .ph_run, .ph_sel, .hold, .sa, .sb, .ra, .rb);
  srlf_model filter (.i_ci, .i_cp, .kick, .kick_ci, .kick_cp, .pre, .sa, .sb, .ra, .rb, .hold,
                     .supply(vdd), .vci, .vcp);
  ring_model oscillator (.vci, .vcp, .vdd, .heat, .range, .band, .out(ring_out));
  pva_model amplifier (.ring(ring_out), .oe, .clkout, .clkfb);
  divider_model divider (.clk(clkfb), .nload, .fb, .fbq);
endmodule

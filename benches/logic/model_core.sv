// Analog core of the real-number model
`timescale 1ns / 1fs

module logic_core (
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
  output logic       clkout,
  output logic       fb,
  output logic       fbq,
  output logic       wide
);
  import model_params::*;

  logic up, dn, sa, sb, ra, rb, ring_out, clkfb, kick;
  real i_ci, i_cp, kick_ci, kick_cp, vci, vcp, vdd = 1.8;

  pfd_model detector (.ref_clk, .fb, .pfd_en, .lim, .up, .dn, .wide);
  cp_model pumps (.up, .dn, .cal_up, .cal_dn, .en_bias, .ip, .ii, .i_ci, .i_cp, .kick, .kick_ci,
                  .kick_cp);
  phases_model phases (.ref_clk, .ph_run, .ph_sel, .hold, .sa, .sb, .ra, .rb);
  srlf_model filter (.i_ci, .i_cp, .kick, .kick_ci, .kick_cp, .pre, .sa, .sb, .ra, .rb, .hold,
                     .supply(vdd), .vci, .vcp);
  ring_model oscillator (.vci, .vcp, .vdd, .range, .band, .out(ring_out));
  pva_model amplifier (.ring(ring_out), .oe, .clkout, .clkfb);
  divider_model divider (.clk(clkfb), .nload, .fb, .fbq);

  // Read the figures once the logic's codes have left x
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "plusarg +params missing");
    #0.001;
    load(path);
    vdd = get("vdd");
  end
endmodule

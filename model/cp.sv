// Integral and proportional charge pumps

`timescale 1ns/1fs

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic       cal_up,
  input  logic       cal_dn,
  input  logic       en_bias,
  input  logic [6:0] ip,
  input  logic [5:0] ii,
  output real        i_ci,
  output real        i_cp,
  output logic       kick,
  output real        kick_ci,
  output real        kick_cp
);
  import model_params::*;

  real ip_unit, ii_unit, ii_scale, mismatch, charge_ci, charge_cp, delay;
  logic up_on = 0, dn_on = 0;
  real i_p, i_i;

  initial begin
    i_ci = 0.0;
    i_cp = 0.0;
    kick = 0;
    kick_ci = 0.0;
    kick_cp = 0.0;
    wait (loaded);
    ip_unit = get("cp_ip_per_code");
    ii_unit = get("cp_ii_per_code");
    mismatch = get("cp_mismatch_p");
    charge_ci = get("cp_charge_ci_per_code");
    charge_cp = get("cp_charge_cp_per_code");
    delay = get("cp_delay_ns");

    // Scale the integral pump for a run at another beta_I
    if ($value$plusargs("ii_scale=%f", ii_scale)) ii_unit = ii_unit * ii_scale;
  end

  // Switch gating delay
  always @(up) up_on <= #(delay) up;
  always @(dn) dn_on <= #(delay) dn;

  // UP sinks and DN sources; mismatch is (up - dn) over their mean
  always @(up_on or dn_on or cal_up or cal_dn or en_bias or ip or ii) begin
    i_p = en_bias ? ip * ip_unit : 0.0;
    i_i = en_bias ? ii * ii_unit : 0.0;
    i_cp = ((dn_on || cal_dn) ? i_p * (1.0 - mismatch / 2) : 0.0)
         - ((up_on || cal_up) ? i_p * (1.0 + mismatch / 2) : 0.0);
    i_ci = (dn_on ? i_i : 0.0) - (up_on ? i_i : 0.0);
  end

  // Net overlap charge of one compare cycle, delivered as the overlap ends.
  // It is measured at one code and scaled with the code, like a timing offset.
  always @(negedge up_on or negedge dn_on)
    if (en_bias && (up_on || dn_on) === 1'b0 && $realtime > 0) begin
      kick_ci = charge_ci * ii;
      kick_cp = charge_cp * ip;
      kick = ~kick;
    end
endmodule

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

  localparam int RISE_SIZE = 64;

  real ip_unit, ii_unit, ii_scale, mismatch, charge_ci, charge_cp, delay;
  logic up_on = 0, dn_on = 0;
  real i_p, i_i, dn_share, up_share;

  // Share of the settled current after the bias is enabled, each side on its own mirror
  real rise_step, bias_on = -1.0;
  real rise_dn [RISE_SIZE], rise_up [RISE_SIZE];
  int rise_points = 0;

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

  // Read the rise only for an enable after the start. A run that starts enabled starts
  // settled, like the operating point of a transistor deck.
  always @(posedge en_bias)
    if ($realtime > 0.0) begin
      if (rise_points == 0) begin
        rise_step = get("cp_rise_step_ns");
        rise_points = $rtoi(get("cp_rise_points"));
        if (rise_points < 2 || rise_points > RISE_SIZE || rise_step <= 0.0)
          $fatal(1, "pump rise table of %0d points %.3f ns apart", rise_points, rise_step);
        for (int k = 0; k < rise_points; k++) begin
          rise_dn[k] = get($sformatf("cp_rise_dn_%0d", k));
          rise_up[k] = get($sformatf("cp_rise_up_%0d", k));
        end
      end
      bias_on = $realtime;
    end

  function automatic real rise(input bit up_side);
    real position, fraction;
    int k;
    if (bias_on < 0.0) return 1.0;
    position = ($realtime - bias_on) / rise_step;
    if (position >= rise_points - 1) return 1.0;
    k = $rtoi(position);
    fraction = position - k;
    return up_side ? rise_up[k] + fraction * (rise_up[k + 1] - rise_up[k])
                   : rise_dn[k] + fraction * (rise_dn[k + 1] - rise_dn[k]);
  endfunction

  // Switch gating delay
  always @(up) up_on <= #(delay) up;
  always @(dn) dn_on <= #(delay) dn;

  // UP sinks and DN sources; mismatch is (up - dn) over their mean
  always @(up_on or dn_on or cal_up or cal_dn or en_bias or ip or ii) begin
    i_p = en_bias ? ip * ip_unit : 0.0;
    i_i = en_bias ? ii * ii_unit : 0.0;
    dn_share = rise(0);
    up_share = rise(1);
    i_cp = ((dn_on || cal_dn) ? dn_share * i_p * (1.0 - mismatch / 2) : 0.0)
         - ((up_on || cal_up) ? up_share * i_p * (1.0 + mismatch / 2) : 0.0);
    i_ci = (dn_on ? dn_share * i_i : 0.0) - (up_on ? up_share * i_i : 0.0);
  end

  // Net overlap charge of one compare cycle, delivered as the overlap ends.
  // It is measured at one code and scaled with the code, like a timing offset.
  always @(negedge up_on or negedge dn_on)
    if (en_bias && (up_on || dn_on) === 1'b0 && $realtime > 0) begin
      kick_ci = charge_ci * ii * 0.5 * (rise(0) + rise(1));
      kick_cp = charge_cp * ip * 0.5 * (rise(0) + rise(1));
      kick = ~kick;
    end
endmodule

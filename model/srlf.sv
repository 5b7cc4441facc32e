// Sample-reset loop filter

`timescale 1ns/1fs

module srlf_model (
  input  real  i_ci,
  input  real  i_cp,
  input  logic kick,
  input  real  kick_ci,
  input  real  kick_cp,
  input  logic pre,
  input  logic sa,
  input  logic sb,
  input  logic ra,
  input  logic rb,
  input  logic hold,
  input  real  supply,
  output real  vci,
  output real  vcp
);
  import model_params::*;

  // A C2 counts as reset after this long on its reset switch
  localparam real RESET_MIN_NS = 10.0;

  real c1, c2, c_node, vdd, vhalf, pre_tau, tick_ns;
  real follow_dc, follow_tau, drop = 0.0, supply_last, vcp_ground, vci_share;
  real v1, va, vb, vn;
  real ci_last = 0.0, cp_last = 0.0, t_last = 0.0;
  real now, dt, settle;
  real ra_since = 0.0, rb_since = 0.0;
  logic sa_last = 0, sb_last = 0, ra_last = 0, rb_last = 0, pre_last = 0, kick_last = 0;
  bit ready = 0, reset_a = 1, reset_b = 1;

  initial begin
    wait (loaded);
    c1 = get("c1");
    c2 = get("c2");
    c_node = get("c_vcp");
    vdd = get("vdd");
    pre_tau = has("pre_tau_ns") ? get("pre_tau_ns") : 0.0;
    tick_ns = get("tick_ns");
    follow_dc = get("vhalf_supply_dc");
    follow_tau = get("vhalf_supply_tau_ns");
    if (follow_tau <= 0.0) $fatal(1, "vhalf_supply_tau_ns must be positive");

    // Parameter files of runs whose supply stays still may leave out the controls' ground share
    vcp_ground = has("c_vcp_ground") ? get("c_vcp_ground") : 0.0;
    vci_share = has("c_vci_ground") ? get("c_vci_ground") / c1 : 0.0;
    if (vcp_ground < 0.0 || vcp_ground >= c_node)
      $fatal(1, "c_vcp_ground %.3e F does not fit in the vcp node's %.3e F", vcp_ground, c_node);
    if (vci_share < 0.0 || vci_share >= 1.0) $fatal(1, "c_vci_ground outside 0 to C1");
    supply_last = vdd;
    vhalf = vdd / 2;
    v1 = vhalf;
    va = vhalf;
    vb = vhalf;
    vn = vhalf;
    vci = v1;
    vcp = vn;
    ready = 1;
  end

  // Set the integral control directly, for a preset start
  task automatic preset(input real v);
    v1 = v;
    vci = v;
  endtask

  // Step while the pumps or the precharge move the controls, so the ring sees the ramps
  logic tick = 0;
  bit moving = 0;

  always begin
    wait (moving);
    #(tick_ns) tick = ~tick;
  end

  function automatic real held_capacitance();
    return c_node + (sa_last ? c2 : 0.0) + (sb_last ? c2 : 0.0);
  endfunction

  always @(tick or i_ci or i_cp or kick or pre or sa or sb or ra or rb or supply) if (ready) begin
    now = $realtime;
    dt = (now - t_last) * 1e-9;
    t_last = now;

    // Move the reset level against VDD, as the VDD/2 divider follows its supply
    if (dt > 0) begin
      settle = $exp(-dt * 1e9 / follow_tau);
      drop = follow_dc * (supply_last - vdd) + (drop - follow_dc * (supply_last - vdd)) * settle;
    end
    vhalf = vdd / 2 - drop;

    // Move the floating controls against VDD by their capacitance to ground
    v1 = v1 - vci_share * (supply - supply_last);
    vn = vn - vcp_ground / held_capacitance() * (supply - supply_last);
    supply_last = supply;

    // Integrate the pump currents since the last event
    if (dt > 0 && (ci_last != 0.0 || cp_last != 0.0)) begin
      v1 = v1 + ci_last * dt / c1;
      vn = vn + cp_last * dt / held_capacitance();
    end

    // Precharge everything towards VDD/2
    if (pre && pre_tau <= 0.0) $fatal(1, "pre asserted with no precharge time constant");
    if (pre_last && dt > 0) begin
      settle = $exp(-dt * 1e9 / pre_tau);
      v1 = vhalf + (v1 - vhalf) * settle;
      vn = vhalf;
      va = vhalf;
      vb = vhalf;
    end

    // Net overlap charge of the last compare
    if (kick !== kick_last) begin
      v1 = v1 + kick_ci / c1;
      vn = vn + kick_cp / held_capacitance();
      kick_last = kick;
    end
    if (sa_last) va = vn;
    if (sb_last) vb = vn;

    // Open switches first, then resets, then close
    if (!sa && sa_last) sa_last = 0;
    if (!sb && sb_last) sb_last = 0;
    if (ra && !ra_last) ra_since = now;
    if (rb && !rb_last) rb_since = now;
    if (!ra && ra_last && now - ra_since >= RESET_MIN_NS) reset_a = 1;
    if (!rb && rb_last && now - rb_since >= RESET_MIN_NS) reset_b = 1;
    if (ra_last) va = vhalf;
    if (rb_last) vb = vhalf;
    ra_last = ra;
    rb_last = rb;
    if (ra) va = vhalf;
    if (rb) vb = vhalf;
    if ((sa_last && ra) || (sb_last && rb)) vn = vhalf;
    if (pre || hold) begin
      reset_a = 1;
      reset_b = 1;
    end
    pre_last = pre;

    // The newly held C2 shares its charge with the vcp node
    if (sa && !sa_last) begin
      assert (reset_a) else $error("C2A held at %.3f ns without a reset since its last hold", now);
      vn = (held_capacitance() * vn + c2 * va) / (held_capacitance() + c2);
      va = vn;
      sa_last = 1;
      reset_a = 0;
    end
    if (sb && !sb_last) begin
      assert (reset_b) else $error("C2B held at %.3f ns without a reset since its last hold", now);
      vn = (held_capacitance() * vn + c2 * vb) / (held_capacitance() + c2);
      vb = vn;
      sb_last = 1;
      reset_b = 0;
    end

    // Rails
    assert (v1 >= 0.0 && v1 <= vdd) else $error("vci at %.3f V outside the rails at %.3f ns", v1, now);
    assert (vn >= 0.0 && vn <= vdd) else $error("vcp at %.3f V outside the rails at %.3f ns", vn, now);
    v1 = v1 < 0.0 ? 0.0 : v1 > vdd ? vdd : v1;
    vn = vn < 0.0 ? 0.0 : vn > vdd ? vdd : vn;

    ci_last = i_ci;
    cp_last = i_cp;
    moving = ci_last != 0.0 || cp_last != 0.0 || pre;
    vci = v1;
    vcp = vn;
  end

  // Hold and reset never overlap
  always @(sa or sb or ra or rb) if (ready) begin
    assert (hold || (!(sa && ra) && !(sb && rb)))
      else $error("C2 held and reset at once at %.3f ns", $realtime);
    assert (!(sa && sb)) else $error("C2A and C2B held at once at %.3f ns", $realtime);
  end
endmodule

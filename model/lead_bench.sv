// Proportional charge against fb lead

`timescale 1ns/1fs

module lead_bench;
  import model_params::*;

  string params_path;
  real lead_ns, period_ns;
  int cycles;

  logic ref_clk = 0, fb = 0, kick, up, dn, wide, sa, sb, ra, rb;
  real i_ci, i_cp, kick_ci, kick_cp, vci, vcp, supply = 0.0;

  pfd_model detector (.ref_clk, .fb, .pfd_en(1'b1), .lim(1'b0), .up, .dn, .wide);
  cp_model pumps (.up, .dn, .cal_up(1'b0), .cal_dn(1'b0), .en_bias(1'b1), .ip(7'd40), .ii(6'd0),
                  .i_ci, .i_cp, .kick, .kick_ci, .kick_cp);
  phases_model phases (.ref_clk, .ph_run(1'b1), .ph_sel(1'b0), .hold(1'b0), .sa, .sb, .ra, .rb);
  srlf_model filter (.i_ci, .i_cp, .kick, .kick_ci, .kick_cp, .pre(1'b0), .sa, .sb, .ra, .rb,
                     .hold(1'b0), .supply, .vci, .vcp);

  // Reference edges at k T, fb edges a lead earlier, the held step read just before each
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "plusarg +params missing");
    if (!$value$plusargs("lead_ns=%f", lead_ns)) $fatal(1, "plusarg +lead_ns missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "plusarg +cycles missing");
    load(params_path);
    supply = get("vdd");
    period_ns = get("ref_period_ns");
    fork
      for (int k = 1; k <= cycles; k++) begin
        #(k * period_ns - $realtime) ref_clk = 1;
        #(period_ns / 2) ref_clk = 0;
      end
      for (int k = 1; k <= cycles; k++) begin
        #(k * period_ns - lead_ns - $realtime) fb = 1;
        #(period_ns / 2) fb = 0;
      end
      for (int k = 2; k <= cycles; k++) begin
        #(k * period_ns - 0.3 - $realtime);
        $display("held %.9f", vcp - get("vdd") / 2);
      end
    join
    $finish;
  end
endmodule

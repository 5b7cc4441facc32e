// PLL model around the control logic

`timescale 1ns/1fs

module pll_model #(parameter bit PRESET = 0);
  import model_params::*;

  localparam real HOST_PERIOD_NS = 10.0;
  localparam real LOCK_TIMEOUT_NS = 30000.0;
  localparam int LOCK_CYCLES = 16;

  // Run settings from plusargs
  string params_path, trace_path;
  int n_div, cycles, preset_band, preset_ip, preset_ii;
  real start_error_ns, preset_vci, step_ns, ripple_mv, ripple_mhz, ref_stop_ns;
  real supply_step_mv, ride_ns, heat_ns;
  int supply_cycles;
  int trace;
  int manual_band = -1, manual_ip, manual_ii;

  // Clocks, supply and trace windows
  logic tick = 0, ref_clk = 0, clk_host = 0;
  real period_ns, tick_ns, vdd, vdd_now;
  real ref_next = 0.0, ref_shift = 0.0, ripple_start = 0.0;
  bit ref_running = 0, ref_stopped = 0, ripple_on = 0, tie_window = 0, locked_once = 0;

  // Analog core
  logic en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe, range;
  logic [2:0] band;
  logic [6:0] ip;
  logic [5:0] ii;
  logic [3:0] nload;
  logic wide, clkout, fb, fbq, hold, lock, lim;
  real vci, vcp, heat = 1.0;

  pll_core core (
    .ref_clk, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe, .range, .band,
    .ip, .ii, .nload, .lim, .hold, .vdd(vdd_now), .heat, .clkout, .fb, .fbq, .wide, .vci, .vcp
  );

  // Control logic, or codes set directly
  logic rst_n = 0, host_sel, host_write;
  logic [2:0] host_addr;
  logic [7:0] host_wdata, host_rdata;
  logic cal_error, lost, ref_lost;
  logic en_bias_set = 0, pre_set = 0, pfd_en_set = 0, ph_run_set = 1, ph_sel_set = 0, oe_set = 0;
  logic [3:0] band_set = 0;
  logic [6:0] ip_set = 0;
  logic [5:0] ii_set = 0;
  logic [3:0] nload_set = 0;

  int fd = 0;

  generate
    if (PRESET) begin : direct
      assign {en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe} =
             {en_bias_set, pre_set, pfd_en_set, ph_run_set, ph_sel_set, 1'b0, 1'b0, oe_set};
      assign {range, band, ip, ii, nload} = {band_set, ip_set, ii_set, nload_set};
      assign {host_rdata, lock, lim, cal_error, lost, ref_lost, hold} = '0;
    end else begin : logic_block
      pll_ctrl ctrl (
        .rst_n, .clk_ref(ref_clk), .fb, .fbq, .wide, .clk_host, .host_sel, .host_write, .host_addr,
        .host_wdata, .host_rdata, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe,
        .range, .band, .ip, .ii, .nload, .hold, .lim, .lock, .cal_error, .lost, .ref_lost
      );

      initial begin
        wait (fd != 0);
        note($sformatf("gains %0d %0d", ctrl.G_P, ctrl.G_I));
      end
    end
  endgenerate

  task automatic note(input string text);
    $fdisplay(fd, "%s", text);
  endtask

  function automatic real plusarg_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "plusarg +%s missing", name);
    return value;
  endfunction

  function automatic int plusarg_int(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "plusarg +%s missing", name);
    return value;
  endfunction

  // Reference, with a one-off shift for the phase step, and its edges left out while stopped
  always begin
    wait (ref_running);
    #(ref_next - $realtime);
    if (!ref_stopped) ref_clk = 1;
    if (trace && !ref_stopped) $fdisplay(fd, "ref %.6f", $realtime);
    #(period_ns / 2);
    ref_clk = 0;
    ref_next = ref_next + period_ns + ref_shift;
    ref_shift = 0.0;
  end

  always @(posedge fb) if (trace) $fdisplay(fd, "fb %.6f", $realtime);

  // Shortest fb period from enable to lock, which the logic's counters must take
  real fb_last = 0.0, fb_shortest = 0.0;
  bit fb_watch = 0;

  always @(posedge fb) begin
    if (fb_watch && fb_last > 0.0 && (fb_shortest == 0.0 || $realtime - fb_last < fb_shortest))
      fb_shortest = $realtime - fb_last;
    fb_last = $realtime;
  end
  always @(posedge clkout) if (tie_window) $fdisplay(fd, "out %.6f", $realtime);

  // Gain steps, timed from the bias enable and from the last code change
  real bias_on = 0.0, code_set = 0.0;
  always @(posedge en_bias) bias_on = $realtime;
  always @(ip) code_set = $realtime;
  always @(posedge cal_dn) note($sformatf("gain_step 0 %.6f %.6f", $realtime - bias_on,
                                          $realtime - code_set));
  always @(posedge cal_up) note($sformatf("gain_step 1 %.6f %.6f", $realtime - bias_on,
                                          $realtime - code_set));
  always #(HOST_PERIOD_NS / 2) clk_host = ~clk_host;

  // Supply ripple, stepped while on
  always begin
    wait (ripple_on);
    #(tick_ns) tick = ~tick;
    vdd_now = vdd + 0.5e-3 * ripple_mv * $sin(2.0 * 3.141592653589793 * ripple_mhz * 1e-3
                                             * ($realtime - ripple_start));
  end

  // Checks on the logic's outputs
  always @(posedge lock) assert (pfd_en) else $error("lock rose with pfd_en low at %.3f ns", $realtime);
  always @(posedge ref_clk) if (pfd_en) begin
    assert (nload >= 7 && nload <= 15) else $error("loop closed with nload %0d", nload);
    assert (ip >= 1 && ii >= 1) else $error("loop closed with ip %0d, ii %0d", ip, ii);
  end
  always @(negedge lock) if (locked_once) note($sformatf("unlock %.6f", $realtime));
  always @(negedge oe) if (locked_once) note($sformatf("oe_fall %.6f", $realtime));
  always @(posedge pre) if (locked_once) note($sformatf("recal %.6f", $realtime));

  host_bus host (.clk_host, .host_rdata, .host_sel, .host_write, .host_addr, .host_wdata);

  // Preset: codes and vci given, loop closed from a chosen error with fb late
  task automatic run_preset();
    real t1, t2, fb_period, target, first_compare;
    wait (core.filter.ready);
    core.filter.preset(preset_vci);

    // Find the free-running fb edges and aim the first compare at one of them
    repeat (2) @(posedge fb);
    t1 = $realtime;
    @(posedge fb);
    t2 = $realtime;
    fb_period = t2 - t1;
    target = t2 + fb_period * $ceil(3.0 * period_ns / fb_period);
    first_compare = target - start_error_ns;
    ref_next = first_compare - 2.0 * period_ns;
    ref_running = 1;
    trace = 1;
    note($sformatf("compare %.6f", first_compare));
    #(first_compare - period_ns / 2 - $realtime);
    pfd_en_set = 1;
    #(first_compare + (cycles + 0.25) * period_ns - $realtime);
  endtask

  // Logic: enable, lock, a phase step on ref, then supply ripple
  task automatic run_logic();
    real enabled, stepped;
    logic [7:0] gain;
    ref_next = 5.0;
    ref_running = 1;
    repeat (20) @(posedge clk_host);
    rst_n = 1;
    repeat (4) @(posedge clk_host);

    // Set the codes of a manual run before the enable
    if (manual_band >= 0) begin
      host.write_register(3'd2, 8'(manual_band), enabled);
      host.write_register(3'd3, 8'(manual_ip), enabled);
      host.write_register(3'd4, 8'(manual_ii), enabled);
    end
    host.write_register(3'd1, 8'(n_div), enabled);
    host.write_register(3'd0, manual_band >= 0 ? 8'h47 : 8'h43, enabled);
    fb_watch = 1;
    note($sformatf("enable %.6f", enabled));
    while (lock !== 1'b1 && $realtime < enabled + LOCK_TIMEOUT_NS) @(posedge ref_clk);
    if (lock !== 1'b1) begin
      note($sformatf("timeout %.6f", $realtime));
      return;
    end
    locked_once = 1;
    fb_watch = 0;
    note($sformatf("lock %.6f", $realtime));
    note($sformatf("fb_period %.6f", fb_shortest));
    host.read_register(3'd6, 4, gain);
    note($sformatf("trim %0d %0d %0d %0d %0d", ip, ii, {range, band}, gain, cal_error));
    if (heat_ns > 0.0) run_heat();
    if (supply_step_mv != 0.0) begin
      run_supply_step();
      return;
    end

    // Settle, trace, and step ref earlier so that fb is late
    repeat (40) @(posedge ref_clk);
    trace = 1;
    repeat (20) @(posedge ref_clk);
    ref_shift = -step_ns;
    @(negedge ref_clk);
    stepped = ref_next;
    note($sformatf("step %.6f %.6f", stepped, step_ns));
    repeat (cycles) @(posedge ref_clk);
    #(period_ns / 2);
    trace = 0;
    note($sformatf("state %.6f %.6f", vci, vcp));

    // Ripple on the supply, then a TIE window of whole ripple periods
    ripple_start = $realtime;
    ripple_on = 1;
    note($sformatf("ripple %.6f %.3f %.3f", ripple_start, ripple_mv, ripple_mhz));
    #(5000.0 / ripple_mhz);
    tie_window = 1;
    #(10000.0 / ripple_mhz);
    tie_window = 0;
    if (ref_stop_ns > 0.0) run_ref_loss();
  endtask

  // Ring moved from its figures at calibration to the corner's own in lock, a step a cycle
  task automatic run_heat();
    int steps;
    steps = $rtoi($ceil(heat_ns / period_ns));
    note($sformatf("heat %.6f %.3f", $realtime, heat_ns));
    for (int k = 1; k <= steps; k++) begin
      @(posedge ref_clk);
      heat = real'(k) / steps;
    end
    note($sformatf("heat %.6f %.3f", $realtime, 0.0));
  endtask

  // Supply stepped in lock and back, with fb, ref and clkout traced throughout
  task automatic run_supply_step();
    repeat (40) @(posedge ref_clk);
    trace = 1;
    tie_window = 1;
    repeat (20) @(posedge ref_clk);
    @(negedge ref_clk);
    note($sformatf("supply %.6f %.3f", $realtime, supply_step_mv));
    vdd_now = vdd + 1e-3 * supply_step_mv;
    repeat (supply_cycles) @(posedge ref_clk);
    @(negedge ref_clk);
    note($sformatf("supply %.6f %.3f", $realtime, 0.0));
    vdd_now = vdd;
    repeat (supply_cycles) @(posedge ref_clk);
    #(period_ns / 2);
    trace = 0;
    tie_window = 0;
  endtask

  task automatic fb_period_now(output real period);
    real first;
    @(posedge fb) first = $realtime;
    repeat (4) @(posedge fb);
    period = ($realtime - first) / 4.0;
  endtask

  // Reference stopped in lock, the fb period read at the end, then the relock
  task automatic run_ref_loss();
    real locked_period, stopped_period, stop_time, return_time;
    ripple_on = 0;
    vdd_now = vdd;
    fb_period_now(locked_period);

    // Lose lock by a reference step first, and stop the reference inside the ride-through
    if (ride_ns > 0.0) begin
      ref_shift = -ride_ns;
      repeat (2 * LOCK_CYCLES) begin
        @(posedge ref_clk);
        if (lock !== 1'b1) break;
      end
      if (lock === 1'b1) begin
        note($sformatf("timeout %.6f", $realtime));
        return;
      end
      note($sformatf("ride %.6f", $realtime));
      repeat (2) @(posedge ref_clk);
    end
    @(negedge ref_clk);
    ref_stopped = 1;
    stop_time = $realtime;
    #(ref_stop_ns - 5.0 * locked_period);
    fb_period_now(stopped_period);
    note($sformatf("refloss %.6f %.6f %.6f", stop_time, locked_period, stopped_period));
    ref_stopped = 0;
    return_time = $realtime;
    while (lock !== 1'b1 && $realtime < return_time + LOCK_TIMEOUT_NS) @(posedge ref_clk);
    if (lock === 1'b1) note($sformatf("relock %.6f", $realtime - return_time));
    else note($sformatf("timeout %.6f", $realtime));
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "plusarg +params missing");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "plusarg +trace missing");
    n_div = plusarg_int("n");
    cycles = plusarg_int("cycles");
    trace = 0;
    if (PRESET) begin
      preset_band = plusarg_int("band");
      preset_ip = plusarg_int("ip");
      preset_ii = plusarg_int("ii");
      preset_vci = plusarg_real("vci");
      start_error_ns = plusarg_real("error_ns");
      {band_set, ip_set, ii_set, nload_set} = {preset_band[3:0], preset_ip[6:0], preset_ii[5:0],
                                              4'(n_div - 1)};
      {en_bias_set, pre_set, pfd_en_set, ph_run_set, ph_sel_set, oe_set} = 6'b100101;
    end else begin
      step_ns = plusarg_real("step_ns");
      ripple_mv = plusarg_real("ripple_mv");
      ripple_mhz = plusarg_real("ripple_mhz");
      ref_stop_ns = plusarg_real("ref_stop_ns");
      supply_step_mv = plusarg_real("supply_step_mv");
      supply_cycles = plusarg_int("supply_cycles");
      ride_ns = plusarg_real("ride_ns");

      // Codes forced through the registers, with no calibration
      if ($value$plusargs("manual_band=%d", manual_band)) begin
        manual_ip = plusarg_int("manual_ip");
        manual_ii = plusarg_int("manual_ii");
        if (manual_band < 0 || manual_band > 15 || manual_ip < 1 || manual_ip > 127
            || manual_ii < 1 || manual_ii > 63)
          $fatal(1, "manual codes %0d, %0d, %0d out of range", manual_band, manual_ip, manual_ii);
      end

      // Start from the ring's figures at calibration only where a heating run is asked for
      if (!$value$plusargs("heat_ns=%f", heat_ns)) heat_ns = 0.0;
      if (heat_ns > 0.0) heat = 0.0;
    end

    // Let the codes settle before the blocks read their parameters
    #0.001;
    load(params_path);
    fd = $fopen(trace_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", trace_path);
    period_ns = get("ref_period_ns");
    tick_ns = get("tick_ns");
    vdd = get("vdd");
    vdd_now = vdd;
    if (heat_ns > 0.0) begin
      wait (core.oscillator.ready);
      if (!core.oscillator.has_start) $fatal(1, "a heating run needs the ring's table at calibration");
    end
    if (PRESET) run_preset();
    else run_logic();
    note("done");
    $fclose(fd);
    $finish;
  end
endmodule

// Logic bench around the analog core
`timescale 1ns / 1fs

module logic_tb;
  import model_params::*;

  localparam real HOST_HALF_NS = 6.5;
  // Lock within 7.2 us, 10 % inside the lock-time row
  localparam real LOCK_LIMIT_US = 7.2;
  localparam logic [2:0] CTRL = 3'd0, NDIV = 3'd1, BAND = 3'd2, IP = 3'd3, II = 3'd4;
  localparam logic [2:0] STATUS = 3'd5, GAIN = 3'd6, STATE = 3'd7;
  localparam logic [3:0] STATE_STOP = 4'd1, STATE_BAND_COUNT = 4'd3, STATE_CLOSE = 4'd10;
  localparam logic [3:0] STATE_LOCKED = 4'd11, STATE_PARK = 4'd12, STATE_RIDE = 4'd13;
  // Relock window at reset, in units of 32 reference cycles
  localparam int RELOCK = 8;
  localparam int FLAG_CLEAR = 0, FLAG_SET = 1;
  localparam int CODES = 16;

  // Case settings from the runner; band codes carry the range as their top bit
  string case_name, flow;
  int n_first, n_second, mask_first, mask_second, flag_first, flag_second, seed;
  int search_first, search_second, manual_band, manual_band_second, manual_ip, manual_ii, locks;
  int dll_start, dll_start_second, dll_band_first, dll_band_second, dll_error_expected, dll_manual, dll_noise;
  real delta_first [CODES], delta_second [CODES];

  // Clocks and reset
  logic ref_clk = 0, clk_host = 0, rst_n = 1;
  bit ref_on = 0;
  real ref_delay_once = 0.0, ref_half = 10.0;

  always begin
    wait (ref_on);
    if (ref_delay_once != 0.0) begin
      #(ref_delay_once);
      ref_delay_once = 0.0;
    end
    ref_clk = 1;
    #(ref_half) ref_clk = 0;
    #(ref_half);
  end

  always #(HOST_HALF_NS) clk_host = !clk_host;

  // Logic and analog core
  logic host_sel, host_write;
  logic [2:0] host_addr_low;
  logic [3:0] host_addr;
  bit host_addr_high = 0;
  logic [7:0] host_wdata, host_rdata;
  logic en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe, range;
  logic [2:0] band;
  logic [6:0] ip;
  logic [5:0] ii;
  logic [3:0] nload;
  logic lock, lim, cal_error, lost, ref_lost, hold;
  logic fb, fbq, wide, wide_core, clkout;
  bit wide_held_low = 0, wide_held_high = 0;

  logic early, dwide, vwin, dtick, dll_en, dll_pre, dll_lock, dll_error;
  logic [1:0] dband;

  assign wide = wide_held_high ? 1'b1 : wide_held_low ? 1'b0 : wide_core;

  // The host model drives three address bits, and the DLL's registers lie above them
  assign host_addr = {host_addr_high, host_addr_low};

  pll_ctrl dut (
    .rst_n, .clk_ref(ref_clk), .fb, .fbq, .wide, .clk_host, .host_sel, .host_write, .host_addr,
    .host_wdata, .host_rdata, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe,
    .range, .band, .ip, .ii, .nload, .hold, .lim, .early, .dwide, .vwin, .dtick, .dll_en,
    .dll_pre, .dband, .lock, .cal_error, .lost, .ref_lost, .dll_lock, .dll_error
  );

  // The ring keeps the corner's own figures throughout, so heat stays at 1
  real vdd = 1.8, vci, vcp;

  pll_core core (
    .ref_clk, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe, .range, .band,
    .ip, .ii, .nload, .lim, .hold, .vdd, .heat(1.0), .clkout, .fb, .fbq, .wide(wide_core), .vci,
    .vcp
  );

  host_bus host (.clk_host, .host_rdata, .host_sel, .host_write, .host_addr(host_addr_low),
                 .host_wdata);

  // Strobe DLL behind the clock that the PLL gives out
  dll_core_model dll_core (.clk(clkout), .dll_en, .dll_pre, .dband, .early, .dwide, .vwin, .dtick);

  // Read the block figures once the logic's codes have left x
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "plusarg +params missing");
    #0.001;
    load(path);
    vdd = get("vdd");
  end

  // Failure record of this case
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("check %s: %s at %.1f ns", case_name, what, $realtime);
  endtask

  // Rules that hold in every case
  bit watching = 0;
  real oe_fell = -1.0e9;

  always @(negedge oe) oe_fell = $realtime;

  always @(nload) if (watching)
    if (oe !== 1'b0 || $realtime - oe_fell < 15.0)
      fail($sformatf("divider ratio changed to %0d with oe high or just fallen", nload + 1));

  always @(range or band) if (watching)
    if (oe !== 1'b0 || $realtime - oe_fell < 15.0)
      fail($sformatf("ring code changed to %0d with oe high or just fallen", {range, band}));

  always @(lock or pfd_en or pre or nload or oe or cal_up or cal_dn or lim or dut.state_code)
    if (watching) begin
      #0.001;
      if (lock === 1'b1 && pfd_en !== 1'b1)
        fail("lock high with pfd_en low");
      if (lock === 1'b1 && oe !== 1'b1)
        fail("lock high with oe low");
      if ((lock === 1'b1 || oe === 1'b1) && lim !== 1'b1)
        fail("lock or oe high with lim low");
      if (lim === 1'b1 && dut.state_code != STATE_LOCKED && dut.state_code != STATE_RIDE)
        fail($sformatf("lim high in state %0d", dut.state_code));
      if (pre === 1'b1 && (pfd_en !== 1'b0 || nload !== 4'd3 || oe !== 1'b0))
        fail("precharge or band search with the loop closed or the divider at N");
      if ((cal_up || cal_dn) && (pfd_en || pre))
        fail("gain pulse with the detector on or precharge high");
      if (cal_up && cal_dn)
        fail("cal_up and cal_dn together");
    end

  always @(en_bias or pre or pfd_en or ph_run or ph_sel or cal_up or cal_dn or oe or range or band
           or ip or ii or nload or lim or lock or cal_error or lost or ref_lost or host_rdata)
    if (watching && (^{en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe, range, band, ip,
                       ii, nload, lim, lock, cal_error, lost, ref_lost, host_rdata}) === 1'bx)
      fail($sformatf("unknown output: %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                     en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe, range, band, ip, ii,
                     nload, lim, lock, cal_error, lost, ref_lost, host_rdata));

  always @(dll_en or dll_pre or dband or dll_lock or dll_error)
    if (watching && (^{dll_en, dll_pre, dband, dll_lock, dll_error}) === 1'bx)
      fail($sformatf("unknown DLL output: %b %b %b %b %b", dll_en, dll_pre, dband, dll_lock,
                     dll_error));

  // The DLL is released only behind a locked PLL, and grants lock only while released
  always @(dll_lock or dll_pre or dll_en) if (watching) begin
    #0.001;
    if (dll_lock === 1'b1 && (dll_pre !== 1'b0 || dll_en !== 1'b1))
      fail("dll_lock high with the DLL held in its preset");
    if (dll_pre === 1'b0 && (dll_en !== 1'b1 || lock !== 1'b1 || oe !== 1'b1))
      fail("DLL released without the PLL locked");
  end

  // A fall of the PLL's lock or oe takes the DLL back to its preset within a reference cycle
  always @(negedge lock or negedge oe) if (watching) begin
    #25.0;
    if (dll_lock !== 1'b0 || (dll_en === 1'b1 && dll_pre !== 1'b1))
      fail("DLL not back in its preset after the PLL's lock fell");
  end

  // Count the DLL's compare windows as its synchronisers show them, mid-cycle, and forget them at
  // every dirty sample. dll_lock needs the window that closes on the first tick after a dirty
  // sample, and the 16 clean windows after it.
  int dll_ticks = 0, dll_rises = 0, dll_wide_seen = 0;
  logic dll_tick_last = 1'b0;

  always @(negedge ref_clk) begin
    if (dut.dll.dtick_seen !== dll_tick_last)
      dll_ticks++;
    dll_tick_last = dut.dll.dtick_seen;
    if (dut.dll.dwide_seen === 1'b1 && dll_pre === 1'b0)
      dll_wide_seen++;
    if (dll_pre !== 1'b0 || dut.dll.dwide_seen !== 1'b0 || dut.dll.vwin_seen !== 1'b1)
      dll_ticks = 0;
  end

  always @(posedge dll_lock) if (watching) begin
    dll_rises++;
    if (dll_ticks < dut.dll.LOCK_WINDOWS + 1)
      fail($sformatf("dll_lock rose %0d ticks after a dirty sample", dll_ticks));
  end

  // The range stays low while idle and in precharge
  always @(range or dut.state_code) if (watching) begin
    #0.001;
    if (range === 1'b1 && (dut.state_code == 4'd0 || dut.state_code == 4'd2))
      fail($sformatf("high range in state %0d", dut.state_code));
  end

  // Precharges and falls of oe, for cases that must see none
  int pre_rises = 0, oe_falls = 0;

  always @(posedge pre) pre_rises++;
  always @(negedge oe) oe_falls++;

  // States entered while a case records them, with oe in each
  bit recording = 0;
  int states_seen = 0;
  logic [3:0] state_log [8];
  logic oe_log [8];

  always @(dut.state_code) if (recording) begin
    #0.001;
    if (states_seen < 8) begin
      state_log[states_seen] = dut.state_code;
      oe_log[states_seen] = oe;
    end
    states_seen++;
  end

  // Codes counted by the band search since the last precharge
  int windows = 0;
  logic [3:0] window_codes [8];

  always @(posedge ref_clk) if (dut.state_code == 4'd2)
    windows = 0;

  always @(dut.state_code) if (dut.state_code == STATE_BAND_COUNT) begin
    #0.001;
    if (windows < 8)
      window_codes[windows] = {range, band};
    windows++;
  end

  // Register port
  task automatic write_register(input logic [2:0] address, input logic [7:0] data,
                                output real written);
    host.write_register(address, data, written);
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    real ignored;
    host.write_register(address, data, ignored);
  endtask

  task automatic read(input logic [2:0] address, output logic [7:0] data);
    host.read_register(address, 1, data);
  endtask

  task automatic host_cycles(input int cycles);
    repeat (cycles) @(posedge clk_host);
  endtask

  // Start from reset with the reference running
  task automatic power_up();
    #1.0 rst_n = 0;
    ref_on = 1;
    host_cycles(10);
    rst_n = 1;
    host_cycles(10);
    watching = 1;
  endtask

  function automatic logic [7:0] control(input bit on, input bit auto_relock, input bit manual,
                                         input int relock = RELOCK);
    return {1'b0, 4'(relock), manual, auto_relock, on};
  endfunction

  task automatic enable(input int n, input bit auto_relock, output real enabled);
    write(NDIV, 8'(n));
    write_register(CTRL, control(1'b1, auto_relock, 1'b0), enabled);
  endtask

  // Wait for lock, and give the time from the enabling write in us, or -1
  task automatic wait_lock(input real since, input real limit_us, output real lock_us);
    while (lock !== 1'b1 && $realtime - since < limit_us * 1000.0)
      @(posedge ref_clk or posedge lock);
    lock_us = lock === 1'b1 ? ($realtime - since) / 1000.0 : -1.0;
  endtask

  // Wait for the loop to close after calibration
  task automatic wait_closed(input real since, input real limit_us);
    while (!(pfd_en === 1'b1 && ph_run === 1'b1) && $realtime - since < limit_us * 1000.0)
      @(posedge ref_clk);
    if (pfd_en !== 1'b1)
      fail("loop not closed after calibration");
  endtask

  // Band search order: band 0 of the low range, then three binary steps and at most one neighbour
  // in one range, high only where the runner expects it
  task automatic check_search(input int search);
    bit high;
    string codes, searched;
    codes = "";
    for (int w = 0; w < windows && w < 8; w++)
      codes = {codes, $sformatf(" %0d", window_codes[w])};
    $display("calibration %s: %0d band windows, codes%s", case_name, windows, codes);
    high = windows > 1 && window_codes[1][3];
    searched = "low";
    if (high)
      searched = "high";
    if (windows < 4 || windows > 5 || (!high && windows != 4))
      fail($sformatf("%0d band windows in the %s range", windows, searched));
    if (windows > 0 && window_codes[0] != 4'd0)
      fail($sformatf("first band window on code %0d, not band 0 of the low range",
                     window_codes[0]));
    for (int w = 2; w < windows && w < 8; w++)
      if (window_codes[w][3] != high)
        fail($sformatf("band window %0d on code %0d, outside the searched range", w,
                       window_codes[w]));
    if ((search == FLAG_CLEAR && high) || (search == FLAG_SET && !high))
      fail($sformatf("search in the %s range", searched));
  endtask

  // Calibration results against the core's own figures
  task automatic check_calibration(input int n, input int mask, input bit later);
    logic [7:0] gain, status, band_read, ip_read, ii_read;
    int ip_expect, ii_expect, flag;
    real delta;
    delta = later ? delta_second[{range, band}] : delta_first[{range, band}];
    flag = later ? flag_second : flag_first;
    check_search(later ? search_second : search_first);
    read(GAIN, gain);
    read(STATUS, status);
    read(BAND, band_read);
    read(IP, ip_read);
    read(II, ii_read);
    $display("calibration %s: n %0d range %0d band %0d gain %0d ip %0d ii %0d (expected gain %.1f)",
             case_name, n, range, band, gain, ip, ii, delta);
    if (!mask[{range, band}])
      fail($sformatf("code %0d is not the nearest to the target (allowed mask %b)", {range, band},
                     mask[CODES-1:0]));
    if ($itor(gain) < delta - 2.0 || $itor(gain) > delta + 2.0)
      fail($sformatf("gain count %0d, expected %.1f within two counts", gain, delta));
    if (gain > 0) begin
      ip_expect = (2 * dut.G_P * n + gain) / (2 * gain);
      ii_expect = (2 * dut.G_I * n + gain) / (2 * gain);
      if (ip != ip_expect || ii != ii_expect)
        fail($sformatf("codes ip %0d, ii %0d, expected %0d and %0d", ip, ii, ip_expect, ii_expect));
    end
    if (ip <= 1 || ip >= 127 || ii <= 1 || ii >= 63)
      fail($sformatf("a pump code clamps: ip %0d, ii %0d", ip, ii));

    // A band out of reach at VDD/2 is flagged, and one near the tolerance may go either way
    if (flag == FLAG_CLEAR && (cal_error !== 1'b0 || status[3]))
      fail("cal_error set");
    if (flag == FLAG_SET)
      check_flagged(status);
    if (band_read != {4'd0, range, band} || ip_read != {1'b0, ip} || ii_read != {2'd0, ii})
      fail("BAND, IP or II reads differ from the codes in use");
  endtask

  // Lock held at N, with the count of fb edges over 1 us
  task automatic check_locked(input int n);
    int edges;
    if (lock !== 1'b1 || oe !== 1'b1 || pfd_en !== 1'b1 || ph_run !== 1'b1 || pre !== 1'b0)
      fail("controls in lock");
    if (nload != 4'(n - 1))
      fail($sformatf("divider loaded with %0d in lock at N = %0d", nload, n));
    edges = 0;
    fork
      begin
        #1000.0;
      end
      begin
        forever @(posedge fb) edges++;
      end
    join_any
    disable fork;
    if (edges < 49 || edges > 51)
      fail($sformatf("%0d fb edges in 1 us of lock", edges));
    if (lock !== 1'b1 || lost !== 1'b0)
      fail("lock not held for 1 us");
  endtask

  task automatic report_lock(input real lock_us);
    $display("lock_us %s %.3f", case_name, lock_us);
    if (lock_us < 0.0)
      fail("no lock");
    else if (lock_us > LOCK_LIMIT_US)
      fail($sformatf("lock took %.2f us", lock_us));
  endtask

  // Lock at one N and check every result
  task automatic run_lock(input int n, input int mask);
    real enabled, lock_us;
    power_up();
    enable(n, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us > 0.0) begin
      check_calibration(n, mask, 1'b0);
      check_locked(n);
    end
  endtask

  // Report a calibration that must set cal_error, counted as flagged or missed
  task automatic check_flagged(input logic [7:0] status);
    if (cal_error === 1'b1 && status[3]) begin
      $display("calfail %s flagged", case_name);
    end else begin
      $display("calfail %s missed", case_name);
      fail("cal_error not set");
    end
  endtask

  // Calibration that can't succeed must be flagged, with the loop still closed, and locked where
  // the nearest code reaches the target below VDD/2
  task automatic run_cal_fail(input int n, input int mask);
    real enabled, lock_us;
    logic [7:0] status;
    power_up();
    enable(n, 1'b1, enabled);
    wait_closed(enabled, LOCK_LIMIT_US);
    host_cycles(4);
    read(STATUS, status);
    check_search(search_first);
    $display("calibration %s: n %0d range %0d band %0d ip %0d ii %0d cal_error %b", case_name, n,
             range, band, ip, ii, cal_error);
    if (!mask[{range, band}])
      fail($sformatf("code %0d is not the nearest to the target", {range, band}));
    check_flagged(status);
    if (locks) begin
      wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
      $display("lock_us %s %.3f", case_name, lock_us);
      if (lock_us < 0.0)
        fail("no lock after a calibration that set cal_error");
      else
        check_locked(n);
    end
  endtask

  // Gain counts with windows opened at random phases of fb
  task automatic run_window_phase(input int n, input int mask);
    real enabled, lock_us;
    int unused;
    unused = $urandom(seed);
    power_up();
    for (int run = 0; run < 3; run++) begin
      write(CTRL, control(1'b0, 1'b1, 1'b0));
      host_cycles(4 + $urandom_range(40));
      #($urandom_range(1000) * 0.02);
      enable(n, 1'b1, enabled);
      wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
      report_lock(lock_us);
      if (lock_us > 0.0)
        check_calibration(n, mask, 1'b0);
    end
  endtask

  // NDIV written while locked restarts from precharge at the new N
  task automatic run_ndiv_locked();
    real enabled, written, lock_us;
    run_lock(n_first, mask_first);
    write_register(NDIV, 8'(n_second), written);
    fork
      @(negedge lock);
      #1000.0;
    join_any
    disable fork;
    if (lock !== 1'b0)
      fail("lock held after NDIV was written");
    wait_lock(written, 2.0 * LOCK_LIMIT_US, lock_us);
    if (pre !== 1'b0)
      fail("precharge still high in lock");
    report_lock(lock_us);
    if (lock_us > 0.0) begin
      check_calibration(n_second, mask_second, 1'b1);
      check_locked(n_second);
    end
  endtask

  // NDIV written during the gain step restarts the calibration at the new N
  task automatic run_ndiv_midway();
    real enabled, written, lock_us;
    power_up();
    enable(n_first, 1'b1, enabled);
    #3000.0;
    if (cal_up !== 1'b0 || pfd_en !== 1'b0)
      fail("not calibrating 3 us after enable");
    write_register(NDIV, 8'(n_second), written);
    wait_lock(written, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us > 0.0) begin
      check_calibration(n_second, mask_second, 1'b1);
      check_locked(n_second);
    end
  endtask

  // Enable written low in lock leaves every control idle, and enable high locks again
  task automatic run_disable();
    real written, lock_us;
    run_lock(n_first, mask_first);
    write(CTRL, control(1'b0, 1'b1, 1'b0));
    #1000.0;
    if (en_bias !== 1'b0 || pre !== 1'b0 || pfd_en !== 1'b0 || ph_run !== 1'b0 || oe !== 1'b0
        || lock !== 1'b0 || range !== 1'b0 || band !== 3'd7 || ip !== 7'd0 || ii !== 6'd0
        || cal_up !== 1'b0 || cal_dn !== 1'b0)
      fail("controls not idle with enable low");
    write_register(CTRL, control(1'b1, 1'b1, 1'b0), written);
    wait_lock(written, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us > 0.0)
      check_locked(n_first);
  endtask

  // Out-of-range NDIV is refused and flagged, and the loop runs on
  task automatic run_ndiv_invalid();
    logic [7:0] value, status;
    run_lock(n_first, mask_first);
    write(NDIV, 8'd7);
    write(NDIV, 8'd17);
    write(NDIV, 8'd0);
    write(NDIV, 8'd255);
    #2000.0;
    read(NDIV, value);
    read(STATUS, status);
    if (value != 8'(n_first))
      fail($sformatf("NDIV reads %0d after refused writes", value));
    if (!status[4])
      fail("ndiv_error not set");
    if (lock !== 1'b1 || nload != 4'(n_first - 1) || pre !== 1'b0)
      fail("refused write disturbed the loop");
    write(STATUS, 8'h10);
    host_cycles(2);
    read(STATUS, status);
    if (status[4])
      fail("ndiv_error not cleared by writing 1");
    check_locked(n_first);
  endtask

  // Losses counted in STATUS since the last read
  task automatic check_losses(input logic [7:0] status, input int expected);
    if (int'(status[7:5]) != expected)
      fail($sformatf("loss count %0d, expected %0d", status[7:5], expected));
  endtask

  // A phase step on the reference drops lock. The loop rides through it with oe high, or with a
  // zero relock window and auto_relock set starts again from precharge.
  task automatic run_lost(input bit auto_relock, input int relock);
    real enabled, lock_us, stepped, dropped;
    logic [7:0] status;
    int pre_before, oe_before;
    bit restarts;
    restarts = auto_relock && relock == 0;
    power_up();
    write(NDIV, 8'(n_first));
    write_register(CTRL, control(1'b1, auto_relock, 1'b0, relock), enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    read(STATUS, status);
    pre_before = pre_rises;
    oe_before = oe_falls;
    @(negedge ref_clk);
    ref_delay_once = 7.0;
    stepped = $realtime;
    @(negedge lock);
    dropped = $realtime;
    #0.001;
    $display("dropped %s after %.1f ns, oe %b, state %0d", case_name, dropped - stepped, oe,
             dut.state_code);
    if (restarts && oe !== 1'b0)
      fail("oe held with a zero relock window");
    if (!restarts && (oe !== 1'b1 || lim !== 1'b1 || dut.state_code != STATE_RIDE))
      fail("no ride-through after the step");
    host_cycles(4);
    read(STATUS, status);
    if (lost !== 1'b1 || !status[1])
      fail("lost not set");
    check_losses(status, 1);
    read(STATUS, status);
    check_losses(status, 0);
    wait_lock(stepped, 2.0 * LOCK_LIMIT_US, lock_us);
    $display("relock %s %.3f us after the step", case_name, lock_us);
    if (lock_us < 0.0 || lock_us > LOCK_LIMIT_US)
      fail("no lock again after the step");
    if (restarts && pre_rises == pre_before)
      fail("no restart from precharge with a zero relock window");
    if (!restarts && (pre_rises != pre_before || oe_falls != oe_before))
      fail("oe fell or precharge rose in the ride-through");
    if (!restarts && ($realtime - dropped) > 20.0 * 32 * relock)
      fail("lock back only after the relock window");
    write(STATUS, 8'h15);
    host_cycles(2);
    if (lost !== 1'b1)
      fail("lost cleared by writing 0 to its bit");
    write(STATUS, 8'h02);
    host_cycles(4);
    read(STATUS, status);
    if (lost !== 1'b0 || status[1])
      fail("lost not cleared by writing 1");
    if (lock === 1'b1)
      check_locked(n_first);
  endtask

  // A reference 30 % faster makes fb slip cycles, which only the count window sees
  task automatic run_slip();
    real enabled, lock_us, stepped;
    logic [7:0] status;
    power_up();
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    wide_held_low = 1;
    @(negedge ref_clk);
    ref_half = 7.7;
    stepped = $realtime;
    fork
      @(negedge lock);
      #2000.0;
    join_any
    disable fork;
    #0.001;
    if (lock !== 1'b0) begin
      fail("slipped cycles not seen");
    end else begin
      $display("dropped %s after %.1f ns", case_name, $realtime - stepped);
      if (oe !== 1'b0 || $realtime - oe_fell > 0.01)
        fail("oe not dropped with lock on a slip");
      host_cycles(4);
      read(STATUS, status);
      if (lost !== 1'b1)
        fail("lost not set after slipped cycles");
      check_losses(status, 1);
    end
    wide_held_low = 0;
  endtask

  // Wide cycles forced at the logic's input, which leaves the loop itself alone
  task automatic hold_wide(input int cycles);
    @(negedge ref_clk);
    wide_held_high = 1;
    repeat (cycles) @(negedge ref_clk);
    wide_held_high = 0;
  endtask

  // Three wide cycles keep lock, four drop it and leave oe high
  task automatic run_wide_count();
    real enabled, lock_us;
    power_up();
    enable(n_first, 1'b0, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    hold_wide(3);
    repeat (4) @(posedge ref_clk);
    if (lock !== 1'b1 || lost !== 1'b0)
      fail("lock dropped after three wide cycles");
    #1000.0;
    hold_wide(4);
    repeat (4) @(posedge ref_clk);
    host_cycles(4);
    if (lock !== 1'b0 || lost !== 1'b1)
      fail("lock held after four wide cycles");
    if (oe !== 1'b1 || lim !== 1'b1)
      fail("oe or lim low after four wide cycles");
  endtask

  // Four wide cycles in lock: lost set and lock back after 16 clean cycles, with oe held high
  task automatic run_ride_through();
    real enabled, lock_us, released;
    logic [7:0] status;
    int pre_before, oe_before;
    real cycles;
    power_up();
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    read(STATUS, status);
    pre_before = pre_rises;
    oe_before = oe_falls;
    hold_wide(4);
    released = $realtime;
    fork
      @(negedge lock);
      #200.0;
    join_any
    disable fork;
    #0.001;
    if (lock !== 1'b0 || oe !== 1'b1 || lim !== 1'b1 || dut.state_code != STATE_RIDE)
      fail($sformatf("no ride-through: lock %b oe %b lim %b state %0d", lock, oe, lim,
                     dut.state_code));
    fork
      @(posedge lock);
      #1000.0;
    join_any
    disable fork;
    cycles = ($realtime - released) / 20.0;
    $display("relock %s %.1f reference cycles after wide fell", case_name, cycles);
    if (lock !== 1'b1 || cycles < 16.0 || cycles > 20.0)
      fail("lock not back after 16 clean cycles");
    if (pre_rises != pre_before || oe_falls != oe_before)
      fail("oe fell or precharge rose in the ride-through");
    host_cycles(2);
    read(STATUS, status);
    if (lost !== 1'b1 || !status[1] || !status[0])
      fail("STATUS does not show lock with lost set");
    check_losses(status, 1);
    read(STATUS, status);
    check_losses(status, 0);
    write(STATUS, 8'h02);
    host_cycles(4);
    check_locked(n_first);
  endtask

  // Wide held past the relock window: a new calibration with auto_relock set, clkout kept with it
  // clear
  task automatic run_ride_long(input bit auto_relock);
    real enabled, lock_us, dropped, window_ns, waited;
    logic [7:0] status;
    int pre_before, oe_before;
    window_ns = 20.0 * 32 * RELOCK;
    power_up();
    enable(n_first, auto_relock, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    read(STATUS, status);
    pre_before = pre_rises;
    oe_before = oe_falls;
    @(negedge ref_clk);
    wide_held_high = 1;
    fork
      @(negedge lock);
      #200.0;
    join_any
    disable fork;
    dropped = $realtime;
    if (lock !== 1'b0) begin
      fail("lock held with wide high");
      return;
    end
    fork
      @(negedge oe);
      #(1.5 * window_ns);
    join_any
    disable fork;
    waited = $realtime - dropped;
    $display("held %s: oe %b, %.1f ns after lock fell", case_name, oe, waited);
    if (auto_relock) begin
      if (oe !== 1'b0 || waited < window_ns - 40.0 || waited > window_ns + 80.0)
        fail($sformatf("oe not dropped at the end of the %.0f ns relock window", window_ns));
      wide_held_high = 0;
      fork
        @(posedge pre);
        #200.0;
      join_any
      disable fork;
      if (pre !== 1'b1)
        fail("no precharge after the relock window");
      wait_lock(dropped + waited, 2.0 * LOCK_LIMIT_US, lock_us);
      $display("relock %s %.3f us after the relock window", case_name, lock_us);
      if (lock_us < 0.0 || lock_us > LOCK_LIMIT_US)
        fail("no lock after the new calibration");
    end else begin
      if (oe !== 1'b1 || lim !== 1'b1 || lock !== 1'b0 || dut.state_code != STATE_RIDE
          || pre_rises != pre_before || oe_falls != oe_before)
        fail("clkout or the loop disturbed past the relock window with auto_relock clear");
      wide_held_high = 0;
      wait_lock($realtime, 1.0, lock_us);
      $display("relock %s %.3f us after wide fell", case_name, lock_us);
      if (lock_us < 0.0)
        fail("no lock after wide fell");
    end
    read(STATUS, status);
    check_losses(status, 1);
    write(STATUS, 8'h02);
    host_cycles(4);
    if (lock === 1'b1)
      check_locked(n_first);
  endtask

  // Reference stopped in lock, or inside a ride-through, and started again
  task automatic run_ref_stop(input bit auto_relock, input bit ride);
    real enabled, lock_us, stopped, restarted, period_before, period_after, t_fb;
    logic [7:0] status, state;
    int edges;
    power_up();
    enable(n_first, auto_relock, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    read(STATUS, status);
    @(posedge fb) t_fb = $realtime;
    @(posedge fb) period_before = $realtime - t_fb;
    if (ride) begin
      hold_wide(4);
      fork
        @(negedge lock);
        #200.0;
      join_any
      disable fork;
      repeat (2) @(posedge ref_clk);
      if (lock !== 1'b0 || oe !== 1'b1 || dut.state_code != STATE_RIDE)
        fail("not in a ride-through when the reference stops");
    end

    // Stop after a falling edge, so the reference stays low, and count fb edges to the gate
    @(negedge ref_clk);
    ref_on = 0;
    stopped = $realtime;
    if (lim !== 1'b1)
      fail("lim low when the reference stops");
    edges = 0;
    fork
      @(negedge oe);
      forever @(posedge fb) edges++;
      #20000.0;
    join_any
    disable fork;
    #0.001;
    if (oe !== 1'b0) begin
      fail("oe held with the reference stopped");
    end else begin
      $display("dropped %s after %.1f ns and %0d fb edges", case_name, $realtime - stopped, edges);
      if (edges > 3 + 3)
        fail($sformatf("loss of the reference seen after %0d fb edges", edges));
      if (lock !== 1'b0 || pfd_en !== 1'b0 || hold !== 1'b1)
        fail("lock, pfd_en or hold not gated with oe");
      if (lim !== 1'b1)
        fail("lim low before the gate");
    end
    #100.0;
    if (pfd_en !== 1'b0)
      fail("pfd_en high with the reference stopped");
    host_cycles(4);
    if (ref_lost !== 1'b1)
      fail("ref_lost not set");
    if ($realtime - stopped < 5000.0)
      #(5000.0 - ($realtime - stopped));
    @(posedge fb) t_fb = $realtime;
    @(posedge fb) period_after = $realtime - t_fb;
    $display("held %s: fb period %.3f ns before, %.3f ns after 5 us", case_name, period_before,
             period_after);
    if (lock !== 1'b0 || pfd_en !== 1'b0)
      fail("lock or pfd_en high with the reference stopped");

    ref_on = 1;
    restarted = $realtime;
    if (auto_relock) begin
      wait_lock(restarted, 2.0 * LOCK_LIMIT_US, lock_us);
      $display("relock %s %.3f us after the reference returned", case_name, lock_us);
      if (lock_us < 0.0 || lock_us > LOCK_LIMIT_US)
        fail("no relock after the reference returned");
    end else begin
      #3000.0;
      read(STATE, state);
      if (lock !== 1'b0 || pfd_en !== 1'b0 || state[3:0] != STATE_PARK)
        fail($sformatf("not parked after the reference returned (state %0d)", state));
      write_register(CTRL, control(1'b1, 1'b0, 1'b0), enabled);
      wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
      $display("relock %s %.3f us after enable was written", case_name, lock_us);
      if (lock_us < 0.0 || lock_us > LOCK_LIMIT_US)
        fail("no relock after enable was written again");
    end
    read(STATUS, status);
    if (!status[2])
      fail("ref_lost not sticky");
    check_losses(status, ride ? 1 : 0);
    write(STATUS, ride ? 8'h06 : 8'h04);
    host_cycles(4);
    if (ref_lost !== 1'b0)
      fail("ref_lost not cleared by writing 1");
    if (lock === 1'b1)
      check_locked(n_first);
  endtask

  // Registers written and read while the reference is absent, then the reference starts
  task automatic run_ref_absent();
    real started, lock_us;
    logic [7:0] value;
    #1.0 rst_n = 0;
    host_cycles(10);
    rst_n = 1;
    host_cycles(10);
    watching = 1;
    write(NDIV, 8'd12);
    write(CTRL, control(1'b1, 1'b1, 1'b0));
    write(NDIV, 8'(n_first));
    read(NDIV, value);
    if (value != 8'(n_first))
      fail($sformatf("NDIV reads %0d without the reference", value));
    read(CTRL, value);
    if (value != control(1'b1, 1'b1, 1'b0))
      fail($sformatf("CTRL reads %h without the reference", value));
    write(NDIV, 8'd40);
    read(STATUS, value);
    if (!value[4])
      fail("ndiv_error not set without the reference");
    if (en_bias !== 1'b0 || oe !== 1'b0 || range !== 1'b0 || band !== 3'd7)
      fail("analog controls not idle before the reference starts");
    #2000.0;
    ref_on = 1;
    started = $realtime;
    wait_lock(started, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us > 0.0) begin
      check_calibration(n_first, mask_first, 1'b0);
      check_locked(n_first);
    end
  endtask

  // Manual codes skip the calibration
  task automatic run_manual();
    real enabled, lock_us;
    logic [7:0] band_read;
    bit searched;
    power_up();
    write(BAND, 8'(manual_band));
    write(IP, 8'(manual_ip));
    write(II, 8'(manual_ii));
    write(NDIV, 8'(n_first));
    write_register(CTRL, control(1'b1, 1'b1, 1'b1), enabled);
    searched = 0;
    fork
      begin
        @(posedge cal_dn or posedge cal_up);
        searched = 1;
      end
      wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    join_any
    disable fork;
    if (lock !== 1'b1)
      wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (searched)
      fail("gain measured in manual mode");
    if ({range, band} != 4'(manual_band) || ip != 7'(manual_ip) || ii != 6'(manual_ii))
      fail("manual codes not in use");
    read(BAND, band_read);
    if (band_read != 8'(manual_band))
      fail($sformatf("BAND reads %0d with code %0d in use", band_read, manual_band));
    if (lock === 1'b1)
      check_locked(n_first);
  endtask

  // A manual band written in lock goes through STOP and CLOSE
  task automatic run_manual_band();
    real enabled, written, lock_us;
    logic [7:0] band_read;
    int pre_before;
    bit searched;
    power_up();
    write(BAND, 8'(manual_band));
    write(IP, 8'(manual_ip));
    write(II, 8'(manual_ii));
    write(NDIV, 8'(n_first));
    write_register(CTRL, control(1'b1, 1'b1, 1'b1), enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    #1000.0;
    pre_before = pre_rises;
    states_seen = 0;
    recording = 1;
    searched = 0;
    write_register(BAND, 8'(manual_band_second), written);
    fork
      begin
        @(posedge cal_dn or posedge cal_up);
        searched = 1;
      end
      begin
        @(negedge lock);
        wait_lock(written, 2.0 * LOCK_LIMIT_US, lock_us);
      end
      #(2000.0 * LOCK_LIMIT_US);
    join_any
    disable fork;

    // Stop recording after the state that rose with lock is logged
    #1.0 recording = 0;
    $display("relock %s %.3f us after the band write, %0d states", case_name,
             lock === 1'b1 ? ($realtime - written) / 1000.0 : -1.0, states_seen);
    if (states_seen < 3 || state_log[0] != STATE_STOP || state_log[1] != STATE_CLOSE
        || state_log[2] != STATE_LOCKED)
      fail("band write in lock not taken through STOP and CLOSE");
    else if (oe_log[0] !== 1'b0 || oe_log[1] !== 1'b0 || oe_log[2] !== 1'b1)
      fail("oe not low from STOP to lock");
    if (lock !== 1'b1 || ($realtime - written) / 1000.0 > LOCK_LIMIT_US)
      fail("no lock on the new band");
    if (searched || pre_rises != pre_before)
      fail("calibration or precharge after a manual band write");
    if ({range, band} != 4'(manual_band_second))
      fail($sformatf("code %0d in use after writing %0d", {range, band}, manual_band_second));
    read(BAND, band_read);
    if (band_read != 8'(manual_band_second))
      fail($sformatf("BAND reads %0d with code %0d written", band_read, manual_band_second));
    if (lock === 1'b1)
      check_locked(n_first);
  endtask

  // DLL registers, at addresses 8 and 9
  localparam logic [2:0] DLL_CTRL_LOW = 3'd0, DLL_STATUS_LOW = 3'd1;
  // dll_lock within 5 us of the PLL's lock, and a strobe within 2 degrees of its quarter then
  localparam real DLL_LIMIT_US = 5.0;
  localparam real DLL_CENTRE_DEG = 2.0;

  function automatic logic [7:0] dll_control(input bit on, input bit manual, input int band);
    return {4'd0, 2'(band), manual, on};
  endfunction

  task automatic write_dll(input logic [7:0] data);
    real ignored;
    host_addr_high = 1;
    host.write_register(DLL_CTRL_LOW, data, ignored);
    host_addr_high = 0;
  endtask

  task automatic read_dll_status(output logic [7:0] data);
    host_addr_high = 1;
    host.read_register(DLL_STATUS_LOW, 1, data);
    host_addr_high = 0;
  endtask

  // Wait for dll_lock, and give the time since the given moment in us, or -1
  task automatic wait_dll_lock(input real since, input real limit_us, output real lock_us);
    while (dll_lock !== 1'b1 && $realtime - since < limit_us * 1000.0)
      @(posedge ref_clk or posedge dll_lock);
    lock_us = dll_lock === 1'b1 ? ($realtime - since) / 1000.0 : -1.0;
  endtask

  // Band steps from the PLL's lock to the release or the error
  task automatic check_dll_band(input int start, input int expected, output int steps);
    if (dll_pre !== 1'b1 || dband !== 2'(start))
      fail($sformatf("DLL on band %0d with dll_pre %b as the PLL locks, not preset on %0d",
                     dband, dll_pre, start));
    steps = 0;
    fork
      forever @(dband) steps++;
      wait (dll_pre === 1'b0 || dll_error === 1'b1);
      #2000.0;
    join_any
    disable fork;
    $display("dll_band %s %0d %0d", case_name, dband, steps);
    if (dband !== 2'(expected))
      fail($sformatf("DLL on band %0d, expected %0d", dband, expected));
    if (steps != start - expected)
      fail($sformatf("%0d band steps from band %0d to %0d", steps, start, expected));
  endtask

  // Lock of the DLL, its quarter error in the stand-in, and lock held for 1 us
  task automatic check_dll_lock(input real since, input int expected);
    real lock_us, quarter_deg;
    logic [7:0] status;
    int falls;
    wait_dll_lock(since, DLL_LIMIT_US, lock_us);
    $display("dll_lock_us %s %.3f", case_name, lock_us);
    if (lock_us < 0.0) begin
      fail("no dll_lock");
      return;
    end
    quarter_deg = 90.0 * (dll_core.delay_ns - dll_core.period_ns) / dll_core.period_ns;
    $display("dll %s: quarter error %.3f degrees at dll_lock", case_name, quarter_deg);
    if (quarter_deg > DLL_CENTRE_DEG || quarter_deg < -DLL_CENTRE_DEG)
      fail($sformatf("dll_lock with a quarter error of %.2f degrees", quarter_deg));
    falls = 0;
    fork
      forever @(negedge dll_lock) falls++;
      #1000.0;
    join_any
    disable fork;
    host_cycles(4);
    read_dll_status(status);
    if (falls != 0 || dll_lock !== 1'b1)
      fail("dll_lock not held for 1 us");
    if (status != {4'd0, 1'b0, 2'(expected), 1'b1} || dll_error !== 1'b0)
      fail($sformatf("DLL_STATUS reads %b in lock on band %0d", status, expected));
  endtask

  // Band check at one N from the start band, to lock or to the error
  task automatic run_dll_band();
    real enabled, lock_us;
    logic [7:0] status;
    int steps;
    power_up();
    write_dll(dll_control(1'b1, 1'b0, 0));
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    check_dll_band(dll_start, dll_band_first, steps);
    if (!dll_error_expected) begin
      check_dll_lock(enabled + 1000.0 * lock_us, dll_band_first);
      return;
    end

    // A line too long even in band 0 is flagged and never released
    #3000.0;
    read_dll_status(status);
    if (dll_error === 1'b1 && status[3] && dll_pre === 1'b1 && dll_rises == 0) begin
      $display("dll_error %s flagged", case_name);
    end else begin
      $display("dll_error %s missed", case_name);
      fail($sformatf("error not held: dll_error %b, DLL_STATUS %b, dll_pre %b, %0d rises",
                     dll_error, status, dll_pre, dll_rises));
    end
  endtask

  // NDIV written in lock: dll_lock falls with the PLL's lock and returns only after the PLL has
  // relocked, the band check has run at the new N and the loop has relocked
  task automatic run_dll_ndiv();
    real enabled, written, lock_us, relocked;
    int steps, rises;
    power_up();
    write_dll(dll_control(1'b1, 1'b0, 0));
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    check_dll_band(dll_start, dll_band_first, steps);
    check_dll_lock(enabled + 1000.0 * lock_us, dll_band_first);
    rises = dll_rises;
    write_register(NDIV, 8'(n_second), written);
    fork
      @(negedge dll_lock);
      #1000.0;
    join_any
    disable fork;
    $display("dll %s: dll_lock %b %.1f ns after the NDIV write", case_name, dll_lock,
             $realtime - written);
    if (dll_lock !== 1'b0)
      fail("dll_lock held after NDIV was written");
    wait_lock(written, 2.0 * LOCK_LIMIT_US, lock_us);
    relocked = $realtime;
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    if (dll_rises != rises)
      fail("dll_lock rose before the PLL relocked");
    check_dll_band(dll_start_second, dll_band_second, steps);
    check_dll_lock(relocked, dll_band_second);
  endtask

  // Noisy dwide: no lock while it keeps being seen, lock once it stops
  task automatic run_dll_noisy();
    real enabled, lock_us, quiet;
    int steps;
    power_up();
    dll_core.noise_seed = seed;
    dll_core.noise_permille = dll_noise;
    write_dll(dll_control(1'b1, 1'b0, 0));
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    check_dll_band(dll_start, dll_band_first, steps);
    dll_wide_seen = 0;
    #4000.0;
    $display("dll %s: %0d per thousand compares wide, dwide seen %0d times, %0d rises in 4 us",
             case_name, dll_noise, dll_wide_seen, dll_rises);
    if (dll_rises != 0 || dll_lock !== 1'b0)
      fail("dll_lock rose with dwide seen throughout");
    if (dll_wide_seen < 20)
      fail("dwide seen too rarely to test the lock detector");

    // Sparse noise, where only the windows between the samples decide
    dll_core.noise_permille = dll_noise / 10;
    dll_wide_seen = 0;
    #4000.0;
    $display("dll %s: %0d per thousand compares wide, dwide seen %0d times, %0d rises in 4 us",
             case_name, dll_noise / 10, dll_wide_seen, dll_rises);
    dll_core.noise_permille = 0;
    quiet = $realtime;
    check_dll_lock(quiet, dll_band_first);
  endtask

  // Compares stopped in lock: dll_lock falls within the timeout, the loop stays released, and
  // lock returns after 16 windows once they resume
  task automatic run_dll_tick_stop();
    real enabled, lock_us, stopped, fell, resumed;
    int steps;
    power_up();
    write_dll(dll_control(1'b1, 1'b0, 0));
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    check_dll_band(dll_start, dll_band_first, steps);
    check_dll_lock(enabled + 1000.0 * lock_us, dll_band_first);
    dll_core.tick_frozen = 1;
    stopped = $realtime;
    fork
      @(negedge dll_lock);
      #1000.0;
    join_any
    disable fork;
    fell = $realtime - stopped;
    $display("dll %s: dll_lock %b %.1f ns after the ticks stopped", case_name, dll_lock, fell);
    if (dll_lock !== 1'b0 || fell > 20.0 * (dut.dll.TICK_TIMEOUT + 6))
      fail("dll_lock not dropped within the tick timeout");
    #1000.0;
    if (dll_lock !== 1'b0 || dll_pre !== 1'b0 || lock !== 1'b1)
      fail("dll_lock back without ticks, or the loop not kept released");
    dll_core.tick_frozen = 0;
    resumed = $realtime;
    wait_dll_lock(resumed, DLL_LIMIT_US, lock_us);
    $display("dll %s: dll_lock back %.3f us after the ticks resumed", case_name, lock_us);
    if (lock_us < 0.0)
      fail("no dll_lock after the ticks resumed");
  endtask

  // Manual band: no band check, lock on the band written
  task automatic run_dll_manual();
    real enabled, lock_us, locked;
    int steps;
    power_up();
    write_dll(dll_control(1'b1, 1'b1, dll_manual));
    enable(n_first, 1'b1, enabled);
    wait_lock(enabled, 2.0 * LOCK_LIMIT_US, lock_us);
    report_lock(lock_us);
    if (lock_us < 0.0) return;
    locked = $realtime;
    steps = 0;
    fork
      forever @(dband) steps++;
      wait_dll_lock(locked, DLL_LIMIT_US, lock_us);
    join_any
    disable fork;
    $display("dll_band %s %0d %0d", case_name, dband, steps);
    if (steps != 0 || dband !== 2'(dll_manual))
      fail($sformatf("manual band %0d not kept: band %0d after %0d steps", dll_manual, dband,
                     steps));
    check_dll_lock(locked, dll_manual);
  endtask

  // Run the case
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "plusarg +case missing");
    if (!$value$plusargs("flow=%s", flow)) $fatal(1, "plusarg +flow missing");
    if (!$value$plusargs("n=%d", n_first)) $fatal(1, "plusarg +n missing");
    if (!$value$plusargs("mask=%d", mask_first)) $fatal(1, "plusarg +mask missing");
    for (int b = 0; b < CODES; b++) begin
      real value;
      if (!$value$plusargs($sformatf("delta%0d=%%f", b), value))
        $fatal(1, "plusarg +delta%0d missing", b);
      delta_first[b] = value;
      if ($value$plusargs($sformatf("second%0d=%%f", b), value))
        delta_second[b] = value;
      else
        delta_second[b] = delta_first[b];
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n2=%d", n_second)) n_second = n_first;
    if (!$value$plusargs("mask2=%d", mask_second)) mask_second = mask_first;
    if (!$value$plusargs("flag=%d", flag_first)) flag_first = FLAG_CLEAR;
    if (!$value$plusargs("flag2=%d", flag_second)) flag_second = FLAG_CLEAR;
    if (!$value$plusargs("search=%d", search_first)) $fatal(1, "plusarg +search missing");
    if (!$value$plusargs("search2=%d", search_second)) search_second = search_first;
    if (!$value$plusargs("locks=%d", locks)) locks = 0;
    if (!$value$plusargs("band=%d", manual_band)) manual_band = 0;
    if (!$value$plusargs("band2=%d", manual_band_second)) manual_band_second = manual_band;
    if (!$value$plusargs("ip=%d", manual_ip)) manual_ip = 0;
    if (!$value$plusargs("ii=%d", manual_ii)) manual_ii = 0;
    if (!$value$plusargs("dll_start=%d", dll_start)) dll_start = 3;
    if (!$value$plusargs("dll_band=%d", dll_band_first)) dll_band_first = 0;
    if (!$value$plusargs("dll_band2=%d", dll_band_second)) dll_band_second = dll_band_first;
    if (!$value$plusargs("dll_start2=%d", dll_start_second)) dll_start_second = dll_start;
    if (!$value$plusargs("dll_error=%d", dll_error_expected)) dll_error_expected = 0;
    if (!$value$plusargs("dll_manual=%d", dll_manual)) dll_manual = 0;
    if (!$value$plusargs("dll_noise=%d", dll_noise)) dll_noise = 0;
    for (int b = 0; b < 4; b++) begin
      real value;
      if ($value$plusargs($sformatf("dmin%0d=%%f", b), value))
        dll_core.min_ns[b] = value;
    end

    if (flow == "lock")
      run_lock(n_first, mask_first);
    else if (flow == "cal_fail")
      run_cal_fail(n_first, mask_first);
    else if (flow == "window_phase")
      run_window_phase(n_first, mask_first);
    else if (flow == "ndiv_locked")
      run_ndiv_locked();
    else if (flow == "ndiv_midway")
      run_ndiv_midway();
    else if (flow == "ndiv_invalid")
      run_ndiv_invalid();
    else if (flow == "disable")
      run_disable();
    else if (flow == "lost_relock")
      run_lost(1'b1, RELOCK);
    else if (flow == "lost_hold")
      run_lost(1'b0, RELOCK);
    else if (flow == "relock_zero")
      run_lost(1'b1, 0);
    else if (flow == "slip")
      run_slip();
    else if (flow == "wide_count")
      run_wide_count();
    else if (flow == "ride_through")
      run_ride_through();
    else if (flow == "ride_relock")
      run_ride_long(1'b1);
    else if (flow == "ride_hold")
      run_ride_long(1'b0);
    else if (flow == "ref_stop")
      run_ref_stop(1'b1, 1'b0);
    else if (flow == "ref_stop_park")
      run_ref_stop(1'b0, 1'b0);
    else if (flow == "ref_stop_ride")
      run_ref_stop(1'b1, 1'b1);
    else if (flow == "ref_absent")
      run_ref_absent();
    else if (flow == "manual")
      run_manual();
    else if (flow == "manual_band")
      run_manual_band();
    else if (flow == "dll_band")
      run_dll_band();
    else if (flow == "dll_ndiv")
      run_dll_ndiv();
    else if (flow == "dll_noisy")
      run_dll_noisy();
    else if (flow == "dll_tick_stop")
      run_dll_tick_stop();
    else if (flow == "dll_manual")
      run_dll_manual();
    else
      $fatal(1, "unknown flow %s", flow);

    if (failures == 0)
      $display("result %s pass", case_name);
    else
      $display("result %s fail", case_name);
    $finish(0);
  end

endmodule

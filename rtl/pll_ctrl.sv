// anode-strobe control logic
`timescale 1ns / 1ps

module pll_ctrl #(
  // The fastest fb counted, band 0 of the low range at VDD/2 at ff_cold, runs 3.47 ns at N_CAL = 4
  parameter int N_CAL = 4,
  // About 0.2 V on the 1.32 pF of vcp at tt for one reference period
  parameter int CAL_CODE = 13,
  // Both edges of fbq are counted, so the windows are half as long for the same counts
  parameter int W_BAND = 8,
  parameter int W_GAIN = 40,
  parameter int LOCK_CYCLES = 16,
  // Largest ratio of the kept code's count to the target, as a fraction. Half of the widest band
  // step at VDD/2 that the design review allows (1.68) is 1.296, and one count in 32 at N = 8
  // takes it to 1.34. The widest step measured is 1.64, in the low range at ss_cold.
  parameter int BAND_TOL_NUM = 4,
  parameter int BAND_TOL_DEN = 3,
  // A code below the target is kept over one above it until the faster code is nearer in ratio
  // by more than this fraction, which covers a count's rounding on both codes at N = 11 in a
  // tie (3.5 %). A part runs faster as it heats, so the slower code's lock point rises from
  // below VDD/2 and stays in the ring's control span, where the faster code's would run past it.
  parameter int BAND_TIE_NUM = 26,
  parameter int BAND_TIE_DEN = 25,
  // Trim constants, for beta_P = 0.27 at hold h = 0.88 and beta_I = 0.015, at tt in the low range.
  // The vcp node's own 0.41 pF carries a = 0.41 / 1.32 = 0.31 of each proportional step into
  // the next cycle, so the proportional path acts k = (h + a / (1 - a)) / h = 1.51 times stronger.
  // G_P = 2 beta_P E W_GAIN CAL_CODE / (h N_CAL k) = 562 / (3.52 x 1.51) = 106
  // G_I = 2 beta_I E W_GAIN CAL_CODE (C1 / C_vcp) / (rho N_CAL k) = 945 / (12 x 1.51) = 52,
  // with E = 2 edges a period of fbq, C1 / C_vcp = 40.0 pF / 1.32 pF = 30.3 and rho = 3.
  parameter int G_P = 106,
  parameter int G_I = 52
) (
  input  logic       rst_n,
  input  logic       clk_ref,
  input  logic       fb,
  input  logic       fbq,
  input  logic       wide,

  input  logic       clk_host,
  input  logic       host_sel,
  input  logic       host_write,
  input  logic [3:0] host_addr,
  input  logic [7:0] host_wdata,
  output logic [7:0] host_rdata,

  output logic       en_bias,
  output logic       pre,
  output logic       pfd_en,
  output logic       ph_run,
  output logic       ph_sel,
  output logic       cal_up,
  output logic       cal_dn,
  output logic       oe,
  output logic       range,
  output logic [2:0] band,
  output logic [6:0] ip,
  output logic [5:0] ii,
  output logic [3:0] nload,
  output logic       hold,
  output logic       lim,

  input  logic       early,
  input  logic       dwide,
  input  logic       vwin,
  input  logic       dtick,
  output logic       dll_en,
  output logic       dll_pre,
  output logic [1:0] dband,

  output logic       lock,
  output logic       cal_error,
  output logic       lost,
  output logic       ref_lost,
  output logic       dll_lock,
  output logic       dll_error
);

  localparam int COUNT_BITS = 10;

  logic rst_ref_n, rst_fb_n, rst_rise_n, rst_fall_n, rst_host_n;
  logic count_on, rise_clk, fall_clk;

  // Gate fbq outside calibration. The falling edges are counted on the gated inverse, a domain
  // of its own.
  count_gate fbq_gate (
    .fbq(fbq), .rst_n(rst_n), .enable(count_on), .rise_clk(rise_clk), .fall_clk(fall_clk)
  );

  // The counters leave reset only once their gate opens, more than 14 reference cycles before
  // the first window
  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
  reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_n_sync(rst_fb_n));
  reset_sync rise_reset (.clk(rise_clk), .rst_n(rst_n), .rst_n_sync(rst_rise_n));
  reset_sync fall_reset (.clk(fall_clk), .rst_n(rst_n), .rst_n_sync(rst_fall_n));
  reset_sync host_reset (.clk(clk_host), .rst_n(rst_n), .rst_n_sync(rst_host_n));

  // Registers to the sequencer
  logic config_send, config_busy, config_valid;
  logic [30:0] config_word, config_taken;

  bus_sync #(.WIDTH(31)) config_sync (
    .source_clk(clk_host), .source_rst_n(rst_host_n),
    .send(config_send), .source_data(config_word), .busy(config_busy),
    .dest_clk(clk_ref), .dest_rst_n(rst_ref_n),
    .dest_valid(config_valid), .dest_data(config_taken)
  );

  // Sequencer on the reference
  logic window_early, window_late, window_slip, arm, closed_loop, missing, missing_acknowledge;
  logic [2:0] tick_count;
  logic rise_done, fall_done, slip_done;
  logic lock_ref, pfd_en_ref, oe_ref, ref_lost_toggle;
  logic [2:0] loss_gray;
  logic [COUNT_BITS-2:0] rise_count, fall_count;
  logic [COUNT_BITS-1:0] count, slip_count;
  logic [4:0] n_active;
  logic [7:0] gain;
  logic [3:0] state_code;

  pll_seq #(
    .N_CAL(N_CAL), .CAL_CODE(CAL_CODE), .W_BAND(W_BAND), .W_GAIN(W_GAIN),
    .LOCK_CYCLES(LOCK_CYCLES), .BAND_TOL_NUM(BAND_TOL_NUM), .BAND_TOL_DEN(BAND_TOL_DEN),
    .BAND_TIE_NUM(BAND_TIE_NUM), .BAND_TIE_DEN(BAND_TIE_DEN),
    .G_P(G_P), .G_I(G_I), .COUNT_BITS(COUNT_BITS)
  ) sequencer (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .cfg_valid(config_valid),
    .cfg_enable(config_taken[30]),
    .cfg_auto_relock(config_taken[29]),
    .cfg_manual(config_taken[28]),
    .cfg_relock(config_taken[27:24]),
    .cfg_n(config_taken[23:19]),
    .cfg_band(config_taken[18:15]),
    .cfg_ip(config_taken[14:8]),
    .cfg_ii(config_taken[7:2]),
    .cfg_ndiv_written(config_taken[1]),
    .cfg_enable_written(config_taken[0]),
    .wide(wide), .count(count), .count_done({rise_done, fall_done}), .slip_count(slip_count),
    .slip_done(slip_done), .missing(missing),
    .window_early(window_early), .window_late(window_late), .window_slip(window_slip),
    .tick_count(tick_count),
    .arm(arm), .closed_loop(closed_loop), .count_on(count_on), .n_active(n_active),
    .missing_acknowledge(missing_acknowledge),
    .en_bias(en_bias), .pre(pre), .pfd_en(pfd_en_ref), .ph_run(ph_run), .ph_sel(ph_sel),
    .cal_up(cal_up), .cal_dn(cal_dn), .oe(oe_ref), .range(range), .band(band), .ip(ip), .ii(ii),
    .nload(nload), .lim(lim),
    .lock(lock_ref), .cal_error(cal_error), .loss_gray(loss_gray),
    .gain(gain), .state_code(state_code)
  );

  // Calibration counts on both edges of fbq, summed once both windows have closed
  pll_count #(.COUNT_BITS(COUNT_BITS - 1)) rise_counter (
    .fb(rise_clk), .rst_n(rst_rise_n), .window_early(window_early), .window_late(window_late),
    .count(rise_count), .done(rise_done)
  );
  pll_count #(.COUNT_BITS(COUNT_BITS - 1)) fall_counter (
    .fb(fall_clk), .rst_n(rst_fall_n), .window_early(window_early), .window_late(window_late),
    .count(fall_count), .done(fall_done)
  );

  assign count = COUNT_BITS'(rise_count) + COUNT_BITS'(fall_count);

  // Slip windows and reference monitor on fb
  pll_count #(.COUNT_BITS(COUNT_BITS)) slip_counter (
    .fb(fb), .rst_n(rst_fb_n), .window_early(1'b0), .window_late(window_slip),
    .count(slip_count), .done(slip_done)
  );

  pll_refmon monitor (
    .fb(fb), .rst_n(rst_fb_n), .tick_count(tick_count), .arm(arm), .closed(closed_loop),
    .n(n_active), .acknowledge(missing_acknowledge), .missing(missing),
    .event_toggle(ref_lost_toggle)
  );

  // Gate the registered outputs with the monitor's registered flag, which needs no reference edge
  assign pfd_en = pfd_en_ref && !missing;
  assign oe = oe_ref && !missing;
  assign lock = lock_ref && !missing;

  // Return the held C2 to VDD/2 from the same flag, since no reference edge will come
  assign hold = missing;

  // Strobe DLL on the reference, started from the PLL's registered lock and oe
  logic dll_send, dll_busy, dll_valid, dll_lock_ref;
  logic [3:0] dll_word, dll_taken;

  bus_sync #(.WIDTH(4)) dll_sync (
    .source_clk(clk_host), .source_rst_n(rst_host_n),
    .send(dll_send), .source_data(dll_word), .busy(dll_busy),
    .dest_clk(clk_ref), .dest_rst_n(rst_ref_n),
    .dest_valid(dll_valid), .dest_data(dll_taken)
  );

  dll_ctrl dll (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .cfg_valid(dll_valid), .cfg_enable(dll_taken[3]), .cfg_manual(dll_taken[2]),
    .cfg_band(dll_taken[1:0]),
    .pll_lock(lock_ref), .pll_oe(oe_ref), .n(n_active),
    .early(early), .dwide(dwide), .vwin(vwin), .dtick(dtick),
    .dll_en(dll_en), .dll_pre(dll_pre), .dband(dband),
    .dll_lock(dll_lock_ref), .dll_error(dll_error)
  );

  // Gate the DLL's lock like the PLL's, since a lost reference freezes its sequence
  assign dll_lock = dll_lock_ref && !missing;

  // Sequencer status to the host, sent again as soon as the last word is taken
  logic status_busy, status_valid;
  logic [31:0] status_word;

  bus_sync #(.WIDTH(32)) status_sync (
    .source_clk(clk_ref), .source_rst_n(rst_ref_n),
    .send(!status_busy),
    .source_data({dll_error, dband, range, band, ip, ii, gain, state_code}),
    .busy(status_busy),
    .dest_clk(clk_host), .dest_rst_n(rst_host_n),
    .dest_valid(status_valid), .dest_data(status_word)
  );

  pll_regs registers (
    .clk(clk_host), .rst_n(rst_host_n),
    .host_sel(host_sel), .host_write(host_write), .host_addr(host_addr),
    .host_wdata(host_wdata), .host_rdata(host_rdata),
    .send(config_send), .busy(config_busy), .config_word(config_word),
    .dll_send(dll_send), .dll_busy(dll_busy), .dll_config_word(dll_word),
    .status_valid(status_valid), .status_word(status_word),
    .lock_raw(lock_ref), .dll_lock_raw(dll_lock_ref), .missing_raw(missing),
    .cal_error_raw(cal_error),
    .loss_gray(loss_gray), .ref_lost_toggle(ref_lost_toggle),
    .lost(lost), .ref_lost(ref_lost)
  );

endmodule

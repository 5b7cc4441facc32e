// Strobe DLL control
`timescale 1ns / 1ps

module dll_ctrl #(
  parameter int PRESET_CYCLES = 8,
  // The band reaches the line at once, early's flop follows within two clock periods, and its
  // synchroniser takes two reference cycles more
  parameter int SETTLE_CYCLES = 4,
  parameter int LOCK_WINDOWS = 16,
  // A window lasts 2 to 4 reference cycles from 800 down to 400 MHz, so twice the slowest
  // window without a tick means that the compares have stopped
  parameter int TICK_TIMEOUT = 8
) (
  input  logic       clk,
  input  logic       rst_n,

  // Configuration from the register block
  input  logic       cfg_valid,
  input  logic       cfg_enable,
  input  logic       cfg_manual,
  input  logic [1:0] cfg_band,

  // PLL sequencer
  input  logic       pll_lock,
  input  logic       pll_oe,
  input  logic [4:0] n,

  // dll_core
  input  logic       early,
  input  logic       dwide,
  input  logic       vwin,
  input  logic       dtick,
  output logic       dll_en,
  output logic       dll_pre,
  output logic [1:0] dband,

  // Status
  output logic       dll_lock,
  output logic       dll_error
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    PRESET = 3'd1,
    CHECK  = 3'd2,
    TRACK  = 3'd3,
    FAULT  = 3'd4
  } state_t;

  // Start band for N = 16 down to N = 8, two bits each: the slowest band that any corner needs
  // at that N, which ff_cold sets, provided its minimum delay stays under 1.6 T at ss_cold, where
  // early would read a line of over 1.6 T as short. From the line's four-cell delay at the preset
  // (schematic cells, open-loop runs at each locked corner), bands 0 to 3 in ns: ff_cold 0.67,
  // 0.91, 1.17, 1.44; tt 0.89, 1.24, 1.64, 2.05; ss_cold 1.30, 1.82, 2.40, 3.00. Band 3 at N = 11
  // would start ss_cold at 1.65 T, so N = 11 starts in band 2.
  localparam logic [17:0] START_BAND = {2'd1, 2'd1, 2'd1, 2'd2, 2'd2, 2'd2, 2'd3, 2'd3, 2'd3};

  localparam logic [1:0] SLOWEST = 2'd3;

  logic early_seen, dwide_seen, vwin_seen, dtick_seen;

  sync_bit early_sync (.clk(clk), .rst_n(rst_n), .d(early), .q(early_seen));
  sync_bit dwide_sync (.clk(clk), .rst_n(rst_n), .d(dwide), .q(dwide_seen));
  sync_bit vwin_sync (.clk(clk), .rst_n(rst_n), .d(vwin), .q(vwin_seen));
  sync_bit dtick_sync (.clk(clk), .rst_n(rst_n), .d(dtick), .q(dtick_seen));

  state_t state, state_next;
  logic manual, manual_next, error_next;
  logic [1:0] band_cfg, band_cfg_next, band, band_next, start_band;
  logic [3:0] timer, timer_next, quiet, quiet_next, n_index;
  logic [4:0] clean, clean_next;
  logic tick_last, window_open, window_open_next, window_dirty, window_dirty_next;
  logic pll_ready, tick, dirty;

  // Take the start band of N, the slowest band outside the table's range
  assign n_index = 4'(n - 5'd8);
  assign start_band = n >= 5'd8 && n <= 5'd16 ? START_BAND[{n_index, 1'b0} +: 2] : SLOWEST;

  assign pll_ready = pll_lock && pll_oe;
  assign tick = dtick_seen != tick_last;
  assign dirty = dwide_seen || !vwin_seen;

  // Sequence
  always_comb begin
    state_next = state;
    manual_next = manual;
    band_cfg_next = band_cfg;
    band_next = band;
    error_next = dll_error;
    timer_next = timer + 4'd1;
    clean_next = clean;
    quiet_next = quiet;
    window_open_next = window_open;
    window_dirty_next = window_dirty;

    if (cfg_valid) begin
      manual_next = cfg_manual;
      band_cfg_next = cfg_band;
    end

    // Every write of the control word restarts from the preset, and a PLL that leaves lock holds
    // it there
    if (cfg_valid && !cfg_enable) begin
      state_next = OFF;
    end else if (cfg_valid || (state != OFF && !pll_ready)) begin
      state_next = PRESET;
      timer_next = '0;
    end else begin
      case (state)
        PRESET:
          if (timer == 4'(PRESET_CYCLES - 1)) begin
            timer_next = '0;
            error_next = 1'b0;
            if (manual)
              state_next = TRACK;
            else
              state_next = CHECK;
          end

        // Step to faster bands until the line is shorter than 0.8 T
        CHECK:
          if (timer == 4'(SETTLE_CYCLES - 1)) begin
            timer_next = '0;
            if (early_seen) begin
              state_next = TRACK;
            end else if (band == 2'd0) begin
              state_next = FAULT;
              error_next = 1'b1;
            end else begin
              band_next = band - 2'd1;
            end
          end

        default: timer_next = '0;
      endcase
    end

    // Hold the band of the preset until the check or the loop takes over
    if (state_next == PRESET || state_next == OFF)
      band_next = manual_next ? band_cfg_next : start_band;

    // Count clean compare windows between ticks, and forget them when the ticks stop
    if (state_next != TRACK || state != TRACK) begin
      clean_next = '0;
      quiet_next = '0;
      window_open_next = 1'b0;
      window_dirty_next = 1'b0;
    end else if (tick) begin
      quiet_next = '0;
      window_open_next = 1'b1;
      window_dirty_next = dirty;
      if (dirty || window_dirty || !window_open)
        clean_next = dirty ? '0 : clean;
      else if (clean != 5'(LOCK_WINDOWS))
        clean_next = clean + 5'd1;
    end else begin
      if (dirty) begin
        clean_next = '0;
        window_dirty_next = 1'b1;
      end
      if (quiet == 4'(TICK_TIMEOUT)) begin
        clean_next = '0;
        window_open_next = 1'b0;
      end else begin
        quiet_next = quiet + 4'd1;
      end
    end
  end

  // Registers, with every output loaded from the next state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      manual <= 1'b0;
      band_cfg <= SLOWEST;
      band <= SLOWEST;
      timer <= '0;
      clean <= '0;
      quiet <= '0;
      tick_last <= 1'b0;
      window_open <= 1'b0;
      window_dirty <= 1'b0;
      dll_en <= 1'b0;
      dll_pre <= 1'b1;
      dband <= SLOWEST;
      dll_lock <= 1'b0;
      dll_error <= 1'b0;
    end else begin
      state <= state_next;
      manual <= manual_next;
      band_cfg <= band_cfg_next;
      band <= band_next;
      timer <= timer_next;
      clean <= clean_next;
      quiet <= quiet_next;
      tick_last <= dtick_seen;
      window_open <= window_open_next;
      window_dirty <= window_dirty_next;
      dll_en <= state_next != OFF;
      dll_pre <= state_next != TRACK;
      dband <= band_next;
      dll_lock <= state_next == TRACK && clean_next == 5'(LOCK_WINDOWS);
      dll_error <= error_next;
    end

endmodule

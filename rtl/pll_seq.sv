// Start-up sequencer and lock detector
`timescale 1ns / 1ps

module pll_seq #(
  parameter int N_CAL = 4,
  parameter int CAL_CODE = 13,
  parameter int W_BAND = 8,
  parameter int W_GAIN = 40,
  parameter int W_SLIP = 16,
  parameter int LOCK_CYCLES = 16,
  parameter int LOST_CYCLES = 4,
  parameter int RELOCK_UNIT = 32,
  parameter int PRE_CYCLES = 14,
  parameter int SELECT_CYCLES = 4,
  parameter int WAIT_LIMIT = 12,
  parameter int BAND_TOL_NUM = 4,
  parameter int BAND_TOL_DEN = 3,
  parameter int BAND_TIE_NUM = 26,
  parameter int BAND_TIE_DEN = 25,
  parameter int GAIN_MIN = 6,
  parameter int G_P = 106,
  parameter int G_I = 52,
  parameter int COUNT_BITS = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // Configuration from the register block
  input  logic                  cfg_valid,
  input  logic                  cfg_enable,
  input  logic                  cfg_auto_relock,
  input  logic                  cfg_manual,
  input  logic [3:0]            cfg_relock,
  input  logic [4:0]            cfg_n,
  input  logic [3:0]            cfg_band,
  input  logic [6:0]            cfg_ip,
  input  logic [5:0]            cfg_ii,
  input  logic                  cfg_ndiv_written,
  input  logic                  cfg_enable_written,

  // Detector and feedback-clock domain
  input  logic                  wide,
  input  logic [COUNT_BITS-1:0] count,
  input  logic [1:0]            count_done,
  input  logic [COUNT_BITS-1:0] slip_count,
  input  logic                  slip_done,
  input  logic                  missing,
  output logic                  window_early,
  output logic                  window_late,
  output logic                  window_slip,
  output logic [2:0]            tick_count,
  output logic                  arm,
  output logic                  closed_loop,
  output logic                  count_on,
  output logic [4:0]            n_active,
  output logic                  missing_acknowledge,

  // Analog controls
  output logic                  en_bias,
  output logic                  pre,
  output logic                  pfd_en,
  output logic                  ph_run,
  output logic                  ph_sel,
  output logic                  cal_up,
  output logic                  cal_dn,
  output logic                  oe,
  output logic                  range,
  output logic [2:0]            band,
  output logic [6:0]            ip,
  output logic [5:0]            ii,
  output logic [3:0]            nload,
  output logic                  lim,

  // Status
  output logic                  lock,
  output logic                  cal_error,
  output logic [2:0]            loss_gray,
  output logic [7:0]            gain,
  output logic [3:0]            state_code
);

  typedef enum logic [3:0] {
    OFF         = 4'd0,
    STOP        = 4'd1,
    PRECHARGE   = 4'd2,
    BAND_COUNT  = 4'd3,
    BAND_WAIT   = 4'd4,
    GAIN_SELECT = 4'd5,
    GAIN_PULSE  = 4'd6,
    GAIN_COUNT  = 4'd7,
    GAIN_WAIT   = 4'd8,
    TRIM        = 4'd9,
    CLOSE       = 4'd10,
    LOCKED      = 4'd11,
    PARK        = 4'd12,
    RIDE        = 4'd13
  } state_t;

  // Calibration counts take both edges of fbq, a square wave at the rate of fb
  localparam int EDGES = 2;
  localparam int SCALED_MAX = 255 * N_CAL > EDGES * W_BAND * 31 ? 255 * N_CAL : EDGES * W_BAND * 31;
  localparam int SCALED_BITS = $clog2(SCALED_MAX + 1);
  localparam int DELTA_BITS = COUNT_BITS + 1;
  localparam logic signed [DELTA_BITS-1:0] GAIN_FLOOR = DELTA_BITS'(GAIN_MIN);
  localparam logic signed [DELTA_BITS-1:0] GAIN_SATURATE = DELTA_BITS'(255);
  localparam logic [3:0] NLOAD_CAL = 4'(N_CAL - 1);
  localparam int RIDE_SHIFT = $clog2(RELOCK_UNIT);
  localparam int RIDE_BITS = RIDE_SHIFT + 4;

  // C2A comes from reset in the band search, so its select needs no precharge of vcp
  localparam int SELECT_FIRST = 2;

  typedef struct packed {
    state_t state;
    state_t after_stop;
    logic [7:0] timer;
    logic [2:0] step;
    logic half;

    // Configuration in the reference domain
    logic enable;
    logic auto_relock;
    logic manual;
    logic [3:0] relock;
    logic [4:0] n_cfg;
    logic [3:0] band_cfg;
    logic [6:0] ip_cfg;
    logic [5:0] ii_cfg;
    logic [4:0] n_active;

    // Calibration results, band codes with the range as their top bit
    logic search_range;
    logic [2:0] sar;
    logic [2:0] probe;
    logic [7:0] counted;
    logic best_valid;
    logic [3:0] best_band;
    logic [7:0] best_count;
    logic [3:0] band_cal;
    logic [COUNT_BITS-1:0] count_dn;
    logic dn_pending;
    logic signed [DELTA_BITS-1:0] delta;
    logic [6:0] ip_cal;
    logic [5:0] ii_cal;
    logic cal_error;

    // Lock detector and handshakes
    logic [4:0] lock_count;
    logic [2:0] wide_count;
    logic [RIDE_BITS-1:0] ride_time;
    logic missing_taken;
    logic [2:0] loss_count;
    logic [2:0] loss_gray;
  } sequence_t;

  typedef struct packed {
    logic en_bias;
    logic pre;
    logic pfd_en;
    logic ph_run;
    logic ph_sel;
    logic cal_up;
    logic cal_dn;
    logic oe;
    logic range;
    logic [2:0] band;
    logic [6:0] ip;
    logic [5:0] ii;
    logic [3:0] nload;
    logic lock;
    logic lim;
    logic window;
    logic window_early;
    logic slip;
    logic arm;
    logic closed;
    logic count_on;
  } controls_t;

  // Icarus does not yet take struct fields in always_comb, so the logic below uses always @(*)
  sequence_t now, next;
  controls_t out, out_next;

  logic wide_seen, rise_done_seen, fall_done_seen, slip_done_seen, done_seen, missing_seen, fresh;

  sync_bit wide_sync (.clk(clk), .rst_n(rst_n), .d(wide), .q(wide_seen));
  sync_bit rise_done_sync (.clk(clk), .rst_n(rst_n), .d(count_done[1]), .q(rise_done_seen));
  sync_bit fall_done_sync (.clk(clk), .rst_n(rst_n), .d(count_done[0]), .q(fall_done_seen));
  sync_bit slip_done_sync (.clk(clk), .rst_n(rst_n), .d(slip_done), .q(slip_done_seen));
  sync_bit missing_sync (.clk(clk), .rst_n(rst_n), .d(missing), .q(missing_seen));

  // Window result, or zero when fb gave none in time
  logic result_ready, result_late;
  logic [COUNT_BITS-1:0] result;

  // Take the slip count in lock, and the calibration count once both of its halves are done
  logic tracking;

  assign tracking = now.state == LOCKED || now.state == RIDE;
  assign done_seen = tracking ? slip_done_seen : rise_done_seen && fall_done_seen;
  assign result_ready = fresh && done_seen;
  assign result_late = now.timer == 8'(WAIT_LIMIT - 1);
  assign result = !result_ready ? '0 : tracking ? slip_count : count;

  // Compare counts with the target EDGES W_BAND N / N_CAL in ratio, scaled by N_CAL
  logic [7:0] band_result, final_count;
  logic [3:0] final_band;
  logic [SCALED_BITS-1:0] target, scaled_new, scaled_best, scaled_final, high_final, low_final;
  logic [2*SCALED_BITS-1:0] product, target_square;
  logic new_above, best_above, final_above, nearer, fast_enough, final_outside, short_of_range;

  assign band_result = result > COUNT_BITS'(255) ? 8'd255 : 8'(result);
  assign target = SCALED_BITS'(EDGES * W_BAND) * SCALED_BITS'(now.n_active);
  assign target_square = (2 * SCALED_BITS)'(EDGES * EDGES * W_BAND * W_BAND)
                         * (2 * SCALED_BITS)'(now.n_active * now.n_active);
  assign scaled_new = SCALED_BITS'(band_result) * SCALED_BITS'(N_CAL);
  assign scaled_best = SCALED_BITS'(now.best_count) * SCALED_BITS'(N_CAL);
  assign product = (2 * SCALED_BITS)'(scaled_new) * (2 * SCALED_BITS)'(scaled_best);
  assign new_above = scaled_new >= target;
  assign best_above = scaled_best >= target;
  assign fast_enough = new_above;

  // Band 0 of the low range falls short of the target by more than the tolerance
  assign short_of_range = (SCALED_BITS + 4)'(target) * (SCALED_BITS + 4)'(BAND_TOL_DEN)
                          > (SCALED_BITS + 4)'(scaled_new) * (SCALED_BITS + 4)'(BAND_TOL_NUM);

  // Counts on opposite sides compare by their product with the target squared. The count below
  // the target wins a near tie, within BAND_TIE_NUM / BAND_TIE_DEN of the product, as long as it
  // lies inside the tolerance.
  logic [SCALED_BITS-1:0] scaled_below;
  logic [2*SCALED_BITS-1:0] tie_threshold;
  logic below_inside, below_wins;

  assign scaled_below = new_above ? scaled_best : scaled_new;
  assign below_inside = (SCALED_BITS + 4)'(target) * (SCALED_BITS + 4)'(BAND_TOL_DEN)
                        <= (SCALED_BITS + 4)'(scaled_below) * (SCALED_BITS + 4)'(BAND_TOL_NUM);
  assign below_wins = below_inside ? product >= tie_threshold : product > target_square;

  // Register the tie threshold, the least product that wins it, to keep the division and the
  // target's square off the count's path. N changes only in configuration, long before a window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      tie_threshold <= '0;
    else
      tie_threshold <= (2 * SCALED_BITS)'(((2 * SCALED_BITS + 6)'(target_square)
                                           * (2 * SCALED_BITS + 6)'(BAND_TIE_DEN)
                                           + (2 * SCALED_BITS + 6)'(BAND_TIE_NUM - 1))
                                          / (2 * SCALED_BITS + 6)'(BAND_TIE_NUM));

  always @(*)
    if (!now.best_valid)
      nearer = 1'b1;
    else if (new_above && best_above)
      nearer = scaled_new < scaled_best;
    else if (!new_above && !best_above)
      nearer = scaled_new > scaled_best;
    else if (new_above)
      nearer = !below_wins;
    else
      nearer = below_wins;

  // Judge the band kept after this window
  assign final_band = nearer ? {now.search_range, now.probe} : now.best_band;
  assign final_count = nearer ? band_result : now.best_count;
  assign scaled_final = SCALED_BITS'(final_count) * SCALED_BITS'(N_CAL);
  assign final_above = scaled_final >= target;
  assign high_final = final_above ? scaled_final : target;
  assign low_final = final_above ? target : scaled_final;
  assign final_outside = (SCALED_BITS + 4)'(high_final) * (SCALED_BITS + 4)'(BAND_TOL_DEN)
                         > (SCALED_BITS + 4)'(low_final) * (SCALED_BITS + 4)'(BAND_TOL_NUM);

  // Next probe of the band search: band 0 of the low range, three binary steps, a neighbour
  logic [2:0] sar_after, probe_after;
  logic [7:0] counted_after;
  logic range_after, search_more;

  always @(*) begin
    sar_after = now.sar;
    counted_after = now.counted | (8'd1 << now.probe);
    range_after = now.search_range;
    probe_after = now.probe;
    search_more = 1'b1;
    case (now.step)
      3'd0: begin
        // Search the high range only where the low range alone would end in cal_error, because
        // the high range is sensitive to the supply on hot parts
        range_after = short_of_range;
        if (short_of_range)
          counted_after = '0;
        probe_after = 3'd4;
      end
      3'd1, 3'd2, 3'd3: begin
        if (fast_enough)
          sar_after = now.probe;
        if (now.step == 3'd1)
          probe_after = sar_after | 3'd2;
        else if (now.step == 3'd2)
          probe_after = sar_after | 3'd1;
        else if (!counted_after[sar_after])
          probe_after = sar_after;
        else if (sar_after != 3'd7 && !counted_after[sar_after + 3'd1])
          probe_after = sar_after + 3'd1;
        else
          search_more = 1'b0;
      end
      default: search_more = 1'b0;
    endcase
  end

  // Trim dividers, loaded on the edge that reads the second gain count
  logic ip_busy, ii_busy, ip_clamped, ii_clamped, trim_start;
  logic [6:0] ip_trim;
  logic [5:0] ii_trim;
  logic signed [DELTA_BITS-1:0] delta_read;

  assign trim_start = now.state == GAIN_WAIT && (result_ready || result_late);
  assign delta_read = DELTA_BITS'(result) - DELTA_BITS'(now.count_dn);

  pll_divide #(.GAIN(G_P), .CODE_BITS(7), .DELTA_BITS(DELTA_BITS)) ip_divide (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .n(now.n_active), .delta(delta_read),
    .code(ip_trim), .clamped(ip_clamped), .busy(ip_busy)
  );
  pll_divide #(.GAIN(G_I), .CODE_BITS(6), .DELTA_BITS(DELTA_BITS)) ii_divide (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .n(now.n_active), .delta(delta_read),
    .code(ii_trim), .clamped(ii_clamped), .busy(ii_busy)
  );

  // Restart requests from the host and the reference monitor
  logic missing_event, start_request, stop_request, band_request;

  assign missing_event = missing_seen && !now.missing_taken;
  assign stop_request = cfg_valid && !cfg_enable && now.state != OFF;
  assign start_request = cfg_valid && cfg_enable
                         && (!now.enable || cfg_ndiv_written || cfg_manual != now.manual
                             || (now.state == PARK && cfg_enable_written));

  // A manual band written while clkout runs must wait for oe to fall
  assign band_request = cfg_valid && cfg_manual && now.manual && cfg_band != now.band_cfg
                        && tracking;

  // Slip window result, and the end of the time that a ride-through may take
  logic window_end, slipped, ride_over;

  assign window_end = now.timer >= 8'(W_SLIP)
                      && (result_ready || now.timer == 8'(W_SLIP + WAIT_LIMIT - 1));
  assign slipped = window_end && result != COUNT_BITS'(W_SLIP);
  assign ride_over = now.auto_relock && now.ride_time[RIDE_BITS-1:RIDE_SHIFT] >= now.relock;

  // Sequence
  logic begin_precharge, loss;

  always @(*) begin
    next = now;
    begin_precharge = 1'b0;
    loss = 1'b0;

    // Take a new configuration
    if (cfg_valid) begin
      next.enable = cfg_enable;
      next.auto_relock = cfg_auto_relock;
      next.manual = cfg_manual;
      next.relock = cfg_relock;
      next.n_cfg = cfg_n;
      next.band_cfg = cfg_band;
      next.ip_cfg = cfg_ip;
      next.ii_cfg = cfg_ii;
    end

    // Take each loss of the reference once
    if (missing_event)
      next.missing_taken = 1'b1;
    else if (!missing_seen)
      next.missing_taken = 1'b0;

    // Clear the lock counter while the detector is held
    if (!out.pfd_en || missing_seen || wide_seen)
      next.lock_count = '0;
    else if (now.lock_count != 5'(LOCK_CYCLES))
      next.lock_count = now.lock_count + 1'b1;

    if (stop_request) begin
      next.state = STOP;
      next.after_stop = OFF;
    end else if (missing_event && now.enable && now.state != OFF) begin
      next.state = STOP;
      if (now.auto_relock)
        next.after_stop = PRECHARGE;
      else
        next.after_stop = PARK;
    end else if (start_request && now.state == OFF) begin
      // Nothing runs yet, so precharge starts at once
      next.state = PRECHARGE;
      begin_precharge = 1'b1;
    end else if (start_request) begin
      next.state = STOP;
      next.after_stop = PRECHARGE;
    end else if (band_request) begin
      next.state = STOP;
      next.after_stop = CLOSE;
    end else begin
      next.timer = now.timer + 1'b1;
      case (now.state)
        STOP: begin
          next.state = now.after_stop;
          next.timer = '0;
          begin_precharge = now.after_stop == PRECHARGE;
        end

        PRECHARGE:
          if (now.timer == 8'(PRE_CYCLES - 1)) begin
            next.timer = '0;
            next.lock_count = '0;
            if (now.manual)
              next.state = CLOSE;
            else
              next.state = BAND_COUNT;
          end

        BAND_COUNT:
          if (now.timer == 8'(W_BAND - 1)) begin
            next.timer = '0;
            next.state = BAND_WAIT;
          end

        BAND_WAIT:
          if (result_ready || result_late) begin
            next.timer = '0;
            next.counted = counted_after;
            next.sar = sar_after;
            next.search_range = range_after;
            next.best_valid = 1'b1;
            next.best_band = final_band;
            next.best_count = final_count;
            if (search_more) begin
              next.step = now.step + 1'b1;
              next.probe = probe_after;
              next.state = BAND_COUNT;
            end else begin
              next.band_cal = final_band;
              if (final_outside)
                next.cal_error = 1'b1;
              next.half = 1'b0;
              next.state = GAIN_SELECT;
            end
          end

        GAIN_SELECT: begin
          // Read the first gain count while the second step is set up
          if (now.dn_pending && (result_ready || result_late)) begin
            next.count_dn = result;
            next.dn_pending = 1'b0;
          end
          if (now.timer >= 8'((now.half ? SELECT_CYCLES : SELECT_FIRST) - 1) && !next.dn_pending)
            next.state = GAIN_PULSE;
        end

        GAIN_PULSE: begin
          next.timer = '0;
          next.state = GAIN_COUNT;
        end

        GAIN_COUNT:
          if (now.timer == 8'(W_GAIN - 1)) begin
            next.timer = '0;
            if (!now.half) begin
              next.dn_pending = 1'b1;
              next.half = 1'b1;
              next.state = GAIN_SELECT;
            end else begin
              next.state = GAIN_WAIT;
            end
          end

        GAIN_WAIT:
          if (trim_start) begin
            next.timer = '0;
            next.delta = delta_read;
            next.state = TRIM;
          end

        TRIM:
          if (!ip_busy && !ii_busy) begin
            next.ip_cal = ip_trim;
            next.ii_cal = ii_trim;
            if (ip_clamped || ii_clamped || now.delta < GAIN_FLOOR)
              next.cal_error = 1'b1;
            next.timer = '0;
            next.lock_count = '0;
            next.state = CLOSE;
          end

        CLOSE:
          if (now.lock_count == 5'(LOCK_CYCLES)) begin
            next.timer = '0;
            next.wide_count = '0;
            next.state = LOCKED;
          end

        LOCKED, RIDE: begin
          next.wide_count = wide_seen ? now.wide_count + 1'b1 : '0;
          if (window_end)
            next.timer = '0;
          if (now.state == RIDE && now.ride_time != '1)
            next.ride_time = now.ride_time + 1'b1;

          // A slipped window means the frequency is lost, so stop clkout at once
          if (slipped) begin
            loss = 1'b1;
            next.lock_count = '0;
            if (now.auto_relock) begin
              next.state = STOP;
              next.after_stop = PRECHARGE;
            end else begin
              next.state = CLOSE;
            end

          // Ride through wide pulses with clkout running, or recalibrate at once with no window
          end else if (now.state == LOCKED && wide_seen
                       && now.wide_count == 3'(LOST_CYCLES - 1)) begin
            loss = 1'b1;
            next.ride_time = '0;
            if (now.auto_relock && now.relock == '0) begin
              next.state = STOP;
              next.after_stop = PRECHARGE;
            end else begin
              next.state = RIDE;
            end

          // Recalibrate when lock has not come back within the window
          end else if (now.state == RIDE && ride_over) begin
            next.state = STOP;
            next.after_stop = PRECHARGE;

          // Lock again after the clean cycles
          end else if (now.state == RIDE && now.lock_count == 5'(LOCK_CYCLES)) begin
            next.wide_count = '0;
            next.state = LOCKED;
          end
        end

        default: next.timer = '0;
      endcase
    end

    // Count every loss in Gray code, so that the host samples a whole count
    if (loss)
      next.loss_count = now.loss_count + 1'b1;
    next.loss_gray = next.loss_count ^ (next.loss_count >> 1);

    // Start a calibration from the top
    if (begin_precharge) begin
      next.timer = '0;
      next.n_active = next.n_cfg;
      next.cal_error = 1'b0;
      next.search_range = 1'b0;
      next.sar = '0;
      next.probe = 3'd0;
      next.step = '0;
      next.counted = '0;
      next.best_valid = 1'b0;
      next.dn_pending = 1'b0;
    end
  end

  // Decode every control from the next state, so each is a flip-flop that cannot glitch
  logic closed, calibrating;

  assign closed = next.state == CLOSE || next.state == LOCKED || next.state == RIDE
                  || next.state == PARK;
  assign calibrating = next.state != OFF && next.state != STOP && !closed;

  always @(*) begin
    out_next = out;
    if (next.state == STOP) begin
      // Drop oe and the detector a cycle before the divider ratio or the ring can change
      out_next.oe = 1'b0;
      out_next.lock = 1'b0;
      out_next.lim = 1'b0;
      out_next.pfd_en = 1'b0;
      out_next.cal_up = 1'b0;
      out_next.cal_dn = 1'b0;
      out_next.window = 1'b0;
      out_next.window_early = 1'b0;
      out_next.slip = 1'b0;
      out_next.arm = 1'b0;
      out_next.closed = 1'b0;
    end else begin
      out_next.en_bias = next.state != OFF;
      out_next.pfd_en = next.state == CLOSE || next.state == LOCKED || next.state == RIDE;
      out_next.ph_run = closed;
      out_next.cal_dn = next.state == GAIN_PULSE && !next.half;
      out_next.cal_up = next.state == GAIN_PULSE && next.half;
      out_next.oe = next.state == LOCKED || next.state == RIDE;
      out_next.lock = next.state == LOCKED;
      out_next.lim = next.state == LOCKED || next.state == RIDE;
      out_next.slip = (next.state == LOCKED || next.state == RIDE) && next.timer < 8'(W_SLIP);
      out_next.window = next.state == BAND_COUNT || next.state == GAIN_COUNT || out_next.slip;
      out_next.window_early = next.state == GAIN_COUNT;
      out_next.arm = (calibrating && next.state != PRECHARGE) || out_next.pfd_en;
      out_next.closed = out_next.pfd_en;

      // Run the calibration counters from precharge to the trim. STOP keeps the last value, so a
      // restart in the middle of a calibration does not stop them inside a window.
      out_next.count_on = next.state != OFF && !closed;
      out_next.nload = closed ? 4'(next.n_active - 5'd1) : NLOAD_CAL;

      // Precharge also clears vcp before the second gain step, then opens ahead of the pulse
      out_next.pre = calibrating && next.state != GAIN_PULSE && next.state != GAIN_COUNT
                     && !(next.state == GAIN_SELECT
                          && next.timer >= 8'((next.half ? SELECT_CYCLES : SELECT_FIRST) - 1));

      // Reset C2B, then C2A, in precharge and keep C2A reset through the search
      case (next.state)
        PRECHARGE: out_next.ph_sel = next.timer >= 8'(PRE_CYCLES / 2);
        BAND_COUNT, BAND_WAIT: out_next.ph_sel = 1'b1;
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT: out_next.ph_sel = next.half;
        default: out_next.ph_sel = 1'b0;
      endcase

      case (next.state)
        BAND_COUNT, BAND_WAIT: {out_next.range, out_next.band} = {next.search_range, next.probe};
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT, GAIN_WAIT, TRIM:
          {out_next.range, out_next.band} = next.band_cal;
        CLOSE, LOCKED, RIDE, PARK:
          {out_next.range, out_next.band} = next.manual ? next.band_cfg : next.band_cal;
        default: {out_next.range, out_next.band} = 4'd7;
      endcase

      case (next.state)
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT, GAIN_WAIT, TRIM: begin
          out_next.ip = 7'(CAL_CODE);
          out_next.ii = '0;
        end
        CLOSE, LOCKED, RIDE, PARK: begin
          out_next.ip = next.manual ? next.ip_cfg : next.ip_cal;
          out_next.ii = next.manual ? next.ii_cfg : next.ii_cal;
        end
        default: begin
          out_next.ip = '0;
          out_next.ii = '0;
        end
      endcase
    end
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      now <= '0;
      now.auto_relock <= 1'b1;
      now.relock <= 4'd8;
      now.n_cfg <= 5'd16;
      now.band_cfg <= 4'd7;
      now.n_active <= 5'd16;
      now.best_band <= 4'd7;
      now.band_cal <= 4'd7;
      out <= '0;
      out.band <= 3'd7;
      out.nload <= NLOAD_CAL;
    end else begin
      now <= next;
      out <= out_next;
    end

  // Take a result only from a done flag that fell after its window opened
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fresh <= 1'b0;
    else if (out_next.window && !out.window)
      fresh <= 1'b0;
    else if (!done_seen)
      fresh <= 1'b1;

  // Release the loss gate once the outputs are safe without it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      missing_acknowledge <= 1'b0;
    else
      missing_acknowledge <= now.missing_taken && missing_seen && !out.pfd_en && !out.oe
                             && !out.lock;

  // Launch lock windows and the reference count on the falling edge, away from fb edges in lock.
  // The count leaves as a Gray code straight from flip-flops, so fb samples it whole.
  logic [2:0] cycles, cycles_next;

  assign cycles_next = cycles + 3'd1;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      window_late <= 1'b0;
      window_slip <= 1'b0;
      cycles <= '0;
      tick_count <= '0;
    end else begin
      window_late <= out.window && !out.window_early && !out.slip;
      window_slip <= out.slip;
      cycles <= cycles_next;
      tick_count <= cycles_next ^ (cycles_next >> 1);
    end

  assign window_early = out.window_early;

  assign en_bias = out.en_bias;
  assign pre = out.pre;
  assign pfd_en = out.pfd_en;
  assign ph_run = out.ph_run;
  assign ph_sel = out.ph_sel;
  assign cal_up = out.cal_up;
  assign cal_dn = out.cal_dn;
  assign oe = out.oe;
  assign range = out.range;
  assign band = out.band;
  assign ip = out.ip;
  assign ii = out.ii;
  assign nload = out.nload;
  assign lock = out.lock;
  assign lim = out.lim;
  assign arm = out.arm;
  assign closed_loop = out.closed;
  assign count_on = out.count_on;
  assign n_active = now.n_active;
  assign cal_error = now.cal_error;
  assign loss_gray = now.loss_gray;

  // Status
  assign gain = now.delta < 0 ? 8'd0 : now.delta > GAIN_SATURATE ? 8'd255 : 8'(now.delta);
  assign state_code = now.state;

endmodule

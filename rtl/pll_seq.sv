// Start-up sequencer and lock detector
`timescale 1ns / 1ps

module pll_seq #(
  parameter int N_CAL = 4,
  parameter int CAL_CODE = 13,
  parameter int W_BAND = 16,
  parameter int W_GAIN = 80,
  parameter int W_SLIP = 16,
  parameter int LOCK_CYCLES = 16,
  parameter int LOST_CYCLES = 4,
  parameter int PRE_CYCLES = 15,
  parameter int SETTLE_CYCLES = 2,
  parameter int SELECT_CYCLES = 4,
  parameter int WAIT_LIMIT = 12,
  parameter int BAND_TOL_NUM = 6,
  parameter int BAND_TOL_DEN = 5,
  parameter int GAIN_MIN = 6,
  parameter int G_P = 178,
  parameter int G_I = 78,
  parameter int COUNT_BITS = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // Configuration from the register block
  input  logic                  cfg_valid,
  input  logic                  cfg_enable,
  input  logic                  cfg_auto_relock,
  input  logic                  cfg_manual,
  input  logic [4:0]            cfg_n,
  input  logic [2:0]            cfg_band,
  input  logic [6:0]            cfg_ip,
  input  logic [5:0]            cfg_ii,
  input  logic                  cfg_ndiv_written,
  input  logic                  cfg_enable_written,

  // Detector and feedback-clock domain
  input  logic                  wide,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  count_done,
  input  logic                  missing,
  output logic                  window,
  output logic                  tick,
  output logic                  arm,
  output logic                  closed_loop,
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
  output logic [2:0]            band,
  output logic [6:0]            ip,
  output logic [5:0]            ii,
  output logic [3:0]            nload,

  // Status
  output logic                  lock,
  output logic                  cal_error,
  output logic                  lost_toggle,
  output logic [7:0]            gain,
  output logic [3:0]            state_code
);

  typedef enum logic [3:0] {
    OFF         = 4'd0,
    STOP        = 4'd1,
    PRECHARGE   = 4'd2,
    BAND_SETTLE = 4'd3,
    BAND_COUNT  = 4'd4,
    BAND_WAIT   = 4'd5,
    GAIN_SELECT = 4'd6,
    GAIN_PULSE  = 4'd7,
    GAIN_COUNT  = 4'd8,
    GAIN_WAIT   = 4'd9,
    TRIM        = 4'd10,
    CLOSE       = 4'd11,
    LOCKED      = 4'd12,
    PARK        = 4'd13
  } state_t;

  localparam int SCALED_MAX = 255 * N_CAL > W_BAND * 31 ? 255 * N_CAL : W_BAND * 31;
  localparam int SCALED_BITS = $clog2(SCALED_MAX + 1);
  localparam int DELTA_BITS = COUNT_BITS + 1;
  localparam logic signed [DELTA_BITS-1:0] GAIN_FLOOR = DELTA_BITS'(GAIN_MIN);
  localparam logic signed [DELTA_BITS-1:0] GAIN_SATURATE = DELTA_BITS'(255);
  localparam logic [3:0] NLOAD_CAL = 4'(N_CAL - 1);

  state_t state, after_stop;
  logic [7:0] timer;
  logic [1:0] step;
  logic half;

  // Configuration in the reference domain
  logic enable, auto_relock, manual;
  logic [4:0] n_cfg;
  logic [2:0] band_cfg;
  logic [6:0] ip_cfg;
  logic [5:0] ii_cfg;

  // Calibration results
  logic [2:0] sar, probe, band_cal, best_band;
  logic [7:0] counted;
  logic best_valid;
  logic [7:0] best_count;
  logic [COUNT_BITS-1:0] count_dn;
  logic signed [DELTA_BITS-1:0] delta;
  logic [6:0] ip_cal;
  logic [5:0] ii_cal;

  // Registered controls
  logic en_bias_q, pre_q, pfd_en_q, ph_run_q, ph_sel_q, cal_up_q, cal_dn_q, oe_q;
  logic lock_q, window_q, arm_q, closed_q;
  logic [2:0] band_q;
  logic [6:0] ip_q;
  logic [5:0] ii_q;
  logic [3:0] nload_q;

  // Lock detector and handshakes
  logic [4:0] lock_count;
  logic [2:0] wide_count;
  logic fresh, missing_taken;
  logic wide_seen, done_seen, missing_seen;

  sync_bit wide_sync (.clk(clk), .rst_n(rst_n), .d(wide), .q(wide_seen));
  sync_bit done_sync (.clk(clk), .rst_n(rst_n), .d(count_done), .q(done_seen));
  sync_bit missing_sync (.clk(clk), .rst_n(rst_n), .d(missing), .q(missing_seen));

  // Window result, or zero when fb gave none in time
  logic result_ready, result_late;
  logic [COUNT_BITS-1:0] result;

  assign result_ready = fresh && done_seen;
  assign result_late = timer == 8'(WAIT_LIMIT - 1);
  assign result = result_ready ? count : '0;

  // Compare counts with the target W_BAND N / N_CAL in ratio, scaled by N_CAL
  logic [7:0] band_result;
  logic [SCALED_BITS-1:0] target, scaled_new, scaled_best, high_best, low_best;
  logic [2*SCALED_BITS-1:0] product, target_square;
  logic new_above, best_above, nearer, fast_enough, best_outside;

  assign band_result = result > COUNT_BITS'(255) ? 8'd255 : 8'(result);
  assign target = SCALED_BITS'(W_BAND) * SCALED_BITS'(n_active);
  assign target_square = (2 * SCALED_BITS)'(W_BAND * W_BAND) * (2 * SCALED_BITS)'(n_active * n_active);
  assign scaled_new = SCALED_BITS'(band_result) * SCALED_BITS'(N_CAL);
  assign scaled_best = SCALED_BITS'(best_count) * SCALED_BITS'(N_CAL);
  assign product = (2 * SCALED_BITS)'(scaled_new) * (2 * SCALED_BITS)'(scaled_best);
  assign new_above = scaled_new >= target;
  assign best_above = scaled_best >= target;
  assign fast_enough = new_above;

  // Counts on opposite sides compare by their product with the target squared
  always_comb
    if (!best_valid)
      nearer = 1'b1;
    else if (new_above && best_above)
      nearer = scaled_new < scaled_best;
    else if (!new_above && !best_above)
      nearer = scaled_new > scaled_best;
    else if (new_above)
      nearer = product < target_square;
    else
      nearer = product > target_square;

  assign high_best = best_above ? scaled_best : target;
  assign low_best = best_above ? target : scaled_best;
  assign best_outside = (SCALED_BITS + 4)'(high_best) * (SCALED_BITS + 4)'(BAND_TOL_DEN)
                        > (SCALED_BITS + 4)'(low_best) * (SCALED_BITS + 4)'(BAND_TOL_NUM);

  // Next probe of the band search
  logic [2:0] sar_next, probe_next;
  logic [7:0] counted_next;
  logic search_more;

  always_comb begin
    sar_next = (step != 2'd3 && fast_enough) ? probe : sar;
    counted_next = counted | (8'd1 << probe);
    probe_next = sar_next;
    search_more = 1'b1;
    case (step)
      2'd0: probe_next = sar_next | 3'd2;
      2'd1: probe_next = sar_next | 3'd1;
      2'd2: begin
        // Count the neighbour only where the search has not
        if (!counted_next[sar_next])
          probe_next = sar_next;
        else if (sar_next != 3'd7 && !counted_next[sar_next + 3'd1])
          probe_next = sar_next + 3'd1;
        else
          search_more = 1'b0;
      end
      default: search_more = 1'b0;
    endcase
  end

  // Trim dividers
  logic trim_start, ip_busy, ii_busy, ip_clamped, ii_clamped;
  logic [6:0] ip_trim;
  logic [5:0] ii_trim;

  pll_divide #(.GAIN(G_P), .CODE_BITS(7), .DELTA_BITS(DELTA_BITS)) ip_divide (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .n(n_active), .delta(delta),
    .code(ip_trim), .clamped(ip_clamped), .busy(ip_busy)
  );
  pll_divide #(.GAIN(G_I), .CODE_BITS(6), .DELTA_BITS(DELTA_BITS)) ii_divide (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .n(n_active), .delta(delta),
    .code(ii_trim), .clamped(ii_clamped), .busy(ii_busy)
  );

  // Restart requests from the host
  logic missing_event, start_request, stop_request;

  assign missing_event = missing_seen && !missing_taken;
  assign stop_request = cfg_valid && !cfg_enable && state != OFF;
  assign start_request = cfg_valid && cfg_enable
                         && (!enable || cfg_ndiv_written || cfg_manual != manual
                             || (state == PARK && cfg_enable_written));

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      after_stop <= OFF;
      timer <= '0;
      step <= '0;
      half <= 1'b0;
      enable <= 1'b0;
      auto_relock <= 1'b1;
      manual <= 1'b0;
      n_cfg <= 5'd16;
      band_cfg <= 3'd7;
      ip_cfg <= '0;
      ii_cfg <= '0;
      n_active <= 5'd16;
      sar <= '0;
      probe <= 3'd4;
      counted <= '0;
      best_valid <= 1'b0;
      best_band <= 3'd7;
      best_count <= '0;
      band_cal <= 3'd7;
      count_dn <= '0;
      delta <= '0;
      ip_cal <= '0;
      ii_cal <= '0;
      cal_error <= 1'b0;
      trim_start <= 1'b0;
      lock_count <= '0;
      wide_count <= '0;
      fresh <= 1'b0;
      missing_taken <= 1'b0;
      missing_acknowledge <= 1'b0;
      lost_toggle <= 1'b0;
    end else begin
      trim_start <= 1'b0;

      // Take a new configuration
      if (cfg_valid) begin
        enable <= cfg_enable;
        auto_relock <= cfg_auto_relock;
        manual <= cfg_manual;
        n_cfg <= cfg_n;
        band_cfg <= cfg_band;
        ip_cfg <= cfg_ip;
        ii_cfg <= cfg_ii;
      end

      // Release the loss gate once the outputs are safe without it
      if (missing_event)
        missing_taken <= 1'b1;
      else if (!missing_seen)
        missing_taken <= 1'b0;
      missing_acknowledge <= missing_taken && missing_seen && !pfd_en_q && !oe_q && !lock_q;

      // Clear the lock counter while the detector is held
      if (!pfd_en_q || missing_seen || wide_seen)
        lock_count <= '0;
      else if (lock_count != 5'(LOCK_CYCLES))
        lock_count <= lock_count + 1'b1;

      if (stop_request) begin
        state <= STOP;
        after_stop <= OFF;
      end else if (missing_event && enable && state != OFF) begin
        state <= STOP;
        if (auto_relock)
          after_stop <= PRECHARGE;
        else
          after_stop <= PARK;
      end else if (start_request) begin
        state <= STOP;
        after_stop <= PRECHARGE;
      end else begin
        timer <= timer + 1'b1;
        case (state)
          STOP: begin
            state <= after_stop;
            timer <= '0;
            if (after_stop == PRECHARGE) begin
              n_active <= n_cfg;
              cal_error <= 1'b0;
              sar <= '0;
              probe <= 3'd4;
              step <= '0;
              counted <= '0;
              best_valid <= 1'b0;
            end
          end

          PRECHARGE:
            if (timer == 8'(PRE_CYCLES - 1)) begin
              timer <= '0;
              lock_count <= '0;
              if (manual)
                state <= CLOSE;
              else
                state <= BAND_SETTLE;
            end

          BAND_SETTLE:
            if (timer == 8'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              fresh <= 1'b0;
              state <= BAND_COUNT;
            end

          BAND_COUNT: begin
            if (!done_seen)
              fresh <= 1'b1;
            if (timer == 8'(W_BAND - 1)) begin
              timer <= '0;
              state <= BAND_WAIT;
            end
          end

          GAIN_COUNT: begin
            if (!done_seen)
              fresh <= 1'b1;
            if (timer == 8'(W_GAIN - 1)) begin
              timer <= '0;
              state <= GAIN_WAIT;
            end
          end

          BAND_WAIT: begin
            if (!done_seen)
              fresh <= 1'b1;
            if (result_ready || result_late) begin
              timer <= '0;
              counted <= counted_next;
              sar <= sar_next;
              if (nearer) begin
                best_valid <= 1'b1;
                best_band <= probe;
                best_count <= band_result;
              end
              if (search_more) begin
                step <= step + 1'b1;
                probe <= probe_next;
                state <= BAND_SETTLE;
              end else begin
                half <= 1'b0;
                state <= GAIN_SELECT;
              end
            end
          end

          GAIN_SELECT: begin
            // Judge the chosen band once its count is in
            if (timer == 8'd0 && !half) begin
              band_cal <= best_band;
              if (best_outside)
                cal_error <= 1'b1;
            end
            if (timer == 8'(SELECT_CYCLES - 1))
              state <= GAIN_PULSE;
          end

          GAIN_PULSE: begin
            timer <= '0;
            fresh <= 1'b0;
            state <= GAIN_COUNT;
          end

          GAIN_WAIT: begin
            if (!done_seen)
              fresh <= 1'b1;
            if (result_ready || result_late) begin
              timer <= '0;
              if (!half) begin
                count_dn <= result;
                half <= 1'b1;
                state <= GAIN_SELECT;
              end else begin
                delta <= DELTA_BITS'(result) - DELTA_BITS'(count_dn);
                trim_start <= 1'b1;
                state <= TRIM;
              end
            end
          end

          TRIM:
            // Leave C2B a few cycles to reset before the loop closes
            if (timer >= 8'(SELECT_CYCLES) && !ip_busy && !ii_busy) begin
              ip_cal <= ip_trim;
              ii_cal <= ii_trim;
              if (ip_clamped || ii_clamped || delta < GAIN_FLOOR)
                cal_error <= 1'b1;
              timer <= '0;
              lock_count <= '0;
              state <= CLOSE;
            end

          CLOSE:
            if (lock_count == 5'(LOCK_CYCLES)) begin
              timer <= '0;
              wide_count <= '0;
              state <= LOCKED;
            end

          LOCKED: begin
            // Drop lock on wide pulses or a slipped cycle
            if (wide_seen)
              wide_count <= wide_count + 1'b1;
            else
              wide_count <= '0;

            if (timer == 8'd0)
              fresh <= 1'b0;
            else if (!done_seen)
              fresh <= 1'b1;

            if ((wide_seen && wide_count == 3'(LOST_CYCLES - 1))
                || (timer >= 8'(W_SLIP)
                    && (result_ready || timer == 8'(W_SLIP + WAIT_LIMIT - 1))
                    && result != COUNT_BITS'(W_SLIP))) begin
              lost_toggle <= !lost_toggle;
              timer <= '0;
              lock_count <= '0;
              if (auto_relock) begin
                state <= STOP;
                after_stop <= PRECHARGE;
              end else begin
                state <= CLOSE;
              end
            end else if (timer >= 8'(W_SLIP) && result_ready) begin
              timer <= '0;
            end
          end

          default: timer <= '0;
        endcase
      end
    end

  // Register every analog control from the state so that none can glitch
  logic closed, calibrating;

  assign closed = state == CLOSE || state == LOCKED || state == PARK;
  assign calibrating = state == PRECHARGE || state == BAND_SETTLE || state == BAND_COUNT
                       || state == BAND_WAIT || state == GAIN_SELECT || state == GAIN_PULSE
                       || state == GAIN_COUNT || state == GAIN_WAIT || state == TRIM;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_bias_q <= 1'b0;
      pre_q <= 1'b0;
      pfd_en_q <= 1'b0;
      ph_run_q <= 1'b0;
      ph_sel_q <= 1'b0;
      cal_up_q <= 1'b0;
      cal_dn_q <= 1'b0;
      oe_q <= 1'b0;
      band_q <= 3'd7;
      ip_q <= '0;
      ii_q <= '0;
      nload_q <= NLOAD_CAL;
      lock_q <= 1'b0;
      window_q <= 1'b0;
      arm_q <= 1'b0;
      closed_q <= 1'b0;
    end else if (state == STOP) begin
      // Drop oe and the detector a cycle before the divider ratio can change
      oe_q <= 1'b0;
      lock_q <= 1'b0;
      pfd_en_q <= 1'b0;
      cal_up_q <= 1'b0;
      cal_dn_q <= 1'b0;
      window_q <= 1'b0;
      arm_q <= 1'b0;
      closed_q <= 1'b0;
    end else begin
      en_bias_q <= state != OFF;

      // Precharge also clears vcp before each gain step, then opens a cycle ahead of the pulse
      pre_q <= calibrating && state != GAIN_PULSE && state != GAIN_COUNT && state != GAIN_WAIT
               && !(state == GAIN_SELECT && timer >= 8'(SELECT_CYCLES - 1));
      pfd_en_q <= state == CLOSE || state == LOCKED;
      ph_run_q <= closed;
      cal_dn_q <= state == GAIN_PULSE && !half;
      cal_up_q <= state == GAIN_PULSE && half;
      oe_q <= state == LOCKED;
      lock_q <= state == LOCKED;
      window_q <= state == BAND_COUNT || state == GAIN_COUNT
                  || (state == LOCKED && timer < 8'(W_SLIP));
      arm_q <= (calibrating && state != PRECHARGE) || state == CLOSE || state == LOCKED;
      closed_q <= state == CLOSE || state == LOCKED;
      nload_q <= closed ? 4'(n_active - 5'd1) : NLOAD_CAL;

      // Reset C2B, then C2A, in precharge and keep C2A reset through the search
      case (state)
        PRECHARGE: ph_sel_q <= timer >= 8'(PRE_CYCLES / 2);
        BAND_SETTLE, BAND_COUNT, BAND_WAIT: ph_sel_q <= 1'b1;
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT, GAIN_WAIT: ph_sel_q <= half;
        default: ph_sel_q <= 1'b0;
      endcase

      case (state)
        BAND_SETTLE, BAND_COUNT, BAND_WAIT: band_q <= probe;
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT, GAIN_WAIT, TRIM: band_q <= band_cal;
        CLOSE, LOCKED, PARK: band_q <= manual ? band_cfg : band_cal;
        default: band_q <= 3'd7;
      endcase

      case (state)
        GAIN_SELECT, GAIN_PULSE, GAIN_COUNT, GAIN_WAIT, TRIM: begin
          ip_q <= 7'(CAL_CODE);
          ii_q <= '0;
        end
        CLOSE, LOCKED, PARK: begin
          ip_q <= manual ? ip_cfg : ip_cal;
          ii_q <= manual ? ii_cfg : ii_cal;
        end
        default: begin
          ip_q <= '0;
          ii_q <= '0;
        end
      endcase
    end

  assign en_bias = en_bias_q;
  assign pre = pre_q;
  assign pfd_en = pfd_en_q;
  assign ph_run = ph_run_q;
  assign ph_sel = ph_sel_q;
  assign cal_up = cal_up_q;
  assign cal_dn = cal_dn_q;
  assign oe = oe_q;
  assign band = band_q;
  assign ip = ip_q;
  assign ii = ii_q;
  assign nload = nload_q;
  assign lock = lock_q;
  assign arm = arm_q;
  assign closed_loop = closed_q;

  // Launch the window and the reference tick on the falling edge, away from fb edges in lock
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      window <= 1'b0;
      tick <= 1'b0;
    end else begin
      window <= window_q;
      tick <= !tick;
    end

  // Status
  assign gain = delta < 0 ? 8'd0 : delta > GAIN_SATURATE ? 8'd255 : 8'(delta);
  assign state_code = state;

endmodule

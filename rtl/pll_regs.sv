// Host register block
`timescale 1ns / 1ps

module pll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       host_sel,
  input  logic       host_write,
  input  logic [3:0] host_addr,
  input  logic [7:0] host_wdata,
  output logic [7:0] host_rdata,

  // Configuration towards the sequencer
  output logic       send,
  input  logic       busy,
  output logic [30:0] config_word,

  // Configuration towards the DLL
  output logic       dll_send,
  input  logic       dll_busy,
  output logic [3:0] dll_config_word,

  // Status from the other domains
  input  logic       status_valid,
  input  logic [31:0] status_word,
  input  logic       lock_raw,
  input  logic       dll_lock_raw,
  input  logic       missing_raw,
  input  logic       cal_error_raw,
  input  logic [2:0] loss_gray,
  input  logic       ref_lost_toggle,

  output logic       lost,
  output logic       ref_lost
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] NDIV = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] IP = 4'd3;
  localparam logic [3:0] II = 4'd4;
  localparam logic [3:0] STATUS = 4'd5;
  localparam logic [3:0] GAIN = 4'd6;
  localparam logic [3:0] STATE = 4'd7;
  localparam logic [3:0] DLL_CTRL = 4'd8;
  localparam logic [3:0] DLL_STATUS = 4'd9;

  logic enable, auto_relock, manual;
  logic [3:0] relock;
  logic [4:0] n;
  logic [3:0] band;
  logic [6:0] ip;
  logic [5:0] ii;
  logic ndiv_written, enable_written, dirty, ndiv_error;
  logic dll_enable, dll_manual, dll_dirty;
  logic [1:0] dll_band;

  logic [3:0] band_used;
  logic [6:0] ip_used;
  logic [5:0] ii_used;
  logic [7:0] gain;
  logic [3:0] state;
  logic [1:0] dll_band_used;
  logic dll_error;

  logic lock_seen, dll_lock_seen, missing_seen, cal_error_seen, ref_lost_seen, ref_lost_last;
  logic [2:0] loss_seen, loss_last, losses_new, losses;
  logic [3:0] losses_sum;

  sync_bit lock_sync (.clk(clk), .rst_n(rst_n), .d(lock_raw), .q(lock_seen));
  sync_bit dll_lock_sync (.clk(clk), .rst_n(rst_n), .d(dll_lock_raw), .q(dll_lock_seen));
  sync_bit missing_sync (.clk(clk), .rst_n(rst_n), .d(missing_raw), .q(missing_seen));
  sync_bit cal_error_sync (.clk(clk), .rst_n(rst_n), .d(cal_error_raw), .q(cal_error_seen));
  sync_bit ref_lost_sync (.clk(clk), .rst_n(rst_n), .d(ref_lost_toggle), .q(ref_lost_seen));

  // The loss count moves one Gray bit an event, so each sample is a whole count
  for (genvar index = 0; index < 3; index++) begin : loss_syncs
    sync_bit loss_sync (.clk(clk), .rst_n(rst_n), .d(loss_gray[index]), .q(loss_seen[index]));
  end

  function automatic logic [2:0] binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  logic access, writing, reading_status, ndiv_valid;

  assign access = host_sel;
  assign writing = host_sel && host_write;
  assign reading_status = host_sel && !host_write && host_addr == STATUS;
  assign ndiv_valid = host_wdata >= 8'd8 && host_wdata <= 8'd16;
  assign send = dirty;
  assign config_word = {enable, auto_relock, manual, relock, n, band, ip, ii, ndiv_written,
                        enable_written};
  assign dll_send = dll_dirty;
  assign dll_config_word = {dll_enable, dll_manual, dll_band};

  // Add the losses since the last sample to the count, which a read of STATUS clears
  assign losses_new = binary(loss_seen) - binary(loss_last);
  assign losses_sum = (reading_status ? 4'd0 : {1'b0, losses}) + {1'b0, losses_new};

  // Registers, and a new word for the sequencer after every accepted write
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      auto_relock <= 1'b1;
      manual <= 1'b0;
      relock <= 4'd8;
      n <= 5'd16;
      band <= 4'd7;
      ip <= '0;
      ii <= '0;
      ndiv_written <= 1'b0;
      enable_written <= 1'b0;
      dirty <= 1'b0;
      ndiv_error <= 1'b0;
      dll_enable <= 1'b0;
      dll_manual <= 1'b0;
      dll_band <= 2'd3;
      dll_dirty <= 1'b0;
      lost <= 1'b0;
      ref_lost <= 1'b0;
      ref_lost_last <= 1'b0;
      loss_last <= '0;
      losses <= '0;
    end else begin
      // Clear the events that the word in flight carries
      if (send && !busy) begin
        dirty <= 1'b0;
        ndiv_written <= 1'b0;
        enable_written <= 1'b0;
      end
      if (dll_send && !dll_busy)
        dll_dirty <= 1'b0;

      if (writing)
        case (host_addr)
          CTRL: begin
            enable <= host_wdata[0];
            auto_relock <= host_wdata[1];
            manual <= host_wdata[2];
            relock <= host_wdata[6:3];
            if (host_wdata[0])
              enable_written <= 1'b1;
            dirty <= 1'b1;
          end
          NDIV:
            if (ndiv_valid) begin
              n <= host_wdata[4:0];
              ndiv_written <= 1'b1;
              dirty <= 1'b1;
            end
          BAND: begin
            band <= host_wdata[3:0];
            dirty <= 1'b1;
          end
          IP: begin
            ip <= host_wdata[6:0];
            dirty <= 1'b1;
          end
          II: begin
            ii <= host_wdata[5:0];
            dirty <= 1'b1;
          end
          DLL_CTRL: begin
            dll_enable <= host_wdata[0];
            dll_manual <= host_wdata[1];
            dll_band <= host_wdata[3:2];
            dll_dirty <= 1'b1;
          end
          default: ;
        endcase

      // Sticky flags, where a new event wins over a clear
      ref_lost_last <= ref_lost_seen;
      loss_last <= loss_seen;
      losses <= losses_sum[3] ? 3'd7 : losses_sum[2:0];
      if (writing && host_addr == STATUS) begin
        if (host_wdata[1])
          lost <= 1'b0;
        if (host_wdata[2])
          ref_lost <= 1'b0;
        if (host_wdata[4])
          ndiv_error <= 1'b0;
      end
      if (writing && host_addr == NDIV && !ndiv_valid)
        ndiv_error <= 1'b1;
      if (loss_seen != loss_last)
        lost <= 1'b1;
      if (ref_lost_seen != ref_lost_last)
        ref_lost <= 1'b1;
    end

  // Copies of the sequencer's codes and state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_used <= 4'd7;
      ip_used <= '0;
      ii_used <= '0;
      gain <= '0;
      state <= '0;
      dll_error <= 1'b0;
      dll_band_used <= 2'd3;
    end else if (status_valid) begin
      {dll_error, dll_band_used, band_used, ip_used, ii_used, gain, state} <= status_word;
    end

  // Read data in the cycle after the access
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      host_rdata <= '0;
    else if (access && !host_write)
      case (host_addr)
        CTRL: host_rdata <= {1'b0, relock, manual, auto_relock, enable};
        NDIV: host_rdata <= {3'd0, n};
        BAND: host_rdata <= {4'd0, band_used};
        IP: host_rdata <= {1'b0, ip_used};
        II: host_rdata <= {2'd0, ii_used};
        STATUS: host_rdata <= {losses, ndiv_error, cal_error_seen, ref_lost, lost,
                               lock_seen && !missing_seen};
        GAIN: host_rdata <= gain;
        STATE: host_rdata <= {4'd0, state};
        DLL_CTRL: host_rdata <= {4'd0, dll_band, dll_manual, dll_enable};
        DLL_STATUS: host_rdata <= {4'd0, dll_error, dll_band_used, dll_lock_seen && !missing_seen};
        default: host_rdata <= '0;
      endcase

endmodule

// Reset test
`timescale 1ns / 1ps

module reset_tb;

  // Three copies: every clock running, the reference stopped, the reference and fb stopped
  localparam int COPIES = 3;

  function automatic string scenario(input int copy);
    case (copy)
      0: return "running";
      1: return "ref_stopped";
      default: return "ref_fb_stopped";
    endcase
  endfunction

  logic rst_n = 1, clk_host = 0, clk_run = 0, fb_run = 0;
  logic [COPIES-1:0] clk_ref, fb;

  always #10.0 clk_run = !clk_run;
  always #3.3 fb_run = !fb_run;
  always #6.5 clk_host = !clk_host;

  assign clk_ref = {1'b0, 1'b0, clk_run};
  assign fb = {1'b0, fb_run, fb_run};

  logic [7:0] host_rdata [COPIES];
  logic [COPIES-1:0] en_bias, pre, pfd_en, ph_run, ph_sel, cal_up, cal_dn, oe;
  logic [COPIES-1:0] range, hold, lim, lock, cal_error, lost, ref_lost;
  logic [COPIES-1:0] dll_en, dll_pre, dll_lock, dll_error;
  logic [1:0] dband [COPIES];
  logic [2:0] band [COPIES];
  logic [6:0] ip [COPIES];
  logic [5:0] ii [COPIES];
  logic [3:0] nload [COPIES];

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    pll_ctrl dut (
      .rst_n, .clk_ref(clk_ref[copy]), .fb(fb[copy]), .fbq(fb[copy]), .wide(1'b0),
      .clk_host,
      .host_sel(1'b0), .host_write(1'b0), .host_addr(4'd0), .host_wdata(8'd0),
      .host_rdata(host_rdata[copy]),
      .en_bias(en_bias[copy]), .pre(pre[copy]), .pfd_en(pfd_en[copy]), .ph_run(ph_run[copy]),
      .ph_sel(ph_sel[copy]), .cal_up(cal_up[copy]), .cal_dn(cal_dn[copy]), .oe(oe[copy]),
      .range(range[copy]), .band(band[copy]), .ip(ip[copy]), .ii(ii[copy]), .nload(nload[copy]),
      .hold(hold[copy]), .lim(lim[copy]), .early(1'b0), .dwide(1'b0), .vwin(1'b0),
      .dtick(fb[copy]), .dll_en(dll_en[copy]), .dll_pre(dll_pre[copy]), .dband(dband[copy]),
      .lock(lock[copy]), .cal_error(cal_error[copy]), .lost(lost[copy]),
      .ref_lost(ref_lost[copy]), .dll_lock(dll_lock[copy]), .dll_error(dll_error[copy])
    );
  end

  // Print every output of every copy as bits
  task automatic show(input string moment);
    for (int copy = 0; copy < COPIES; copy++) begin
      $display("reset %s %s host_rdata %b", scenario(copy), moment, host_rdata[copy]);
      $display("reset %s %s en_bias %b", scenario(copy), moment, en_bias[copy]);
      $display("reset %s %s pre %b", scenario(copy), moment, pre[copy]);
      $display("reset %s %s pfd_en %b", scenario(copy), moment, pfd_en[copy]);
      $display("reset %s %s ph_run %b", scenario(copy), moment, ph_run[copy]);
      $display("reset %s %s ph_sel %b", scenario(copy), moment, ph_sel[copy]);
      $display("reset %s %s cal_up %b", scenario(copy), moment, cal_up[copy]);
      $display("reset %s %s cal_dn %b", scenario(copy), moment, cal_dn[copy]);
      $display("reset %s %s oe %b", scenario(copy), moment, oe[copy]);
      $display("reset %s %s range %b", scenario(copy), moment, range[copy]);
      $display("reset %s %s band %b", scenario(copy), moment, band[copy]);
      $display("reset %s %s ip %b", scenario(copy), moment, ip[copy]);
      $display("reset %s %s ii %b", scenario(copy), moment, ii[copy]);
      $display("reset %s %s nload %b", scenario(copy), moment, nload[copy]);
      $display("reset %s %s hold %b", scenario(copy), moment, hold[copy]);
      $display("reset %s %s lim %b", scenario(copy), moment, lim[copy]);
      $display("reset %s %s lock %b", scenario(copy), moment, lock[copy]);
      $display("reset %s %s cal_error %b", scenario(copy), moment, cal_error[copy]);
      $display("reset %s %s lost %b", scenario(copy), moment, lost[copy]);
      $display("reset %s %s ref_lost %b", scenario(copy), moment, ref_lost[copy]);
      $display("reset %s %s dll_en %b", scenario(copy), moment, dll_en[copy]);
      $display("reset %s %s dll_pre %b", scenario(copy), moment, dll_pre[copy]);
      $display("reset %s %s dband %b", scenario(copy), moment, dband[copy]);
      $display("reset %s %s dll_lock %b", scenario(copy), moment, dll_lock[copy]);
      $display("reset %s %s dll_error %b", scenario(copy), moment, dll_error[copy]);
    end
  endtask

  // Assert reset after time zero, so the flops see its edge as at power-up, then release it
  initial begin
    #1.0 rst_n = 0;
    #200.0;
    show("held");
    rst_n = 1;
    #100.0;
    show("released");
    #2000.0;
    show("later");
    $display("reset done");
    $finish(0);
  end

endmodule

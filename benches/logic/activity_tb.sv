// Switching activity in lock
`timescale 1ns / 1fs

module activity_tb;
  import model_params::*;

  localparam real HOST_HALF_NS = 6.5;
  localparam real LOCK_LIMIT_US = 14.4;
  localparam logic [2:0] CTRL = 3'd0, NDIV = 3'd1, DLL_CTRL_LOW = 3'd0;
  localparam real DLL_LIMIT_US = 5.0;

  string vcd_path;
  int n;
  real settle_ns, window_ns;

  // Clocks and reset
  logic ref_clk = 0, clk_host = 0, rst_n = 1;
  bit ref_on = 0;

  always begin
    wait (ref_on);
    ref_clk = 1;
    #10.0 ref_clk = 0;
    #10.0;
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
  logic fb, fbq, wide, clkout;
  logic early, dwide, vwin, dtick, dll_en, dll_pre, dll_lock, dll_error;
  logic [1:0] dband;

  // The DLL's registers lie above the three address bits of the host model
  assign host_addr = {host_addr_high, host_addr_low};

  pll_ctrl dut (
    .rst_n, .clk_ref(ref_clk), .fb, .fbq, .wide, .clk_host, .host_sel, .host_write, .host_addr,
    .host_wdata, .host_rdata, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe,
    .range, .band, .ip, .ii, .nload, .hold, .lim, .early, .dwide, .vwin, .dtick, .dll_en,
    .dll_pre, .dband, .lock, .cal_error, .lost, .ref_lost, .dll_lock, .dll_error
  );

  real vdd = 1.8, vci, vcp;

  pll_core core (
    .ref_clk, .en_bias, .pre, .pfd_en, .ph_run, .ph_sel, .cal_up, .cal_dn, .oe, .range, .band,
    .ip, .ii, .nload, .lim, .hold, .vdd, .heat(1.0), .clkout, .fb, .fbq, .wide, .vci, .vcp
  );

  host_bus host (.clk_host, .host_rdata, .host_sel, .host_write, .host_addr(host_addr_low),
                 .host_wdata);

  dll_core_model dll_core (.clk(clkout), .dll_en, .dll_pre, .dband, .early, .dwide, .vwin, .dtick);

  // Read the block figures once the logic's codes have left x
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "plusarg +params missing");
    #0.001;
    load(path);
    vdd = get("vdd");
  end

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    real written;
    host.write_register(address, data, written);
  endtask

  // Edges of each clock in the dumped interval
  bit counting = 0;
  int ref_edges = 0, fb_edges = 0, fbq_edges = 0, host_edges = 0, lock_falls = 0;

  always @(posedge ref_clk) if (counting) ref_edges++;
  always @(posedge fb) if (counting) fb_edges++;
  always @(posedge fbq) if (counting) fbq_edges++;
  always @(posedge clk_host) if (counting) host_edges++;
  always @(negedge lock) if (counting) lock_falls++;

  initial begin
    real enabled, locked;
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "plusarg +vcd missing");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "plusarg +n missing");
    if (!$value$plusargs("settle_ns=%f", settle_ns)) $fatal(1, "plusarg +settle_ns missing");
    if (!$value$plusargs("window_ns=%f", window_ns)) $fatal(1, "plusarg +window_ns missing");

    // Reset, then enable the DLL, and the PLL at N with auto_relock set
    #1.0 rst_n = 0;
    ref_on = 1;
    repeat (10) @(posedge clk_host);
    rst_n = 1;
    repeat (10) @(posedge clk_host);
    host_addr_high = 1;
    write(DLL_CTRL_LOW, 8'd1);
    host_addr_high = 0;
    write(NDIV, 8'(n));
    write(CTRL, 8'b0100_0011);
    enabled = $realtime;

    while (lock !== 1'b1 && $realtime - enabled < LOCK_LIMIT_US * 1000.0)
      @(posedge ref_clk or posedge lock);
    if (lock !== 1'b1) begin
      $display("activity: no lock within %.1f us", LOCK_LIMIT_US);
      $finish(0);
    end
    locked = $realtime;
    $display("activity: lock %.3f us after enable", (locked - enabled) / 1000.0);

    // Let the DLL lock behind the PLL, so that the dump holds both in lock
    while (dll_lock !== 1'b1 && $realtime - locked < DLL_LIMIT_US * 1000.0)
      @(posedge ref_clk or posedge dll_lock);
    $display("dll: lock %b, %.3f us after the PLL's lock", dll_lock, ($realtime - locked) / 1000.0);

    // Dump the locked interval alone, after the loop has settled
    #(settle_ns);
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    $display("activity: dump from %.3f ns", $realtime);
    counting = 1;
    #(window_ns);
    counting = 0;
    $dumpflush;

    $display("activity: window %.3f ns", window_ns);
    $display("activity: edges clk_ref %0d fb %0d fbq %0d clk_host %0d", ref_edges, fb_edges,
             fbq_edges, host_edges);
    $display("activity: lock %b oe %b lock_falls %0d", lock, oe, lock_falls);
    $finish(0);
  end

endmodule

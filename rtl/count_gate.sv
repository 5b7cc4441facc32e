// Calibration clock gate
`timescale 1ns / 1ps

module count_gate (
  input  logic fbq,
  input  logic rst_n,
  input  logic enable,
  output logic rise_clk,
  output logic fall_clk
);

  logic enable_seen, enable_low;

  // The enable is low whenever rst_n is, so these flops leave reset with their input at 0 and
  // need no reset synchroniser of their own
  sync_bit enable_sync (.clk(fbq), .rst_n(rst_n), .d(enable), .q(enable_seen));

  // Retime onto the falling edge, so the enable of the rising clock moves only while fbq is low
  always_ff @(negedge fbq or negedge rst_n)
    if (!rst_n)
      enable_low <= 1'b0;
    else
      enable_low <= enable_seen;

  // The synchronised enable moves just after a rising edge, while the inverse of fbq is low
  assign rise_clk = fbq && enable_low;
  assign fall_clk = !fbq && enable_seen;

endmodule

// Post-VCO amplifier and output buffers

`timescale 1ns/1fs

module pva_model (
  input  logic ring,
  input  logic oe,
  output logic clkout,
  output logic clkfb
);
  import model_params::*;

  real delay = 0.0;
  logic enable_1 = 0, enable_2 = 0;

  initial begin
    clkfb = 0;
    wait (loaded);
    delay = get("pva_delay_ns");
  end

  always @(ring) clkfb <= #(delay) ring;

  // oe retimed on the falling edge, so clkout never gets a runt
  always @(negedge clkfb) begin
    enable_2 <= enable_1;
    enable_1 <= oe;
  end

  assign clkout = clkfb & enable_2;
endmodule

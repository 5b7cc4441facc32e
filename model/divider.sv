// Loadable feedback divider

`timescale 1ns/1fs

module divider_model (
  input  logic       clk,
  input  logic [3:0] nload,
  output logic       fb,
  output logic       fbq
);
  import model_params::*;

  real delay = 0.0;
  logic [3:0] count = 0, load = 0;

  initial begin
    fb = 0;
    fbq = 0;
    wait (loaded);
    delay = get("divider_delay_ns");
  end

  // Count down from N - 1, fb high for the clock after the load, fbq the count's bit 1
  always @(posedge clk) begin
    if (count == 0) begin
      load = nload;
      count = nload;
    end else begin
      count = count - 1;
    end
    fb <= #(delay) count == load;
    fbq <= #(delay) count[1];
  end
endmodule

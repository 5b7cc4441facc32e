// Behavioural stand-in for dll_core
`timescale 1ns / 1fs

module dll_core_model (
  input  logic       clk,
  input  logic       dll_en,
  input  logic       dll_pre,
  input  logic [1:0] dband,
  output logic       early,
  output logic       dwide,
  output logic       vwin,
  output logic       dtick
);

  localparam int COMPARES_PER_TICK = 16;

  // Four-cell delay of each band at the minimum-delay end, the span of a band over the control,
  // and the share of the error that a compare corrects
  real min_ns [4] = '{0.60, 1.05, 1.45, 2.20};
  real span = 2.2;
  real gain = 0.1;

  // Noise on dwide, in compares per thousand, from a seeded generator of its own
  int noise_permille = 0;
  int noise_seed = 1;

  // Set to hold dtick where it is, as if the compares had stopped
  bit tick_frozen = 0;

  real delay_ns = 0.0, period_ns = 0.0, last_edge = -1.0, error_ns;
  int compares = 0;
  bit second = 0;

  initial {early, dwide, vwin, dtick} = '0;

  function automatic real band_min(input logic [1:0] band);
    return min_ns[band];
  endfunction

  // A period is taken only between edges of a running clock, so a restart gives no compare
  always @(posedge clk) begin
    real gap;
    gap = $realtime - last_edge;
    last_edge = $realtime;
    period_ns = gap < 5.0 ? gap : 0.0;

    if (!dll_en || dll_pre) begin
      // Precharge to the minimum delay and disarm the detector
      delay_ns = band_min(dband);
      vwin = 1'b0;
      second = 0;
      compares = 0;
    end else if (period_ns > 0.0) begin
      // Compare on every second edge, as the line carries clk/2
      second = !second;
      if (second) begin
        error_ns = period_ns - delay_ns;
        dwide = (error_ns > 0.0 ? error_ns : -error_ns) > period_ns / 45.0;
        if (noise_permille > 0 && ($random(noise_seed) & 32'h7fff_ffff) % 1000 < noise_permille)
          dwide = 1'b1;
        delay_ns = delay_ns + gain * error_ns;
        if (delay_ns < band_min(dband))
          delay_ns = band_min(dband);
        if (delay_ns > span * band_min(dband))
          delay_ns = span * band_min(dband);
        vwin = delay_ns > band_min(dband) * (1.0 + 0.05 * (span - 1.0))
               && delay_ns < band_min(dband) * (1.0 + 0.95 * (span - 1.0));
        compares++;
        if (compares == COMPARES_PER_TICK) begin
          compares = 0;
          if (!tick_frozen)
            dtick = !dtick;
        end
      end
    end

    // The d5 sampler reads the line against 0.8 T on every reference edge
    if (period_ns > 0.0 && dll_en)
      early = delay_ns < 0.8 * period_ns;
  end

endmodule

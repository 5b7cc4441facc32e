# DLL detector: early sampled too soon

The `early` flop in `dpd` was clocked by the reference flop's output `ref`,
ahead of the reference's buffer and two inverters, while `d5` reaches it
through the line's own buffers. The check's threshold therefore fell about a
buffer delay below 0.8 T. At tt and N = 16 (`dll` bench band check, schematic)
band 0 at the preset gave a line of 0.934 ns, 0.75 T, and `early` still read
low, so N = 16 found no band.

## Fix

`early` is clocked by `ref_clk`, where the detector's up flop is clocked, and
dummy flop clocks on `ref` and on `d4_clk` keep both sides' loads as trimmed.

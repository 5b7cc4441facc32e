# Model: heated part losing lock on a fast ramp

The heated-part case calibrates the model on the ring's table at -40 C and then moves the ring to its ss_hot table in lock, a step every reference cycle. The first runs moved it over 20 us. At every N from 11 to 16, `lock` fell 250 to 600 ns after heating began, and `oe` fell and the calibration restarted when the relock window ended (`model` bench at ss_hot, local run).

## Cause

In the kept code (high band 0) the ring at ss_hot runs about 44 % faster than at -40 C at the same `vci`, so a 20 us ramp moved its free frequency by 2.2 % a microsecond, 4.4e-4 a reference cycle. The integral path corrects the `fb` period by beta_I times the phase error each cycle, and with beta_I near 0.009 it follows that ramp only with about 1 ns of error. A run traced through the ramp at N = 16 showed the error passing -0.5 ns within 30 cycles and still growing.

## Fix

The ramp takes 400 us, which leaves about 0.05 ns of error and is still far faster than a die heats. Each run then takes about 84 s in Icarus. With it, N = 11 and 16 held lock throughout (no `unlock`, no `oe_fall`), and N = 11 ended at `vci` = 1.30 V, just past the table's last point, where the model extrapolates.

# noise: transient stopped on coinciding breakpoints

The ring's noise transient carries a `trrandom` white source and a PWL flicker source in series at each stage gate and at `vci`. Every white sample and every PWL point is a breakpoint of the run.

## Cause

The first runs stopped with "Timestep too small" at the first flicker point (2.5 ns), where the PWL time, written with six digits, fell a rounding error away from the 100th hold of the white source. With the PWL points moved, a later run stopped at its last time point, because the stop time fell on a PWL point in the same way.

## Repair

The PWL points sit half a hold after the white source's steps, the run ends a quarter hold after its last cycle, and the PWL and stop times are written with twelve digits. No two breakpoints now lie closer than a quarter hold (6 ps at 800 MHz).

# pva: duty bench step sized from the tt frequency

To fit the CI time, the duty bench was cut to band 1 and band 5 at mid control with no frequency search, and the first cut sized the maximum time step at 1/50 of the tt period of each band. At ff_cold the ring runs about 40 % faster, so that step was only about 1/35 of the real period. The clkout duty in band 5 then read 48.90 % against 49.34 % with a step of 1/72 of the tt period, while at tt a step of 1/90 moved the result by less than 0.03 points. These comparisons were run before `ngbehavior=hsa` was set for local runs, so their absolute values are not current.

The bench now starts with a 30 ns probe of both bands and sizes the step (1/50 of the measured period) and the 100-cycle window from the measured frequency. The probe adds about 15 s of CPU time per run.

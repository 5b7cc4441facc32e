# pva: duty bench stopped by a numerical wander at 400 MHz

In the first `signoff sim signoff/pll.toml duty --corner ss_cold --samples 8` run with the tuned points, sample 6 stopped the bench. At N = 8 (low range band 0, `vci` 0.8407 V) the two halves of the window differed by 0.39, 0.47 and 0.40 points after 300 ns, 600 ns and 1.2 us of settling, so the rows `duty_low` and `duty_high` had no value at ss_cold. The other seven samples gave figures.

## Cause

The simulator, not the pva. At the default reltol of 1e-3 with 50 steps a period, the duty of single `clkout` cycles scattered by about 0.2 points from one cycle to the next, and the duty averaged over 8 cycles wandered between 48.7 and 49.4 % as late as 1.3 us. The integrator's `vb` followed with a few millivolts. The same deck of sample 6 was run twice more with only the accuracy changed:

| deck | accepted time points | halves after 1.2 us, % | duty, % |
|---|---|---|---|
| as in the bench, reltol 1e-3, step 1/50 of a period | 28 657 | 49.27 and 48.88 | 49.08 |
| step 1/100 of a period | 54 281 | 49.097 and 49.096 | 49.10 |
| reltol 1e-4, step 1/50 of a period | 57 463 | 49.053 and 49.055 | 49.05 |

With either change the duty of 8-cycle groups held within 0.1 points from 600 ns on, and the ring's own tap duty stayed at 49.0 %.

## Fix

The duty runs set reltol to 1e-4, which takes about twice the time points of a duty run. The probe and the `oe` run are unchanged. The settling limit of 0.3 points between the halves is unchanged.

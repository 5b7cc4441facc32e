# pva: duty loop slow to settle at 800 MHz at ss_cold

Once the `duty` bench took its points at the codes that the band search keeps, the first run at N = 16 (high range band 0, `vci` about 0.81 V) at ss_cold never settled in the 300 ns that the bench allows. In the eight samples of `signoff sim signoff/pll.toml duty --corner ss_cold --samples 8`, with the duty runs at reltol 1e-4, the duty of the two halves of the window differed by 0.42 to 0.85 points, against the bench's limit of 0.3. At N = 8 (low range band 0) two of the eight first runs did not settle either (0.31 and 0.44 points). At tt, ss_hot and ff_cold every first run settled in the samples run.

## Cause

The preset leaves the integrator's bias `vb` near 0.80 V at ss_cold, and at 800 MHz it settles at 0.90 V. That is about 100 mV, twice the step at the other corners (40 to 50 mV), and the loop is slowest at -40 C. `vb` came within 3 mV of its final level only 557 and 564 ns after the start (seed 1 and the nominal part, at the default reltol).

## Fix

The pva is unchanged. The bench already reruns a point whose duty still moves, with 600 ns to settle, and every ss_cold rerun settled (halves within 0.12 points at N = 16 and 0.02 points at N = 8). This costs one extra run of 386 ns at 800 MHz in every ss_cold sample, and one of 452 ns at 400 MHz in about one sample in four. A preset nearer the 800 MHz level of `vb` or a faster integrator would save those runs. Neither has been tried.

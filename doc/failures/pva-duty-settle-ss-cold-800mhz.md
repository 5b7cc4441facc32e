# pva: duty loop slow to settle at 800 MHz at ss_cold

Once the `duty` bench took its points at the codes that the band search keeps, the first run at N = 16 (high range band 0, `vci` about 0.81 V) at ss_cold never settled in the 300 ns that the bench allows. In the five samples run locally (seeds 1 to 4 and the nominal part), the duty of the two halves of the window differed by 0.40 to 0.61 points, against the bench's limit of 0.3. At tt, ss_hot and ff_cold every first run settled. At N = 8 (low range band 0) three of the five first runs did not settle either, with 0.34 to 0.46 points, but that was the simulator's wander described in the note on the duty bench's numerical wander, and with reltol at 1e-4 the first runs at N = 8 settled.

## Cause

The preset leaves the integrator's bias `vb` near 0.80 V at ss_cold, and at 800 MHz it settles at 0.90 V. That is about 100 mV, twice the step at the other corners (40 to 50 mV), and the loop is slowest at -40 C. `vb` came within 3 mV of its final level only 557 and 564 ns after the start (seed 1 and the nominal part).

## Fix

The pva is unchanged. The bench already reruns a point whose duty still moves, with 600 ns to settle, and every ss_cold rerun settled (halves within 0.13 points). This costs one extra run of 386 ns at 800 MHz in every ss_cold sample, and one of 452 ns at 400 MHz in about half of them. A preset nearer the 800 MHz level of `vb` or a faster integrator would save that run. Neither has been tried.

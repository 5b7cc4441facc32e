# Spur: one sample not settled after six cycles

After the ring's high-range integral device was redrawn, the sixth mismatch sample at ss_cold stopped the `spur` bench in CI (clean clone of commit 57ea2f5). The closed loop ran 6 reference cycles to settle and 8 to measure, and the tone at fref/2 read -56.5 dBc over the first half of the window and -55.0 dBc over the second, a move of 1.55 dB against the 1 dB that the bench allows. The tone at fref moved from -51.5 to -51.8 dBc, and the phase error's cycle-pair means spanned 4.3 ps. The row therefore had no figure, and the run ended SIGNOFF FAIL.

## Cause

The run starts from the standing error and the preset dump nodes, and six cycles were enough for every sample before. At this sample the C2 swap's ripple on `vcp` was still changing by a fraction of a millivolt from one pair of cycles to the next, which moved the weaker fref/2 tone.

## Fix

A window that fails either settling check is run once more, from the same start, with 14 cycles to settle in place of 6, and the checks apply to that run unchanged. Run alone (`SEED=6 benches/run_local.sh ss_cold python3 benches/spur.py`), the sample read -51.8 dBc at fref and -56.4 dBc at fref/2, with the halves within 0.1 dB. The whole CI was not run again on this change.

On a clean clone of commit 4e3e8a5, `signoff sim signoff/pll.toml spur --samples 8` then gave all 32 samples, with -48.8 dBc at worst (ss_cold, sample 4), and sample 6 alone ran its second window. That run was not a sign-off. The next whole CI run that included this change is the one that the README's results table names.

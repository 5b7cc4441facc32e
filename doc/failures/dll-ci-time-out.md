# DLL benches timed out in CI

The first clean-clone CI run with `signoff/dll.toml` (commit 3cf5a52) gave the
`dll` bench 40 minutes and the `dll_mismatch` bench 30 minutes, from runs of
about 19 and 3 minutes each on a machine with little else running. In CI both
run beside the loop's benches, which keep all eight cores busy, and the `dll`
bench's nine band checks took 10 minutes in place of one. Both benches were
stopped at their time-outs at tt, so no DLL row had a figure and the sign-off
failed, with `dll_power` and `dll_jitter` unmeasured.

## Fix

The time-outs are now 110 and 100 minutes, so that both benches can finish
within the whole of CI, and the `dll` bench runs three decks side by side in
place of two, to take a larger share of the machine. Its work is unchanged:
54 ngspice runs and about 212 000 accepted time points at tt, and about 34 000
a mismatch sample.

## Outcome

In the clean-clone CI run of commit 14a1dfd, with the DLL's sign-off held to
three cores, the `dll` bench ended 63 minutes and the mismatch samples 61
minutes into CI, well inside their time-outs, and every tt row of the `dll`
bench had its figure (56 ngspice runs, 219 142 accepted time points; 24 runs
and 269 460 points for the eight samples). The loop's sign-off took longer
beside them, which the failure note on CI time gives.

Later, with the DLL's sign-off at the lowest priority (failure note on CI
time), its decks wait for the cores that the loop's benches leave, so both
time-outs are now 150 minutes. In the clean-clone CI run of commit bfd5557 the
mismatch samples ended 116 minutes and the `dll` bench 120 minutes into CI,
with the same figures.

# Band step figure stopped the swapped-bits fault

In the clean-clone CI run of the version that added the high current range, the
`band_bits_swapped` fault of `signoff/pll.toml` was not caught. On the patched copy
the `vco` bench exited at every corner with "step: bands are not ordered fastest
first", so `band_overlap` gave no value, and a bench that stops is no catch.

## Cause

The largest band step (`step_max`, the `band_step` row) took the bands in code
order and refused a bank whose codes do not slow monotonically. With band2 and
band0 swapped at the ring's ports, code 1 switches the largest band capacitor and
runs slower than code 2, so the step measurement raised before the bench could
print the overlap that the fault is meant to move.

## Fix

`measure.step_max` now takes the bands in frequency order. The step that the
band search must bridge with its tolerance lies between neighbours in frequency,
whatever their codes, and a bank out of code order is judged by `band_overlap`,
which goes negative where a slower band follows a faster one's gap. The tests
give the known answer for bands in code order and shuffled, and keep refusing a
missing or non-positive band.

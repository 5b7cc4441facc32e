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

`measure.step_max` now takes the bands in frequency order, because the step
that the band search must bridge with its tolerance lies between neighbours in
frequency, whatever their codes. Its tests give the known answer for bands in
code order and shuffled, and keep refusing a missing or non-positive band.

On the patched copy at tt (`signoff sim signoff/pll.toml vco --corner tt` in a
copy with the patch applied, extracted ring reordered to the patched ports) the
bench then ran through, but `band_overlap` read 36.8 % and still passed. The
present bands each span three to four times in frequency over the usable `vci`
range, so a bank out of code order still overlaps between neighbouring codes.
The overlap row had caught this fault on the first extracted ring (1.3 % at
ss_hot), whose bands were narrower. What the swap breaks is the order that the
band search's binary steps rely on, so the `vco` bench now prints `order_min`,
the smallest ratio of a band to the next code's band in each range at VDD/2,
held at 1.05 or more by the project row `band_order`, and the fault now names
that row. Worked from the bands at VDD/2 that the `model` and `vco` benches
printed at tt, ss_hot and ss_cold on this design (`benches/run_local.sh`,
extracted ring), the healthy bank gives 1.12 to 1.13 in both ranges, and the
patched run at tt gives 0.37 (band 3 at 223 MHz, band 4 at 601 MHz).

In the clean-clone CI run of this version the healthy bank read 1.117 to 1.128
at the four corners, and the fault was caught with 0.34 to 0.39 at every
corner (0.37 at tt, as worked above).

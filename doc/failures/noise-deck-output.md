# noise: .noise spectra read from the wrong plot

Two faults of the noise budget's own decks were found in its first local runs at tt, before any figure was taken from them.

## Cause

`wrdata` right after `noise` wrote the plot of integrated noise, which holds one value a device, and not the spectra. The device parts were then read for transistors only. ngspice names a resistor's or a diode's parts `onoise_r.` and `onoise_d.` with an underscore suffix, where a transistor's carry a dot, so the parts did not add up to the total and the reader stopped, as it must.

## Repair

Each sweep now runs `noise`, then `setplot noise1`, `wrdata` and `destroy all`, so the next sweep is `noise1` again. The reader takes both forms of device name and still fails when the parts differ from the total by more than 2 %. Both cases are in `tests/test_noise.py`.

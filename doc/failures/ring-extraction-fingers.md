# Ring: extracted netlist three times slower to simulate

With the ring taken from `signoff`'s own extraction, the first CI run on the drawn ring ran every ring bench about two and a half times slower than on the schematic (the `vco` bench 12 to 13 minutes a corner against 5, a `duty` sample up to 5.5 minutes against 2.2), so the sign-off would have taken about 57 minutes against the 45 allowed. The run was stopped before its end.

## Cause

Magic's flat netlist gives every finger its own device: 248 transistors and capacitors for the ring, against 65 instances with `nf` in the schematic. The ring's nodes are the same, but ngspice evaluates about four times as many device models at each time point.

## Fix

`layout/extract.tcl` extracts the flattened ring itself, with capacitance only, and lets Magic merge parallel fingers into one device with a multiplier (`ext2spice merge aggressive`), which leaves 88 devices and the same 1076 fF of wiring. Both configurations name that netlist as the ring's extraction (`extracted` in the ring's entry), and `signoff` checks it against the schematic and against the capacitance of its own extraction.

# Extraction order and repeatable figures

Two clean-clone CI runs of commit ef50698 and d174e24, with the same circuits
and benches, gave figures that differ in their last digits: lock time 5.80
against 5.82 us, supply TIE 94.96 against 94.94 ps at ss_hot and 50.33 against
50.81 ps at ff_cold, duty 47.859 against 47.85 %, heated peaking 0.9196 against
0.9194 dB and reference-loss drift 0.6134 against 0.6141 %.

## Cause

Magic writes the extracted ring's 442 coupling capacitors in the order of a
hash table keyed on memory addresses, so every `make layout` gives a new order
and new `C` numbers for the same devices and values. Six extractions of one GDS
gave six orders. ngspice's rounding follows the order of the elements. With the
same netlist file, two runs of the model bench's ring table and supply-step
deck at tt gave identical figures, and with the other clone's order the ring's
frequency moved by about 1e-9 relative and the supply sensitivity by 6e-5
(0.1328093 against 0.1328014), which the supply-step runs at reltol 1e-5
amplify into the differences above. The duty bench at tt read 49.724 and
49.723 % on the two orders, and the same on either clone once both held one
order. The xschem netlists differ only in a comment with the clone's path. No
Python ordering, thread pool, clock time or unseeded source was found to
matter.

## Fix

`make layout` numbers the coupling capacitors again in sorted order after the
extraction, and fails if the sort loses a line. Three extractions from an empty
`build/layout`, and the eight earlier orders sorted, give one file. Every
figure that holds the extracted ring moves once more in its last digits with
this order, so the docs' figures are taken again from the next clean-clone run.

# DLL core: the line's input edge and the reference

The plan puts the same fixed buffer before the master line and before every
slave, so that every starved stage sees the same input edge. A buffer in the
slave's path adds its own delay to `dqs90`, and the master, which locks the
buffer and four cells to one period, makes each cell short by a quarter of it,
so the slave's error is three quarters of a buffer delay, about 30 to 45 ps
with a kit buffer at 800 MHz. Making the buffer a further `dcell`, which gives
cell 1 a starved edge like cells 2 to 4, puts a whole cell into the slave's
path.

## First assembly

The first `dll_core` drove the first cell straight from the toggle's `half`.
At tt and N = 16 in band 0 (`benches/dll.py` lock run, 60 compares, run outside
signoff), `refb` less `half` read 1.184 ns against 1.25 ns, because the first
cell's input and wire load `half` with about 15 fF more than the detector's
reference flop carries, at about 7.8 ps/fF.

## Fix

Each stage of the line is now a `dcell` followed by a kit `clkbuf_2`, and the
slaves are one stage each, so every cell takes its input from the same kind of
buffer and `dqs90` less `dqs_in` is one stage. `half` drives a `clkbuf_2` in
front of the first cell, and the detector passes its reference through a
`clkbuf_2` of its own (`refb`), loaded by a dummy cell, so the line's input
buffer is matched on both sides of the compare and the four stages lock to one
period. Each tap, `dqs_in` and `dqs90` carries a `dcell` input and one `inv_1`,
the load of `d4` at the detector. A `clkbuf_2` on the reference
still left `refb` 37 ps late against `l0`, because the toggle's `half` now
carries less load than the reference flop's output. A 1.15 um MIM on `half`
brings `refb` to 0.2 ps before `l0` plus one period at tt (runs of the held
line at N = 16, band 0, with 0, 1.1, 1.15, 1.5 and 2.0 um squares).

## Where it stands

With the faster line, the pump's own bias and the new start bands (failure
notes on the line's floor, the pump's kick on `vn` and the start bands), the
loop locks at every N at tt (`dll` bench, schematic). The stages then lie
within 9 ps of T/4 on rising edges and 17 ps on falling edges, and the first
cell is the shortest, because its buffer is driven by the toggle's sharp edge
while the others are driven by a starved ramp. The slave sees the same sharp
edge from the strobe's buffer, so its quarter error at lock stays within
2.3 degrees.

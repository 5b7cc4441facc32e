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

At tt, N = 16, band 0 and the preset's bias, the four stages read 297.8 to
299.3 ps on rising edges and 279.5 to 281.6 ps on falling edges, and the
`dqs_in` slave 297.5 and 280.6 ps, so the stages and the slave match within
1.5 ps, but every stage's falling edge is 18 ps faster than its rising edge.
Released from the preset with the pump's second design (100 compares, 16 121 time
points), the line started 55 ps short and ended 21 ps short, at about 0.3 ps a
compare, because near `vctl` = VDD the bias current barely moves and the pump
gives a per-compare gain near 0.01 against the planned 0.05 to 0.15. The
strobe's quarter error read -6.8 degrees on rising edges and -2.3 on falling
edges at the end of that run, with the loop still moving. The pump, the
bias's settling and the falling edge are the next work.

# DLL quarter error under mismatch

Eight mismatch samples at tt (`signoff sim signoff/dll.toml dll_mismatch
--corner tt`, schematic cells, three lock runs a sample at N = 8, 14 and 16)
put the strobe's quarter error between 1.6 and 7.2 degrees, against 5 degrees.
Sample 6 reads +7.2 degrees on rising edges at N = 8, +7.1 at N = 16 and +5.9
at N = 14, so the error scales with the period. That points at the slave's
starving currents against the master's (7 um2 nfet and 21 um2 pfet at 0.7 um)
rather than at its buffer, whose mismatch would be a fixed time. The duty
change from `dqs_in` to `dqs90` stays within 1.44 %, against 2 %.

## Attempts

| attempt | change | nominal lock runs at tt | result |
|---|---|---|---|
| 1 | starving devices 20/1.4 and 60/1.4 (4 times the area, same W/L), diodes scaled alike | N = 16: preset 0.79 ns, lock at `vctl` 0.57 V not reached in 64 compares; N = 8: quarter error -10.7 degrees with the line locked | dropped |
| 2 | starving devices 14/1 and 42/1 (twice the area), diodes scaled alike | N = 16: settled, -0.7 degrees; N = 8: quarter error -6.2 degrees with the line locked | dropped |
| 3 | stage buffers (the line's five and both slaves') of kit devices, with an input inverter three times clkbuf_2's (pfet_01v8_hvt 3/0.15, nfet 1.26/0.15) and clkbuf_2's output inverter, cells unchanged | N = 8, band 2: slave -0.7 degrees on rising edges and -1.2 on falling edges, `vctl` 1.02 V; N = 16, band 0: -1.1 and -1.6 degrees, 1.88 mW against 1.87 mW before | 0.72 to 4.06 degrees over seven samples, sample 4 stopped by the bench at N = 8 with its last eight compares drifting 0.47 degrees against 0.4; dropped |

Both larger devices move the slave away from the master with no mismatch at
all, most in band 2. The first two attempts put this down to charge sharing on
a sharp input edge, but the input edge is not the cause. A nominal lock run at
N = 8 in band 2 with 20/1.4 and 60/1.4 in the cell (dbias as it is, which
keeps the current ratio) puts the slave 62 ps short of T/4 on rising edges and
the first cell 22 ps short, while the slave's input edge takes 64 ps from 20
to 80 % against 71 to 80 ps at cells 1 to 4. The line carries half the clock,
so each master cell switches once a period, and the slave switches every half
period. With the larger devices the loop locks at `vctl` 0.76 V in place of
1.05 V, and the slave's `mid` sits at 1.61 to 1.67 V from 300 to 100 ps before
its rising input edge, against 1.77 to 1.78 V in cells 1 to 4 (1.79 V against
1.80 V with the present cells). The slave starts each edge from a node that
has not reached the rail and runs short. The same run with `dqs_in` at half
the clock, so that the slave too switches once a period, puts the slave within
2 ps of the line's quarter on both edges and 0.3 degrees from T/4 on rising
edges. In that run the line's falling edges come 190 ps short of one period,
so those cells would also need their rising and falling delays balanced again.

The starving devices do not set the error under mismatch either. A lock run of
sample 6 at N = 8 with the bench's deck and more probes splits its +48 ps of
rising error into -15 ps from the slave's cell against the master cells' mean,
+45 ps from the slave's clkbuf_2 against the master's four, and +18 ps from
the loop, which held the line up to 70 ps long (`refb` 17 to 20 ps late on
`l0`, `d4` 41 to 54 ps late on `refb`). At N = 16 the same parts read -9, +22
and +11 ps. The buffer switches on the cell's slow starved edge, about 350 ps
from 20 to 80 % at N = 8 and 115 to 150 ps at N = 16, so the threshold spread
of its input inverter is a time spread that grows with the period. Its
0.42/0.15 nfet has a 55 mV rms threshold spread under the kit's model, against
1.4 mV for the cell's starving nfet.

Attempt 3 widened the buffer's input inverter to three times clkbuf_2's at the
same length and ratio (16 mV and 8 mV rms). Longer input devices were tried
first in nominal runs and left out. A 2/0.3 pfet and 1/0.3 nfet put the
falling edges about 60 ps a stage late and drew 1.99 mW at N = 16. A 2/0.15
pfet and 1/0.4 nfet left them 10 to 31 ps early and also drew 1.99 mW. A
0.6/0.5 nfet with clkbuf_2's pfet slowed the rising edge, and the DLL drew
2.07 mW. Twice clkbuf_2's pair drew 1.86 mW with the falling edge 2.1 degrees
early at N = 16. The mismatch bench (seeds 1 to 8 at tt, its three lock runs a
sample run one at a time) read these figures for attempt 3, in degrees, rising
and then falling at N = 14, 8 and 16.

| sample | N = 14 | N = 8 | N = 16 | quarter error | duty change, % |
|---|---|---|---|---|---|
| 1 | -0.47, +0.10 | +0.64, +0.72 | +0.15, +0.18 | 0.72 | 0.03 |
| 2 | -1.77, -2.12 | -1.70, -1.56 | -0.87, -1.47 | 2.12 | 0.18 |
| 3 | -0.25, -2.80 | +1.17, -2.39 | +0.36, -2.57 | 2.80 | 0.80 |
| 4 | -0.35, -1.74 | not settled | +0.44, -1.51 | none | none |
| 5 | -2.86, -3.43 | -0.65, -2.65 | -3.02, -3.47 | 3.47 | 0.54 |
| 6 | +0.37, -0.74 | +1.87, +0.82 | +1.81, +0.42 | 1.87 | 0.35 |
| 7 | -3.12, -3.54 | -1.17, -2.45 | -3.73, -4.06 | 4.06 | 0.38 |
| 8 | -0.33, -2.03 | +1.16, -1.91 | +0.40, -1.63 | 2.03 | 0.68 |

Sample 4 stopped the bench. Its compares at N = 8 settle near +20 ps after 32
compares and then wander between 10 and 38 ps, with `vctl` swinging 1033.5 to
1039 mV, where the same sample with clkbuf_2 holds at 25 to 27 ps within 1 mV.
A run of the same sample with 100 compares keeps wandering to its end, between
18 and 33 ps with `vctl` between 1034 and 1037 mV, so the loop does not settle
later either. The nominal run at N = 8 wanders 0 to 8 ps against 2 to 5 ps
with clkbuf_2, and twice clkbuf_2's pair wanders as well. The faster buffer
leaves more of each stage's delay to the cell, so the loop locks lower in
`vctl`, but why that turns into a wander is not found. The dll bench was not
run on attempt 3. The cells and `dll_core` are back as they were, and the row
stands in `signoff/pending` with its figure. A fourth attempt should keep the
wider input inverter and find the wander first, then run both benches.

# DLL bias power and settling

The bias `dbias` turns `vctl` into a current with a degenerated `nfet_01v8_lvt` (W/L 10/1 on a 4.2 kOhm `res_high_po` resistor, M2 and R1). An lvt PMOS mirror at 1:2 copies that current into an NMOS diode of the cell's own starving size (`vn`), and a second NMOS of that size copies it into a PMOS diode of the cell's own starving size (`vp`). Each line is decoupled by 2 pF of MIM. In band 0 the lock points for 400 and 800 MHz lie inside the usable `vctl` span at every corner, the delay at fixed `vctl` changes by at most 1.26:1 from -40 to 125 C between 0.85 and 1.4 V, and a 10 % replica error moves the falling edge by under 1 ps. The design misses the 0.2 mW power budget and the settling asked for `vn` and `vp`.

## Power

Both diodes must carry the cells' current I, because the cells mirror them 1:1, so the bias draws at least 2 I from `vdd`. The present design draws 2.5 I. At the 800 MHz lock point at tt (band 0, `vctl` about 1.08 V) the cell needs about 150 uA, which gives 0.66 mW for the bias. No replica at 1:1 can reach 0.2 mW at that current (2 I alone is 0.54 mW). A replica scaled down by about 3 would reach it, but it would settle three times slower and its own mismatch would grow.

## Settling

The figures below are for a 10 mV step of `vctl`, with seven cells and the pump `dcp` on the lines (scratch benches, schematic cells).

| corner, `vctl` | decoupling | `vn` to 10 % / 2 % | `vp` to 10 % / 2 % |
|---|---|---|---|
| tt, 0.9 V | none (wire only) | 4.5 / 6.8 ns | 10.1 / 15.2 ns |
| tt, 0.9 V | 2 pF | 9.9 / 16.0 ns | 19.3 / 27.0 ns |
| ss_cold, 1.0 V | 2 pF | 8.8 / 14.4 ns | 17.8 / 25.6 ns |
| ff_cold, 0.8 V | 2 pF | 8.6 / 13.9 ns | 17.6 / 25.3 ns |

`vp` is the slow line. It carries 14 gates of 21 um2, which the cell's mismatch budget fixes, and it is driven by one diode's transconductance at I. Even without decoupling it takes 2 to 4 compares to settle to 10 %, against a compare of 2.5 to 5 ns. A faster line needs more current in the diodes, which the power budget does not allow.

## Coupling from the cells

Each cell's switching kicks both lines through its starving devices. The kicks repeat every cycle, so every cell sees its own fixed offset of the bias at its edges. The table gives the spread of cells 2 to 5 on a 400 MHz chain in band 0 at tt with `vctl` = 0.9 V.

| decoupling | ripple on `vn` / `vp`, pp | delay of cells 2 to 5 |
|---|---|---|
| none | 14 / 16 mV | 438 to 454 ps |
| 2 pF | 5 / 10 mV | 447 to 454 ps |
| 3 pF | 4 / 6 mV | 443 to 448 ps |

A slave cell sees a different ripple pattern than the master's cells, so this spread reaches the quarter error directly. 2 pF was kept as the compromise between the spread and the settling. By the trend of the table, a spread under 1 ps would need some tens of pF a line, and the lines would then take well over 100 ns to settle. It is better cut at its source in the cell.

## Where it stands

The cells got faster (failure note on the line's floor), so the 800 MHz lock
needs about 130 uA a cell at `vctl` = 1.0 V. The replica diodes are now half
the cell's starving devices in the same fingers, fed 1:1 from M1, so the bias
draws 1.5 times a cell's current with its pump diode. The whole core draws
1.87 mW in lock at 800 MHz at tt (`dll` bench), against 2 mW.

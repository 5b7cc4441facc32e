# logic: reference-loss monitor tripped by a slow fb

At ss_cold the fastest band runs 380 MHz at VDD/2, so from N = 11 up the band search keeps band 0, sets `cal_error` and leaves the loop to pull the ring up from there. In the model bench at ss_cold (`signoff sim signoff/pll.toml model --corner ss_cold`, extracted ring, other blocks schematic, run on the version before the repair) N = 8 to 13, 15 and 16 locked in 7.34 to 8.58 us, but N = 14 did not lock within 30 us.

At N = 14 the loop closed 5.57 us after enable with `vci` at 0.855 V, and `fb` then ran at 28.9 to 31.7 ns, 1.4 to 1.6 reference periods, while band 0 pulled in. The reference-loss monitor sampled on `fb` a bit that `clk_ref` toggled every cycle. Two toggles between samples look like none, and with the loop closed the monitor trips on the third `fb` edge without a toggle. That happened 190 ns after the loop closed: `ref_lost` was set and `pfd_en` gated low. The model bench writes `CTRL` with auto_relock clear, so the sequencer parked and held `vci` at 0.846 V to the end of the run. At N = 12 and 13 the monitor reached two idle edges and escaped only by the phase of `fb`. With auto_relock set, as in the logic bench, N = 15 with the ss_cold figures tripped at 6.03 and 11.73 us, restarted the calibration each time and did not lock within 16 us. The same aliasing ate the margin of the band search. Band 4 runs `fb` at 37.7 ns at ss_cold, and over its window and the switch to band 2 the monitor counted eight idle edges against its limit of ten at N = 8.

The model was not at fault, because a ring that pulls in from a band that is too slow does run `fb` at these periods.

## Repair

`clk_ref` now advances a 3-bit count on each falling edge, which leaves the sequencer as a Gray code from flip-flops and reaches the monitor through a two-flop synchroniser on each bit. Only one bit moves a cycle, so every sample is a whole count, and the count looks still between two `fb` edges only when a multiple of eight reference cycles lies between them. A stopped reference is still seen on the third `fb` edge with the loop closed and after N + 2 edges while calibrating.

After the repair the same command locks the model at every N:

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| lock time, us | 7.34 | 7.84 | 7.90 | 7.94 | 8.42 | 8.28 | 8.58 | 8.58 | 8.54 |
| `cal_error` | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| bandwidth, MHz | 2.98 | 2.84 | 2.94 | 2.72 | 2.56 | 2.40 | 2.28 | 2.30 | 2.19 |

The longest run of idle `fb` edges is now two while calibrating and one with the loop closed. In model runs outside CI with the logic bench's ss_cold figures and the ring scaled to put the lock point in band 0 at 0.45 to 0.855 V, for N = 8, 12 and 16, all 15 runs locked without a trip, where the toggle had stalled 7.

From N = 12 up the lock time stays over the 8 us limit, because `vci` must slew from VDD/2 to 0.73 to 0.62 V after calibration. That is the ring's range at ss_cold, not a stall, and those five cases stood as listed misses of the logic bench until the ring gained its high current range (the ring high-range note), after which `n13_ss_cold` to `n15_ss_cold` pass. The same run also missed `bw_low` (2.19 MHz at N = 16) and `zero_position` (0.244), as β_P falls to 0.13 at the lock points far below VDD/2; with the high range both are met at ss_cold.

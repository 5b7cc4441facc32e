# loop: lock time past 8 us at ss_cold with the range window

The band search counts band 0 of the low range first, to choose the ring's current range, so it now takes four band windows in the low range and four or five in the high range, where it took three or four. A window and its read take about 0.4 us, and the loop closes 5.4 to 5.6 us after enable with four windows and 5.9 us with five. At ss_cold the search takes the high range from N = 11 up and runs five windows there, because band 1 of the high range is too slow for every target and band 0 gets the neighbour window. Band 0 of the high range runs 690 MHz at VDD/2, so the kept code lies up to 1.26 from the target, and `vci` must still slew 0.04 to 0.07 V after the loop closes.

In the model bench at ss_cold (`signoff sim signoff/pll.toml model --corner ss_cold`, extracted ring, other blocks schematic, G_P = 117 and G_I = 52):

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| range, band | 0, 0 | 0, 0 | 0, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| lock time, us | 7.46 | 7.82 | 7.80 | 8.86 | 8.38 | 7.22 | 7.60 | 7.88 | 8.18 |

`lock_time` misses at ss_cold (8.86 us), and meets at tt (7.80 us), ss_hot (7.88 us) and ff_cold (7.78 us). With the same figures the logic bench locks `n11_ss_cold`, `n12_ss_cold` and `n16_ss_cold` in 8.01, 8.45 and 8.15 us. Its two cases for the range decision miss too: `range_clear` (8.05 us) keeps band 0 of the low range 1.25 below the target, and `range_set` (8.73 us) keeps a high code 1.25 above it, both near the band tolerance by design of the case.

Before the high range, the same bench at ss_cold kept the low range's band 0 at 380 MHz, locked N = 12 to 16 in 8.28 to 8.58 us with `cal_error` set from N = 11 up, and missed `bw_low` (2.19 MHz) and `zero_position` (0.244), as the note on the reference-loss monitor records in its section Repair. With the high range every N calibrates without `cal_error`, the bandwidth stays within 3.23 to 4.49 MHz and the zero at 0.131 of it or less.

## Status

Closed by the shorter calibration (the calibration-time note). The extra window stays, because it is inherent in the range decision, but every window is half as long. The five lock cases above pass and are off the list of misses.

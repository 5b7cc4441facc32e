# loop: calibration too long for the lock-time and bandwidth margins

With the high current range the loop met every model row at the four corners except `lock_time` at ss_cold, 8.86 us at N = 11 (the range-window note), and `lock_time` and `bw_low` held by about 2 % at ss_hot (7.86 us against 8, and 2.56 MHz against 2.5 on the design before the high range). The calibration alone took 5.0 to 5.4 us of the 8: two gain windows of 80 reference cycles are 3.2 us, and four or five band windows of 16 cycles with their reads another 1.6 to 2 us. The trim was centred at β_P = 0.30, so the bandwidth over N = 8 to 16 ran from 3.14 MHz at ss_hot to 4.49 MHz at ss_cold (CI run of commit 2d504d9, model), high in the 2.75 to 4.5 MHz that the design keeps as its margin.

## Cause

The windows were long because each counted only the rising edges of `fb` at N_CAL = 4, so a count of 4 N in a band window and a Δcount of 20 or more in a gain window took 16 and 80 reference cycles. Counting both edges of `fb` would not help, because `fb` is high for one ring period (25 % duty), so a window would count 2M, 2M + 1 or 2M + 2 edges.

## Repair

The divider now sends its count bit 1 to the logic as `fbq`, through two small inverters on the bit's buffered output (the divider's block deck reads 2.45 GHz at tt with and without them, and `fbq` at 48.5 % duty at N = 4). At N_CAL = 4 it is a square wave at the rate of `fb`. Two counters take its rising and falling edges, each in a domain of its own, and the sequencer adds the two counts once both windows have closed. A window then counts twice the edges with a spread of one count, so the band window is 8 cycles and the gain window 40, at the same counts as before. The slip windows in lock still count `fb`. The model's divider now gives `fb` high for one ring period, as the transistor divider does, and `fbq` from its count.

The calibration before `CLOSE` now takes about 153 reference cycles (3.1 us) with four band windows and 165 (3.3 us) with five. G_P went from 117 to 106 (β_P 0.30 to 0.27), which centres the bandwidths of the four corners in 2.75 to 4.5 MHz. The band search was not cut to three windows, because the shorter windows already leave the lock time well inside 7.2 us.

Model bench with G_P = 110 (`benches/run_local.sh CORNER python3 benches/loop.py model`, extracted ring, other blocks schematic), before the last step to 106:

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| lock time, largest over N, us | 5.34 | 5.48 | 5.46 | 6.44 |
| bandwidth over N, MHz | 3.24 to 3.99 | 3.07 to 4.18 | 3.47 to 4.12 | 3.01 to 4.49 |

At ss_cold N = 11 kept `ip` = 11 at both G_P values, because 110 x 11 / 114 and 117 x 11 / 114 both round to 11, so its bandwidth stayed at 4.49 MHz. G_P = 106 rounds it to 10.

## Outcome

In the CI run of commit fd5c481 (G_P = 106, model bench, extracted ring, other blocks schematic) the largest lock time over N = 8 to 16 was 5.28, 5.44, 5.46 and 6.36 us at tt, ss_hot, ff_cold and ss_cold, and the bandwidth ran from 3.24 to 3.98, 3.00 to 4.03, 3.44 to 3.87 and 3.01 to 4.02 MHz, inside the 7.2 us and the 2.75 to 4.5 MHz that the design keeps as its margin. The logic bench's lock times ran from 4.23 to 6.27 us, and its limit for lock is now 7.2 us.

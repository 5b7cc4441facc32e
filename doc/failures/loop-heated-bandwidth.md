# Loop: heated part's bandwidth below 2.5 MHz

A part calibrated at -40 C on every block's figures there and heated to ss_hot in lock on those codes has a closed-loop bandwidth of 2.08 to 2.67 MHz over N = 8 to 16. It misses `heated_bw_low` (at least 2.5 MHz) at N = 10, 11 and 14 to 16, and is lowest at N = 16 with 2.08 MHz (`model` bench at ss_hot, `signoff sim signoff/pll.toml model --corner ss_hot`, extracted ring, other blocks schematic). Peaking (0.92 dB at most), the zero (0.157 at most), the supply TIE (49.1 ps at most) and `oe` (no falls) hold.

## Cause

The gain step measures K_P in the kept band at `vci` = VDD/2 on the cold ring. The codes stay fixed as the part heats, and the loop then holds the target at `vci` of 1.07 to 1.25 V, where the hot ring's K_P is lower. At N = 16 (high band 0) beta_P falls from 0.17 to 0.12, and the bandwidth falls from about 3.0 MHz at -40 C to 2.08 MHz. At ss_cold the high range gives Δcount = 114, so the codes are small (`ip` 11 to 16) and are rounded by up to 4.5 %.

## Attempts

The attempts ran in the model alone, from the logic bench's stored fits at ss_cold and ss_hot (`tests/cases/logic_ss_cold.txt`, `logic_ss_hot.txt`), with the codes forced in manual mode. That fit gives the bench's own heated figures within 1 % (2.19 against 2.19 MHz at N = 15, 2.06 against 2.08 MHz at N = 16). Raising the trimmed codes by a factor stands in for larger G_P and G_I.

| attempt | heated N = 16 | cold N = 12 (the cold part's widest) |
|---|---|---|
| 1, the design (ip 15, ii 7 at N = 16; ip 11, ii 5 at N = 12) | 2.06 MHz | 3.75 MHz |
| 2, codes x 1.15 (ip 17, ii 8; ip 13, ii 6) | 2.39 MHz | 4.59 MHz |
| 3, codes x 1.20 (ip 18, ii 8; ip 13, ii 6) | 2.53 MHz | 4.59 MHz |
| 4, codes x 1.25 (ip 19, ii 9; ip 14, ii 6) | 2.72 MHz | 5.00 MHz |

A factor of about 1.2 would bring the heated part to 2.5 MHz. However, it would take the cold part to 4.6 to 5.0 MHz, and the other corners' widest bandwidths (3.99 MHz at tt, 3.87 MHz at ff_cold) to about 4.7 MHz. The rounding of the small codes decides which side of 5 MHz they land. That leaves the 2.5 to 5 MHz window with almost no margin at either end, and it was not run at the four corners, so G_P and G_I are unchanged.

## Open

The best figure is 2.08 MHz. Ways to hold the bandwidth through temperature are a gain step taken near the lock point's `vci` rather than at VDD/2, or a ring whose K_P moves less along `vci`.

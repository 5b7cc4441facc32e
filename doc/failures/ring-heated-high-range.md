# Ring high range supply sensitivity when heated

The band search takes the high current range only at ss_cold, for N = 11 to 16. A part calibrated there and heated in lock to ss_hot (ss, 1.71 V, 125 C) keeps the high range and its band, and the loop moves `vci` up to hold the target. The `vco` bench measures the high range's supply sensitivity at `vci` = `vcp` = VDD/2, where it gave 0.77 at ss_hot and 0.88 at ff_hot_low (ff, 1.71 V, 125 C) against the 0.45 that the supply budget allows. At 1.71 V the loop turns each unit of sensitivity into about 218 ps of supply TIE, so 0.77 would give about 168 ps against 150 ps.

## What was seen

The runs below are scratch decks of the extracted ring with the candidate high-range pair put in place of the drawn one, loaded by the pva with the `vco` bench's own circuit. Each point steps the supply by ±3 % with `vci` and `vcp` moved with it and `vcp` at VDD/2, and takes the frequency over 24 to 42 ns and again over 42 to 60 ns. Both windows agree within 0.5 % of the figure, and a 120 ns run gives the same figure within 0.3 %.

For the drawing before this change (integral device 42/0.5, proportional 14/0.5) the figure depends on where `vci` sits, not only on the corner:

| ss_hot, high range | `vci` 0.855 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|
| band 0, MHz / sensitivity | 1048 / 0.77 | 959 / 0.49 | 836 / 0.32 | 711 / 0.28 |
| band 1, MHz / sensitivity | 789 / 0.56 | 696 / 0.30 | 587 / 0.21 | 486 / 0.22 |

The stage current leaves saturation when the virtual supply rises above `vci` plus the starving devices' threshold. This edge does not depend on the pair's width or its degeneration, because a larger resistor lowers the source and the gate drive together. The virtual supply itself is set by the frequency and the band (1.32 V for band 0 at VDD/2 at ss_hot, 1.17 V at 840 MHz). The pair only decides where `vci` sits for a given frequency. At VDD/2 hot the ring runs far above the range, the virtual supply is within 0.4 V of `vdd`, and every starving device of both ranges works in triode. The low range pair carries about half the current there, so sizing the high range alone cannot bring the VDD/2 figure down. At the `vci` where the loop holds band 0 between 550 and 800 MHz the figure is 0.24 to 0.31.

## Attempts

Scratch decks as above. The ss_cold columns are at VDD/2, and the reach there is estimated from bands 0 and 1 as the bench does (the bench gave 8.55 % for the drawing before). The proportional device's gate area on `vcp` is given per stage.

| attempt | high-range pair | ss_hot band 0 at VDD/2 | ss_hot band 0 at `vci` 1.05 V | ss_hot band 1 at VDD/2 | ss_cold bands 0 / 1, reach | ss_cold sensitivity | gate on `vcp` |
|---|---|---|---|---|---|---|---|
| before | 42/0.5 and 14/0.5 | 1048 MHz, 0.77 | 836 MHz, 0.32 | 789 MHz, 0.56 | 690 / 437 MHz, 8.4 % | 0.34 | 7 um2 |
| 1 | both at 0.7 um, 59/0.7 and 20/0.7 | 1038 MHz, 0.70 | 807 MHz, 0.25 | 776 MHz, 0.46 | 643 / 430 MHz, -1.7 % | 0.29 | 14 um2 |
| 1b | integral only, 59/0.7 | 1040 MHz, 0.72 | 814 MHz, 0.28 | 779 MHz, 0.49 | 655 / 413 MHz, 3.1 % | 0.30 | 7 um2 |
| 1c | both widened twice on twice the resistance, 84/0.7 and 28/0.7 | 999 MHz, 0.63 | | 737 MHz, 0.39 | | | 19.6 um2 |
| 2 | integral only, 84/0.7 (8 fingers of 10.5 um) | 1065 MHz, 0.79 | 842 MHz, 0.30 | 806 MHz, 0.56 | 691 / 437 MHz, 8.4 % | 0.30 | 7 um2 |
| 3 | integral only, 112/0.7 on 0.9 kOhm (W/L 2/15) | 1050 MHz, 0.77 | 839 MHz, 0.29 | 791 MHz, 0.54 | 688 / 435 MHz, 8.2 % | 0.29 | 7 um2 |

Attempts 1, 1b and 1c lower the VDD/2 figure only by running the ring slower there, and they give up the reach at ss_cold in proportion. Attempts 2 and 3 hold the current and the reach. They lower the figure at a given frequency by 0.02 to 0.03 in both bands, and more degeneration (attempt 3) adds little to the longer device. A longer proportional device would double its gate on `vcp` and cost reach (attempts 1 and 1c), so it was kept at 14/0.5.

## Fix

The high-range integral device is drawn at the low range's L = 0.7 um and twice its width (84 um in 8 fingers of 10.5 um), which holds its current at ss_cold. The proportional device stays at 14/0.5, so the gate area on `vcp` is unchanged at 7 um2 a stage beside the low range's 9.8 um2. The ring passes `signoff run signoff/ring.toml`.

The drawn ring along `vci` (scratch decks on the extraction):

| corner, high range | `vci` 0.855 V | 0.95 V | 1.05 V | 1.15 V | 1.26 V | 1.40 V |
|---|---|---|---|---|---|---|
| ss_hot, band 0 | 1065 / 0.79 | 973 / 0.47 | 842 / 0.30 | 710 / 0.26 | 591 / 0.24 | |
| ss_hot, band 1 | 806 / 0.56 | 708 / 0.27 | 592 / 0.19 | 485 / 0.20 | 396 / 0.21 | |
| ff_hot_low, band 0 | 1456 / 0.90 | | | 1172 / 0.40 | 1023 / 0.33 | 861 / 0.27 |
| ff_hot_low, band 1 | 1164 / 0.85 | | | 888 / 0.32 | 763 / 0.28 | 632 / 0.25 |

Each cell gives MHz and sensitivity. Band 0 between 550 and 800 MHz stays at 0.29 or less at both hot corners. Band 1 at ss_hot stays at 0.45 or less up to about 775 MHz (783 MHz and 0.47 at `vci` = 0.88 V, 763 MHz and 0.40 at 0.90 V). At ss_cold the figure at VDD/2 falls from 0.34 to 0.30, and at the 800 MHz lock point (`vci` = 0.81 V) it is 0.28. The `vco` bench figures of the drawn ring (`benches/run_local.sh CORNER python3 benches/vco.py gains`):

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| `supply_sens_boost_max` before | 0.42 | 0.77 | 0.29 | 0.34 | 0.88 |
| `supply_sens_boost_max` | 0.40 | 0.79 | 0.26 | 0.30 | 0.90 |
| `reach_high_pct` | 101.1 | 53.2 | 164.3 | 8.60 | 104.4 |
| `f_boost_mhz` | 1376 | 1066 | 1821 | 691 | 1460 |
| `step_max` | 1.453 | 1.462 | 1.412 | 1.632 | 1.336 |
| `target_ratio_max` | 1.096 | 1.090 | 1.067 | 1.256 | 1.074 |

The low range figures moved by 0.005 or less, and every other `vco` row is as before.

## Open

The VDD/2 figure at ss_hot and ff_hot_low stays at 0.79 and 0.90, and the top of band 1 at ss_hot (800 MHz, which it reaches near VDD/2) at 0.56. The ss_cold search gives band 1 only to targets below about 550 MHz, which band 1 runs at ss_hot at `vci` near 1.05 V (0.19), so no heated part runs band 1 at its top. A lower VDD/2 figure needs a lower virtual supply at a given current, that is stronger stage inverters, which moves every band at every corner. A weaker high range when hot would lower the VDD/2 figure, but it would lower `vci` at the operating point and raise the figure there. Note also that band 0 at ss_hot runs 591 MHz at `vci` = 1.26 V, the end of the usable span, so a part calibrated cold for N = 11 holds 550 MHz only above that span.

# Ring frequency spread over corners at mid control

The ring's starving current was set by the devices' overdrive alone, so at `vci` = `vcp` = VDD/2 the frequency of one band spread 3.7:1 over the corners (band 0 ran 383 MHz at ss_cold and 1404 MHz at ff_cold). The bands were about 4:1 wide, K_I was 1.7 GHz/V at 800 MHz, the supply sensitivity reached 0.48 at ff_hot_low, and `outer_reach_low` missed at ff_cold (-9.5 %). The aim was a spread of at most about 2:1 over tt, ss_hot, ff_cold, ss_cold and ff_hot_low, bands of 1.6:1 to 2:1, K_I of 0.55 to 0.8 GHz/V at 800 MHz and a supply sensitivity of at most 0.3 everywhere.

## Present design

Each stage's integral `pfet_01v8_lvt` (W/L 42/0.7) has its source tied to `vdd` by a 0.6 kOhm n-diffusion resistor (`res_generic_nd`, W/L 2/10), and the proportional one (14/0.7) by its own 1.8 kOhm (W/L 2/30). Degeneration makes each device's current follow its gate drive about linearly. N-diffusion was chosen over poly because its resistance rises with temperature (+1.4e-3/K), which holds back the hot corners where the threshold is lowest, and it spreads ±10 % against ±15 % for `res_high_po`. Up to attempt 4i both devices shared one source node and resistor, which narrowed the bands (the proportional device took over as the integral one turned off) but made K_P fall 12:1 as `vci` pulled the node down (the loop-gain note). Attempt 5 splits the node. The stage inverters are 40/28 um (pull-up at L = 0.35 um, pull-down at L = 0.15 um). The wide pull-down holds the virtual supply low at ff_hot_low, so the starving pair keeps its drain headroom at 1.71 V and 125 C. The band unit is 8 um, which gives a bank ratio of about 5 at mid control. The band switches are 2, 4 and 8 um wide (1 um fingers), so their off drains add little to band 0.

The figures below are band 0 at `vci` = `vcp` = VDD/2 from the `vco` bench (schematic, ring loaded by the pva). K_I/f is taken in the band the bench uses for 800 MHz.

| corner | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| band 0 at VDD/2, MHz | 1010 | 814 | 1341 | 462 | 1199 |
| supply sensitivity | 0.13 | 0.15 | 0.13 | 0.27 | 0.29 |
| K_I / f at VDD/2, 1/V | 1.76 | 1.35 | 1.70 | 4.1 | 1.01 |

The spread is 2.90:1 (1341 / 462 MHz), against about 2:1 wanted.

## Attempts

| attempt | change | spread at VDD/2 | what else moved |
|---|---|---|---|
| start | overdrive only, 31.8/1.0 and 10.6/1.0 | 3.7:1 (383 to 1404 MHz) | bands 3.9:1 at tt |
| 1 | `res_high_po`, 1 kOhm a stage shared by the pair, 60/20 at L = 1 um | 3.06:1 (356 to 1089 MHz) | bands 2.6:1 at tt, supply sensitivity 0.07 |
| 1b | the same with 2 kOhm and 100/33 | 2.92:1 (316 to 924 MHz) | bands 2.2:1 at tt |
| 2 | n-diffusion, 2 kOhm, 100/33 at L = 1 um | 2.75:1 (333 to 916 MHz) | supply sensitivity at most 0.13, but about 1 pF of gate on `vcp` and only 560 MHz at ss_hot |
| 2b | half-size inverters on attempt 2 | 2.78:1 | supply sensitivity 0.68 at ff_hot_low |
| 2c | undegenerated small proportional device beside a degenerated integral one | 2.69:1 | bands 4:1 at tt, 15:1 at ss_cold, because nothing carries current once the integral device is off |
| 2d | four times the current (150/15 at L = 0.7 um, 0.45 kOhm) | 2.51:1 (852 to 2143 MHz) | supply sensitivity 0.6 to 1.0, the starving pair leaves saturation |
| 3 | proportional device held to 14/0.7 for the `vcp` load, integral 42/0.7, 0.8 kOhm, 40/20 inverters, 8 um units | 2.92:1 (397 to 1158 MHz) | 948 MHz at the top of band 0 at ss_hot |
| 4 | band switches halved (4, 8 and 16 um) | 2.85:1 | 1022 MHz at the top at ss_hot, supply sensitivity unchanged (0.28 at ff_hot_low) |
| 4b | band switches quartered (2, 4 and 8 um) | | 1064 MHz at the top at ss_hot |
| 4c | standard-threshold `pfet_01v8` pull-up at L = 0.15 um on attempt 4 | 4.2:1 (383 to 1596 MHz) | 1333 MHz at the top at ss_hot, supply sensitivity 0.36 at ff_hot_low and 0.31 at ss_cold |
| 4d | 0.6 kOhm on attempt 4b | 2.84:1 | 1128 MHz at the top at ss_hot, supply sensitivity 0.36 at ff_hot_low |
| 4e | pair widened to 56/0.7 and 18.7/0.7 on attempt 4b | | 1102 MHz at the top at ss_hot, supply sensitivity 0.37 at ff_hot_low |
| 4f | pull-down cut to 12 um, or inverters cut to 34/17, on attempt 4b | | supply sensitivity 0.41 and 0.38 at ff_hot_low, because the virtual supply rises |
| 4g | pull-down widened to 28 um on attempt 4b | | supply sensitivity 0.23 at ff_hot_low |
| 4h | 36 um pull-down and 0.55 kOhm | 2.97:1 (441 to 1309 MHz) | 1120 MHz at the top at ss_hot, supply sensitivity 0.27 |
| 4i | 28 um pull-down and 0.6 kOhm | 2.90:1 (462 to 1341 MHz) | present design, 1122 MHz at the top at ss_hot, supply sensitivity 0.29 |

## Headroom at the top

An extracted ring runs at 0.6 to 0.8 of its schematic, and `range_high` asks for 800 MHz from the fastest band at `vci` = 0.45 V at ss_hot. The schematic must therefore reach about 1150 MHz there (1200 MHz preferred), where the attempt 3 ring gave 948 MHz. The present design gives 1122 MHz, which still falls short of 1150 MHz. An extracted ring would keep 800 MHz only if it runs at 0.71 of the schematic or better.

At the top of band 0 at ss_hot the integral device is in triode with about 0.25 V across it, and the shared resistor and the device take about equal parts of the drop from `vdd` to the virtual supply. Two levers raise the frequency there. Less fixed load raises every frequency in proportion, because at a given current the virtual supply is set by the inverters and not by the load, so the supply sensitivity and the spread stay where they were (attempts 4 and 4b). More current at the top, from a smaller resistor or a wider pair, also raises the current at mid control, and at ff_hot_low this pushes the virtual supply up until the starving pair runs out of drain headroom (attempts 4d and 4e). A wider pull-down holds the virtual supply down at a given current, which buys back that headroom (attempt 4g), so the present design spends it on a 0.6 kOhm resistor.

Three limits meet at the present design. The supply sensitivity at ff_hot_low is 0.29 against 0.3. The spread is 2.90:1 against 2.92:1, because the wider pull-down adds gate load that costs most at ss_cold, where the virtual supply is lowest (attempt 4h, 2.97:1). The remaining band 0 load is the inverters, the estimated wire, the equal dummy and tap loads and 1 um switch fingers. The inverters cannot shrink without raising the virtual supply (attempt 4f). The standard-threshold pull-up at minimum length carries much less gate capacitance and reaches 1333 MHz, but its threshold follows the corners more than the lvt device, so the spread grows to 4.2:1 and the supply sensitivity passes 0.3 (attempt 4c). Within these limits, 1150 MHz at the top at ss_hot is out of reach for this topology.

## Why 2:1 is out of reach

At ss_cold (ss, -40 C, 1.71 V) the `pfet_01v8_lvt` threshold at L = 0.7 to 1 um is about 0.68 V by strong-inversion extrapolation, so VDD/2 (0.855 V) leaves 0.175 V of overdrive. The same extrapolation gives 0.40 V at tt, 0.48 V at ss_hot, 0.40 V at ff_cold and 0.63 V at ff_hot_low. Even a starving current set wholly by a resistor, I = (VDD/2 - |Vt|)/R, is 2.3 times lower at ss_cold than at ff_cold before the resistor's own corner (high at ss, low at ff) and the MIM's (±11.5 %) are added. The ring's frequency rises as about the 0.6 power of its current at mid control, which brings the frequency spread to about 2.5:1 at best. Raising the current at ss_cold further pushes ss_hot and ff_hot_low into the ring's own speed limit, where the virtual supply comes within a few hundred millivolts of `vdd` and the supply sensitivity passes 0.3 (attempt 2d). A device with more overdrive at VDD/2 is not in the kit (the lvt PMOS is the lowest threshold PMOS), and the gate drive is fixed at VDD/2 by the precharge and reset level.

## K_I

With the pair degenerated, gm/I is about (W_I/W_total)/(VDD/2 - |Vt| - V_ov), and the ring's frequency goes as about the 0.6 power of the current. With 0.6 kOhm the degeneration is lighter than with 0.8 kOhm, so K_I/f at VDD/2 is 1.76/V at tt and 1.35/V at ss_hot. Near the 800 MHz lock point K_I is 1.21 GHz/V at tt, 1.11 GHz/V at ss_hot and 1.39 GHz/V at ff_cold, against 0.55 to 0.8 GHz/V. It is lower than the 1.7 GHz/V of the first ring, but still above the range. A flatter curve needs the ring to run at a higher virtual supply, which costs the headroom that keeps the supply sensitivity under 0.3 at ff_hot_low.

## Bank

The bank ratio from band 0 to band 7 at mid control is 5.2 at tt, 5.4 at ss_hot, 4.9 at ff_cold, 6.8 at ss_cold and 4.2 at ff_hot_low. Twice the 2.90:1 spread would need 5.8, which the hot crossing does not reach, because band 0 there runs close to the ring's own limit and is compressed. The first step is 1.41 to 1.56 at the corners and 1.82 at ss_cold.

## Figures of the `vco` bench

Schematic with estimated wire loads, `benches/run_local.sh CORNER python3 benches/vco.py`, run folders `build/local/CORNER/vco`.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| `f_low_mhz` | 100.1 | 82.3 | 145.1 | 28.1 | 179.8 |
| `f_high_mhz` | 1561 | 1122 | 2146 | 1276 | 1470 |
| `overlap_min_pct` | 97.0 | 68.9 | 104.9 | 296 | 38.6 |
| `reach_high_pct` | 57.9 | 27.2 | 106.4 | -22.2 | 77.9 |
| `reach_low_pct` | 121 | 185 | 54.2 | 527 | 50.1 |
| `ki_mhz_per_v` | 1141 | 1098 | 1506 | 1899 | 861 |
| `kp_mhz_per_v` | 381 | 365 | 504 | 634 | 288 |
| `kp_mid_mhz_per_v` | 216 | 197 | 246 | 634 | 143 |
| `supply_sens_max` | 0.13 | 0.15 | 0.13 | 0.27 | 0.29 |
| `margin_min_pct` | 38.2 | 40.2 | 40.6 | 49.3 | 32.5 |
| `power_mw` | 2.04 | 1.72 | 2.74 | 0.66 | 2.76 |
| band for 800 / 400 MHz | 1 / 3 | 0 / 2 | 1 / 4 | 0 / 0 | 1 / 4 |
| band 0 at VDD/2, MHz | 1010 | 814 | 1341 | 462 | 1199 |
| band 7 at VDD/2, MHz | 193 | 150 | 276 | 68 | 283 |

Every row of the three corners is met. The bands at VDD/2 straddle 400 and 800 MHz at tt, ss_hot, ff_cold and ff_hot_low. At ss_cold band 0 runs 462 MHz at VDD/2, and 800 MHz is reached only above VDD/2 on the integral control (band 0 spans 203 to 1276 MHz there). The power is measured at VDD/2 in the band nearest 800 MHz, which at tt is band 1 at 647 MHz.

## Gains near the lock points

Short decks at the `vci` that puts the bench's chosen band near 400 and 800 MHz, with `vcp` at VDD/2 and steps of ±50 mV (run folders `build/explore/lp6_tt`, `build/explore/lp5_ss_hot` and `build/explore/lp5_ff_cold`). Away from `vci` = `vcp` the ratio K_P/K_I leaves 1/3, because the shared source node favours the device with the larger gate drive.

| corner | target | band | `vci`, V | f, MHz | K_I, MHz/V | K_P, MHz/V | ring power, mW |
|---|---|---|---|---|---|---|---|
| tt | 800 | 1 | 0.772 | 799 | 1206 | 261 | 2.73 |
| tt | 400 | 3 | 0.845 | 399 | 670 | 184 | 2.32 |
| ss_hot | 800 | 0 | 0.868 | 800 | 1110 | 385 | |
| ss_hot | 400 | 2 | 0.781 | 414 | 599 | 162 | |
| ff_cold | 800 | 1 | 1.025 | 769 | 1385 | 635 | |
| ff_cold | 400 | 4 | 0.985 | 392 | 708 | 277 | |

At tt, 800 MHz also lies in band 0 at `vci` = 1.079 V (749 MHz, K_I 1258 MHz/V, 1.30 mW, run folder `build/explore/lp7_tt`). Band 1 at 800 MHz draws 2.73 mW, above the 2.5 mW of the ring's budget, so the band search should prefer band 0 for 800 MHz at tt.

The ring's gate capacitance on `vcp`, summed from the operating point of the five proportional devices at VDD/2, is 261 fF at tt, 254 fF at ss_hot and 274 fF at ff_cold, against 311 fF for the first ring at tt.
| 5 | proportional device on its own 1.8 kOhm source resistor (W/L 2/30) | | bands 3.5:1 at tt, K_P over `vci` 0.45 to 1.35 V varies 2.5:1 in place of 12.5:1, supply sensitivity at most 0.19, band 0 at VDD/2 1093 / 878 / 1455 MHz at tt / ss_hot / ff_cold |

Attempt 5 was run on the schematic with its wire estimates (`make` and `benches/run_local.sh CORNER python3 benches/vco.py`, tt, ss_hot and ff_cold only; the crossings were not rerun). On the drawn ring (`signoff sim signoff/pll.toml vco`, extracted ring with the schematic amplifier and divider) band 0 reaches 1343 / 977 / 1841 MHz at the fast end at tt / ss_hot / ff_cold, `outer_reach_high` is 31.8 / 8.2 / 71.4 %, and K_I at 800 MHz is 1.46 / 1.02 / 1.44 GHz/V. The extracted ring runs at 0.83 to 0.87 of the schematic's top frequency, because each stage node carries about 88 fF of drawn wiring against the 14 fF estimate (half of it to the band units' bottom plates, behind the off switches).

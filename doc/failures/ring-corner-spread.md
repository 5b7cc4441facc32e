# Ring frequency spread over corners at mid control

The ring's starving current was set by the devices' overdrive alone, so at `vci` = `vcp` = VDD/2 the frequency of one band spread 3.7:1 over the corners (band 0 ran 383 MHz at ss_cold and 1404 MHz at ff_cold). The bands were about 4:1 wide, K_I was 1.7 GHz/V at 800 MHz, the supply sensitivity reached 0.48 at ff_hot_low, and `outer_reach_low` missed at ff_cold (-9.5 %). The aim was a spread of at most about 2:1 over tt, ss_hot, ff_cold, ss_cold and ff_hot_low, bands of 1.6:1 to 2:1, K_I of 0.55 to 0.8 GHz/V at 800 MHz and a supply sensitivity of at most 0.3 everywhere.

## Present design

Each stage's integral and proportional `pfet_01v8_lvt` (W/L 42/0.7 and 14/0.7) share one source node, which a 0.8 kOhm n-diffusion resistor (`res_generic_nd`, W/L 2/13) ties to `vdd`. The shared resistor does three things. It makes the pair's current follow the gate drive linearly rather than by its square. It holds K_P/K_I at the W/L ratio of the pair (1/3) at every corner. When `vci` rises and the integral device turns off, the source node rises and the proportional device takes over part of its current, which narrows each band. N-diffusion was chosen over poly because its resistance rises with temperature (+1.4e-3/K), which holds back the hot corners where the threshold is lowest, and it spreads ±10 % against ±15 % for `res_high_po`. The stage inverters were widened to 40/20 um so that the virtual supply stays low enough for the starving pair to stay in saturation at 1.71 V and 125 C. The band unit grew from 5.6 um to 8 um, which gives a bank ratio of about 5 at mid control. The switches keep their old widths, so their off drains add little to band 0.

The figures below are band 0 at `vci` = `vcp` = VDD/2 from short decks (schematic, ring loaded by the pva as in the `vco` bench). The full `vco` bench figures at each corner are in the table at the end.

| corner | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| band 0 at VDD/2, MHz | 868 | 695 | 1158 | 397 | 1040 |
| supply sensitivity | 0.12 | 0.15 | 0.11 | 0.24 | 0.29 |
| K_I / f at VDD/2, 1/V | 1.53 | 1.33 | 1.49 | 4.0 | 0.83 |

The spread is 2.92:1 (1158 / 397 MHz), against about 2:1 wanted.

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
| 3 | proportional device held to 14/0.7 for the `vcp` load, integral 42/0.7, 0.8 kOhm, 40/20 inverters, 8 um units | 2.92:1 (397 to 1158 MHz) | present design |

## Why 2:1 is out of reach

At ss_cold (ss, -40 C, 1.71 V) the `pfet_01v8_lvt` threshold at L = 0.7 to 1 um is about 0.68 V by strong-inversion extrapolation, so VDD/2 (0.855 V) leaves 0.175 V of overdrive. The same extrapolation gives 0.40 V at tt, 0.48 V at ss_hot, 0.40 V at ff_cold and 0.63 V at ff_hot_low. Even a starving current set wholly by a resistor, I = (VDD/2 - |Vt|)/R, is 2.3 times lower at ss_cold than at ff_cold before the resistor's own corner (high at ss, low at ff) and the MIM's (±11.5 %) are added. The ring's frequency rises as about the 0.6 power of its current at mid control, which brings the frequency spread to about 2.5:1 at best. Raising the current at ss_cold further pushes ss_hot and ff_hot_low into the ring's own speed limit, where the virtual supply comes within a few hundred millivolts of `vdd` and the supply sensitivity passes 0.3 (attempt 2d). A device with more overdrive at VDD/2 is not in the kit (the lvt PMOS is the lowest threshold PMOS), and the gate drive is fixed at VDD/2 by the precharge and reset level.

## K_I

With the pair degenerated, gm/I is about (W_I/W_total)/(VDD/2 - |Vt| - V_ov), about 2.5/V at tt, and the ring's frequency goes as about the 0.6 power of the current. That gives K_I/f of about 1.5/V at tt and 1.3/V at ss_hot, so K_I at 800 MHz is about 1.2 GHz/V at tt and 1.06 GHz/V at ss_hot, against 0.55 to 0.8 GHz/V. It is lower than the 1.7 GHz/V of the first ring, but still above the range. A flatter curve needs the ring to run at a higher virtual supply, which costs the headroom that keeps the supply sensitivity under 0.3 at ff_hot_low.

## Bank

The bank ratio from band 0 to band 7 at mid control is 5.1 at tt, 5.3 at ss_hot, 4.7 at ff_cold, 6.4 at ss_cold and 4.2 at ff_hot_low. Twice the 2.92:1 spread would need 5.8, which the hot crossing does not reach, because band 0 there runs close to the ring's own limit and is compressed. The first step is 1.45 to 1.60 at the corners and 1.76 at ss_cold.

## Figures of the `vco` bench

Schematic with estimated wire loads, `benches/run_local.sh CORNER python3 benches/vco.py`, run folders `build/local/CORNER/vco`.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| `f_low_mhz` | 93.6 | 76.1 | 135.9 | 27.0 | 164.5 |
| `f_high_mhz` | 1328 | 948 | 1837 | 1078 | 1260 |
| `overlap_min_pct` | 73.4 | 45.4 | 81.9 | 257 | 25.0 |
| `reach_high_pct` | 36.2 | 9.95 | 79.0 | -34.2 | 56.5 |
| `reach_low_pct` | 148 | 222 | 73.5 | 583 | 69.7 |
| `ki_mhz_per_v` | 1315 | 917 | 1182 | 1589 | 618 |
| `kp_mhz_per_v` | 440 | 306 | 395 | 530 | 206 |
| `kp_mid_mhz_per_v` | 219 | 200 | 201 | 530 | 109 |
| `supply_sens_max` | 0.13 | 0.16 | 0.13 | 0.26 | 0.28 |
| `margin_min_pct` | 37.7 | 18.6 | 45.9 | 34.8 | 9.7 |
| `power_mw` | 1.79 | 1.51 | 2.39 | 0.60 | 2.41 |
| band for 800 / 400 MHz | 0 / 2 | 0 / 1 | 1 / 4 | 0 / 0 | 1 / 4 |
| band 0 at VDD/2, MHz | 868 | 695 | 1158 | 397 | 1040 |
| band 7 at VDD/2, MHz | 171 | 132 | 245 | 62 | 250 |

Every row of the three corners is met. The bands at VDD/2 straddle 400 and 800 MHz at tt, ff_cold and ff_hot_low. They miss at ss_hot, where band 0 runs 695 MHz (`outer_reach_high` still holds, +9.95 %), and at ss_cold, where band 0 runs 397 MHz and 800 MHz is reached only above VDD/2 on the integral control (band 0 spans 181 to 1078 MHz there). The power is measured at VDD/2 in the band nearest 800 MHz.

## Gains near the lock points

Short decks at the `vci` that puts the chosen band near 400 and 800 MHz, with `vcp` at VDD/2 and steps of ±50 mV (run folders `build/explore/lp_CORNER`). Away from `vci` = `vcp` the ratio K_P/K_I leaves 1/3, because the shared source node favours the device with the larger gate drive.

| corner | target | band | `vci`, V | f, MHz | K_I, MHz/V | K_P, MHz/V |
|---|---|---|---|---|---|---|
| tt | 800 | 0 | 0.966 | 782 | 1265 | 552 |
| tt | 400 | 2 | 0.904 | 400 | 654 | 221 |
| ss_hot | 800 | 0 | 0.672 | 848 | 669 | 146 |
| ss_hot | 400 | 1 | 0.915 | 398 | 591 | 242 |
| ff_cold | 800 | 1 | 0.889 | 825 | 1214 | 325 |
| ff_cold | 400 | 4 | 0.869 | 417 | 622 | 155 |

The ring's gate capacitance on `vcp`, summed from the operating point of the five proportional devices at VDD/2, is 255 fF at tt, 249 fF at ss_hot and 269 fF at ff_cold, against 311 fF for the first ring at tt.

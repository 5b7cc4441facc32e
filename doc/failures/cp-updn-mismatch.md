# cp: UP and DN currents differed by up to 3.5 %

Each pump copies the unit current twice. The sink legs (UP) mirror the `ibias` diode directly, and the source legs (DN) mirror a PMOS diode that a second NMOS copy of `ibias` feeds. In the first cut no leg was cascoded. The NMOS diode, its copy and the PMOS diode each sat at a drain voltage unlike the legs', and every leg's current followed its own drain voltage, so UP and DN drifted apart across the output range. At tt, codes 40 and 30, the DC currents gave a DN excess of 3.5 % at 0.45 V, 1.5 % at VDD/2 and -0.3 % at VDD - 0.45 V. With UP and DN on together, the net current of the first cut read 2.7 %, 1.6 % and 0.3 % at the same levels (`benches/cp.sp`, overlap windows, schematic).

## Fix

The sink legs now share one lvt cascode per pump (M153 and M154), with its gate at `vcasn`. The source legs are cascoded by their own code switches: the inverter that turns a code bit on pulls the switch gate to `vcasp` instead of ground, so every unit leg has a unit cascode at the same current density at every code. Each diode is built the same way as the legs it feeds. `ibias` passes through the cascode M148 and ten always-on code switches, the NMOS copy through M150 and ten more, and the PMOS diode through ten code switches with their gates at `vcasp`. Every diode therefore sits at its legs' drain voltage, about 0.3 V from its rail. `vcasp` and `vcasn` come from two diodes fed by an uncascoded 2 uA copy of `ibias`, so the bias starts from `ibias` alone.

The sink cascode is shared, so its gate-source voltage moves with the code. Its width puts the code of equal density at 32 (proportional) and 24 (integral) units, which keeps the leg drain within about 30 mV of the diode's from code 13 to 80.

The output switches, their gating and the dump follower are unchanged.

## Measuring the mismatch

The bench's single-sided windows measure UP and DN one at a time for 500 ns. The idle side's current then fills the dump node, its legs collapse into triode, and their gate charge kicks the mirror gates. The PMOS gate carries about 27 pF, so DN is still settling when the window closes. This error is larger than the mismatch itself (DN reads 2 to 3 % low at tt, before and after the fix). In lock, UP and DN overlap and neither side collapses. The bench therefore also turns UP and DN on together from 7.4 us, at VDD/2, 0.45 V and VDD - 0.45 V, and reads the net current against the mean of the single-sided currents (`overlap_mismatch_*_pct`). The codes are parameters (`ip_code`, `ii_code`) so that you can run the same deck at other codes.

## Attempts

| attempt | change | result at tt, codes 40 and 30 |
|---|---|---|
| 1 | lvt cascodes shared by all legs of each side, reference cascodes at the density of code 40 | DC mismatch 0.13 %, 0.0 % and -1.2 % (proportional), 0.13 %, 0.0 % and -1.7 % (integral) at 0.45 V, VDD/2 and VDD - 0.45 V |
| 2 | source legs cascoded by their code switches, shared sink cascodes (kept) | overlap mismatch -0.39 %, 0.26 % and 0.08 % (proportional), -0.39 %, 0.24 % and -0.35 % (integral) |
| 3 | attempt 2 with the PMOS diode and its NMOS feed at 40 units, for a faster PMOS gate | single-sided mismatch -2.9 %, -2.0 % and -3.0 % (proportional), against -3.7 %, -2.8 % and -3.3 % for attempt 2, overlap mismatch within 0.6 % |

The first attempt failed on the source side. The PMOS legs leave the knee only slowly, between 0.25 and 0.4 V, and a shared cascode sets their drain voltage 20 to 40 mV away from the diode's once the code moves away from 40. That gave 0.6 to 2 % at code 40 for a `vcasp` that kept headroom at VDD - 0.45 V, and more at the slow-cold crossing. The third attempt shortened the settling of the single-sided windows by less than a third for 48 uW more (tt), so it was not kept.

## Results

Overlap mismatch from `benches/cp.sp` on the schematic, (DN - UP) over the mean, in percent at 0.45 V, VDD/2 and VDD - 0.45 V:

| corner | codes | proportional | integral |
|---|---|---|---|
| tt | 40, 30 | -0.39, 0.26, 0.08 | -0.39, 0.24, -0.35 |
| ss_hot | 40, 30 | -0.18, 0.60, -0.17 | -0.09, 0.60, -0.69 |
| ff_cold | 40, 30 | -0.26, 0.18, 0.15 | -0.26, 0.17, -0.19 |
| ss_cold | 40, 30 | -0.57, 0.09, 0.39 | -0.57, 0.08, 0.13 |
| ff_hot_low | 40, 30 | 0.44, 0.91, -0.68 | 0.54, 0.91, -1.61 |
| tt | 13, 15 | -0.83, -0.39, -0.11 | -0.68, -0.26, -0.12 |
| ss_hot | 13, 15 | -0.83, -0.55, -0.42 | -0.61, -0.36, -0.49 |
| ff_cold | 13, 15 | -0.70, -0.34, -0.11 | -0.56, -0.21, -0.07 |
| tt | 80, 50 | 0.10, 1.08, -0.35 | -0.03, 0.92, -1.44 |
| ss_hot | 80, 50 | 0.45, 1.91, -0.79 | 0.45, 1.75, -1.95 |
| ff_cold | 80, 50 | 0.20, 0.76, -0.16 | 0.06, 0.62, -1.23 |

The single-sided figures (`mismatch_*_pct`) still read DN 2 to 10 % low, by the settling described above, and grow with the code and at ss_hot. They do not describe the pump in lock.

With the detector in place, the standing-error bench (`make offset`, schematic) gives -4.4 ps at tt, -21.1 ps at ss_hot and 1.3 ps at ff_cold, against 11, 2 and 16 ps before. With equal pulses the integral pump now puts -0.17 fC, -0.19 fC and 0.11 fC on C1 a period, and leakage stays under 0.01 fC.

## Remaining limits

At VDD - 0.45 V and the largest codes the PMOS output switch drops 120 to 150 mV (the integral pump's switch is 2 um wide), which squeezes the source cascodes. This is where the integral pump is worst. The bench reads -1.95 % at ss_hot (code 50), and the settled DC currents give -2.4 % there and -4.4 % at ff_hot_low. Everywhere else the DC currents agree with the overlap figures within about 1 %. A wider switch would change the switch charge that the gating was balanced for, so it was left as it is.

# Settling tail of the first closed loop

The lock row allows 100 ps of phase error over the last 20 of 60 reference cycles after a 2.3 ns start. Three settling runs were made at tt, each with the behavioural oscillator and divider and all other blocks on transistors (`benches/loop.py lock`, schematic).

| attempt | change | largest error, last 20 cycles | what the error trace showed |
|---|---|---|---|
| 1 | first cut | 92 ps | 37 % overshoot, then a flat -85 to -91 ps offset |
| 2 | VDD/2 made low-impedance (see the VDD/2 note) | 176 ps | 22 % overshoot, then a tail from -240 to -142 ps |
| 3 | pump dump nodes held at the output voltage | 178 ps | as attempt 2 |

The first attempt met the row only because the reset level carried each cycle's proportional step into the next, which acted as a second integrator and unwound the integral path quickly. With that fixed, the tail is set by the loop's low zero (beta_I / beta_P = 0.05) and by the pumps' net charge when UP and DN overlap, about -0.9 fC on the integral pump at tt, which alone holds a standing error of about -60 ps. A linear model of the loop with the measured carry-over on `vcp` gives 50 ps over the same window, so the offset charge is the part to remove. The fix is to match the pump switch edges to well under 0.3 fC at every corner, or to raise the pump currents and C1 and C2 together so that the same charge weighs less. The row stays open until then.

# Standing phase error of the first closed loop

The lock row allows 100 ps of phase error over the last 20 of 60 reference cycles after a 2.3 ns start. Four settling runs were made at tt, each with the behavioural oscillator and divider and all other blocks on transistors (`benches/loop.py lock`, schematic).

| attempt | change | largest error, last 20 cycles | what the error trace showed |
|---|---|---|---|
| 1 | first cut | 92 ps | 37 % overshoot, then a flat -85 to -91 ps |
| 2 | VDD/2 made low-impedance (see the VDD/2 note) | 176 ps | 22 % overshoot, then -240 ps easing to -142 ps |
| 3 | pump dump nodes held at the output voltage | 178 ps | as attempt 2 |
| 4 | attempt 3 run for 120 cycles | 129 ps | the error settles at -120 to -129 ps and stays there |

The first attempt met the row only because the reset level carried each cycle's proportional step into the next, which acted as a second integrator. The fourth run shows that what is left is not a slow tail but a standing error of about -125 ps (fb early). In lock the integral pump must deliver no net charge, so the error settles where I_I e cancels the pump's own charge when UP and DN overlap: about 1.8 fC toward UP at tt, against the 0.9 fC that the pump bench measured with 450 ps overlaps. A linear model of the loop with the measured carry-over on `vcp` leaves 50 ps over the same window without that charge. The fix is to match the pump switch edges to well under 0.5 fC at every corner, or to raise the pump currents and C1 and C2 together so that the same charge weighs less. The row stays open until then.

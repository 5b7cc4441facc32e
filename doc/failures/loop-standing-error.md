# Standing phase error of the first closed loop

The lock row allows 100 ps of phase error over the last 20 reference cycles of the settling run, which started 2.3 ns late and ran 60 cycles in the first four attempts and 80 in the fifth. Five settling runs were made at tt, each with the behavioural oscillator and divider and all other blocks on transistors (`benches/loop.py lock`, schematic).

| attempt | change | largest error, last 20 cycles | what the error trace showed |
|---|---|---|---|
| 1 | first cut | 92 ps | 37 % overshoot, then a flat -85 to -91 ps |
| 2 | VDD/2 made low-impedance (see the VDD/2 note) | 176 ps | 22 % overshoot, then -240 ps easing to -142 ps |
| 3 | pump dump nodes held at the output voltage | 178 ps | as attempt 2 |
| 4 | attempt 3 run for 120 cycles | 129 ps | the error settles at -120 to -129 ps and stays there |
| 5 | pump output switches driven alike (see the pump edge-skew note), 80 cycles | 36 ps | a tail from -100 ps at cycle 16 to -17 ps at cycle 80, no standing part |

The first attempt met the row only because the reset level carried each cycle's proportional step into the next, which acted as a second integrator. The fourth run shows that what is left is not a slow tail but a standing error of about -125 ps (fb early). In lock the integral pump must deliver no net charge, so the error settles where I_I e cancels the pump's own charge when UP and DN overlap: about 1.8 fC toward UP at tt, against the 0.9 fC that the pump bench measured with 450 ps overlaps. A linear model of the loop with the measured carry-over on `vcp` leaves 50 ps over the same window without that charge. The standing-error bench (`make offset`) then split the error at tt into its parts, with `vci` held at the lock point. The detector's own UP and DN widths differed by 7 ps and leakage onto C1 was under 0.01 fC a period, but the integral pump alone, fed equal pulses, took 1.64 fC a period off C1 (112 ps). The cause was the gating of the pump's output switches, described in the pump edge-skew note.

After the gating was repaired, the same bench predicts a standing error of 11 ps at tt, 2 ps at ss_hot and 16 ps at ff_cold, against a budget of 25 ps. The fifth settling run, 80 cycles long (`signoff sim signoff/pll.toml lock`, schematic), ends with 36 ps at tt, 31 ps at ss_hot and 19 ps at ff_cold over its last 20 cycles. What is left is the tail of the loop's slow pole, which the longer run leaves under 40 ps.

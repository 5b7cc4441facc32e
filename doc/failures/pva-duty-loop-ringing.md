# pva: duty loop rang for a microsecond after the preset

The first cut filtered the sensed duty with a 40 ns RC (100 kohm, 0.4 pF) and coupled the bias through 250 kohm, which with the 0.1 pF coupling capacitor gave a second pole at 25 ns. With the integrator crossover near 3 MHz the loop had about 25 degrees of phase margin. At tt with the stand-in ring the duty at `u` swung between 48.8 and 51.9 % with a period of about 300 ns and was still 0.3 % off after 700 ns, so the bench would have needed well over 1 us of settling per run.

The sense resistors are now 50 kohm (20 ns) and the bias resistor 100 kohm (10 ns with the coupling capacitor), which leaves the crossover unchanged and raises the margin to about 55 degrees. The duty settles within 0.1 % by about 300 ns after the preset at tt, so the bench measures from 520 ns on.

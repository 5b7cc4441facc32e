# noise: phase-noise plot hid the ring's flicker region

The phase-noise plot drew the free-running ring from the budget's own density, but its axis stopped at -60 dBc/Hz. The ring stood above that below about 12 kHz, and the part left in view fell by about 25 dB a decade, which reads as the 1/f² line of a ring without flicker.

## Cause

The budget's ring did hold the starving devices' flicker through K_I and the stages' flicker through the cycle mean of their sensitivity. At tt (model bench outside CI, extracted ring) it gave -57 dBc/Hz at 10 kHz, -84.5 at 100 kHz and -108.0 at 1 MHz, a 1/f³ bend below a few hundred kHz. Only the axis hid it.

## Repair

The plot now reaches -40 dBc/Hz and draws the starving devices' own noise through K_I, K_I² S_vci / (2 f²), beside the ring, with the noise transient's L(1 MHz) as a point. The model bench prints the same closed form at 100 kHz beside the budget's ring and stops if the ring lies below it.

# noise: phase-noise plot hid the ring's flicker region

The phase-noise plot drew the free-running ring from the budget's own density, but its axis stopped at -60 dBc/Hz. The ring stood above that below about 12 kHz, and the part left in view fell by about 25 dB a decade, which reads as the 1/f² line of a ring without flicker.

## Cause

The budget's ring did hold the starving devices' flicker through K_I and the stages' flicker through the cycle mean of their sensitivity. In the model bench at tt (`signoff sim signoff/pll.toml model --corner tt` on commit 6afd4ba, extracted ring) it gave -57.1 dBc/Hz at 10 kHz, -84.5 at 100 kHz and -107.9 at 1 MHz, so it falls by 27 dB a decade at low offsets. The starving devices alone through K_I give -58.4 and -85.9 dBc/Hz at 10 and 100 kHz, so their flicker sets the ring's noise there. Only the axis hid it.

## Repair

The plot now reaches -40 dBc/Hz and draws the starving devices' own noise through K_I, K_I² S_vci / (2 f²), beside the ring, with the noise transient's L(1 MHz) as a point. The model bench prints the same closed form at 100 kHz beside the budget's ring and stops if the ring lies below it.

# noise: ring settling and vvirt read as phase noise in the transient

The noise transient checks the budget's free-running ring at 1 MHz from the edge times of the extracted ring with seeded noise at tt. Two readouts of its first runs gave figures that were not phase noise.

## Cause

A single noisy run was read first. The same deck with every source at zero still moved its period by 0.55 ps over 400 cycles after a 40-cycle start, about 1 fs a cycle at its end, and the remainder after a cubic fit still reached 340 fs over 16 cycles, against about 700 fs from the noise. The ring's own slow settling after start-up swamped the walk that the noise adds.

With that taken out, a run of 500 cycles fitted over 2.5 to 200 MHz gave -106.0 dBc/Hz at 1 MHz, and over 2.5 to 50 MHz -108.0 dBc/Hz. Its density times f² stood about three times higher above 20 MHz than below, and in the later run of 800 cycles 1.6 dB higher above 25 MHz than from 5 to 25 MHz. A likely cause is `vvirt`: a stage's PMOS noise current speeds its own node at once and takes the same charge from `vvirt`, whose 5 pF gives it back to the ring only over a few nanoseconds, so the two cancel at low offsets and not above a few tens of MHz. The budget weights these devices by that low-offset difference.

## Repair

The transient now runs beside a quiet twin, the same deck with every source at zero and so the same breakpoints, and takes the difference of the two runs' crossings of the tap and the four stage nodes, rising and falling, averaged over each cycle. The 1/f² level is read from 2 to 25 MHz only, the upper end of the jitter band, as the mean of the density times f² over its bins. On the run of 500 cycles that gave -108.9 dBc/Hz. About 1.3 dB of scatter remains at 800 cycles, so each half of the run is printed beside the whole. In the model bench at tt on commit 6afd4ba (`signoff sim signoff/pll.toml model --corner tt`, extracted ring) the 800 cycles gave -107.3 dBc/Hz, with halves of -109.4 and -107.6, against the ISF estimate's -107.9 dBc/Hz.

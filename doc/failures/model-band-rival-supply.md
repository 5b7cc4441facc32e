# Model: the search kept a code whose supply sensitivity was not measured

In the clean-clone CI run of commit 7523f2f the `model` bench stopped at ff_cold at N = 8: "band code 5 has no supply sensitivity, and the supply moved". The bench had measured the supply sensitivity only in the code that it predicted the band search would keep, band 4.

## Cause

At ff_cold the 400 MHz target lies between band 4 (422 MHz at VDD/2, 1.055 above) and band 5 (363 MHz, 1.102 below). With the band search's near tie, which gives the slower code a margin of 26/25, band 5 ranks 1.060 against band 4's 1.055, half a percent apart. The bench ranks the table's frequencies, and the logic ranks whole counts, so one count took band 5.

## Fix

The bench now measures the supply sensitivity in every code whose rank lies within 3 % of the first code's (`rival_codes` in `benches/model.py`), so the model has it whichever code the logic keeps. The other corners' codes are not near such a rank, and they measure the same codes as before.

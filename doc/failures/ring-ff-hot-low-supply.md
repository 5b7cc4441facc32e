# Ring supply sensitivity at fast, hot and low supply

At the ff_hot_low crossing (ff, 1.71 V, 125 C) the VCO bench gave a supply sensitivity of 0.48 against 0.3 allowed, while tt gave 0.13, ss_hot 0.24 and ff_cold 0.12. At vci = VDD/2 the ring there ran at 0.8 of its band top (band 0 at 1303 MHz against 1615 MHz), so the virtual supply sat close to vdd and the integral device worked near its triode edge. Its current then followed vdd even though vci moves with the supply.

The starving pair now shares a degeneration resistor of n-diffusion, whose resistance rises with temperature and so holds back the current where the threshold is lowest. The stage inverters were widened from 32/16 um to 40/20 um, which keeps the virtual supply lower for the same current. The figure at ff_hot_low is now 0.28, with band 0 at 1040 MHz at VDD/2 against 1260 MHz at its top. It is the largest of the five corners, so a ring that runs faster at VDD/2 must be checked here first (a 0.65 kOhm resistor gave 0.33).

# Ring supply sensitivity at fast, hot and low supply

At the ff_hot_low crossing (ff, 1.71 V, 125 C) the VCO bench gives a supply sensitivity of 0.48 against 0.3 allowed, while tt gives 0.13, ss_hot 0.24 and ff_cold 0.12. At vci = VDD/2 the ring there runs at 0.8 of its band top (band 0 at 1303 MHz against 1615 MHz), so the virtual supply sits close to vdd and the integral device works near its triode edge. Its current then follows vdd even though vci moves with the supply.

This is not fixed yet. The likely fix is less starving current against the stage inverters (a narrower integral and proportional pair, or wider inverters), which keeps the pair in saturation at 1.71 V. It costs top frequency at ss_hot, where the band 0 top is 1171 MHz against the 800 MHz limit.

# VDD/2 kicked by the C2 resets

The first settling run at tt overshot a 2.3 ns start by 37 % and rang for 30 reference cycles, as if the integral path were four times stronger than designed. The pumps and the oscillator matched their benches. The cause was the reset level: each reset dumps the idle C2's last proportional step onto `vhalf`, which was a 2 x 100 kohm divider with 3.6 pF, so it recovered in about 180 ns. The reset level then carried the proportional history from cycle to cycle like a second integrator. The run-time divider is now 2 x 2.5 kohm of `res_high_po_1p41` with 11 pF to VDD, so a kick is under 7 % and decays within one reference period, at a cost of about 0.35 mA.

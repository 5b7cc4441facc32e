# bias: start-up device latched on at fast and cold corners

The first start-up device pulled `pb` into the resistor node `vr`. That also raised the gate of M1, which pulled `x` low, and the detector (gate on `vr`) then never released the start-up. At ff_cold and ff_passhigh the start-up node stayed at VDD and the unit current was 12 to 25 % off its value.

The start-up device now lifts `x` from VDD, and the detector senses `x`, which sits near 1.2 V once the reference runs. Lifting `x` only moves the loop toward its operating point, so the release is monotonic. The start-up node measured under 6 mV at all seven corners.

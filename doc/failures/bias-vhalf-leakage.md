# bias: precharge switch leakage moved vhalf when hot

With minimum-length precharge switches (PMOS 40 um wide), subthreshold leakage of the off PMOS at ff, 125 C flowed through the 2 kohm half into `vhalf`. Against the 50 kohm source impedance of the main divider this lifted `vhalf` by 27 mV at 1.71 V.

Both switches now have L = 0.3 um, with widths rescaled so that the precharge level stays within 15 mV of VDD/2. The offset with `pre` low is now under 5 mV at every corner.

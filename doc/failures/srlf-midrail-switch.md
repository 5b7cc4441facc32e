# srlf: reset switch off at mid-supply when slow and cold

## Cause

The first cut used `nfet_01v8` and `pfet_01v8` transmission gates (n 4 um, p 8 um, both at 0.15 um). Their sources sit at VDD/2, so at ss, -40 C and 1.71 V the NMOS sees 0.855 V of gate drive against a threshold raised by body effect, and the PMOS threshold is near 0.94 V. Both devices stay in weak inversion. In the phases testbench at ss_cold the idle C2 was still 98 mV from `vhalf` at the end of a 20 ns reset, and 125 mV after 10 ns, against the 1 mV required.

## Fix

Every switch in srlf is now `nfet_01v8_lvt` (L = 0.15 um) with `pfet_01v8_lvt` (L = 0.35 um). With reset devices of 8 um each, the same testbench gives 0.72 mV after 10 ns at ss_cold and 0.25 mV at tt.

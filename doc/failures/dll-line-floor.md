# DLL line: delay floor too near one period

The first line's cells had inner inverters of 8 um (pfet) and 4 um (nfet) and a
6 fF MIM on the inner node `mid` to balance the wire on `out`. At tt in band 0
the four cells needed 1.15 ns at full current, against 1.25 ns at 800 MHz, so
the 800 MHz lock sat at `vctl` of about 1.6 V, where the bias current no longer
follows the control. There the line moved about 0.2 ns/V, the pump's
per-compare gain was near 0.01, and 100 compares from the preset left the line
21 ps short. The line alone drew 0.57 mA at 800 MHz.

## Fix

The inner inverters are now 4 um and 3 um, and `mid` carries no MIM, since the
next inverter's gate on `mid` stands against the wire and buffer on `out`.
Open-loop runs of the line at 200 MHz at tt (schematic cells, vctl held) give
0.89 ns at the preset in band 0, and the 800 MHz lock lies near `vctl` = 1.0 V
with a slope of about 1.7 ns/V. The ratio of 4 to 3 was picked from a map of
the rising less falling delay of the four cells over vctl 0.7 to 1.5 V in each
band: a 2 um nfet left the falling edge up to 350 ps fast in bands 2 and 3, a
1 um one up to 700 ps, and a 4 um one left the rising edge up to 240 ps slow in
band 0.

The pump's current cells were raised from about 1/7 to one cell's current, so
the loop moves from the preset in about 60 compares at 800 MHz.

# DLL start bands: the check passed a band of 1.7 T

`dll_ctrl` started the band check in band 3 at every N, until the cells' bands
were known. At tt and N = 16 band 3 gives 2.05 ns at the preset, 1.64 T, where
`early` can no longer tell the line from one of 0.36 T, and the check kept
band 3 (`dll` bench, schematic). The loop would then have lengthened toward
three periods.

## Fix

`START_BAND` now holds, for each N, the slowest band that ff_cold needs, where
that band stays under 1.6 T at ss_cold. The line's four-cell delay at the
preset was taken from open-loop runs at each locked corner (schematic cells):
bands 0 to 3 read 0.67, 0.91, 1.17 and 1.44 ns at ff_cold and 1.30, 1.82, 2.40
and 3.00 ns at ss_cold. N = 8 to 10 start in band 3, N = 11 to 13 in band 2
and N = 14 to 16 in band 1. At ss_cold band 0 is 1.04 T at 800 MHz, so the
slow corners cannot reach the top of the range yet.

# DLL quarter error under mismatch

Eight mismatch samples at tt (`signoff sim signoff/dll.toml dll_mismatch
--corner tt`, schematic cells, three lock runs a sample at N = 8, 14 and 16)
put the strobe's quarter error between 1.6 and 7.2 degrees, against 5 degrees.
Sample 6 reads +7.2 degrees on rising edges at N = 8, +7.1 at N = 16 and +5.9
at N = 14, so the error scales with the period. That points at the slave's
starving currents against the master's (7 um2 nfet and 21 um2 pfet at 0.7 um)
rather than at its buffer, whose mismatch would be a fixed time. The duty
change from `dqs_in` to `dqs90` stays within 1.44 %, against 2 %.

## Attempts

| attempt | starving devices, nfet / pfet | nominal lock runs at tt | result |
|---|---|---|---|
| 1 | 20/1.4 and 60/1.4 (4 times the area, same W/L), diodes scaled alike | N = 16: preset 0.79 ns, lock at `vctl` 0.57 V not reached in 64 compares; N = 8: quarter error -10.7 degrees with the line locked | dropped |
| 2 | 14/1 and 42/1 (twice the area), diodes scaled alike | N = 16: settled, -0.7 degrees; N = 8: quarter error -6.2 degrees with the line locked | dropped |

Both larger devices move the slave away from the master with no mismatch at
all, most in band 2, because the larger rail capacitance under each starved
inverter shares more charge on a sharp input edge, which only the first cell
and the slave take from their buffers. The cells are back at 10/0.7 and
30/0.7. The row stands in `signoff/pending` with its figure. A third attempt
needs the slave's and the first cell's input edge made like the others', and
then the larger devices.

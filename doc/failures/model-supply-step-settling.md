# Model: supply sensitivity read before the ring settled

The model bench read each code's supply sensitivity from two points of its ring table, one at `vci` = `vcp` = VDD/2 and one with the supply and both controls 3 % higher, each taken over the whole run after 3 ns. The runs were as long as the rest of the table (12.5 ns for band 0), so a shorter first run moved the figure. At ss_cold a 10 ns first run in place of 12.5 ns moved the supply TIE from 81.9 to 72.6 ps in local `model` runs, and the error of the figure was not known.

## What was seen

A scratch run of the extracted ring at ss_cold, read in windows of 15 ns, showed the virtual supply settling for about 17 ns after the start. Over the first window band 0 read 0.249 and from the second window on 0.263 (low range), and high band 0 read 0.332 and then 0.336. Longer runs alone did not settle the figure. At the default reltol of 1e-3 the frequency of high band 0 at -40 C wandered by about 2e-4 from one 40 ns window to the next, a fifth of what the 3 % step moves it, and the sensitivity read 0.2958, 0.2869 and 0.2939 over runs of 40, 80 and 160 ns. At reltol 1e-4 it read 0.3058, 0.2921 and 0.2957, and at 1e-5 it read 0.2980, 0.2960 and 0.2965.

The same runs also showed that a single figure at VDD/2 does not describe a code that runs far from VDD/2. A part calibrated cold and heated keeps high band 0 and holds 800 MHz at `vci` = 1.08 V at ss_hot, where the ring's figure is near 0.3, while at VDD/2 it reads 0.73.

## Fix

A supply step is now a pair of runs of its own, read over the later half of each run, at reltol 1e-5. The first pair runs for 40 ns or 16 periods of the code, whichever is longer, and the second for twice that. The two must agree within 2 %, or the run doubles again, up to twice more, and the bench stops if they still differ. The model bench's log gives the run lengths and the largest gap between the two longest runs, and prints it as `supply_settle_gap_pct`.

The pairs are taken in the codes that the search keeps for N = 8 to 16, at the table's two `vci` points around each lock point, and the model's ring interpolates the sensitivity over `vci` as it does the frequency, holding it at the nearest measured point beyond them. At the slow end of `vci`, far from every lock point, the virtual supply settles over hundreds of nanoseconds (at ss_hot, band 0 at 1.26 V read 0.149, 0.153, 0.157 and 0.160 over runs of 47, 94, 188 and 377 ns), so the points are kept to where the loop runs. A code without a measured sensitivity stops the model if the supply moves while the ring runs in it.

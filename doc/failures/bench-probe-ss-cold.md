# Band probes too short at ss_cold

When `ss_cold` joined the locked corners, the `lock` and `duty` benches stopped in their band probes there, before any figure was measured. Both probes had fixed lengths that had been chosen at the faster corners.

## Cause

At `ss_cold` the extracted ring at `vci` = `vcp` = VDD/2 runs from 379 MHz in band 0 to 69 MHz in band 7, and 90 MHz in band 5. These figures come from the band probe of the `lock` bench's tuning, run at `ss_cold` through `benches/run_local.sh` on the extracted ring with the other blocks as schematics.

In the same run with the old probes, the tuning's 100 ns band run left band 7 with exactly the three edges that the frequency needs after the four it skips, and the next run, 40 ns of band 0 with `vci` at VDD - 0.45 V, stopped with "frequency: only 2 rising edges after skipping 4". The `duty` bench's 30 ns probe, run the same way at `ss_cold`, stopped with "frequency: only 2 rising edges" in band 5, because the last two thirds of the run hold only two periods there.

## Fix

Each probe now starts with a short run of every point and runs again only the points that gave too few edges. The rerun is sized from that point's own edges (the start-up before the first edge, then the periods needed at the period seen, with a 25 % margin) and is at least 1.5 times the run it follows. A run with fewer than two edges is run three times longer. A point that still gives too few edges after four runs, or would need more than 3 us, stops the bench with its controls named. The edges that a measurement needs were raised, not eased. The tuning still skips four edges and now counts six after them (three before), and the `duty` probe now needs six rises in the last two thirds of its run (three before). With three, in a first `ss_cold` run of two mismatch samples, the band 1 probe of one sample still held part of the ring's start-up and read 243 MHz against 235 MHz in its duty run, so the 100-cycle window of that run held only 99 periods and passed by one rise.

The tuning's first band run was cut from 100 ns to 30 ns, so the fast corners spend less time in it. At `ff_cold` only band 7 was run again (45 ns), the band, `vci`, K_I and K_P at lock came out as before, and the tuning took 171 s against 297 s with the old probes (`benches/run_local.sh`, extracted ring, both runs sharing the machine with other work). At `ss_cold` the tuning ran bands 1 to 7 again at 49 to 167 ns and band 0 with `vci` at VDD - 0.45 V at 72 ns, chose band 0 with `vci` = 0.621 V for 801.6 MHz, and took 286 s.

The `duty` bench at `ss_cold` then ran band 1 again for 45 ns and band 5 for 90 to 118 ns. In a run of two mismatch samples (`signoff sim signoff/pll.toml duty --corner ss_cold --samples 2`, extracted ring, amplifier as schematic) the `clkout` duty was 48.6 to 49.6 %.

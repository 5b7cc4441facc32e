# loop: proportional gain measured away from the lock point

With the degenerated ring (see the ring corner-spread note) the model bench gave a bandwidth of 2.01 MHz at ss_hot (N = 13) and 2.46 MHz at tt (N = 16), a zero of 0.25 and 0.21 of the bandwidth, and a lock time of 8.06 us at ss_hot (N = 14). Each of these misses the specification at one N while the next N sits well inside it (4.57 MHz at ss_hot, N = 14).

The ring's integral and proportional devices share one source node, tied to VDD by the degeneration resistor. When `vci` falls and the integral device takes more current, the node falls and the proportional device loses gate drive, so the ring's relative K_P runs from 0.07/V at `vci` = 0.45 V to 2.8/V at 1.35 V at tt. The logic measures the gain with `vci` precharged to VDD/2, but the loop runs at the lock-point `vci`. A band that reaches the target only below VDD/2 therefore locks with about half the β_P that the trim aimed at (β_P of 0.12 to 0.27 over N at ss_hot), with a low bandwidth, a high zero ratio and a slow settle. The first ring had the same trend over `vci`, but its lock points sat nearer VDD/2.

No change of G_P fits every N, because the spread of β_P over N (2.2:1 at ss_hot) is wider than the 2.5 to 5 MHz window allows. Two repairs were possible: a source resistor of its own for the proportional device, which makes K_P follow `vcp` alone, or a gain measurement made after the integral loop has brought `vci` near the lock point. The first was built.

## Repair

The proportional device now has a source resistor of its own (1.8 kOhm, three times the integral device's for a third of its width), so K_P follows `vcp` and no longer collapses when `vci` pulls the integral device's source down. Its relative K_P over `vci` runs from 0.19 to 2.5/V at tt, much as before, but the absolute K_P varies 2.5:1 over the whole usable range in place of 12.5:1, and by about ±15 % over the lock points that the band search can leave. On the extracted ring the model bench (`signoff sim signoff/pll.toml model`, extracted ring, other blocks schematic) gives a bandwidth of 2.57 to 3.49 MHz at ss_hot, 2.98 to 3.59 MHz at tt and 3.15 to 3.74 MHz at ff_cold, a zero of at most 0.135 of the bandwidth and a lock time of at most 7.86 us, so `bw_low`, `zero_position` and `lock_time` are met at all three corners.

G_P was left at 116. Raised to 134 for more margin on `bw_low`, it gave 3.48 to 4.31 MHz at tt and 3.72 to 4.30 MHz at ff_cold, but a lock time of 8.02 us at tt (N = 16), past the 8 us limit, so the trim constants stay as they were derived.

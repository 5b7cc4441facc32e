# Ring high current range: first sizes

At ss_cold (ss, 1.71 V, -40 C) the ring's fastest band at `vci` = `vcp` = VDD/2 ran 379 MHz, so the band search could not find a band for N of 11 and above. The ring therefore gained a high current range: a second integral and proportional pair in each stage, with its own n-diffusion source resistors, switched to `vdd` by a low-threshold PMOS when `range` is high. The pair was first sized as a scaled copy of the low range pair at L = 0.7 um, and the search was to set the range whenever the fastest low band counts below the target.

## What was seen

The runs below are scratch decks of the extracted low-range ring (the drawing before the high range) with the new devices added as schematic devices beside it, loaded by the pva as in the loop, at `vci` = `vcp` = VDD/2. "Scale" gives the pair's width and its resistors' conductance relative to the low range pair.

| pair | scale W / conductance | ss_cold band 0, MHz | ss_hot band 0, MHz | supply sensitivity |
|---|---|---|---|---|
| L = 0.7 um | 1 / 1 | 600 | | |
| L = 0.7 um | 1.5 / 1.5 | 678 | 1073 | 0.30 at ss_cold, 0.79 at ss_hot |
| L = 0.7 um | 2 / 2 | 744 | 1122 | 0.31 at ss_cold, 0.92 at ss_hot |
| L = 0.7 um | 2.5 / 0.75 | 695 | | 0.90 at ff_hot_low (1445 MHz) |
| L = 0.7 um | 1.5 / 0.5 | 602 | | 0.77 at ff_hot_low (1359 MHz) |
| L = 0.35 um | 1 / 2 | 1027 | 1184 | 1.07 at ss_hot |
| L = 0.35 um | 0.5 / 1 | 807 | | 0.41 in band 0 and 0.53 in band 7 at ss_cold |
| L = 0.5 um | 0.71 / 1 | 649 | | 0.33 in band 0 and 0.27 in band 7 at ss_cold |
| L = 0.5 um | 1 / 1 | 691 | | 0.34 in band 0 and 0.38 in band 7 at ss_cold |
| L = 0.5 um | 1 / 1.5 | 720 | | 0.37 in band 0 and 0.48 in band 7 at ss_cold |

Two faults showed up. First, the high range is strongly supply-sensitive wherever the ring is already fast: the extra current lifts the virtual supply until the starving devices leave saturation, so at ss_hot and ff_hot_low the sensitivity reaches 0.8 to 1.1, against 0.15 and 0.34 in the low range. At ss_hot the fastest low band runs about 700 MHz, so a search that takes the high range whenever band 0 counts below the target would have run N = 15 and 16 there in the high range. Second, the proportional device of the pair loads `vcp` even while the range is off, because its source floats behind the open switch and its channel stays formed. The first drawing (the pair at L = 0.7 um and twice the low range width) raised the capacitance that the ring and the amplifier put on `vcp` from 0.19 pF to 0.50 pF at tt with the range off, and to 0.67 pF with it on (small-signal analysis of the extracted rings at their operating point). Beside the 0.94 pF C2 that would raise the share of each proportional step that the `vcp` node carries into the next cycle at every corner. At L = 0.35 um the pair's supply sensitivity at ss_cold passes 0.45 in the slow bands, because the short device's current follows its drain voltage.

## Fix

The search takes the high range only where the fastest low band falls short of the target by more than the band tolerance (4/3), that is, only where the low range alone would end in `cal_error`. At the locked corners this happens at ss_cold alone, for N of 11 and above. The pair is drawn as the low range pair at L = 0.5 um (W 42 um and 14 um in 7 um fingers, with the same 0.6 and 1.8 kOhm resistors), which keeps its gate area on `vcp` under three quarters of the low range device's and its supply sensitivity at ss_cold at about 0.35 to 0.4 in the scratch decks, with 691 MHz in band 0 of the high range and a first step of 1.58 there. The `vco` bench gives the drawn ring's figures in both ranges. The supply sensitivity of the high range at the hot corners, where the search never takes it, stays above 0.45 and is listed as open.

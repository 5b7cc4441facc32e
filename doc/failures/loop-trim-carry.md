# loop: trim constants left out the vcp node's carry

The first trim constants of `pll_ctrl` (G_P = 178, G_I = 78) were worked out with the held C2 and the `vcp` node's capacitance as one charge store for one reference period. In the model fitted to the first ring (model bench at tt, ss_hot and ff_cold, schematic blocks) the closed-loop bandwidth came out 5.8 to 7.8 MHz against the specification's 5 MHz.

The `vcp` node holds about 0.42 pF of ring gates, pump drains and wire beside the 0.91 pF C2. When the next C2 is switched in, the node shares its voltage with it, so a = C_node / (C2 + C_node), about 0.31, of each proportional step is carried into the following cycles. The proportional path then acts (h + a/(1 - a))/h, about 1.52 times, stronger than the trim assumed. A discrete loop with that carry matches the model's bandwidth within 1 %.

G_P and G_I now carry the factor: G_P = 116 and G_I = 50. On the first ring the model then gave 3.60 to 4.59 MHz at tt, 2.56 to 4.47 MHz at ss_hot and 3.76 to 5.27 MHz at ff_cold, with ff_cold at N = 8 on a code step (`ip` = 13, one code is about 8 % of β_P there). The lock bench's own codes take the same factor from its measured capacitances.

# PFD delay chain of dlygate4sd3_1 stops at the slow corner

The first delay chain for `up` and `dn` was a string of `sky130_fd_sc_hd__dlygate4sd3_1` cells. At tt it gave about 0.38 ns a stage, but every run at the ss corner (ss_cold and ss_hot alike) aborted before the transient with a fatal BSIM4 parameter check. The cell's slow middle stage uses `pfet_01v8_hvt` at W = 0.42 um and L = 0.5 um, and the PDK's ss model bin for that size has a negative `dsub` and `pclm`. A lone device of that size fails the same way at ss, while the other `pfet_01v8_hvt` sizes used by the kit's delay cells (W = 0.82 um at L = 0.5 um, and every size at L = 0.15 to 0.25 um) load normally.

The cell also swallowed pulses under about 400 ps at tt, which is close to the reset pulse at zero phase error.

The chain was rebuilt from `sky130_fd_sc_hd__clkdlybuf4s25_1`, six stages, an `inv_1`, six more stages and a second `inv_1`. Its edges are symmetric, and the inverted half cancels the remaining pulse shrink of the first half, so the zero-error pulse reaches the pumps within about 40 ps of its width at the flip-flops. The 1 ns delay of the `wide` detector uses `clkdlybuf4s50_1`, whose long-channel device is 0.82 um wide and loads at every corner. Any other block that uses `dlygate4sd3_1` cannot be simulated at ss.

# DLL pump: switching kicks on vn

With its current cells raised to about a cell's current, the pump's up and dn
cells (nfet W/L 16/2, gates on `vn`) kicked `vn` by 24 mV at every compare,
when their source switches closed. At tt and N = 8 (`benches/dll.py` lock
run, band 2, run outside signoff) `dqs90` less `dqs_in` alternated between
653 and 622 ps on successive rising edges, which read as a quarter error of
4 degrees on one edge, and `vctl` carried a 20 mV sawtooth at the compare rate.

## Fix

`dbias` has a third diode for the pump (`vq`, M11 and M12, 0.5 pF of MIM), fed
by its own copy of the control current, and the pump's cells and keep-alive
hang on `vq` only. `vn` and `vp` now carry the cells' own kicks alone. In the
same run the quarter error of both edges reads within 0.4 degrees and the
`vctl` sawtooth is 10 mV.

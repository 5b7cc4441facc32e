# logic: setup misses at 3.3 ns in the stock flow

The first runs of `pll_ctrl` through the stock flow (`flow/run.sh`, sky130hd, slow corner ss_100C_1v60 with a 5 % derate and 0.2 ns of setup uncertainty) missed setup in every fast domain.

| run | change | worst setup slack at the slow corner, ns |
|---|---|---|
| first | stock synthesis | `fb` -0.86, `fbq` -0.77, `clk_ref` 0.14 |
| second | adders left to ABC (`ADDER_MAP_FILE` empty) | `fb` -0.76, `clk_ref` 1 to 3.6 |
| third | every module above 50 NAND2 equivalents mapped on its own (`SYNTH_HIERARCHICAL`) | `fb` -0.03 to -0.08 over several runs |
| fourth | reference-loss monitor with its limit registered | `fb` -0.008 |
| fifth | monitor counting down to zero | `fb` -0.146 |
| sixth | monitor judging a registered "count moved" flag | `fb` -0.372 |
| seventh | the edges left as a one-hot shift register | `fb` 0.203 |

The kit's adder map builds ripple chains of half and full adders, which missed the 3.3 ns counters and the trim divider's cycle. Flat, ABC shaped the whole logic around the divider's long path and left the short `fb` paths deep.

The last misses were all in the reference-loss monitor. Its trip compared a 5-bit idle count with a limit picked by a multiplexer from the synchronised `closed` flag. Registering the limit left the 5-bit compare itself in the path. Counting down and testing for zero moved the critical path to the test of whether the Gray reference count had moved, which selects the counter's load. With that test registered, the zero test of the 5-bit count came out of synthesis as two `or4_4` in series, 2.1 ns at the slow corner.

## Repair

The monitor now registers whether the count, the arm or the closed flag moved, and loads the edges left from that flag as a one-hot pattern, decoded from the limit an edge ahead. It shifts the pattern down on every edge without a move and trips when the lowest bit is set, so no compare lies in front of any of its registers. It therefore judges each `fb` edge one edge late, and both limits are one less (N + 1 while calibrating, MISS_CLOSED = 2 once closed), so a stopped reference trips it on the same edge as before: the logic bench's `ref_stop` case still sees the drop after 6 `fb` edges. A trip now ignores the last sample of the count, which leaves the margin against a false trip as it was, because the count looks still only over a multiple of eight reference cycles.

The seventh run (`FLOW_CORES=6 flow/run.sh`, read by `benches/flow.py --read`) met every flow row: no route violation, setup slack 0.203 ns and hold slack 0.252 ns at the slow corner, 1.713 and 0.084 ns at the fast corner. The logic bench passed with the monitor in each of its forms above.

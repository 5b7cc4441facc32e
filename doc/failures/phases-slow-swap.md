# phases: swap finished too late after ref

## Cause

The first cut toggled a kit `dfxbp_1` and built the gaps from two cross-coupled NOR gates, each followed by two inverters, with each NOR fed back from the other select output. The flip-flop alone took about 300 ps from `ref`, and the rising select crossed 90 % of the supply 720 ps after `ref` at tt, well past the 0.5 ns that the UP/DN delay assumes. A second cut with the NOR gates driving the outputs directly was no faster, because the series PMOS of a NOR rises slowly into the switch gates.

## Fix

The toggle is now a TSPC flip-flop whose inverted output drives the output NAND gates directly, about 90 ps after `ref`. Each output is a NAND followed by an `inv_8`, and each NAND waits for the other output's driver input through two inverters, which sets the gap. The swap, counted to the last switch gate at 90 % of its swing, finishes near 510 ps after `ref` at tt.

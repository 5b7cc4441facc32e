# loop: a supply step in lock stopped the clock

The model bench's supply-step case steps the supply by 90 mV in lock, inside 1.71 to 1.89 V (up at tt, ss_hot and ss_cold, down at ff_cold), holds it for 150 reference cycles and steps it back, at N = 8 and 16, with the reset level following the supply. It traces `ref`, `fb` and `clkout` throughout and counts each fall of `oe` and each restart of the calibration after the first lock.

## First attempt

On the logic and detector as they were, at tt (`benches/run_local.sh tt python3 benches/loop.py model`, extracted ring, other blocks schematic, 11 pF on the VDD/2 node), lock dropped 150 ns after the step at both N. The sequencer dropped `oe` and, with `auto_relock` set, went back through precharge, so `clkout` stopped for the whole calibration, and it restarted twice more in the run. The detector's limit (1.85 ns at tt, driven from `lock`) also cut the loop's correction, and the phase error ran past half a reference period before the restart. With the limit set to 100 ns in a copy of the parameter file, the same runs showed the error growing to 2.55 ns at N = 16 and 2.10 ns at N = 8 within nine cycles of the step, which is what the limit had to clear.

## Repair

The sequencer now rides through a passing loss of lock. Four cycles of `wide` in lock, while every slip window still counts 16, set `lost` and drop `lock` but keep the loop closed and `oe` high (state `RIDE`). Only a slip, a loss that outlasts the relock window with `auto_relock` set, or a band write stops the clock. `lim` is a new output of `pll_ctrl`, high in `LOCKED` and `RIDE`, so the detector's limit stays on through the ride-through. The limit's capacitors grew from 9 x 9 to 15 x 15 um (the pulse-limit note), so the limit ends a pulse only after 1.3 times the largest step error or more. The model's host sequence writes `CTRL` with the relock window at its reset value of 256 cycles.

## Outcome

Outside CI, on this version with 14.5 x 14.5 um capacitors at tt, ss_hot and ff_cold and 15 x 15 um at ss_cold (model bench at each corner), `oe` never fell, no calibration restarted and no `clkout` pulse was missing. Lock dropped and returned twice in every run, once at each edge of the step. The largest phase error over N = 8 and 16 was 2.20 ns at tt, 1.77 ns at ss_hot, 2.03 ns at ff_cold and 5.45 ns at ss_cold, where N = 8 runs in the low range with K_P at its highest. The limit over that error was 2.13, 4.01, 1.65 and 1.42. A reference loss inside a ride-through (the reference stepped 5 ns, stopped two cycles after `lock` fell) held the `fb` period within 0.49 %, 0.46 %, 0.63 % and 0.56 % after 5 us, against 0.32 %, 0.45 %, 0.26 % and 0.32 % for a loss in lock. The CI figures are the rows `step_oe_drops` and `limit_over_step`, with `ref_loss_hold` taking the worse of both losses.

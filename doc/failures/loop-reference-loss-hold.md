# loop: frequency not held after a reference loss

When the reference stopped in lock, the monitor tripped on the third `fb` edge and forced `pfd_en` low, but the phases move only on reference edges. The held C2 therefore kept the level that DN had driven it to, and in the model at tt the `fb` period read 23.6 ns in place of 20 ns 5 us after the reference stopped (N = 16). The integral pump added to it, because DN was on from the first missing reference edge until the trip, three or four periods, which moves `vci` by about 16 mV, 3 % of 800 MHz at the built codes. `oe` was low by then, so no wrong clock left the IP, but the relock started far off.

## Repair

The monitor's flag leaves the logic as `hold` and closes both reset drivers of `phases` through a stacked NMOS and a small PMOS on each (`ra` and `rb` are now NAND gates of the old drive and the inverse of `hold`). The held C2 and `vcp` go to VDD/2 without a reference edge. In the `phases` block deck, with `vcp` 145 to 162 mV above VDD/2 and the reference stopped, `hold` brings it within 5 mV of VDD/2 in 2.0 ns at tt, 3.3 ns at ss_hot and 5.1 ns at ss_cold, and within 0.08 mV at the end of the run.

The detector ends the charge before the trip. While `lim` (the logic's `lock`) is high, an RC at each output, driven from the delay line by its own inverter, charges past an inverter's threshold and an `o21a_2` ends the pump pulse. The flip-flops keep their state, so a late reference edge never starts a pulse of the wrong sign, and a missing reference gives one pulse of the limit's length in place of DN held on.

The first RC used a 12 kohm `res_xhigh_po_0p35` of 2 um. In the model bench's `front` deck (detector, pumps, filter, phases and bias) the operating point then failed at all four corners, at ss_hot and ff_cold with "out of range for ^" in the resistor's voltage-coefficient expression during gmin stepping, and ngspice fell back to the transient op, which drops the deck's `.ic`. With an ideal 12 kohm resistor in its place the same deck converged by dynamic gmin stepping, as it did before the change. A linear `res_generic_po` (9.6 kohm, 0.4 x 80 um) into 9 x 9 um of MIM replaced it. A 3.3 kohm version loaded the delay line's last inverter so much that a short pulse reached only 0.59 V there, so the RC now has a driver of its own.

The model carries both paths (`pfd_limit_ns` from a deck of its own in the model bench, `hold` in `phases` and `srlf`). The model bench runs the case at every corner: N = 16 with the integral pump 1.25 times its trimmed current, the reference stopped in lock for 5 us, and the relock once it returns. The model's own host sequence first wrote `CTRL` with auto_relock clear, so the sequencer parked after the reference came back and the run timed out. It now writes auto_relock set, as the register's reset value has it.

## Outcome

In the CI run of commit fd5c481 (model bench, extracted ring, other blocks schematic) the `fb` period 5 us after the reference stopped was within 0.29 %, 0.38 %, 0.25 % and 0.24 % of the locked 20 ns at tt, ss_hot, ff_cold and ss_cold, and the loop locked again 4.70, 5.08, 4.59 and 5.31 us after the reference returned. These figures are the rows `ref_loss_hold` (at most 2 %) and `ref_loss_relock` (at most 8 us) of `signoff/pll.toml`. In the logic bench's `ref_stop` case the monitor still drops `lock` 6 `fb` edges after the last reference edge.

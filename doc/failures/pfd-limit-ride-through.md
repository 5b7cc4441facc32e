# PFD pulse limit clipped the loop's own corrections

While `lim` is high, each detector output has an RC that starts to charge when the delayed pulse starts. An inverter senses the RC node, and once it passes the inverter's threshold the output `o21a_2` ends the pump pulse. The flip-flops keep their state, so the pulse is not restarted. A 9 x 9 um MIM capacitor behind the 0.4 x 80 um `res_generic_po` ended a pulse after 1.35 ns at ff_cold and 3.07 ns at ss_cold.

`lim` is now high in the whole locked state, and it stays high while the loop rides through a passing loss of lock after a 90 mV supply step, with the clock running. The limit had been sized for a reference loss alone, so it also acted on the loop's own error after such a step and would cut short the pulses that correct it. The limit only has to bound the charge until the reference-loss monitor trips, about three reference periods, so it can be more than twice as long.

## Repair

Both capacitors were first made 14.5 x 14.5 um (429 fF at tt against 167 fF). The resistor and the driving `inv_1` are unchanged, so the charging current and the load on the delay line stay as they were. A longer resistor was tried first and scaled the limit far less than in proportion, because the driver's own output resistance is comparable to the resistor at the slow corners. With 0.4 x 190 um the limit grew only from 1.35 to 2.28 ns at ff_cold and from 3.07 to 5.01 ns at ss_cold. At ss_cold the driver's output sits at 0.96 V of 1.71 V at the start of the charge. A larger capacitor scales the whole time constant, driver included.

The block deck now holds the error at the flip-flops for 12 ns, longer than the limit at every corner, so the limit and not the error ends the pulse. The enable comes back at 452 ns, after the reference edge at 450 ns, so the first pulse of the limited run is a DN pulse. `limit_up_ns` and `limit_dn_ns` are the first limited pulse of each sign, which starts from a discharged RC as in a reference loss. The deck also checks that every limited pulse ends once, with no runt before the next pulse (`limit_clean`).

## Outcome

The figures come from the `pfd` block deck (`benches/pfd.sp`) run outside CI on the schematic netlist at each corner. "Before" is the old deck with its 4 ns error on the old capacitor. "Before, 12 ns" is the new deck on the old capacitor.

| figure, ns | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| limit before, UP / DN | 1.938 / 1.938 | 2.924 / 2.924 | 1.350 / 1.350 | 3.066 / 3.066 |
| limit before, 12 ns, UP / DN | 1.940 / 1.940 | 2.955 / 2.957 | 1.350 / 1.350 | 3.080 / 3.081 |
| limit after, UP / DN | 4.666 / 4.681 | 7.017 / 7.098 | 3.327 / 3.329 | 7.190 / 7.241 |
| next 12 ns pulse after, UP / DN | 2.838 / 2.842 | 3.157 / 3.180 | 2.593 / 2.594 | 3.807 / 3.821 |
| limit with 15 x 15 um, UP / DN | 4.970 / 4.989 | 7.468 / 7.563 | 3.549 / 3.552 | 7.638 / 7.699 |
| next 12 ns pulse with 15 x 15 um, UP / DN | 2.880 / 2.886 | 3.257 / 3.286 | 2.664 / 2.665 | 3.913 / 3.931 |

The limit must be at least 3.2 ns at ff_cold and at most about 8 ns at ss_hot and ss_cold. With 14.5 x 14.5 um the model bench at ss_cold (outside CI, `benches/run_local.sh ss_cold python3 benches/loop.py model`) read a limit of 7.26 ns against a largest supply-step error of 5.45 ns at N = 8, a ratio of 1.33 against the 1.3 that the `limit_over_step` row asks. That is too little margin for a figure that moves with every block fit, so both capacitors grew to 15 x 15 um, 7 % more. Every limited pulse ended cleanly at the four corners. The detector delay (2.442 ns at tt) did not move, and the minimum pulse at tt went from 492.02 to 491.98 ps. With `lim` low, the 2 ns and 4 ns error pulses at tt are up to 9 ps shorter than before, because the RC no longer passes the threshold during them and the second input of the `o21a_2` stays high at the pulse end. The cell's power over the enabled cycles rose from 0.115 to 0.119 mW at tt.

Note that the RC discharges through the same resistor, so a second long error soon after the first meets a partly charged capacitor. With the 12 ns error repeated 20 ns later, the RC has about 7.5 ns to discharge, and the second pulse ends after 2.6 to 3.8 ns (last row). In a reference loss DN is held on and there is only one limited pulse. Shorter errors leave little behind. In a run of the same cell with three 4 ns errors ahead of a 12 ns one, the RC started each pulse at 4 % of the supply at tt and 7 % at ss_cold, and the 12 ns error was ended 0.2 ns (tt) and 0.5 ns (ss_cold) sooner than from a discharged RC.

# loop: supply TIE with the reset level following the supply

The model's filter reset the idle C2 to a fixed VDD/2, so supply ripple reached the model's loop only through the ring's measured supply sensitivity. In the circuit the reset level comes from the VDD/2 divider in `bias`, while C1 and both C2 are tied to VDD. Against VDD the reset level therefore moves by half of a slow supply change, and the held C2 carries that onto the proportional devices' gates every cycle. The `vhalf` deck (bias and filter, one C2 in reset, 1 V of AC on the supply) reads the drop of the reset level against VDD at 0.500 at DC and, with the first 11 pF to VDD, 0.364 at 10 MHz at tt, 0.311 at ss_hot, 0.410 at ff_cold and 0.326 at ss_cold.

## First attempt: the model alone

The filter now resets the idle C2 to VDD/2 less a one-pole drop, fitted at each corner to the deck's figures at DC and 10 MHz (`vhalf_supply_dc`, `vhalf_supply_tau_ns`). With nothing else changed, the model bench (`benches/run_local.sh CORNER python3 benches/loop.py model`, extracted ring, other blocks schematic) read a supply TIE of up to 83.2 ps at tt (N = 15) against 35.3 ps or less before, and up to 185.5 ps at ss_cold (N = 11) against 80.7 ps, past the 150 ps of the specification. At ss_cold K_P is 714 MHz/V, so the 6.5 mV of ripple left on the reset level moved the ring by about as much as its own supply sensitivity did.

## Repair

The drop at 10 MHz falls as the node's time constant grows, while its DC value stays at one half. A C2 reset kick shares the C2's step with the node's capacitance and decays through the divider's resistance, so what it carries into later cycles goes as C2 R / T and does not depend on the capacitance. The capacitance to VDD therefore grew from 11 to 32 pF (6 to 18 units of 30 x 30 um MIM) with the divider unchanged. Before the schematic changed, the model alone was run at ss_cold with the time constant scaled by three and by four (parameter file edited, same blocks): 76.2 and 69.0 ps at N = 11, 72.9 and 73.0 ps at N = 16.

## Outcome

With 32 pF the `vhalf` deck reads a drop of 0.175 at tt, 0.135 at ss_hot, 0.225 at ff_cold and 0.145 at ss_cold at 10 MHz, and time constants of 42.5, 56.8, 31.5 and 52.4 ns. The model bench, run at each corner outside CI on this version, gave the largest supply TIE over N = 8 to 16 as 35.3 ps at tt, 32.2 ps at ss_hot, 39.9 ps at ff_cold and 78.7 ps at ss_cold. The same figures in CI are the `supply_tie` row.

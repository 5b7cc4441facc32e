# PFD ramp delay line remembers the pulse width

A 2.5 ns line for `up` and `dn` was tried as one stretch stage and one shrink stage, each a long-channel inverter charging a MIM node (about 20 fF) with a slow ramp, followed by a sharpening inverter and an output driver. The stretch node delays the falling edge of the pulse and the shrink node delays the rising edge, so pulses of 300 ps pass a line whose stages are each slower than the pulse.

The line fails linearity. The shrink node switches only one pulse width before the stretch node, and each slow ramp stays inside its receiver's transition region for 300 to 500 ps. For pulses up to about 1.5 ns the two transitions overlap, and the switching of one node is coupled through the gate-drain capacitance of the next stage into the other, so the trailing-edge delay moves by 15 to 40 ps with the pulse width at tt. Keepers on both slow nodes (a single device each, gated from the following inverter) removed the unfinished-ramp error but not the coupling. Once the two edge delays are balanced, pulses under 450 ps are swallowed.

A line of this kind must end each slow ramp well inside the shortest pulse (about 350 ps at ff_cold). That needs either regenerative stages with enough gain to switch in under 100 ps or at least two stretch and shrink pairs, so a line costs 16 to 20 transistors rather than 8 to 10. Note that the four `dfrtp_1` flip-flops, the reset gates and the `or2_1` of the cell already flatten to 144 transistors.

# spur: the bench's start left the loop unsettled at ss_cold

The spur bench runs the detector, pumps, filter, phases and bias on transistors with the behavioural oscillator, from a preset state near its standing error, for 14 reference cycles. It reads the tones from the last 8. Its first version failed at ss_cold in two of eight mismatch samples (`signoff sim signoff/pll.toml spur`, outside CI).

## Cause

Sample 2 did not settle. The open-loop run, which finds the standing error, read a net charge into C1 of about 9 fC a cycle that fell by 7 % each cycle. That is no steady mismatch. With `vcp` preset, the operating point left the proportional pump's dump follower stuck near the supply (`hold_p` at 1.46 V against 0.855 V on `vcp`). Each pulse then shared the dump node's charge with the output, and the follower took about 300 ns to recover. The estimate of +960 ps put the loop far from its standing error, and the phase error still swept 62 ps over the window. With `hold_p` and `hold_i` preset to their outputs' levels, the net charge is a steady 10 to 20 uV a cycle on C1.

Sample 6 stopped in the ring's first band probe. During ngspice's dynamic gmin stepping a resistor body in the amplifier went out of range (`Error: ... out of range for ^`). True gmin stepping then completed, but every bench stopped on any `Error:` in its log.

The default `reltol` let Newton stop within about 1 mV on `vcp`. At ss_cold that walked the phase error by up to 10 ps a cycle and moved the fref/2 tone by about 10 dB with the time step.

## Repair

The spur decks preset both dump nodes (`hold_p` at the VDD/2 node's level, `hold_i` at `vci`) and run at `reltol` = 1e-4, which agrees with 1e-5 within 0.3 dB. `loop.run_deck` lets an out-of-range error pass only inside an operating-point search that failed before a later search completed, and still stops on every other error. The bench fails when the phase error's cycle-pair means span more than 10 ps or a tone moves more than 1 dB between the window's halves.

## Outcome

In local runs (`SEED=N benches/run_local.sh CORNER python3 benches/spur.py`, extracted ring, other blocks schematic) sample 2 at ss_cold reads -52.4 dBc with a standing error of -72 ps, sample 6 reads -51.9 dBc, and sample 1 at tt reads -50.6 dBc, against -50.5 dBc before the presets. In the CI run of commit 1e1f1cf the same samples read -52.37 dBc (ss_cold, sample 2) and -51.85 dBc (ss_cold, sample 6), and all 32 samples were measured. Note that the dump follower's slow recovery from a stuck start is a property of the pump, not of the bench. No bench has shown the follower stuck outside this operating point with `vcp` preset, and no run has looked for it in the sequencer's power-up.

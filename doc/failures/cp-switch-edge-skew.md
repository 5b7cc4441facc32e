# cp: output switches saw edges of different speed

Fed equal 0.5 ns UP and DN pulses from matched kit buffers, with `vci` held at the lock point, the integral pump took 1.64 fC a period off C1 at tt (`benches/offset.py`, schematic). That is 112 ps of standing error at I_I = 14.6 uA, nearly all of the loop's -109 ps. The charge came at the end of each pulse, as a spike of about -16 uA for 70 ps, which is the UP switch conducting alone after DN had stopped.

Each pump gated UP and DN with a nor2-sized NOR, followed by an inverter and a pass gate that were meant to give complementary signals of equal delay. The NMOS output switch (UP) was driven by the inverter and the PMOS output switch (DN) by the pass gate. The NOR's rising output is slow because of its two series PMOS devices. The pass gate copied that slow edge to the PMOS switch, which turned off as soon as its gate passed about 0.5 V. The inverter only began to switch the NMOS near its own threshold and then gave a fast edge, so UP ended about 75 ps after DN on every cycle.

The first repair put an inverter behind each NOR so that both branches of the pair saw a fast edge, but left UP's output switch on the pass gate and DN's on the inverter. The net charge changed sign, to +1.16 fC (+80 ps), now mostly at the start of the pulse.

In the final gating every output switch is driven by the inverter of its pair and every dump switch by the pass gate, from a sharpened copy of UP or DN. UP needs one more inverter than DN for the polarity of its NMOS switch. That stage delays the whole UP pulse and leaves its width unchanged. With equal pulses the integral pump now puts +0.05 fC (3 ps) on C1 at tt, +0.21 fC (11 ps) at ss_hot and +0.31 fC (25 ps) at ff_cold. With the detector in place the standing error is 11, 2 and 16 ps at tt, ss_hot and ff_cold.

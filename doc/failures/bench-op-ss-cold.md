# Operating point lost at ss_cold

When `ss_cold` joined the locked corners, the decks that hold the pumps and the filter lost their DC operating point there. Dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and ngspice fell back to its transient op, which ignores `.ic`. The lock bench's placement run then started with `vci` at 1.426 V and `vcp` at 1.154 V instead of the preset 0.621 V and 0.855 V, the behavioural oscillator sat at its floor, and the bench stopped with "settle_place: no fb edge after 60 ns". The transistor run and the model bench's `front` and `pulses` decks took the same fallback. The other three corners found their operating points.

## Cause

The fault lies in the linear solver that this ngspice build uses by default (Sparse 1.3), not in the circuit. With `set ngdebug`, a copy of the model bench's `pulses` deck at ss_cold showed dynamic gmin stepping succeed down to a diagonal gmin of 1e-12 S and then fail in its last step, the Newton solve with no diagonal gmin. At ss, 1.71 V and -40 C the off pump switches leak 1e-27 A or less (3.5e-27 A in the integral pump's PMOS switch M109 at 0.56 V), which most likely leaves that last matrix too ill-conditioned for Sparse's pivoting. KLU solves the same step.

The operating point itself exists and is unique.

- The lock bench's placement deck at ss_cold (schematic blocks, behavioural oscillator, codes ip 41 and ii 17) finds it with KLU, with `vci` and `vcp` at their presets.
- In a copy of the `pulses` deck at ss_cold with the ring load removed and the phase lines held by sources, Sparse finds it with a diagonal shunt (`gshunt`) of 1e-16 S or more on every node, but not with 1e-20 S. The node voltages with 1e-12 S and with 1e-9 S differ by less than 1 mV, so no node is held by the shunt. A 1e-16 S resistor from the bench's own `vcp_hold` node to ground alone also made Sparse converge there.
- Whether Sparse fails depends on the codes and on bench nodes that do not bear on the pumps. In the `pulses` deck at ss_cold it fell back for 16 of 25 code pairs (ip 1, 8, 41, 64 and 127 against ii 1, 8, 17, 30 and 63), with no pattern in the codes.

The transient op drops the presets, as the table shows for the placement deck at ss_cold run to 20 ps (schematic blocks, behavioural oscillator, ip 41, ii 17, `vci` preset to 0.621 V).

| node | transient op (Sparse) | operating point (KLU) |
|---|---|---|
| `vci` | 1.426 V | 0.621 V |
| `vcp` | 1.154 V | 0.855 V |
| `hold_i` (integral dump follower) | 1.347 V | 0.622 V |
| `hold_p` (proportional dump follower) | 1.148 V | 0.854 V |
| `tail_i` | 0.707 V | 0.084 V |
| `src_i` | 1.407 V | 1.178 V |
| oscillator control | 0.05 GHz (floor) | 0.80 GHz |

The fallback's state is not a second state of the circuit. With the presets dropped, `vci` and `vcp` stayed where the transient op's ramp left them, and the pumps' nodes took the DC values that belong to that `vci`. A DC sweep of `vci` from 0 to 1.68 V at ss_cold (bias and pumps as schematics, ip 41, ii 17, pumps idle, `vcp` held at 0.855 V) gave 1.349 V on `hold_i`, 0.708 V on `tail_i` and 1.409 V on `src_i` at `vci` = 1.44 V, as in the table. The sweep drew only the junctions' gmin from `vci` (5.7 pA at 0 V to -5.0 pA at 1.68 V), so with the pumps idle `vci` and `vcp` are held by their charge alone, which `pre` sets at start-up and `.ic` sets in the benches. The integral follower held `hold_i` within 10 mV of `vci` from 0.40 V to 1.28 V, which covers the tuning range of 0.45 V to 1.26 V. Outside that span it stops following (its tail runs out of headroom below about 0.35 V) and follows again as soon as `vci` is back, so nothing latches.

A power-up run at ss_cold (bias, phases, pumps and filter as schematics, ip 41, ii 17, every node at 0 V, the supply ramped to 1.71 V in 2 us, `pre` high until 4 us) settled by 3.5 us into the point KLU finds. At 6 us `vci` was 0.854 V with `hold_i` at 0.852 V, `vcp` 0.853 V with `hold_p` at 0.852 V, and `ibias`, `pbias`, `vcasp` and `vcasn` were 0.720 V, 0.882 V, 0.269 V and 0.962 V.

## Fix

Every deck that starts from `Corner.preamble` in `benches/loop.py` now solves with KLU (`.option klu`). None of these decks runs `.noise`, which KLU breaks. The pump currents and filter capacitors at tt and ss_cold agree between the two solvers to six digits (`pump_currents` and `filter_caps` run with each).

`run_deck` now reads every operating point search in the log. It stops the bench when a deck that presets nodes with `.ic` took the transient op, and it stops on a log whose searches can't be told apart (a search with no outcome, an outcome with no search, or a failure that nothing follows).

Five decks at four corners (placement, transistor, the free-running ring and divider, `front` and `pulses`, each to 20 ps with ip 41 and ii 17) fell back three times with Sparse, all at ss_cold, and never with KLU. With KLU the model bench's block decks at its nominal codes (pumps, filter capacitors, `front`, `pulses`, precharge, `vcp` node and divider, run through `benches/run_local.sh`) found their operating points at all four corners, and at ss_cold and tt so did every deck of the lock bench in the runs below.

The lock bench's placement, settling and transistor runs then started from their presets at ss_cold and tt. At ss_cold they ran through `benches/run_local.sh` with the tuning, codes and both runs as `loop.py lock` runs them, but without the model's loop runs. At tt they ran in `signoff sim signoff/pll.toml lock --corner tt`. Both used the extracted ring with the other blocks as schematics, and the machine was shared with other simulations. The wall times include each run's placement run.

| corner | band, `vci` | codes ip, ii | start error | residual | count error | correction sign | power | settling run | transistor run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0, 0.952 V | 23, 16 | 2.291 ns | 53.0 ps | 0 | 1 | 4.19 mW | 919 s | 518 s |
| ss_cold | 8, 0.811 V | 21, 12 | 2.318 ns | 59.1 ps | 0 | 1 | 3.89 mW | 1271 s | 607 s |

The same tt settling and transistor decks run again with Sparse gave the same start error, count error and power. The residual was 51.2 ps against 53.0 ps, and the two error sequences differed by up to 7.4 ps in any one cycle, which is the scatter of the time step control between the solvers.

# Loop model

The loop model is real-number SystemVerilog for Icarus Verilog (`iverilog -g2012`).
Each analog block of `pll_core` is one module, fitted to its own transistor
measurements at one corner. `pll_core` joins them as the analog core does, and
`pll_model` wraps that core around the control logic `pll_ctrl`. The logic bench
uses the same core and the same register-port driver (`host_bus`). The `model` bench (`benches/model.py`) measures the blocks, writes
the parameter file and runs the model for N = 8 to 16.
The ring's table covers both current ranges. The bench measures the low range
first and sizes each run of the high range from the low range's frequency at
the same band and controls, because the high range is always the faster.

| file | block | what it carries |
|---|---|---|
| `params.sv` | parameter file | one `name value` pair a line; a garbled line or a missing name stops the run |
| `pfd.sv` | `pfd` | tristate core with its reset delay, the delay to the pumps (clock-to-output included), the UP/DN width offset, `wide`, and the end of a pump pulse after `pfd_limit_ns` while `lim` (from `pll_ctrl`) is high |
| `cp.sv` | `cp` | I_P and I_I from the codes and the current per code, each side's share of its settled current after `en_bias` rises, UP/DN mismatch of the proportional pump, the net overlap charge of a compare, the switch delay, `cal_up` and `cal_dn` |
| `srlf.sv` | `srlf` | C1, C2A, C2B and the `vcp` node's own capacitance, charge sharing as each C2 is held, reset to the VDD/2 node as it follows the supply, each control's share of the supply through its capacitance to ground, the precharge, and `vcp` at the reset level while the held C2's reset is closed by `hold` |
| `phases.sv` | `phases` | fref/2 toggle, the measured select and reset edges after `ref`, the freeze by `ph_run` and `ph_sel`, both resets closed by `hold` |
| `ring.sv` | `ring` | frequency of each of the 16 codes of `range` and band over `vci` from the measured table, relative K_P over `vci` with its bend in `vcp` for each range, supply sensitivity over `vci` in the codes that carry one (the run stops if the supply moves in a code without), and where a second table is given (the ring at the temperature of calibration), the blend of both by `heat` |
| `pva.sv`, `divider.sv` | `pva`, `divider` | their delays, `oe` retimed on the falling edge, the load of N - 1, `fb` high for one ring period and `fbq` from the count's bit 1 |
| `pll_core.sv` | `pll_core` | the blocks joined as in the core, with the supply and `heat` as inputs |
| `host_bus.sv` | | register writes and reads on the host port |
| `pll_model.sv` | top | the logic, or preset codes with the loop closed from a chosen phase error |
| `lead_bench.sv` | | the proportional charge held for a fixed fb lead |

The control voltages are referred to the supply, as C1 and both C2 are tied to
it. Supply ripple reaches the loop through the ring's measured supply
sensitivity and through the reset level. The VDD/2 node is a divider with a
capacitor to VDD, so against VDD it moves by half of a slow supply change and
by less of a fast one. The filter takes that drop as one pole,

    drop(s) = g VDD(s) / (1 + s tau)

with g (`vhalf_supply_dc`) and tau (`vhalf_supply_tau_ns`) fitted to the
`vhalf` deck's transfer at DC and 10 MHz, and resets the idle C2 to VDD/2 less
the drop.

Both controls also have capacitance to ground: the route, the junctions of the
select switches and of the pumps' output devices, and part of the ring's gate
capacitance. While a control floats, it therefore moves against VDD by its
capacitance to ground over its whole capacitance of every supply change. The
filter carries that capacitance as `c_vcp_ground` and `c_vci_ground`, so `vcp`
moves by `c_vcp_ground` / (C2 + `c_vcp`) of a change while a C2 is held and by
`c_vcp_ground` / `c_vcp` between holds, and `vci` by `c_vci_ground` / C1. Each
swap then shares the held level with the newly reset C2 as before.

Both are fitted to the held deck (`held_transfer` in `benchlib/blocks.py`), an
AC analysis at the lock point of N = 16 with C2A held, C2B in reset, the pumps
idle at their codes and the extracted ring on both controls. The controls'
operating point is set through inductors that are open at every analysed
frequency. With the drop of `vcp` against VDD at 10 MHz,

    c_vcp_ground = drop (C2 + c_vcp)

and `c_vci_ground` is the drop of `vci` times C1. The transfer at DC is printed
but not used, because a floating control reaches it only through the leakage of
the off switches (and the simulator's gmin), far slower than a reference period.
A parameter file without these names, as in the logic bench's fixed files where
the supply stays still, gives both controls no share.

The pumps' mirror gates start from their off state when `en_bias` rises, so
for a while each side delivers a share r(t) of its settled current. Both pumps
use the same two mirrors, the PMOS one for DN and the NMOS one for UP, so each
side has one table,

    I_DN(t) = r_dn(t - t_en) I,    I_UP(t) = r_up(t - t_en) I

sampled every `cp_rise_step_ns` from the enable (`cp_rise_dn_k`,
`cp_rise_up_k`) and taken as 1 past its end. The `rise` deck
(`pump_rise` in `benchlib/blocks.py`) fits it at the corner: dn and up pulses of
10 ns on both pumps into held controls, every 100 ns from the enable, each
against the same pulse of the same train 4 us later. The current is read over
the later half of each pulse, so the switches' own charge stays out. A run
that starts with `en_bias` already high starts settled, as a transistor deck's
operating point does, and needs no table. A run that raises `en_bias` stops if
the table is missing.

A heated part is modelled with two ring tables. Parameters named `ring_start_*`
hold the ring at the temperature of calibration, and the ring's frequency is

    f = heat f_corner + (1 - heat) f_start

for each code, with both tables at the same `vci`, `vcp` and supply. `heat`
starts at 0 in a heating run and rises to 1 in equal steps a reference cycle
once the loop has locked.

At ss_hot the bench runs the heated part in three steps. It measures every
block again on the same header at -40 C (the ring's table at every code, the
pumps, C1, C2 and the `vcp` node, the detector and phase timing, the overlap
charges, the pulse limit, the divider and pva delays, the precharge and the
VDD/2 node), and checks that every one of those decks ran at -40 C. It runs
the model on those figures alone from enable for N = 8 to 16 and reads the
range, band, `ip` and `ii` that the calibration keeps. It then runs the model
on the corner's own figures with the cold table as the ring's start, with the
codes forced in manual mode, heats the ring over 400 us in lock, and applies
the phase step and the supply sine as in the loop runs, with a still run
beside it. A heated lock point outside the ring table's `vci` span stops the
bench, because the model's ring is extrapolated there. At N = 11 the still
run is repeated on the other code beside the target, with the same pump
codes, and both lock points are printed.

## Running it

The bench compiles the model with `-P pll_model.PRESET=0` and the files of `rtl/`,
and runs it once a value of N with these plusargs:

| plusarg | meaning |
|---|---|
| `+params=FILE` | parameter file written by the bench |
| `+trace=FILE` | trace file written by the model |
| `+n=N` | divider ratio written to `NDIV` before `CTRL.enable` |
| `+cycles=K` | reference cycles traced after the phase step |
| `+step_ns=S` | the reference moves S ns earlier once locked, so fb is late |
| `+ripple_mv=A`, `+ripple_mhz=F` | supply sine switched on after the step response |
| `+ref_stop_ns=T` | if above 0, the reference stops in lock for T ns after the supply sine and then runs again |
| `+supply_step_mv=S` | if not 0, the supply steps by S mV 60 reference cycles after lock and back after `+supply_cycles`, in place of the phase step and the sine |
| `+supply_cycles=K` | reference cycles at each level of the supply step |
| `+ride_ns=S` | if above 0, the reference first moves S ns earlier, and it stops once `lock` has fallen, inside the ride-through |
| `+ii_scale=S` | optional, the integral pump's current a code is multiplied by S |
| `+heat_ns=T` | optional, if above 0 the ring starts from its table at calibration and moves to the corner's own over T ns after lock, before the step response |
| `+manual_band=B`, `+manual_ip=P`, `+manual_ii=I` | optional, the codes are written to `BAND`, `IP` and `II` and the loop is enabled in manual mode (`CTRL` bit 2), with no calibration. `B` takes the range as its bit 3 |

With `-P pll_model.PRESET=1` the logic is left out, and `+band`, `+ip`, `+ii`,
`+vci` and `+error_ns` set the codes, the starting `vci` and the error of the
first compare (fb late). `+band` takes the range as its bit 3. The lock bench
uses this form to compare the model with the settling run.

## Trace

Every line is a keyword and its numbers, times in ns. The bench refuses an
unknown keyword, a line with the wrong count or an unfinished trace.

| line | numbers |
|---|---|
| `ref`, `fb`, `out` | time of a rising edge of `ref`, `fb` or `clkout` |
| `enable`, `lock`, `unlock`, `timeout`, `compare` | time of the event |
| `fb_period` | shortest `fb` period from enable to lock, which the logic's count clock must take |
| `trim` | `ip`, `ii`, band code (8 times `range` plus band), `GAIN` and `cal_error` at lock |
| `gains` | G_P and G_I of `pll_ctrl` |
| `step` | time of the first moved reference edge, and the step |
| `state` | `vci` and `vcp` after the step response |
| `ripple` | start, amplitude and frequency of the supply sine |
| `refloss` | time the reference stopped, the `fb` period in lock, and the `fb` period at the end of the stop |
| `relock` | time from the reference's return to lock |
| `supply` | time of a supply step, and the step in mV (0 when it returns) |
| `oe_fall`, `recal` | time `oe` fell, or `pre` rose, after the first lock |
| `ride` | time the reference-loss run found `lock` low before it stopped the reference |
| `heat` | time heating started and its length, then the time it ended and 0 |
| `done` | the run finished |

## Assertions

A run that prints an assertion failure fails the bench. The model checks that
each C2 was reset for at least 10 ns (or by `pre` or `hold`) before it is
held, that no C2 is held and reset at once unless `hold` is high and both C2 are never held together, that `vci` and `vcp` stay
within the rails, that `lock` never rises while `pfd_en` is low, and that the
loop is closed only with N of 8 to 16 and non-zero pump codes.

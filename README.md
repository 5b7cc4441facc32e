# anode-strobe

anode-strobe is a 400 to 800 MHz clock PLL for the DDR interface of a memory
controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It multiplies a
50 MHz reference by an integer N of 8 to 16. In its sample-reset loop filter an
integral pump charges C1 and the proportional charge lands on C2A or C2B on
alternate reference cycles, while the idle one resets to VDD/2. The technique
follows *A Flexible, Low-Power Analog PLL for SoC and Processors in 14nm CMOS*
(K.-Y. Shen et al., IEEE Transactions on Circuits and Systems I, 2018).

```
        +------+ up,dn +---------+  vci   +-----------+  tap  +----------+--> clkout
ref --->| pfd  |------>| cp      |------->| ring      |------>| pva      |
   +--->|      |       | int+prop|  vcp   | 5 starved |       | AC + DCC |--+ clkfb
   |    +--+---+       +----+----+--+---->| stages,   |       +----------+  |
   |       | wide           |    | srlf   | 3-bit MIM |                     |
   |       v                |    | C1,C2A,| bands     |                     |
   |    (logic)             |    | C2B    +-----------+                     |
   |                        |    +---^----+                                 |
   |                 bias --+        | sa sb ra rb                          |
   |                 ibias, vhalf  phases (fref/2, non-overlapping)         |
   |                               +---------------+                        |
   +-------------------------------| divider TSPC  |<-----------------------+
                         fb        | loads N - 1   |
                                   +---------------+
```

Results of the sign-off run in CI on a clean clone of commit 1c66453, worst
corner of four: `model` is the real-number model fitted to the extracted ring
and the schematic blocks at each corner; the datasheet has every figure.

| row | limit | worst | where | run |
|---|---|---|---|---|
| `range_low` / `range_high`, MHz | at most 400 / at least 800 | 104.7 / 977.3 | ff_cold / ss_hot | `vco`, extracted ring |
| `band_overlap`, % | at least 5 | 114.1 | ss_hot | `vco`, extracted ring |
| `bw_low` / `bw_high`, MHz, N = 8 to 16 | 2.5 to 5 | 2.63 / 3.99 | ss_hot / tt | `model` |
| `peaking`, dB / `zero_position`, zero over bandwidth | at most 2 / 0.2 | 1.11 / 0.173 | ss_cold | `model` |
| `lock_time`, us | at most 8 | 5.82 | ss_cold | `model` |
| `gain_step_settled`, %, first gain step against the settled pumps | at most 2 | 0.0006 | ss_cold | `model`, bias and pumps on transistors |
| `jitter`, ps rms, estimate (stretch 12) | at most 15 | 2.42 | tt | `model`, noise budget |
| `supply_tie`, ps (stretch 100) | at most 150 | 97.1 | ss_cold | `model` |
| `tie_heated`, ps, calibrated at -40 C, heated to ss_hot | at most 150 | 110.9 | ss_hot | `heated`, model |
| `heated_bw_low` / `heated_bw_high`, MHz | 2.5 to 5 | 2.07 (missed) / 2.67 | ss_hot | `heated`, model |
| `spur`, dBc, 8 mismatch samples a corner | at most -35 | -48.7 | ss_cold | `spur`, schematic blocks |
| `duty_low` / `duty_high`, %, 8 samples a corner at N = 16 and 8 | 47 to 53 | 47.85 / 50.87 | ss_cold / ss_hot | `duty`, extracted ring |
| `power`, mW, core in lock at 800 MHz | at most 12 | 4.36 | tt | `lock`, transistors |
| `core_logic_power_mw`, core and `pll_ctrl` in lock | at most 12 | 7.72 | tt | `lock` and `flow` |
| `model_agreement` / `supply_agreement`, % | at most 20 / 20 | 7.44 / 12.0 | ss_cold | `lock` |

The run ended with exit status 0: SIGNOFF PASS for the ring, SIGNOFF OPEN
for the loop, whose one failed row, `heated_bw_low`, stands in
`signoff/pending` with every other open item, and SIGNOFF OPEN for the DLL
(see Strobe DLL). CI prints that list.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock_transient.png)

Both plots come from that CI sign-off run of commit 1c66453 (`make plots` redraws them from
`build/signoff/pll`): the tuning curves from the `vco` bench on the extracted
ring at the four corners, with crosses for the high range at VDD/2 at ss_cold,
and the lock transient from both runs of the `lock` bench at tt. The bottom
panel shows C2A and C2B taking turns: the held one follows `vcp` for a
reference period while the idle one resets to VDD/2.

## Ports of pll_core

Each control input is driven by the `pll_ctrl` output of the same name, or by
one bit of `band`, `ip`, `ii` and `nload`. `fb`,
`fbq` and `wide` go back to the logic.

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V, shared with the controller logic |
| `ref` | in | 50 MHz reference |
| `en_bias` | in | enables the pump reference current |
| `pre` | in | precharges C1 and both C2 to VDD/2 and presets the duty integrator |
| `pfd_en` | in | low holds the detector reset |
| `ph_run`, `ph_sel` | in | low `ph_run` freezes the C2 phases, `ph_sel` picks the held C2 |
| `cal_up`, `cal_dn` | in | drive the proportional pump directly for the gain measurement |
| `oe` | in | gates `clkout` without a runt pulse |
| `range` | in | high current range of the ring, set only where the fastest low band is too slow |
| `band2` to `band0` | in | band code, 0 is the fastest band |
| `ip6` to `ip0` | in | proportional pump code, 1 uA a step |
| `ii5` to `ii0` | in | integral pump code, 1 uA a step |
| `nload3` to `nload0` | in | divider load value, N - 1 |
| `lim` | in | high in the locked state, ride-through included, where the detector ends a pump pulse that outlasts its limit |
| `hold` | in | high after a reference loss, closes both C2 resets so `vcp` returns to VDD/2 |
| `clkout` | out | clock, drives a `sky130_fd_sc_hd__clkbuf_16` and 150 fF |
| `fb` | out | divided clock to the detector and the logic, high for one ring period |
| `fbq` | out | the divider's count bit 1, which the logic counts on both edges during calibration |
| `wide` | out | high once the phase error exceeds the detector's sampling delay less its reset pulse; low at 0.2 ns and high at 1 ns of error, `fb` late or early, at the four locked corners (`benches/pfd.sp` through `make crossings` with `CORNERS` set to them, schematic, commit 06304f5) |

## Blocks

Leaf cells are xschem schematics in `cells/`, one block a file. Each schematic
is the cell's source and is edited in xschem or as text, with the reason for
each size in a note beside its device. `pll_core` is hand-written SPICE that connects the
cells and carries the estimated wire loads (10 fF plus 0.1 fF/um of planned
route, as kit MIM capacitors). The ring is drawn, so its schematic has no wire
estimates and every bench simulates its extraction.

| cell | circuit | first-cut sizes |
|---|---|---|
| `bias` | reference current from a transistor's gate-source voltage over a `res_xhigh_po_0p35` resistor, low-threshold PMOS mirrors, start-up path; VDD/2 from a 2 x 2.5 kohm poly divider decoupled to VDD by 32 pF, so the reset level keeps only 0.13 to 0.23 of a 10 MHz supply ripple against VDD and a C2 reset kick carries under 7 % into later cycles; a 2 x 2 kohm divider switched on by `pre` | 40 uA into `ibias` |
| `cp` | integral and proportional pumps mirrored from the unit current, binary legs in 1 uA steps, current steered between the output and a dump node held at the output voltage by a follower, half-size dummy switches; every output switch is driven by the inverter and every dump switch by the pass gate of a complementary pair, fed by a sharpened copy of UP or DN; every unit leg cascoded (one shared low-threshold cascode on the sink side, the code switches as cascodes on the source side) and each mirror diode held at its legs' drain level; both mirror diodes (40 units, 40 uA each) and the cascode bias carry enough current that the mirror gates, which start from off, settle before the first gain step | `ip` 7 bits, `ii` 6 bits; UP and DN within 2 % with both on; each side within 2 % of its current 0.5 to 0.8 us after `en_bias` (`rise` deck of the `model` bench at the four locked corners, CI run of commit 1c66453, schematic) |
| `srlf` | C1 = 40 pF, C2A = C2B = 0.8 pF of MIM to VDD; low-threshold transmission gates select the held C2 and reset the idle one to VDD/2; precharge switches on `pre` | select switch drops 9 mV at 40 uA |
| `phases` | fref/2 TSPC toggle on `ref`, cross-coupled NAND non-overlap drivers; frozen by `ph_run` with `ph_sel` choosing the held C2; `hold` closes both reset drivers through a stacked device, without a reference edge | 150 ps gaps, swap done 0.5 ns after `ref` at tt; `hold` brings `vcp` to VDD/2 within 2 ns at tt and 5.1 ns at ss_cold |
| `pfd` | two kit `dfrtp_1` flip-flops reset through a delayed NAND, 2.5 ns matched delay lines to the pumps, and two more flip-flops that sample UP and DN 1 ns after each edge for `wide`; at each output an `o21a_2` that ends the pulse, while `lim` is high, once a 0.4 x 80 um `res_generic_po` into 15 x 15 um of MIM, driven from the delay line by its own inverter, has charged past an inverter's threshold | delay 2.44 ns, minimum pulse 492 ps at tt; pulses end after 4.97 ns at tt, 7.47 at ss_hot, 3.55 at ff_cold and 7.64 at ss_cold (`benches/pfd.sp`, schematic) |
| `ring` | five inverters with low-threshold devices (40/28 um) on a shared virtual supply; each stage starved by an integral `pfet_01v8_lvt` (W/L = 42/0.7, gate `vci`) on a 0.6 kohm `res_generic_nd` and a proportional one (14/0.7, gate `vcp`) on its own 1.8 kohm, so each current follows its gate drive about linearly and K_P does not depend on `vci`'s pull on a shared node; a high current range in each stage, a second pair (84/0.7 on its own 0.6 kohm and 14/0.5 on 1.8 kohm) switched to `vdd` by a 20 um low-threshold PMOS when `range` is high; 5 pF of MIM decoupling; a 1, 2, 4 bank of 8 um MIM units a stage with 2, 4 and 8 um switches; drawn (see Layout) | high range lifts band 0 at VDD/2 from 379 to 691 MHz at ss_cold (extracted) |
| `pva` | 104 fF MIM coupling into two inverters biased by a duty-cycle integrator that senses the ungated node, preset while `pre` is high; `clkout` gated by `oe` retimed on the falling edge, separate `clkfb` buffer | duty loop settles in 300 ns |
| `divider` | 4-bit TSPC down-counter with AOI22 decrement, registered load of N - 1, TSPC output retiming flop; count bit 1 buffered out as `fbq` | 2.45 GHz at tt; `fbq` duty 48.5 % at N = 4 |

## Control logic

`pll_ctrl` (`rtl/`, synthesisable SystemVerilog) powers the loop up, searches
the band, measures the proportional gain through the pump, trims both pumps from
N and the measured count, closes the loop and watches the lock. It runs on the
reference, counts both edges of `fbq` and the edges of `fb` in clock domains of
their own, and holds its registers on a host clock, so you can read and write
them while the reference is absent. Both counters' clocks are gated off outside
the calibration windows, so in lock `fbq` clocks only the gate's three
flip-flops. The band search keeps the band nearest the target in ratio, but a
near tie (within 26/25, inside the search's tolerance) goes to the slower band,
whose lock point rises into the ring's range as a part calibrated cold heats.
Its ports, register map, states and timing are in `rtl/README.md`. `make synth` lints it
with Verilator and Icarus and synthesises it with Yosys, and fails on any latch
or warning.

`clkout` is the DRAM's clock, so a passing loss of lock does not stop it. Four
cycles of `wide` in lock, while every slip window still counts 16, drop `lock`
and set `lost`, but the loop stays closed on the same codes and `oe` stays high
until `lock` returns after 16 clean cycles. A slipped window, a loss that
outlasts the relock window (256 reference cycles at reset) with `auto_relock`
set, a band write in manual mode and a loss of the reference drop `oe`.
`STATUS` counts the losses since it was last read. `lim`, which turns on the
detector's pulse limit, is high through the ride-through as well as in lock.

`flow/run.sh` takes the same RTL through the stock OpenROAD flow on sky130hd
(`flow/README.md`), with `clk_ref` at 20 ns, `fb` and `fbq` at 3.3 ns (both
edges of `fbq`), `clk_host` at 10 ns, the four clocks in asynchronous groups
and a 5 % early and late derate, timed at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty. The flow's own power figure (`power_mw`) is OpenSTA's
vectorless estimate at the fast corner, with every clock at its constrained
rate (`fb` and `fbq` at 303 MHz) and every other input toggling 0.1 times a
`fb` period. It describes no operating state of the logic. The logic's power in
lock (`logic_power_mw`) is taken from the same routed netlist at tt
(tt_025C_1v80) with its extracted parasitics, and with the switching activity
of a gate-level run of 2 us of the logic bench's lock case at N = 16, in which
`fb` runs at 50 MHz and the calibration counters are gated off. The goal
`core_logic_power_mw` in `signoff/pll.toml` adds it to the core's `power` and
holds the sum to 12 mW. The Datasheet gives both figures with their run.

## Loop model

The real-number model (`model/`, SystemVerilog for Icarus) has one module a
block, each fitted at the corner to its own transistor measurements, wrapped
around the real `pll_ctrl`. It carries the 2.5 ns UP/DN delay and the timing of
the C2 swap, so the clip of the proportional charge for large fb leads follows
from it, and the `vcp` node's own capacitance, which carries about a third of
each proportional step into the next cycle. Its filter resets the idle C2 to the
VDD/2 node as that node follows the supply, fitted at each corner to the
`vhalf` deck of the `model` bench, so a supply step or ripple reaches the loop
through the proportional path as well as through the ring. `model/README.md`
describes its parameters, trace and assertions.

Both controls also have capacitance to ground, so while they float they take a
share of every supply change against VDD (at 10 MHz about 12 % on `vcp` and
0.6 % on `vci` at ss_cold). The model carries both, fitted at each corner to
the held deck of the `model` bench, and the `lock` bench compares its supply
TIE with the whole transistor loop under the same sine at ss_cold
(`supply_agreement`).

## Noise and spurs

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the jitter is an estimate from simulated sensitivities and
device noise. The `model` bench runs the budget (`benchlib/noise.py`) at tt, at
N = 16 and the lock point that the model's own calibration chose. Each source
is shaped by the z-domain loop built from the model's fitted constants (beta_P,
beta_I, the hold fraction, the `vcp` node's carry and where the integral step
lands in the cycle), and the bench stops if that loop's -3 dB bandwidth differs
from the model run's by more than 15 %. The sources are integrated from 10 kHz
to 25 MHz at 800 MHz.

| source | how it is estimated |
|---|---|
| ring | 24 charge kicks of 2 fC into `s1` and 4 into `vvirt` in one transient of the extracted ring, against the same run without kicks, give the impulse sensitivity. The ring's nodes are then held at 20 points of one cycle, and `.noise` gives each device's white and flicker current into `s1`. White noise is weighted by the sensitivity squared, flicker by the cycle mean of the sensitivity times the device's own noise modulation. A device between `s1` and `vvirt` takes the difference of the two sensitivities. The five stages are taken as alike. The starving devices' noise is referred to `vci` and taken through K_I. The ring's L(1 MHz) is checked against one transient of the extracted ring at the same lock point, with seeded noise at every stage gate and on `vci`, beside a noiseless copy of the same deck; beyond 3 dB the budget takes the transient's figure. |
| pumps | `.noise` with UP and DN on, `vci` and `vcp` held at the lock point, for the detector's reset overlap and width offset each cycle, referred to input timing |
| bias | the bias current's share of the pump noise, and the VDD/2 node's noise as the idle C2 samples it, acting through K_P |
| detector | a kit `inv_1` held at its switching point, scaled by the stage count and stage delay of the flip-flops, delay lines and divider's last stages |
| reset | kT/C of the held C2 and the `vcp` node, a fresh sample every cycle, through K_P |
| reference | assumed, not simulated: a plain 50 MHz crystal oscillator at -140 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor |

The budget prints `jitter_rms_ps` with the reference and `jitter_no_ref_ps`
without it, each source's share, and the free-running ring's L(1 MHz). Its
decks add 10 ngspice runs and about 688 000 accepted time points at tt, 590 000 of
them in the noise transient. The
`.noise` decks solve with ngspice's default solver, because KLU breaks
`.noise`. The clock amplifier and the `clkout` buffer are outside the loop and
are not in the budget.

In the CI run of commit 1c66453 (`model` bench at tt, extracted ring, other
blocks schematic) the estimate is 2.42 ps rms against the specification's 15 ps
(stretch 12 ps), and 2.40 ps without the reference. The model had locked N = 16
in low band 0 at `vci` = 0.952 V with `ip` 20 and `ii` 10, and the budget's loop
reads 3.70 MHz against the model run's 3.76 MHz.

| source | jitter, ps rms |
|---|---|
| C2 reset kT/C | 1.60 |
| pumps (integral 0.55, proportional 1.28) | 1.39 |
| ring (stages and starving devices) | 1.00 |
| bias and VDD/2 | 0.47 |
| reference, assumed | 0.31 |
| detector, delay lines and divider | 0.26 |
| total | 2.42 |

The free-running ring reads -107.9 dBc/Hz at 1 MHz (stages -111.9, starving
devices -110.2). Referred to `vci` and taken through K_I, the starving devices'
noise agrees with the same noise taken through `vvirt`'s own kick response
within 4 %. The pumps lead below about 500 kHz and the C2 reset's kT/C from
there to 25 MHz, with the ring 2 to 4.5 dB below it above the bandwidth.

![Phase noise by source](doc/img/phase_noise.png)

The plot is drawn from the budget's `noise.json` in that run's `model` folder at
tt (`benches/plots.py phase_noise --from build/signoff/pll`, part of
`make plots`). Each curve is the closed-loop phase noise of one source, and the
dotted line is the free-running ring.

The spur bench (`benches/spur.py`) runs eight fixed-seed mismatch samples at
each of the four corners, so C2A, C2B and both pumps carry the kit's mismatch.
Each sample finds the ring's lock point at 800 MHz and its gains on the
extracted ring, as the lock bench does. The detector, pumps, filter, phases and
bias then run on transistors, with the ring, amplifier and divider replaced by
the behavioural oscillator fitted to those gains. A free run and an open-loop
run on the same mismatch draw give the standing error and the mean `vcp`, and
the closed loop starts there, with both pumps' dump nodes at their outputs'
levels. It runs 14 reference cycles at `reltol` = 1e-4, and the last 8 are
read. A window that fails either check below runs once more with 22 cycles. The ripple on `vci` and `vcp`, less its trend, becomes frequency
modulation through K_I and K_P, and each tone at fref and fref/2 gives a
sideband of 20 log10(beta/2) dBc with beta the peak deviation over the tone's
frequency. The bench stops if the phase error's cycle-pair means span more than
10 ps or a tone moves more than 1 dB between the window's halves.

In the CI run of commit 1c66453 (`spur` bench, extracted ring for the
gains, other blocks schematic) every one of the 32 samples met the
specification's -35 dBc, and the worst tone came from the `vcp` path in every
sample. `vci` carries 0.02 to 0.11 mV of ripple, while the C2 swaps leave 17 to
31 mV peak-to-peak glitches on `vcp`, and their difference between alternate
swaps sets the fref/2 tone.

| figure, worst of 8 samples | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| `largest_dbc`, dBc | -50.2 | -55.0 | -50.7 | -48.7 |
| tone at fref, dBc | -60.7 | -55.0 | -61.3 | -48.7 |
| tone at fref/2, dBc | -50.2 | -55.1 | -50.7 | -52.3 |
| standing error, ps, smallest to largest | -102 to 11 | -158 to 25 | -54 to 49 | -172 to 93 |
| `vcp` ripple, mV peak-to-peak | 27.1 to 28.0 | 24.9 to 25.8 | 29.9 to 30.9 | 17.4 to 20.6 |
| closed-loop run, accepted time points a sample | 13 901 to 15 012 | 12 911 to 14 082 | 14 385 to 15 184 | 16 104 to 17 023, and 25 778 in sample 4's 22 cycles |

## Layout

The ring is the drawn block. `layout/ring.tcl` draws it in Magic from the kit's
device generators, joined by plain wires and vias, and `make layout` writes
`build/layout/ring.gds`. The five stages are identical columns at a 24.5 um
pitch. Each stage node runs on its own metal-2 track of the same length across
the array, and neighbouring tracks carry nodes two stages apart, so every node
sees the same wire load and the least opposed neighbour. Each stage's band
units and their switches are placed below it, the 5 pF decoupling capacitor
sits beside the first stage under the `vvirt` rail, and `out` leaves at the
right edge. Above the `vdd` rail each column holds its stage's high current
range: the switch on the rail, its two resistors (the 30 um one folded in two
halves), and the integral and proportional pair, whose drains strap down to
`vvirt` on metal 3. The proportional device sits beside the switch, so it reaches
the `vcp` rail by a short stub. The range inverter is placed left of the first
stage. Every port, `vvirt` and the stage nodes `s1` to `s4` are labelled on
metal in the top cell, so benches can probe them.

![Ring layout](doc/img/layout.png)

`signoff/ring.toml` signs the block off alone: zero errors in the kit's KLayout
deck and in Magic's rules, an LVS match, a capacitance-only extraction, and its
own row `ring_top`, the fastest band of the high range at `vci` = 0.45 V with
`vcp` at VDD/2, loaded by the tap wire and a kit `inv_2` for the amplifier's
input (`benches/ring.sp`). Its fault leaves the decoupling capacitor unconnected
(`tests/faults/decap_open.patch`), which LVS must refuse. `layout/plot.py`
redraws the picture with KLayout's Python module.

In the CI run of this version `signoff run signoff/ring.toml` ended SIGNOFF
PASS at the four corners: no DRC error in either deck, 92 devices and 9 ports
matched, and the fault was caught. The block is 17 857 um² with 1329 fF of
extracted wiring, about 88 to 90 fF on each stage node, 474 fF on `vvirt`,
78 fF on `vci` and 37 fF on `vcp`. The figures below are the extracted ring from
that run.

| row | limit | tt | ss_hot | ff_cold | ss_cold | status |
|---|---|---|---|---|---|---|
| `ring_top`, fastest band of the high range at `vci` = 0.45 V, MHz | at least 800 | 1653 | 1188 | 2263 | 1388 | met |

`layout/extract.tcl` (part of `make layout`) extracts the flattened ring with
capacitance only into `build/layout/ring.spice`, and merges parallel fingers
into one device with a multiplier. Magic's own flat netlist keeps every finger
apart, and with the drawing before the high range (248 devices against 88) it
made the ring benches about three times slower. The merged netlist of this
drawing holds 120 devices, the schematic's 92 with the folded resistors in
halves. Both configurations name this netlist as the ring's extraction, and
`signoff` checks that it matches the schematic and holds at least half of the
capacitance of its own extraction. In `signoff/pll.toml` the ring has its
`layout` key, so the `vco`, `duty`, `model` and `lock` benches simulate the
extracted ring at every corner, while the other blocks stay schematics.
`benches/run_local.sh` takes the same netlist, and stops if it is missing.

## Set-up and tests

On a fresh machine with the EDA tools, the sky130A PDK under `$PDK_ROOT` and the
stock OpenROAD flow under `$FLOW_HOME`, two commands set up the project and pass
its tests:

```
bash tools/install.sh
make test
```

`make test` netlists every schematic into `build/xschem/`, draws and extracts
the ring (`make layout`), lints and synthesises the logic (`make synth`), and runs the
measurement tests with pytest. `tools/install.sh` checks that ngspice, xschem,
Magic, Icarus, Verilator, Yosys, OpenROAD and `signoff` are on the path and
that `$FLOW_HOME` holds the flow. The main job is
sign-off:

```
make signoff
```

The project needs `signoff`, the sign-off tool installed on the machine. It runs
the benches at the corners of `signoff/pll.limits.toml` and judges each figure,
and `signoff run signoff/ring.toml` signs off the drawn ring.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

CI (`.ci/run`) installs what it uses, runs `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
side by side, printing each log whole when it ends. The DLL's sign-off runs
at the lowest priority (`nice -n 19`, five benches or samples at a time), so
that its decks run on the cores that the loop's sign-off leaves idle in its
last benches and its faults, and don't slow the loop's sample benches.

CI sets two folders of its own for the run. Through `SIM_SLOTS`, each ngspice
or Icarus run of the loop's and the ring's sign-offs takes one of eight slots
(one a core) before it starts, and those of the DLL's sign-off another eight,
so the benches' own threads never put more simulations on the cores than
there are cores; sixteen copies of one deck side by side did 18 % less work a
second than eight (`benchlib/slots.py`). Through `DECK_REUSE_DIR`, a bench that
writes a deck that another bench has already run in the same CI run takes that
run's log and outputs in place of a run: the deck's key covers what ngspice
reads, including the subcircuits that the deck places, so a fault copy takes
only the decks that hold no planted cell (`benchlib/reuse.py`). Neither
changes a deck or a figure, and a bench run by hand, without them, simulates
every deck.
Signoff runs the benches and their corners side by side, then plants each fault
in a copy and reruns the row it names. It queues the benches in the order of
the rows in the locked limits file (`vco`, `model`, `spur`, `duty`, `lock`,
`logic`, `flow`), whatever their order in `signoff/pll.toml`, so the lock bench
starts only when the last `duty` samples do, and the flow after it.

CI's work is counted, not timed, because the same commit has taken 31 and
73 minutes on two machines. Every command bench prints `ngspice_runs` and
`accepted_points` at its end (the logic bench also `icarus_runs`, the flow
bench `flow_runs`), with `reused_runs` and `reused_points` for the decks that
it took from another bench's run, and the ring's own deck prints ngspice's
accepted time points in its log. The table gives the counts of the clean-clone
run of commit 2765ffe on an 8-core machine with an empty HOME, which ended with
exit status 0 after 105.3 minutes: install, build and tests under half a minute,
the spec rows of `signoff/pll.toml` 85.4 minutes (5122 s) and its four faults
10.7 minutes (641 s), with `signoff/dll.toml` (105.2 minutes, 6285 s, at the
lowest priority) and `signoff/ring.toml` beside them. Each bench's runs and
points, simulated and reused together, are those of the run of commit 1c66453,
which took 142.4 minutes without the slots and the reused decks, and the
three sign-offs' logs printed the same verdicts, failing rows and figures. The wall times come from the
files' times in `build/signoff` of the run of commit 2765ffe, counted from the
start of CI.

| bench | ngspice runs simulated, four corners | accepted time points simulated | runs and points reused | wall time in that run |
|---|---|---|---|---|
| `vco` | 20 | 150 295 | none (its decks do not go through `run_deck`) | from 1 to 6 minutes, beside the `model` bench |
| `model`, four threads, noise budget and its transient at tt | 162 | 2 073 408 | 0 | from 1 to 28 minutes |
| `spur`, eight samples a corner, one thread each | 631 | 1 610 340 | 1 run, 926 points | from 4 to 51 minutes |
| `duty`, eight samples a corner, each tuned for N = 16 and 8 | 292 | 2 205 999 | 318 runs, 596 734 points, the ring tuning that the `spur` bench ran on the same samples | from 44 to 64 minutes |
| `lock`, settling run beside the transistor run, model fit and, at ss_cold, the supply comparison | 92 | 383 772 | 16 runs, 21 688 points, from the `model` bench | from 61 to 86 minutes, the last spec bench to end |
| `logic`, no corner | 0 (56 Icarus runs) | 0 | none | from 63 to 67 minutes |
| `flow`, no corner, two cores, with the gate-level run | 0 (one flow run) | 0 | none | from 63 to 80 minutes |
| `heated`, ss_hot only, eight threads | 55 | 306 427 | 23 runs, 117 432 points, from the `model` bench at ss_hot | from 64 to 80 minutes |
| faults (`vco` eight times, `heated` once, `logic`) | 74 | 405 476 | 60 runs, 395 675 points, the `c1_quarter` copy's decks that hold no `srlf` | from 86 to 97 minutes |
| `dll`, tt only, six threads, lowest priority | 56 | 219 142 | 0 | from the start to 105 minutes, nearly all of it after the loop's spec rows |
| `dll_mismatch`, eight samples at tt, four at a time, lowest priority | 24 | 269 460 | 0 | from the start to 103 minutes |
| `ring` (`signoff/ring.toml`) | one a corner | 24 009 a corner | none | about a minute, with DRC, LVS and extraction |

## Benches

| bench | how it runs | what it prints |
|---|---|---|
| `vco` | `benches/vco.py`, extracted ring loaded by the pva, a short probe of the band ends, then every band of the low range at three `vci` points and every band of the high range at VDD/2 | `f_low_mhz`, `f_high_mhz`, `overlap_min_pct` (low range over the usable `vci` span), `f_boost_mhz`, `reach_high_pct`, `reach_low_pct`, `step_max`, `order_min`, `target_ratio_max` (both ranges at VDD/2), `kept_ratio_max` (the band that the search keeps), `margin_min_pct`, `power_mw` |
| `vco gains` | `make vco-gains`, outside CI: the `vco` bench at the four corners, then gains in the bands nearest 400 and 800 MHz and supply steps of 3 % in band 0 and the bands nearest 400 and 800 MHz of each range | the `vco` figures, K_I, K_P, `supply_sens_max`, `supply_sens_boost_max` |
| `ring` | `benches/ring.sp`, a plain deck in `signoff/ring.toml`: the extracted ring alone in its fastest band at `vci` = 0.45 V and `vcp` at VDD/2, loaded by the tap wire and a kit `inv_2` | `f_top_mhz` |
| `duty` | `benches/duty.py`, eight mismatch samples a corner: on each sample's ring the range, band and `vci` that the band search and the loop keep for N = 16 and N = 8 (the lock bench's tuning without its gains), then the ring driving the pva at each point with `vcp` at VDD/2 and reltol 1e-4, duty over 50 cycles after 300 ns of settling (600 ns, then 1.2 us, while the halves differ by more than 0.3 points, each retry carried on in the same held run) | `min_pct`, `max_pct` of `clkout`, and for each N its duty, frequency, band and `vci`, `tuning_runs`, `tuning_points` |
| `model` | `benches/model.py`: the ring's band table (the high range only where the search can take it), gains, the supply sensitivity in the codes that the search keeps at the table's `vci` points around each lock point (3 % supply steps with both controls following, read over the later half of runs at reltol 1e-5 that double until two lengths agree within 2 %), the pumps, their current in dn and up pulses after `en_bias` rises against the same pulses 4 us later (`rise` deck), C1, C2, the `vcp` node, both controls' share of a supply change with their real loads (held deck), the detector's pulse limit, the detector and phase timing and the VDD/2 node's transfer from the supply (`vhalf` deck) measured at the corner, then the model with `pll_ctrl` from enable for N = 8 to 16, a 0.25 ns reference step once locked, and a 20 mV peak-to-peak 10 MHz supply sine; at N = 8 and 16 a 90 mV supply step in lock and back; two more runs at N = 16 with the integral pump 1.25 times its trimmed current stop the reference for 5 us, in lock and inside a ride-through, and start it again; then the calibration's `cal_dn` and `cal_up` steps on the bias and pumps at the earliest times after `en_bias` that the logic takes them in those runs, against the same steps 4 us later (`steps` deck); at tt the noise budget (see Noise and spurs) | `gain_step_error_pct` and each step's share, `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db`, `zero_bw_ratio_max`, `lock_time_max_us`, `tie_pp_ps`, `supply_sens_max` (largest supply sensitivity that it measured), trimmed codes, Δcount, `ref_loss_drift_pct` (change of the `fb` period after the 5 us, the worse of both losses), `ref_loss_relock_us`, `step_error_ns`, `step_oe_drops`, `step_restarts`, `step_missing_pulses`, `limit_over_step`, `vhalf_follow_dc`, `vhalf_follow_10mhz`, `vhalf_drop_10mhz`, `vcp_follow_dc`, `vcp_follow_10mhz`, `vcp_drop_10mhz`, `vci_drop_10mhz`, `supply_settle_gap_pct` (largest gap between the two longest runs of a supply step); at tt `jitter_rms_ps`, `jitter_no_ref_ps`, `jitter_ring_ps` and the other sources' shares, `ring_l1mhz_dbc` beside `ring_l1mhz_isf_dbc` and `ring_l1mhz_transient_dbc`, `ring_power_mw`, `ring_fom_db`, `ring_bound_l1mhz_dbc`, `ring_l100khz_dbc`, `ring_closed_form_100khz_dbc` |
| `heated` | `benches/model.py heated`, at ss_hot only (the other corners run nothing): the corner's blocks, then every block again at -40 C on the same header with `.temp -40`; the model calibrates on the cold figures from enable for N = 8 to 16, then runs on the ss_hot figures with those codes forced in manual mode while the ring moves from its -40 C table to its ss_hot table over 400 us in lock, followed by the 0.25 ns step beside a still run and by the supply sine; a heated lock point outside the ring table stops the bench, and at N = 11 both nearest codes are run | `tie_heated_ps`, `heat_oe_drops`, `heat_lock_drops`, `heat_restarts`, `heat_cal_errors`, `heated_vci_margin_v`, `cooled_vci_margin_v`, `heated_bw_min_mhz`, `heated_bw_max_mhz`, `heated_peaking_max_db`, `heated_zero_bw_ratio_max`, `heated_supply_sens_max` |
| `spur` | `benches/spur.py`, eight mismatch samples a corner: the lock point and gains of the extracted ring at 800 MHz, then the detector, pumps, filter, phases and bias on transistors with the behavioural oscillator, 14 reference cycles from the standing error, 22 where that window has not settled (see Noise and spurs) | `largest_dbc`, `spur_fref_dbc`, `spur_half_dbc`, the same tones through `vcp` and `vci` alone, `standing_error_ps`, `vcp_ripple_mv`, `loop_points` |
| `lock` | `benches/loop.py lock`, block measurements at the corner, pump codes from the loop equations (with the `vcp` node's carry), the settling run and the transistor run, and the model's response to the same step; at ss_cold the whole transistor loop for 16 reference cycles with and without the 20 mV, 10 MHz supply sine (its amplitude ramped over one ripple period), against the model on the same codes and start, TIE read from the difference over cycles 6 to 16 | `start_error_ns`, `residual_ps`, `count_error`, `correction_sign`, `power_mw`, `agreement_pct`, at ss_cold `supply_tie_transistor_ps`, `supply_tie_model_ps`, `supply_agreement_pct` |
| `logic` | `benches/logic.py`, run once with no analog corner: the reset test in Icarus, then `pll_ctrl` around the model in 55 self-checking cases (N = 8 to 16 at the ss_cold figures, N = 8, 9 and 16, targets at every band switch point, a random window phase, three calibrations that can't succeed, `NDIV` while locked and out of range, losses of lock ridden through and outlasting the relock window, a slip, a band write in lock, the reference stopped in lock and inside a ride-through, registers with no reference, and eight cases of the strobe DLL's logic around a stand-in for its core: the band check at N = 8, 12 and 16, a band too slow, an `NDIV` write, a noisy `dwide`, stopped compares and manual mode) | `unknown_outputs`, `cases`, `failures`, `cal_fail_cases`, lock times, the DLL's bands and lock times, `icarus_runs` |
| `dll` | `benches/dll.py`, at tt only (it stops with an error at the other corners): the band check at N = 8 to 16 from `START_BAND`, a lock run from the preset at each N in the band it leaves (64 compares), `vctl` held 35 and 50 mV above the 800 MHz lock point, forced starts in band 3 at clocks whose period is the preset delay over 1.1 and 1.9, the band checks at -40 and 125 C with the held line's span over `vctl`'s window at the other temperature, a 20 mV 10 MHz supply sine in lock at 800 MHz, and `.noise` of the slave path and the control at that lock point; the log gives each cell's and the slave's delay against T/4 on both edges and `d4` less the reference edge | `unlocked_points`, `false_locks`, `early_locks`, `lock_time_us`, `power_mw`, `heat_band_misses`, `supply_tie_ps`, `jitter_rms_ps` |
| `dll_mismatch` | `benches/dll_mismatch.py`, eight mismatch samples at tt only: the band check and a lock run at N = 8 and 16 and at the lowest-current lock point (N = 14, band 0), read over the last eight periods once the last eight compares agree | `quarter_error_deg`, `duty_error_pct` |
| `flow` | `benches/flow.py`, run once with no analog corner: `flow/run.sh` takes `pll_ctrl` from `rtl/` through the stock OpenROAD flow on sky130hd with the slow and fast Liberty, on two cores (`flow/README.md`), then a gate-level run of the final netlist in the logic bench's lock case at N = 16 and OpenSTA's power at tt with its activity | `route_violations`, `derate_pct`, setup and hold slack at the slow and fast corners (`setup_slack_slow_ns` and the rest), `cells`, `area_um2`, `power_mw` (vectorless, fast corner), `logic_power_mw` and its split, each read from the flow's own logs and reports |
| `offset` | `make offset`, outside CI: `benches/offset.py` at the lock point of each corner, with the detector, pumps, filter, phases and bias on transistors and `vci` held | the standing error, and its parts from the detector's widths, the pumps with equal pulses and leakage, in fC and ps |
| block decks | `benches/cp.sp`, `phases.sp` (with `hold` after the reference stops), `pfd.sp` (with `lim` and 12 ns errors), `divider.sp` (with the duty of `fbq`), run by `make crossings` outside CI | each block's own figures; note that the pumps' mismatch is read with both sides on (`overlap_mismatch_*_pct`), because a side that is off alone collapses its legs and reads a few percent low |
| DR5 | `make dr5`, pumps and filter with fb leading by 0.5, 1, 2 and 4 ns | the held charge over I_P e |
| DR6 | `make dr6`, amplifier with `oe` low for 8 us, then high | `clkfb` edges while `oe` is low and the duty after it rises |

Every bench prints `ngspice_runs` and `accepted_points` at its end, the ngspice runs that it made and
the time points that they accepted (ngspice's `rusage accept`), and a run whose log lacks the count
fails the bench. The benches that run decks through `benchlib/spice.py` also print `reused_runs` and
`reused_points`, the decks that they took from another bench's run of the same deck in the same CI
run, and the time points that those had accepted; outside CI both are 0.

The scripts in `benches/` are the entry points, and none of them imports another. What they
share is kept in the `benchlib` package at the top of the repository:

| module | contents |
|---|---|
| `bench` | the repository root, the bench error and progress lines |
| `design` | the loop's design figures: reference, beta_P, beta_I, hold fraction, code widths |
| `measure` | measurement arithmetic: edges, periods, phase error, duty, overlap, power, cycle counts, accepted time points |
| `spice` | the corner from the signoff environment, deck runs with their log checks, the ngspice run count |
| `reuse` | the key of a deck from what ngspice reads, and the store of logs and outputs under it, through which a bench takes a deck that another bench has run in the same CI run |
| `slots` | the cap on the simulations that run at once, one lock file a slot |
| `ring` | the loaded ring fixture, its probe runs and the tuning to a target frequency |
| `blocks` | pump currents, C1 and C2, the `vcp` node, the VDD/2 node's transfer, the core deck |
| `front` | the standing-error deck, the detector and phase timing, the pulse limit and the overlap charge |
| `loop_math` | pump codes from the loop equations, betas, the closed-loop response, bandwidth, peaking, TIE, the ring table's interpolation and the noise budget's transfers |
| `rtl` | integer parameters read from `rtl/` |
| `model` | the model's parameter file, compile, run and trace, and the lock bench's model run |
| `noise` | the noise budget |
| `dll` | the strobe DLL's compares, quarter error, settling, early and false locks and the logic's band check |
| `dll_runs` | the DLL's decks: `dll_core` at a clock from kit buffers, the band check, lock runs, held-control runs, the clamp case, forced starts and the supply sine |
| `dll_noise` | the DLL's jitter estimate from `.noise` of the slave path and the control |
| `dll_mismatch` | the strobe's quarter error and duty change under mismatch |

The library and the spur arithmetic in `benches/spur.py` have known-answer tests in `tests/`.

## Strobe DLL

The quarter-cycle DLL delays the read strobe `dqs_in` by a quarter of the clock
period to give `dqs90`, and the clock by the same to give `clk90`. A master
line of four stages (`dcell`, a starved pair with a 2-bit MIM band bank, then a
kit `clkbuf_2`) carries clk/2 from the toggle in `dpd`, and the tristate
detector compares its fourth tap with a reference flop's edge one period
later. The pump `dcp` charges `vctl`, `dbias` turns it into `vn` and `vp` for
every cell and `vq` for the pump, and each slave is one stage on the same
bias. `dll_ctrl` presets the line to its minimum delay, steps the band from
`START_BAND` until `early` shows a line under 0.8 T, releases the loop and
raises `dll_lock` after 16 windows of 16 compares with no `dwide` and `vctl`
inside its window.

```
            +------+ half +------+  +-------+-------+-------+-------+ d4
 clkout --->| dpd  |----->| buf  |->| stage | stage | stage | stage |--+-> stage -> d5
            |      |<--------------------------------------------------+   (early)
            +--+---+ up,dn   +------+  vctl  +-------+ vn,vp
               |  +--------->| dcp  |------->| dbias |------> every stage
               |             +------+<-------+-------+ vq
            dwide, early, vwin, dtick            |
               v                                 v
          dll_ctrl (in pll_ctrl)      dqs_in -> stage -> dqs90
                                      clkout -> stage -> clk90
```

Results of `signoff run signoff/dll.toml` in the clean-clone CI run of commit
bfd5557, at tt (schematic cells, `dll_core` with estimated wire loads); the same
figures came from `signoff sim signoff/dll.toml dll --corner tt` alone. The DLL is built
at tt only, and its bench stops with an error at the other corners, whose rows
stand in `signoff/pending`. The jitter estimate was run on its own with the same
method at the 800 MHz lock point (`vctl` = 1.0 V, band 0), before the bench
called it, and `quarter_error` and `dqs_duty` come from the same CI run's
`dll_mismatch` bench.

| row | limit | at tt | run |
|---|---|---|---|
| `dll_lock`, N = 8 to 16 unlocked | 0 | 0 | `dll` |
| `dll_false_lock` | 0 | 0 | `dll`, the logic's bands and forced starts at 1.1 T and 1.9 T |
| `dll_lock_time`, us (stretch 1) | at most 2 | 0.414 | `dll`, band check included |
| `dll_early_lock` | 0 | 0 | `dll`, with `vctl` clamped to leave 50 and 66 ps |
| `dll_heat_band` | 0 | 0 | `dll`, bands kept at -40 and 125 C |
| `dll_supply_tie`, ps | at most 10 | 4.35 | `dll`, 20 mV 10 MHz sine at 800 MHz |
| `dll_jitter`, ps rms, estimate | at most 1 | 0.60 | `dll`, `.noise` of the slave path and the control |
| `dll_power`, mW | at most 2 | 1.87 | `dll`, in lock at 800 MHz |
| `quarter_error`, degrees (stretch 2.5) | at most 5 | 1.6 to 7.19 (missed) | `dll_mismatch`, 8 samples |
| `dqs_duty`, % | at most 2 | 0.05 to 1.44 | `dll_mismatch`, 8 samples |

At tt the band check leaves band 2 for N = 8 and 9, band 1 for N = 10 to 13 and
band 0 for N = 14 to 16, and the loop settles 62 to 82 ns after its release at
`vctl` between 0.90 and 1.21 V. The failure notes named `dll-*` in
`doc/failures/` give what went wrong on the way, and the datasheet has the
ports and registers.

## Transistor lock run

A whole settling run on transistors was timed first. 200 ns of the whole
transistor deck at tt (`make timing-run`, one thread, 20 ps maximum step, run
while five other simulations shared the machine) took 10 155 accepted time
points and about 9.5 minutes of wall time. A settling run of 60 reference
cycles (1.26 us) would then take about an hour a corner, well over the
20 minutes allowed, so the lock bench uses the two-run form:

1. The settling run keeps the pfd, pumps, filter, phases and bias as
   transistors and replaces ring, pva and divider by a behavioural oscillator
   and divider (`benches/behavioural.spice`), fitted at the same corner from the
   ring's own tuning runs (lock frequency, `vci` at lock, K_I, K_P and the ring's
   gate load on `vcp`). It starts with fb 2.3 ns late and runs 80 reference
   cycles, because the loop's slow pole (z = 0.94) still leaves about 60 ps
   after 60 cycles. It gives `start_error_ns` and `residual_ps`. It took 10 to
   13 minutes a corner, with the three corners and both runs of each side by
   side (`signoff sim signoff/pll.toml lock`).
2. The transistor run is the whole transistor loop for ten reference cycles,
   released near lock with fb aimed 0.5 ns late (0.24 to 0.32 ns at release in
   the sign-off run, because the free-running placement run differs slightly
   from the whole loop). It gives `count_error`,
   `correction_sign` (the first correction, after the free-running drift
   measured just before release is taken out) and `power_mw`. It took 6 to
   7 minutes a corner, beside the settling run on a thread of its own.

Both runs start from `vci` preset by a secant search on the ring at the
corner, with the pump codes set from the loop equations of the architecture
(beta_P = 0.30 with the measured capacitance on `vcp` and the share of each
step that the `vcp` node carries into the next cycles, beta_I = 0.015). A third
thread measures the blocks for the model, which then runs the same step from
the same codes and `vci`; `agreement_pct` is the largest gap between the two
error sequences, cycle by cycle, as a share of the start error. Where the band
search would take the high current range (at ss_cold), the tuning takes it too.

The loop decks solve with KLU. With ngspice's default solver the operating
point of every deck that holds the pumps fails at ss_cold, where the off pump
switches leak 1e-27 A or less, and ngspice falls back to its transient
operating point, which drops every `.ic` preset. A deck with presets whose
operating point falls back stops the bench (the operating-point note in
`doc/failures`).

## Crossings

Each block's own bench was run outside CI at the crossings of the
specification's ranges that the locked corners leave out: fast and hot at
1.71 V (`ff_hot_low`), and for the pumps, bias, phases, detector and divider
also with resistors and capacitors at the opposite extreme to the transistors
(`ss_passlow`, `ff_passhigh`). Slow and cold at 1.71 V is the locked corner
`ss_cold`, where every bench runs in CI. `make crossings` reruns the block
decks and writes `build/crossings/summary.txt`; the ring, the amplifier and the
model ran through `benches/run_local.sh`, the ring as extracted from its
layout. On this version the block decks were rerun at `ss_cold`, and the `vco`,
`duty` and `model` benches at `ff_hot_low`. The pump deck ran on the final,
cascoded pumps at `ss_cold`, `ff_hot_low` and `ff_passhigh`, and at
`ss_passlow` only before the cascodes were added.

| block | crossings run | what was seen |
|---|---|---|
| `cp`, `bias` | all four | UP and DN within 0.57 % with both on at `ss_cold` (this version) and 1.6 % at `ff_hot_low` (integral pump at VDD - 0.45 V), 0.45 % at `ff_passhigh`; unit current 0.90 to 1.17 uA |
| `phases`, `srlf` | all four | gaps 140 to 223 ps; swap done 0.66 ns after `ref` at `ss_cold` (the version before `hold`); precharge within 1 mV |
| `pfd` | all four | delay to the pumps 1.90 ns at `ff_passhigh` to 3.42 ns at `ss_cold` (the version before the pulse limit), UP and DN within 0.1 ps there |
| `divider` | all four | counts N at 1.8 GHz; fastest clock 1.89 GHz at `ss_cold` (also with `fbq`, this version) and `ss_passlow`, 2.59 GHz at `ff_hot_low`, 3.11 GHz at `ff_passhigh` |
| `ring` (`vco`) | `ff_hot_low`, this version | every `vco` row met (`reach_high_pct` 102, `reach_low_pct` 44.5, `step_max` 1.337, `target_ratio_max` 1.054); supply sensitivity 0.36 in the low range and 0.88 in the high range, which the search does not take there |
| `pva` (`duty`) | `ff_hot_low`, this version | 49.71 % and 49.79 % in bands 1 and 5, extracted ring, no mismatch |
| loop (`model`) | `ff_hot_low`, this version (`benches/run_local.sh ff_hot_low python3 benches/model.py`) | every N in the low range; bandwidth 2.94 to 4.32 MHz, peaking 0.97 dB, zero over bandwidth 0.154, lock in at most 5.16 us, supply TIE 51.9 ps with the reset level following the supply, `fb` period at most 0.47 % off after 5 us without the reference (in lock or inside a ride-through); a 90 mV supply step in lock and back gave a largest error of 1.58 ns against a limit of 4.34 ns, and `oe` never fell; on the version with the longer calibration and G_P = 117 the bandwidth reached 5.08 MHz at N = 14 |
| `phases`, `pfd`, `divider` | `tt`, `ss_hot`, `ff_cold`, `ss_cold`, this version | `hold` brings `vcp` within 5 mV of VDD/2 in 1.2 ns at `ff_cold` to 5.1 ns at `ss_cold`; pulses ended after 1.35 ns at `ff_cold` to 3.07 ns at `ss_cold` with `lim` high on the version before the longer limit, and after 3.55 to 7.64 ns with it (`pfd.sp` at the four corners, not at the crossings); `fbq` duty 47.7 % at `ss_cold` to 48.7 % at `ff_cold` |

The detector's delay at `ff_passhigh` (1.90 ns) moves the onset of the
proportional clip to fb leads of about 1.3 ns there; the model carries the
delay measured at its corner.

## Design failures

Each failure met while designing has a short note in `doc/failures/`. The
design review is kept in `doc/design_review.rst`.

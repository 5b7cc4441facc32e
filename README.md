# anode-strobe

anode-strobe is a 400 to 800 MHz clock PLL for the DDR interface of a memory
controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It multiplies a
50 MHz reference by an integer N of 8 to 16. Its loop filter is a sample-reset
filter: an integral pump charges C1, and the proportional charge lands on C2A or
C2B on alternate reference cycles while the idle capacitor is reset to VDD/2.
Each of the five ring stages is starved by an integral device driven from C1 and
a smaller proportional device driven from the held C2. The technique follows
*A Flexible, Low-Power Analog PLL for SoC and Processors in 14nm CMOS*
(K.-Y. Shen et al., IEEE Transactions on Circuits and Systems I, 2018),
Sections II to IV.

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

## Status

This is the first closed loop. Every analog block is a first-cut transistor
schematic. The loop pulls in from a 2.3 ns start, settles to within 36 ps and
holds the right cycle count at all three corners, so every lock row is met.
The SystemVerilog logic, the real-number model, the noise budget, the logic's
flow and the ring's layout are not built yet. They stand in `signoff/pending`,
with every row that is not met.

The table gives the sign-off run of this version (`signoff run signoff/pll.toml`,
figures from `build/signoff/pll/report.json` and the bench logs). Every figure
comes from the schematic with estimated wire loads; nothing is drawn yet. The
lock figures name the run of the two-run form that made them.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| `range_low`, lowest frequency, MHz | at most 400 | 123 | 107 | 177 | `vco` | met |
| `range_high`, highest frequency, MHz | at least 800 | 1638 | 1142 | 2320 | `vco` | met |
| `band_overlap`, % | at least 5 | 201 | 130 | 222 | `vco` | met |
| `outer_reach_high`, % (R3) | at least 0 | 46.9 | 18.8 | 99.0 | `vco` | met |
| `outer_reach_low`, % (R3) | at least 0 | 32.9 | 72.4 | -9.5 | `vco` | open |
| `duty_low` / `duty_high`, %, 8 mismatch samples | 47 to 53 | 49.4 / 50.1 | 49.7 / 50.7 | 48.7 / 49.7 | `duty` | met |
| `power`, mW, whole core in lock at 800 MHz | at most 12 | 4.33 | 3.66 | 5.60 | `lock`, transistor run | met |
| `lock_start`, ns | at least 2 | 2.29 | 2.23 | 2.31 | `lock`, settling run | met |
| `lock_typical` / `lock_corners`, ps | at most 100 | 36.0 | 31.2 | 19.4 | `lock`, settling run | met |
| `lock_count` | 0 | 0 | 0 | 0 | `lock`, transistor run | met |
| `lock_sign` | 1 | 1 | 1 | 1 | `lock`, transistor run | met |

The loop rows of the model (bandwidth, peaking, zero, lock time, jitter,
supply TIE), the spur row, the model agreement and the logic and flow rows
have no bench yet and stand in `signoff/pending`. The first loop settled with
a standing error of about -125 ps, which came from the integral pump's output
switches seeing edges of different speed. With the gating repaired the
`offset` bench predicts 11, 2 and 16 ps of standing error at tt, ss_hot and
ff_cold, and the settling run's residual is the tail of the loop's slow pole.
The design-failure notes on the standing error and on the pump's edge skew
record the five attempts.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock_transient.png)

Both plots come from the same sign-off run (`make plots` redraws them from
`build/signoff/pll`): the tuning curves from the `vco` bench, the lock
transient from the `lock` bench at tt. The bottom panel shows C2A and C2B
taking turns: the held one follows `vcp` for a reference period while the idle
one resets to VDD/2.

Block figures at the lock point (`lock` bench logs, schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band chosen for 800 MHz | 1 | 0 | 3 |
| K_I / K_P, MHz/V | 1703 / 539 | 1405 / 475 | 1746 / 530 |
| C2 / capacitance beside it on `vcp`, pF | 0.94 / 0.39 | 1.04 / 0.39 | 0.84 / 0.39 |
| pump codes `ip` / `ii` | 32 / 14 | 48 / 22 | 25 / 10 |

Standing error at the lock point (`make offset`, schematic, outside CI). Each
part is given in ps of phase error at the integral pump's current, and a
positive figure means fb late.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| standing error, from two runs with `ref` and fb about 100 ps apart | 11.3 | 2.4 | 15.8 |
| detector, UP width less DN width with aligned inputs | 4.9 | 18.7 | 6.4 |
| integral pump with equal 0.5 ns pulses, fC / ps | 0.05 / 3.3 | 0.21 / 11.2 | 0.31 / 24.5 |
| leakage onto C1 with the detector held reset, fC / ps | 0.00 / 0.0 | 0.00 / -0.1 | 0.00 / 0.0 |

## Ports of pll_core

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
| `band2` to `band0` | in | band code, 0 is the fastest band |
| `ip6` to `ip0` | in | proportional pump code, 1 uA a step |
| `ii5` to `ii0` | in | integral pump code, 1 uA a step |
| `nload3` to `nload0` | in | divider load value, N - 1 |
| `clkout` | out | clock, drives a `sky130_fd_sc_hd__clkbuf_16` and 150 fF |
| `fb` | out | divided clock to the detector and the logic |
| `wide` | out | high while the phase error exceeds about 1 ns |

## Blocks

Leaf cells are xschem schematics in `cells/`, one block a file. Each schematic
is the cell's source and is edited in xschem or as text, with the reason for
each size in a note beside its device. `pll_core` is hand-written SPICE that connects the
cells and carries the estimated wire loads (10 fF plus 0.1 fF/um of planned
route, as kit MIM capacitors).

| cell | circuit | first-cut sizes |
|---|---|---|
| `bias` | reference current from a transistor's gate-source voltage over a `res_xhigh_po_0p35` resistor, low-threshold PMOS mirrors, start-up path; VDD/2 from a 2 x 2.5 kohm poly divider decoupled to VDD by 11 pF, so a C2 reset kick dies within a reference period; a 2 x 2 kohm divider switched on by `pre` | 10 uA into `ibias` |
| `cp` | integral and proportional pumps mirrored from the unit current, binary legs in 1 uA steps, current steered between the output and a dump node held at the output voltage by a follower, half-size dummy switches; every output switch is driven by the inverter and every dump switch by the pass gate of a complementary pair, fed by a sharpened copy of UP or DN | `ip` 7 bits, `ii` 6 bits |
| `srlf` | C1 = 40 pF, C2A = C2B = 0.8 pF of MIM to VDD; low-threshold transmission gates select the held C2 and reset the idle one to VDD/2; precharge switches on `pre` | select switch drops 9 mV at 40 uA |
| `phases` | fref/2 TSPC toggle on `ref`, cross-coupled NAND non-overlap drivers; frozen by `ph_run` with `ph_sel` choosing the held C2 | 150 ps gaps, swap done 0.5 ns after `ref` at tt |
| `pfd` | two kit `dfrtp_1` flip-flops reset through a delayed NAND, 2.5 ns matched delay lines to the pumps, and two more flip-flops that sample UP and DN 1 ns after each edge for `wide` | delay 2.42 ns, minimum pulse 513 ps at tt |
| `ring` | five inverters with low-threshold devices on a shared virtual supply, each starved by an integral `pfet_01v8_lvt` (W/L = 31.8/1.0, gate `vci`) and a proportional one (10.6/1.0, gate `vcp`); 5 pF of MIM decoupling; a 1, 2, 4 bank of 5.6 um MIM units a stage | band step 1.32, span 13.7:1 at tt |
| `pva` | 104 fF MIM coupling into two inverters biased by a duty-cycle integrator that senses the ungated node, preset while `pre` is high; `clkout` gated by `oe` retimed on the falling edge, separate `clkfb` buffer | duty loop settles in 300 ns |
| `divider` | 4-bit TSPC down-counter with AOI22 decrement, registered load of N - 1, TSPC output retiming flop | 2.45 GHz at tt |

## Set-up and tests

On a fresh machine with the EDA tools and the sky130A PDK under `$PDK_ROOT`, two
commands set up the project and pass its tests:

```
bash tools/install.sh
make test
```

`make test` netlists every schematic into `build/xschem/` and runs the
measurement tests with pytest. The main job is sign-off:

```
make signoff
```

The project needs `signoff`, the sign-off tool installed on the machine. It runs
the benches at the corners of `signoff/pll.limits.toml` and judges each figure.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

CI (`.ci/run`) installs what it uses, runs `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`.
On a clean clone of this version on an 8-core machine, with an empty HOME,
the whole of CI took 22 minutes and ended SIGNOFF OPEN. Signoff runs the
benches and their corners side by side, so the sign-off part lasts about as
long as the lock bench.

| bench | wall time in that run |
|---|---|
| `vco`, three corners | 4.2 minutes |
| `duty`, three corners with eight samples each | 7.1 minutes |
| `lock`, three corners, settling and transistor runs side by side | 13.3 to 15.0 minutes a corner, 15.8 in all |

## Benches

| bench | how it runs | what it prints |
|---|---|---|
| `vco` | `benches/vco.py`, ring loaded by the pva, every band at three `vci` points, gains and supply steps | `f_low_mhz`, `f_high_mhz`, `overlap_min_pct`, K_I, K_P, `supply_sens_max`, `margin_min_pct`, `reach_high_pct`, `reach_low_pct` |
| `duty` | `benches/duty.py`, ring driving the pva in band 1 and band 5 at `vci` = `vcp` = VDD/2, eight mismatch samples a corner | `min_pct`, `max_pct` of `clkout` |
| `lock` | `benches/loop.py lock`, block measurements at the corner, pump codes from the loop equations, the settling run and the transistor run | `start_error_ns`, `residual_ps`, `count_error`, `correction_sign`, `power_mw` |
| `offset` | `make offset`, outside CI: `benches/offset.py` at the lock point of each corner, with the detector, pumps, filter, phases and bias on transistors and `vci` held | the standing error, and its parts from the detector's widths, the pumps with equal pulses and leakage, in fC and ps |
| block decks | `benches/cp.sp`, `phases.sp`, `pfd.sp`, `divider.sp`, run by `make crossings` outside CI | each block's own figures |
| DR5 | `make dr5`, pumps and filter with fb leading by 0.5, 1, 2 and 4 ns | the held charge over I_P e |
| DR6 | `make dr6`, amplifier with `oe` low for 8 us, then high | `clkfb` edges while `oe` is low and the duty after it rises |

Measurement arithmetic (edges, periods, phase error, duty, overlap, power, cycle counts) lives in
`benches/measure.py` and the loop arithmetic in `benches/loop.py`. Both have known-answer tests in
`tests/`.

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
   released near lock with fb aimed 0.5 ns late (0.23 to 0.31 ns at release in
   the sign-off run, because the free-running placement run differs slightly
   from the whole loop). It gives `count_error`,
   `correction_sign` (the first correction, after the free-running drift
   measured just before release is taken out) and `power_mw`. It took 6 to
   7 minutes a corner, beside the settling run on a thread of its own.

Both runs start from `vci` preset by a secant search on the ring at the
corner, with the pump codes set from the loop equations of the architecture
(beta_P = 0.30 with the measured capacitance on `vcp`, beta_I = 0.015).

## Crossings

Each block's own bench was run outside CI, on the schematic, at the
crossings of the specification's ranges: slow and cold (`ss_cold`), fast and
hot at 1.71 V (`ff_hot_low`), and for the pumps and bias also with resistors
and capacitors at the opposite extreme to the transistors (`ss_passlow`,
`ff_passhigh`). `make crossings` reruns the block decks and writes
`build/crossings/summary.txt`. These runs were made on the block versions of
their own design step, before the last changes to the pumps, phases and bias.
After the pumps' gating was changed, only the `offset` bench was run at the
crossings: it gives 24.7 ps of standing error at `ff_hot_low`, and it cannot
run at `ss_cold`, where no band reaches 800 MHz.

| block | crossings run | what was seen |
|---|---|---|
| `cp`, `bias` | all four | currents and start-up hold; up/dn mismatch up to 5.1 % at 0.45 V |
| `phases`, `srlf` | `ss_cold`, `ff_hot_low` | gaps 148 to 236 ps; swap done 0.69 ns after `ref` at `ss_cold` |
| `pfd` | `ss_cold`, `ff_hot_low` | delay 3.44 ns at `ss_cold`, linear to 6 ps |
| `divider` | `ss_cold`, `ff_hot_low` | counts N at 1.8 GHz at both |
| `ring` (`vco`) | `ss_cold`, `ff_hot_low` | supply sensitivity 0.48 at `ff_hot_low` against a budget of 0.3; band 0 at VDD/2 runs only 373 MHz at `ss_cold` |
| `pva` (`duty`) | none | not run at the crossings |

The ring's two misses and the missing runs stand in `signoff/pending`.

## Design failures

Each failure met while designing has a short note in `doc/failures/`. The
design review is kept in `doc/design_review.rst`.

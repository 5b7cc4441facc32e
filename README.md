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
schematic, and the loop locks at the typical corner on transistors. The
SystemVerilog logic, the real-number model, the noise budget, the logic's flow
and the ring's layout are not built yet. They stand in `signoff/pending`, with
every row that is not met.

RESULTS_TABLE

## Blocks

Leaf cells are xschem schematics in `cells/`, one block a file. `pll_core` is
hand-written SPICE that connects them and carries the estimated wire loads
(10 fF plus 0.1 fF/um of planned route, as kit MIM capacitors).

| cell | circuit | first-cut sizes |
|---|---|---|
| `bias` | reference current from a transistor's gate-source voltage over a `res_xhigh_po_0p35` resistor, low-threshold PMOS mirrors, start-up path; VDD/2 from a 2 x 100 kohm poly divider decoupled to VDD by 3.6 pF; a 2 x 2 kohm divider switched on by `pre` | 10 uA into `ibias` |
| `cp` | integral and proportional pumps mirrored from the unit current, binary legs in 1 uA steps, current steered between output and dump, half-size dummy switches | `ip` 7 bits, `ii` 6 bits |
| `srlf` | C1 = 40 pF, C2A = C2B = 0.8 pF of MIM to VDD; low-threshold transmission gates select the held C2 and reset the idle one to VDD/2; precharge switches on `pre` | select switch drops 9 mV at 40 uA |
| `phases` | fref/2 TSPC toggle on `ref`, cross-coupled NAND non-overlap drivers; frozen by `ph_run` with `ph_sel` choosing the held C2 | 150 ps gaps, swap done 0.5 ns after `ref` at tt |
| `pfd` | two kit `dfrtp_1` flip-flops reset through a delayed NAND, 2.5 ns matched delay lines to the pumps, and two more flip-flops that sample UP and DN 1 ns after each edge for `wide` | minimum pulse about 450 ps |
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

## Benches

| bench | how it runs | what it prints |
|---|---|---|
| `vco` | `benches/vco.py`, ring loaded by the pva, every band at three `vci` points, gains and supply steps | `f_low_mhz`, `f_high_mhz`, `overlap_min_pct`, K_I, K_P, `supply_sens_max`, `margin_min_pct`, `reach_high_pct`, `reach_low_pct` |
| `duty` | `benches/duty.py`, ring driving the pva in band 1 and band 5 at `vci` = `vcp` = VDD/2, eight mismatch samples a corner | `min_pct`, `max_pct` of `clkout` |
| `lock` | `benches/loop.py lock`, block measurements at the corner, pump codes from the loop equations, the settling run and the transistor run | `start_error_ns`, `residual_ps`, `count_error`, `correction_sign`, `power_mw` |
| block decks | `benches/cp.sp`, `phases.sp`, `pfd.sp`, `divider.sp`, run by `make crossings` outside CI | each block's own figures |
| DR5 | `make dr5`, pumps and filter with fb leading by 0.5, 1, 2 and 4 ns | the held charge over I_P e |
| DR6 | `make dr6`, amplifier with `oe` low for 8 us, then high | `clkfb` edges while `oe` is low and the duty after it rises |

Measurement arithmetic (edges, periods, phase error, duty, overlap, power, cycle counts) lives in
`benches/measure.py` and the loop arithmetic in `benches/loop.py`. Both have known-answer tests in
`tests/`.

## Transistor lock run

TIMING_SECTION

## Design failures

Each failure met while designing has a short note in `doc/failures/`. The
design review is kept in `doc/design_review.rst`.

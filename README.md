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

BLOCKS_TABLE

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

BENCHES_TABLE

## Transistor lock run

TIMING_SECTION

## Design failures

Each failure met while designing has a short note in `doc/failures/`. The
design review is kept in `doc/design_review.rst`.

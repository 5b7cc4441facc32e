# anode-strobe clock PLL

anode-strobe is a 400 to 800 MHz clock PLL for the DDR interface of a memory
controller on SKY130 at 1.8 V. It multiplies a 50 MHz reference by an integer
N of 8 to 16 and drives the DRAM clock on `clkout`. The IP has two parts that
you place side by side: the analog core `pll_core` and its control logic
`pll_ctrl`, which is synthesisable SystemVerilog with a small host register
port.

Once you enable it, `pll_ctrl` precharges the loop filter, picks the ring's
current range and band by counting the divided clock against the reference,
measures the proportional gain through the pump, trims both charge pumps for N
and closes the loop. `lock` and `oe` rise after 16 clean reference cycles, and
`clkout` is valid while `oe` is high. A passing loss of lock does not stop
`clkout`.

The loop filter is a sample-reset filter. An integral pump charges C1, and the
proportional charge lands on C2A or C2B on alternate reference cycles while the
idle capacitor is reset to VDD/2. Each of the five ring stages is starved by an
integral device driven from C1 (`vci`) and a smaller proportional device driven
from the held C2 (`vcp`). The technique follows *A Flexible, Low-Power Analog
PLL for SoC and Processors in 14nm CMOS* (K.-Y. Shen et al., IEEE Transactions
on Circuits and Systems I, 2018), Sections II to IV.

Every analog block is a transistor schematic, and the ring is drawn in Magic.
Each figure below names the run that made it and says whether it comes from the
real-number model, the schematics or the extracted ring. The benches, corners
and sign-off are described in the project's
[README, sections Benches and Set-up and tests](../README.md#benches).

## Block diagram

```
                 +------------------------------------------------------+
 host port <---->| pll_ctrl                                             |
 clk_host ------>| sequencer, band search, gain trim, lock detector,    |
 rst_n --------->| slip windows, reference-loss monitor, host registers |
                 +------------------------------------------------------+
                    ^ clk_ref        | controls            ^ fb, fbq   ^ wide
                    |                v to every block      | (divider) | (pfd)
 - - - - - - - - - -|- - - - - - - - - - - - - - - - - - - - - - - - - - - - -
 pll_core           |
 ref ---------------+-----------+
                    |           |
                    v           v
            +--------------+  +--------------------+
  fb ------>| pfd          |  | phases             |
            | tristate,    |  | fref/2, non-       |
            | pulse limit  |  | overlapping        |
            +--------------+  +--------------------+
          up, dn |                | sa, sb, ra, rb
                 v                v
            +--------------+  +--------------------+
  ibias --->| cp           |  | srlf, sample-reset |
            | integral ii, |->| C1 on vci,         |<--- vhalf
            | proport. ip  |  | C2A or C2B on vcp  |
            +--------------+  +--------------------+
                                  | vci, vcp
            +--------------+      v
            | bias         |  +--------------------+
            | ibias,       |  | ring               |
            | vhalf at     |  | 5 starved stages,  |
            | VDD/2        |  | 3-bit MIM bands,   |
            +--------------+  | two current ranges |
                              +--------------------+
                                  | tap
                                  v
            +--------------+  +--------------------+
 fb, fbq <--| divider      |  | pva                |---> clkout
            | TSPC, loads  |<-| AC-coupled, duty   |
            | N - 1        |  | loop, oe gate      |
            +--------------+  +--------------------+
                          clkfb
```

`pll_ctrl` drives each control input of `pll_core` from its output of the same
name (`band`, `ip`, `ii` and `nload` bit by bit), and takes `fb`, `fbq` and
`wide` back. `fb` also closes the loop at the detector. `clk_ref` of `pll_ctrl`
and `ref` of `pll_core` must be the same reference.

## Operating conditions

| parameter | value | note |
|---|---|---|
| supply `vdd` | 1.71 to 1.89 V, 1.8 V nominal | shared with the controller logic |
| temperature | -40 to 125 C | |
| reference `ref` | 50 MHz | The project states no frequency tolerance. The benches run the reference at exactly 50 MHz, and those with the detector on transistors drive it through a `sky130_fd_sc_hd__buf_4` from 80 ps source edges. |
| divider ratio N | 8 to 16, integer | other values written to `NDIV` are refused |
| output frequency | N x 50 MHz, 400 to 800 MHz | 50 MHz steps |
| `clkout` load | input of a `sky130_fd_sc_hd__clkbuf_16` and 150 fF of MIM | as in the `vco`, `duty` and `lock` benches |
| host clock `clk_host` | up to 100 MHz | timed at a 10 ns period in the place-and-route flow |

The loop is signed off at four corners. The crossings that these corners leave
out (fast and hot at 1.71 V, and passives at the opposite extreme to the
transistors) were run on the block benches outside CI, as listed in the
[README, section Crossings](../README.md#crossings). The logic is timed at the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners of sky130hd.

| corner | process | `vdd`, V | temperature, C | resistors and capacitors |
|---|---|---|---|---|
| `tt` | tt | 1.80 | 27 | typical |
| `ss_hot` | ss | 1.71 | 125 | high |
| `ff_cold` | ff | 1.89 | -40 | low |
| `ss_cold` | ss | 1.71 | -40 | high |

## Ports

### pll_core

| port | direction | width | description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1 | 1.71 to 1.89 V, shared with the controller logic |
| `ref` | in | 1 | 50 MHz reference |
| `en_bias` | in | 1 | enables the pump reference current |
| `pre` | in | 1 | precharges C1 and both C2 to VDD/2 and presets the amplifier's duty integrator |
| `pfd_en` | in | 1 | holds the detector reset while low |
| `ph_run` | in | 1 | freezes the C2 phases while low |
| `ph_sel` | in | 1 | selects the held C2 while the phases are frozen |
| `cal_up`, `cal_dn` | in | 1 | drive the proportional pump directly for the gain measurement |
| `oe` | in | 1 | gates `clkout` without a runt pulse |
| `range` | in | 1 | high current range of the ring |
| `band2` to `band0` | in | 3 | band code, 0 is the fastest band |
| `ip6` to `ip0` | in | 7 | proportional pump code, 1 uA a step |
| `ii5` to `ii0` | in | 6 | integral pump code, 1 uA a step |
| `nload3` to `nload0` | in | 4 | divider load value, N - 1 |
| `lim` | in | 1 | enables the detector's pulse limit, which ends a pump pulse that outlasts it |
| `hold` | in | 1 | closes both C2 resets after a reference loss, so `vcp` returns to VDD/2 |
| `clkout` | out | 1 | output clock |
| `fb` | out | 1 | divided clock to the detector and the logic, high for one ring period |
| `fbq` | out | 1 | the divider's count bit 1, counted on both edges during calibration |
| `wide` | out | 1 | high once the phase error exceeds the detector's sampling delay less its reset pulse (see Start-up) |

### pll_ctrl

| port | direction | width | description |
|---|---|---|---|
| `rst_n` | in | 1 | asynchronous reset, active low |
| `clk_ref` | in | 1 | 50 MHz reference, the sequencer's clock |
| `fb` | in | 1 | divider output, counted in the slip windows and by the reference-loss monitor |
| `fbq` | in | 1 | the divider's count bit 1, both edges counted during calibration, and gated off inside `pll_ctrl` outside it |
| `wide` | in | 1 | the detector's last compare was wide |
| `clk_host` | in | 1 | register port clock |
| `host_sel`, `host_write` | in | 1 | access on a rising `clk_host` edge, a write when `host_write` is high |
| `host_addr` | in | 4 | register address |
| `host_wdata` | in | 8 | write data |
| `host_rdata` | out | 8 | read data, valid in the `clk_host` cycle after the access |
| `en_bias`, `pre`, `pfd_en`, `ph_run`, `ph_sel`, `cal_up`, `cal_dn`, `oe` | out | 1 | analog controls of `pll_core` |
| `range` | out | 1 | current range of the ring, 1 is the high range |
| `band` | out | 3 | band within the range, 0 is the fastest |
| `ip` | out | 7 | proportional pump code |
| `ii` | out | 6 | integral pump code |
| `nload` | out | 4 | divider load value, N - 1 |
| `hold` | out | 1 | set by the reference-loss monitor |
| `lim` | out | 1 | pulse limit of the detector, high in `LOCKED` and `RIDE` |
| `lock` | out | 1 | lock indication |
| `cal_error`, `lost`, `ref_lost` | out | 1 | status flags, as in `STATUS` |
| `early`, `dwide`, `vwin`, `dtick` | in | 1 | from the strobe DLL's core, each through a two-flop synchroniser |
| `dll_en`, `dll_pre` | out | 1 | enable of the DLL's core, and its preset to the minimum delay |
| `dband` | out | 2 | band of the DLL's delay line, 0 is the fastest |
| `dll_lock`, `dll_error` | out | 1 | the DLL's lock indication, and a band check that found no band short enough |

`lost` and `ref_lost` are the sticky flags of the host domain, so `clk_host`
must run for them to be set. Each control to `pll_core` is a flip-flop loaded
from the sequencer's state and cannot glitch. The only exceptions are `hold`
and the gate that the reference-loss monitor puts on `pfd_en`, `oe` and `lock`,
which is an AND of registered signals.

## Registers

Reads come from copies in the host domain, so you can read and write every
register while the reference is absent. Writes pass to the sequencer through a
handshake, and the last write wins once the reference runs.

| address | name | fields | reset value | access | description |
|---|---|---|---|---|---|
| 0 | `CTRL` | 0 enable, 1 auto_relock, 2 manual, 6 to 3 relock window | enable 0, auto_relock 1, manual 0, relock window 8 | rw | starts and stops the loop, and sets the recovery from a lasting loss of lock |
| 1 | `NDIV` | 4 to 0 N | 16 | rw | divider ratio, 8 to 16 |
| 2 | `BAND` | 2 to 0 band, 3 range | band 7, range 0 | read: code in use, write: applies in manual mode | ring band and current range |
| 3 | `IP` | 6 to 0 code | 0 | read: code in use, write: applies in manual mode | proportional pump code |
| 4 | `II` | 5 to 0 code | 0 | read: code in use, write: applies in manual mode | integral pump code |
| 5 | `STATUS` | 0 lock, 1 lost, 2 ref_lost, 3 cal_error, 4 ndiv_error, 7 to 5 loss count | 0 | r, bits 1, 2 and 4 clear when written with 1, the loss count clears when read | lock and fault flags |
| 6 | `GAIN` | 7 to 0 last Δcount | 0 | r | result of the last gain measurement |
| 7 | `STATE` | 3 to 0 state code | 0 | r | sequencer state, as in the start-up table |
| 8 | `DLL_CTRL` | 0 enable, 1 manual, 3 to 2 band | enable 0, manual 0, band 3 | rw | starts the strobe DLL once the loop is locked, or holds it on a written band |
| 9 | `DLL_STATUS` | 0 dll_lock, 2 to 1 band in use, 3 dll_error | band 3, the rest 0 | r | the DLL's lock, band and band-check error |

Addresses 10 to 15 read 0, and writes to them are ignored. The strobe DLL is
built at tt only (see Strobe DLL and Known limits and open items).

A write of any value outside 8 to 16 to `NDIV` is refused, so the register and
the running loop stay as they were and `ndiv_error` is set. `lost`, `ref_lost`
and `ndiv_error` are sticky. `cal_error` shows the result of the last
calibration and clears when a new one starts. The loss count adds one for every
ride-through and every slip, saturates at 7, and ignores reference losses, band
writes and the end of a relock window.

The sequence restarts from precharge when `NDIV` takes a new value, when enable
is written from 0 to 1, when the manual bit changes, and when enable is written
1 while the sequencer is parked. Writing enable 0 stops the loop.

## Start-up

`rst_n` is asserted asynchronously. Each clock domain of `pll_ctrl` leaves
reset on the second edge of its own clock after `rst_n` rises, so `clk_host`
must run before you write a register. After reset the sequencer is in `OFF`
with every control low, band 7 of the low range, both pump codes 0 and the
divider at N_CAL = 4. The logic's reset test in Icarus holds `rst_n` low with
every clock running, with `clk_ref` stopped, and with `clk_ref`, `fb` and `fbq`
stopped, and found no unknown output after its release (CI sign-off run of
commit 1c66453).

To start the loop, write `NDIV` if N is not 16, then write `CTRL` with enable
set. The write reaches `PRECHARGE` about 100 ns after the `clk_host` edge that
takes it. The table gives each state in the order of a start from `OFF`, with
its length in reference cycles (20 ns each).

| state | code | what happens | `clk_ref` cycles |
|---|---|---|---|
| `OFF` | 0 | every control low | |
| `STOP` | 1 | `oe`, `lim` and `pfd_en` fall a cycle before the divider ratio or the ring changes, skipped on a start from `OFF` | 1 |
| `PRECHARGE` | 2 | `en_bias` and `pre` high, C1 and both C2 at VDD/2, divider at N_CAL | 14 |
| `BAND_COUNT` | 3 | one band counted over a window of 8 cycles, both edges of `fbq` | 8 a window |
| `BAND_WAIT` | 4 | count read through the handshake | 3 to 4 a window |
| `GAIN_SELECT` | 5 | C2 of the step selected, `ip` at CAL_CODE = 13 | 2, then 4 |
| `GAIN_PULSE` | 6 | `cal_dn` on C2A, then `cal_up` on C2B, for one period | 1 a step |
| `GAIN_COUNT` | 7 | count window of 40 cycles | 40 a step |
| `GAIN_WAIT` | 8 | count read, C2B reset | 3 to 4 a step |
| `TRIM` | 9 | pump codes divided out | 5 |
| `CLOSE` | 10 | divider at N, loop closed, lock detector running | until lock |
| `LOCKED` | 11 | `lock`, `oe` and `lim` high, slip windows running | |
| `PARK` | 12 | loop open after a reference loss with auto_relock clear | |
| `RIDE` | 13 | ride-through of a passing loss of lock | until 16 clean cycles or the end of the relock window |

The band search takes four windows in the low range and five when a search in
the high range ends on its band 0. Its first window counts band 0 of the low
range against the target of 4 N counts. Where that count falls short of the
target by more than the band tolerance of 4/3, the search sets `range` and goes
on in the high range. Three binary steps then find the slowest band that is
still fast enough, and the counted code nearest the target in ratio is kept.
The gain step counts 40 cycles after each of the two pulses, and Δcount is the
second count less the first. The pump codes are

    ip = round(G_P N / Δcount), clamped to 1 to 127
    ii = round(G_I N / Δcount), clamped to 1 to 63

with G_P = 106 and G_I = 52 at their defaults. `cal_error` is set when the kept
code's count lies more than 4/3 from the target, when Δcount is under 6 or when
a code clamps. The loop is still closed on the nearest code.

The trim is only as good as the two gain steps, so the pumps must have settled
by the first one. Their mirrors start from off when `en_bias` rises at the
start of `PRECHARGE`, and each side of both pumps is within 2 % of its current
0.5 to 0.8 us later at the four locked corners. In the model runs the first
step came 63 to 73 cycles (1.26 to 1.46 us) after `en_bias`, and on the bias
and pumps as schematics both steps read within 0.0006 % of their settled
current (row `gain_step_settled`, `rise` and `steps` decks of the `model`
bench, CI sign-off run of commit 1c66453).

The steps before `CLOSE` take about 157 reference cycles (3.1 us) with four
band windows and 169 (3.4 us) with five. The loop then needs 1 to 3 us to
settle and show 16 consecutive cycles with `wide` low, depending on the kept
code's frequency error at VDD/2. The detector's `wide` flip-flops sample UP and
DN about 1 ns after each edge, but its own reset ends both pulses soon after
the later edge, so `wide` reads high once the phase error exceeds the
difference. In `benches/pfd.sp` at the four locked corners (schematic, `make
crossings` on commit 06304f5) the reset pulse lasted 0.41 to 0.79 ns, and
`wide` was low at 0.2 ns and high at 1 ns of error with `fb` late or early. So
`lock` asks for 16 cycles with the error under a threshold between these two.
In the model with the real `pll_ctrl`, fitted to the extracted ring and the
other blocks as schematics at each corner, the longest time from enable to lock
over N = 8 to 16 was 5.82 us, at `ss_cold` (CI sign-off run of commit 1c66453).
The specification allows 8 us.

In manual mode the sequencer goes from precharge straight to `CLOSE` with the
range and band of `BAND` and the codes of `IP` and `II`, and later writes to
`IP` and `II` apply at once. A new code written to `BAND` while `oe` is high
goes through `STOP` and `CLOSE`, so `oe` falls a cycle before the ring changes
and returns with `lock` after 16 clean cycles.

## Loss of lock and of the reference

### Passing loss of lock

`clkout` clocks the DRAM, so a passing loss of lock does not stop it. Four
consecutive cycles with `wide` high in `LOCKED`, while every slip window still
counts exactly 16 `fb` edges in 16 reference cycles, take the sequencer to
`RIDE`. `lock` falls and `lost` is set, but the loop stays closed on the same
range, band and codes, and `oe` and `lim` stay high. `lock` returns after the
next 16 clean cycles.

In the model, a 90 mV supply step in lock and back at N = 8 and 16 dropped
`lock` for a few cycles at every corner, but `oe` never fell and no `clkout`
pulse was lost (CI sign-off run of commit 1c66453). The detector's pulse limit,
which `lim` keeps on through the ride-through, ended a pulse only after 1.345 to
2.99 times the largest phase error of that step in the same run.

### Lasting loss of lock

The relock window in `CTRL` bits 6 to 3 is given in units of 32 reference
cycles. Its reset value of 8 gives 256 cycles (5.1 us). With auto_relock set, a
ride-through that has not regained lock by the end of the window drops `oe` and
calibrates again through `STOP`. A window of 0 with auto_relock set gives no
ride-through, so four wide cycles recalibrate at once. With auto_relock clear
the window does not apply, and the ride-through keeps `oe` high and the loop
closed for as long as the loss lasts. A window written during a ride-through
applies at once.

A slip window that does not count exactly 16 means that the frequency itself
is lost. It drops `oe` and `lock` at once, in `LOCKED` and in `RIDE` alike.

| event | `lock` | `oe` | sequence |
|---|---|---|---|
| four wide cycles in `LOCKED`, every window counts 16 | falls, `lost` set | stays high | `RIDE`, back to `LOCKED` after 16 clean cycles |
| ride-through outlasts the window, auto_relock set | low | falls | `STOP`, then precharge and a new calibration |
| ride-through outlasts the window, auto_relock clear | low | stays high | stays in `RIDE` until 16 clean cycles |
| slipped window, auto_relock set | falls, `lost` set | falls | `STOP`, then precharge and a new calibration |
| slipped window, auto_relock clear | falls, `lost` set | falls | `CLOSE`, `lock` and `oe` back after 16 clean cycles |
| new `BAND` code in manual mode in `LOCKED` or `RIDE` | falls | falls | `STOP`, then `CLOSE` on the new code |
| reference loss | gated low | gated low | described below |

### Loss of the reference

The reference-loss monitor runs on `fb` and watches a count of reference cycles.
With the loop closed it trips on the third `fb` edge without a new count, and
during calibration after N + 2 edges. It then sets `ref_lost` and gates
`pfd_en`, `oe` and `lock` low at once. `clkout` stops without a runt pulse. The
same flag drives `hold`, which closes both C2 resets, so `vcp` returns to VDD/2
and the ring runs on the `vci` held on C1. `lim` stays high while the reference
is absent, so the detector bounds the pump charge before the trip. A reference
loss adds nothing to the loss count.

When the reference returns, the sequencer opens the gate only after its own
`pfd_en`, `oe` and `lock` are low, and `hold` falls. With auto_relock set the
sequence restarts from precharge. With it clear the sequencer parks in `PARK`
with the loop open and the codes held until you write `CTRL` with enable 1 or
write `NDIV`. A reference loss inside a ride-through is handled in the same way.

In the model at N = 16, with the integral pump at 1.25 times its trimmed
current, the `fb` period moved by at most 0.61 % after 5 us without the
reference, in lock or inside a ride-through, and the loop locked again at most
5.34 us after the reference returned (CI sign-off run of commit 1c66453).

## Results

The table gives every row of the specification and of the project from the
sign-off run in CI on a clean clone of commit 1c66453 (`signoff run
signoff/pll.toml`, bench logs under `build/signoff/pll/spec`), which ended with
SIGNOFF OPEN: `heated_bw_low` failed and stands in `signoff/pending`. Each figure is
the worst of its corner, and rows with mismatch give the range over their
eight samples. The margin is that of the worst corner to the limit. Every
bench that holds the ring simulates its extraction, and the other analog
blocks are schematics with estimated wire loads. `model` figures come from the
real-number model fitted at each corner to those block simulations. The jitter
is an estimate from `.noise` and the ring's impulse sensitivity, not a
simulated spectrum. Stretch rows are printed and gate nothing.

| row | limit | tt | ss_hot | ff_cold | ss_cold | margin | source |
|---|---|---|---|---|---|---|---|
| `range_low` | at most 400 MHz | 76.46 | 69.12 | 104.7 | 21.44 | 295.3 MHz | `vco`, extracted ring, schematic pva |
| `range_high` | at least 800 MHz | 1344 | 977.3 | 1843 | 1058 | 177.3 MHz | `vco`, extracted ring, schematic pva |
| `band_overlap` | at least 5 % | 175.9 | 114.1 | 204 | 468.7 | 109.1 % | `vco`, extracted ring, schematic pva |
| `bw_low` | at least 2.5 MHz | 3.242 | 2.633 | 3.385 | 3.052 | 0.133 MHz | `model` |
| `bw_high` | at most 5 MHz | 3.989 | 3.649 | 3.839 | 3.82 | 1.011 MHz | `model` |
| `peaking` | at most 2 dB | 0.9583 | 1.009 | 0.9464 | 1.114 | 0.886 dB | `model` |
| `zero_position` | at most 0.2 | 0.1463 | 0.1612 | 0.1437 | 0.1726 | 0.0274 | `model` |
| `lock_time` | at most 8 us | 5.36 | 5.58 | 5.54 | 5.82 | 2.18 us | `model` |
| `jitter` | at most 15 ps | 2.421 |  |  |  | 12.58 ps | `model` |
| `jitter_stretch` (stretch) | at most 12 ps | 2.421 |  |  |  | 9.579 ps | `model` |
| `supply_tie` | at most 150 ps | 60.22 | 95.17 | 50.68 | 97.1 | 52.9 ps | `model` |
| `supply_tie_stretch` (stretch) | at most 100 ps | 60.22 | 95.17 | 50.68 | 97.1 | 2.9 ps | `model` |
| `spur` | at most -35 dBc | -69 to -50.17 | -69.86 to -54.96 | -68.01 to -50.7 | -56.55 to -48.69 | 13.69 dBc | `spur`, schematic blocks, extracted-ring gains |
| `duty_low` | at least 47 % | 49.49 to 50.08 | 49.83 to 50.46 | 48.93 to 49.56 | 47.85 to 49.09 | 0.85 % | `duty`, extracted ring, schematic pva |
| `duty_high` | at most 53 % | 49.54 to 50.34 | 49.86 to 50.87 | 49.22 to 49.68 | 48.63 to 49.39 | 2.13 % | `duty`, extracted ring, schematic pva |
| `power` | at most 12 mW | 4.362 |  |  |  | 7.638 mW | `lock`, transistors (extracted ring, schematic blocks) |
| `lock_typical` | at most 100 ps | 54.67 |  |  |  | 45.33 ps | `lock`, transistors (extracted ring, schematic blocks) |
| `lock_corners` | at most 100 ps | 54.67 | 37.62 | 30.11 | 65.53 | 34.47 ps | `lock`, transistors (extracted ring, schematic blocks) |
| `lock_count` | at most 0 | 0 | 0 | 0 | 0 | 0 | `lock`, transistors (extracted ring, schematic blocks) |
| `lock_sign` | at least 1 | 1 | 1 | 1 | 1 | 0 | `lock`, transistors (extracted ring, schematic blocks) |
| `lock_start` | at least 2 ns | 2.289 | 2.237 | 2.309 | 2.322 | 0.237 ns | `lock`, transistors (extracted ring, schematic blocks) |
| `model_agreement` | at most 20 % | 4.497 | 5.416 | 4.163 | 7.438 | 12.56 % | `lock`, transistors (extracted ring, schematic blocks) |
| `logic_failures` | at most 0 | 0 |  |  |  | 0 | `logic`, RTL around the model |
| `logic_cases` | at least 10 | 55 |  |  |  | 45 | `logic`, RTL around the model |
| `logic_cal_fail` | at least 1 | 3 |  |  |  | 2 | `logic`, RTL around the model |
| `logic_reset` | at most 0 | 0 |  |  |  | 0 | `logic`, RTL around the model |
| `flow_route` | at most 0 | 0 |  |  |  | 0 | `flow`, routed netlist |
| `flow_derate` | at least 5 % | 5 |  |  |  | 0 % | `flow`, routed netlist |
| `setup_slow` | at least 0 ns | 0.113 |  |  |  | 0.113 ns | `flow`, routed netlist |
| `hold_slow` | at least 0 ns | 0.2838 |  |  |  | 0.2838 ns | `flow`, routed netlist |
| `setup_fast` | at least 0 ns | 1.124 |  |  |  | 1.124 ns | `flow`, routed netlist |
| `hold_fast` | at least 0 ns | 0.0951 |  |  |  | 0.0951 ns | `flow`, routed netlist |
| `outer_reach_high` | at least 0 % | 101.1 | 53.21 | 164.3 | 8.602 | 8.602 % | `vco`, extracted ring, schematic pva |
| `outer_reach_low` | at least 0 % | 112.7 | 174.1 | 48.02 | 515.9 | 48.02 % | `vco`, extracted ring, schematic pva |
| `band_step` | at most 1.68 | 1.453 | 1.462 | 1.412 | 1.632 | 0.048 | `vco`, extracted ring, schematic pva |
| `band_order` | at least 1.05 | 1.121 | 1.125 | 1.117 | 1.128 | 0.067 | `vco`, extracted ring, schematic pva |
| `band_target` | at most 1.294 | 1.096 | 1.09 | 1.067 | 1.256 | 0.038 | `vco`, extracted ring, schematic pva |
| `gain_step_settled` | at most 2 % | 0.0004868 | 0.0003142 | 0.0001946 | 0.000551 | 1.999 % | `model`, `steps` deck, bias and pumps schematic |
| `ref_loss_hold` | at most 2 % | 0.4778 | 0.4554 | 0.6141 | 0.5725 | 1.386 % | `model` |
| `ref_loss_relock` | at most 8 us | 4.798 | 5.177 | 4.687 | 5.342 | 2.658 us | `model` |
| `step_oe_drops` | at most 0 | 0 | 0 | 0 | 0 | 0 | `model` |
| `limit_over_step` | at least 1.3 | 2.115 | 2.987 | 1.659 | 1.345 | 0.045 | `model` |
| `tie_heated` | at most 150 ps |  | 110.9 |  |  | 39.1 ps | `heated`, model |
| `heat_oe_drops` | at most 0 |  | 0 |  |  | 0 | `heated`, model |
| `heated_bw_low` | at least 2.5 MHz |  | 2.071 |  |  | missed by 0.429 MHz | `heated`, model |
| `heated_bw_high` | at most 5 MHz |  | 2.668 |  |  | 2.332 MHz | `heated`, model |
| `heated_peaking` | at most 2 dB |  | 0.9197 |  |  | 1.08 dB | `heated`, model |
| `heated_zero` | at most 0.2 |  | 0.1575 |  |  | 0.0425 | `heated`, model |
| `supply_agreement` | at most 20 % |  |  |  | 11.98 | 8.02 % | `lock`, transistors (extracted ring, schematic blocks) beside `model` |
| `logic_power` | at most 12 mW | 3.356 |  |  |  | 8.644 mW | `flow`, routed netlist |

The core's power and the logic's power enter the goal `core_logic_power_mw`
(see Power).

The `duty` rows are taken at the range, band and `vci` that the band search and
the loop keep for N = 16 and N = 8 on each sample's own ring: high range band 0
at N = 16 and low band 0 at N = 8 at ss_cold, where the lowest duty was 47.85 %
at N = 16 (sample 5). `supply_agreement` compares the model's supply TIE with
the whole transistor loop's at ss_cold, N = 16, from the same codes and release.

A part calibrated at -40 C and heated to ss_hot in lock is held by the
`heated` bench. Every block is measured at -40 C on the ss_hot header, the
model calibrates on those figures for N = 8 to 16, and the part then runs on
the ss_hot figures with the calibration's codes while its ring moves from the
-40 C table to the ss_hot table over 400 us in lock. A 0.25 ns reference step
and the supply sine follow. In the run above every heated lock point stayed
inside the ring table (9 mV at N = 12 at the least), lock held with `oe` high,
and the supply TIE was at most 110.9 ps. Forced at N = 11, the code that one
count would have kept without the near tie (high band 0) ends at 1.297 V, 37 mV
past the table, and the calibration's high band 1 ends at 1.088 V. The bandwidth was 2.07 to 2.67 MHz and misses
2.5 MHz at N = 10, 11 and 14 to 16, because the gain step measures K_P at VDD/2
on the cold ring and the heated loop sits at higher `vci`, where K_P is lower.
The row stands in `signoff/pending`. The 400 us ramp is far faster than a die
heats.

Block figures at the lock point for 800 MHz, from the `lock` bench logs of the
same CI run of commit 1c66453 (extracted ring, other blocks schematic). Code 8 is band 0 of the
high range.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| band code, `vci` at lock, V | 0, 0.952 | 0, 0.769 | 1, 0.958 | 8, 0.813 |
| K_I / K_P, MHz/V | 1462 / 518 | 925 / 291 | 1440 / 485 | 2625 / 717 |
| C2 / capacitance beside it on `vcp`, pF | 0.94 / 0.38 | 1.04 / 0.44 | 0.84 / 0.36 | 1.00 / 0.36 |
| pump codes `ip` / `ii` | 23 / 16 | 56 / 34 | 18 / 12 | 21 / 11 |

The standing phase error at the lock point was measured outside CI (`make
offset`) on the version before the high range, with the ring as extracted and
the other blocks as schematics. It was not rerun on this version or at
ss_cold. Each part is given in ps of phase error at the integral pump's
current, and a positive figure means `fb` late.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| standing error, from two runs with `ref` and `fb` about 100 ps apart | -7.4 | -9.9 | -2.8 |
| detector, UP width less DN width with aligned inputs | 4.9 | 18.6 | 7.5 |
| integral pump with equal 0.5 ns pulses, fC / ps | -0.28 / -16.9 | 0.02 / 0.5 | 0.06 / 3.8 |
| leakage onto C1 with the detector held reset, fC / ps | 0.00 / 0.0 | 0.00 / -0.1 | 0.00 / 0.0 |
| integral pump's UP/DN mismatch at the lock point, % | -0.09 | -0.13 | -0.09 |

## Power

Power is stated at tt, as the specification does. The core in lock at
800 MHz draws 4.36 mW (`lock` bench, transistor run of the whole core with the
extracted ring). The control logic in lock draws 3.36 mW at tt (`flow` bench):
OpenSTA on the routed netlist and its extracted parasitics with the tt Liberty
(tt_025C_1v80), and the switching activity of a gate-level run of 2 us of the
logic bench's lock case at N = 16 after the loop has settled. Both figures come
from the CI sign-off run of commit 1c66453.

| part | power in lock at tt, mW |
|---|---|
| core (`pll_core`) | 4.36 |
| `pll_ctrl`, sequential | 1.50 |
| `pll_ctrl`, combinational | 0.09 |
| `pll_ctrl`, clock network | 1.76 |
| `pll_ctrl`, total | 3.36 |
| core and logic | 7.72, against 12 |

In lock the calibration counters' clocks are gated off, so `fbq` clocks only
the gate's three flip-flops. Most of what remains is the `clk_ref` domain (about
350 flip-flops) and the host domain, which the testbench clocks at 77 MHz
throughout. A functional gate-level run sees no glitches, so the combinational
share can be a little low. The flow's own `power_mw` (9.04 mW in the same run)
is OpenSTA's vectorless estimate at the fast corner with every clock at its
constrained rate, and describes no operating state.

## Strobe DLL

The strobe DLL delays the read strobe by a quarter of the clock period, so that
its edges sample the middle of each bit. Place `dll_core` beside `pll_core`,
feed it `clkout` and the strobe from the pad, and take `dqs90` to the read
capture flops. `clk90` is the clock delayed by the same quarter period.

A master line of four stages locks to one period of `clkout`. Each stage is a
`dcell`, a pair of starved inverters with a 2-bit MIM band bank, followed by a
kit `clkbuf_2`, and each slave is one such stage on the same bias, so its delay
is a quarter of the master's. The line carries `clkout`/2, and a tristate
detector compares its fourth tap with the edge of a reference flop one period
later. A fifth stage's tap feeds `early`, which the band check reads.

| port | direction | width | description |
|---|---|---|---|
| `clk` | in | 1 | `clkout` of `pll_core` |
| `dqs_in` | in | 1 | read strobe from the pad |
| `dqs90`, `clk90` | out | 1 | strobe and clock delayed by a quarter period |
| `dll_en`, `dll_pre` | in | 1 | from `pll_ctrl`: enable, and preset to the minimum delay |
| `dband1`, `dband0` | in | 1 | band of the line from `pll_ctrl`, 0 is the fastest |
| `dwide`, `early`, `vwin`, `dtick` | out | 1 | to `pll_ctrl`: a compare wider than about 2 degrees of quarter error, a line under 0.8 T, `vctl` inside 3/12 to 10/12 of VDD, and a toggle every 16 compares |
| `vdd`, `vss` | supply | 1 | 1.8 V and ground |

### Start-up

Enable the DLL with `DLL_CTRL` bit 0. It starts once the loop's `lock` and `oe`
are high. `pll_ctrl` holds the line at its preset, steps the band from the
start band for N toward faster bands until `early` reads high, and releases
the loop. `dll_lock` rises after 16 windows of 16 compares in which no compare
was wide and `vctl` stayed inside its window. The compares are counted, so
`dll_lock` falls when `clkout` stops, and the DLL starts again from its preset
once the loop is locked again, for example after an `NDIV` write.

### Results

The figures come from `signoff sim signoff/dll.toml dll --corner tt` and
`signoff sim signoff/dll.toml dll_mismatch --corner tt` on schematic cells with
estimated wire loads. The DLL is built at tt only, and its rows at the other
corners stand in `signoff/pending`. The jitter is an estimate from `.noise` of
the slave path and the control at the 800 MHz lock point, not a simulated
spectrum, and was run on its own at that lock point before the bench called it.

| row | limit | tt | source |
|---|---|---|---|
| `dll_lock`, values of N that do not lock | 0 | 0 | `dll` |
| `dll_false_lock` | 0 | 0 | `dll`, with forced starts at 1.1 T and 1.9 T |
| `dll_lock_time` (stretch 1 us) | at most 2 us | 0.414 us | `dll` |
| `dll_early_lock` | 0 | 0 | `dll`, with `vctl` clamped to leave 50 and 66 ps |
| `dll_heat_band` | 0 | 0 | `dll`, bands kept at -40 and 125 C |
| `dll_supply_tie` | at most 10 ps | 4.35 ps | `dll` |
| `dll_jitter`, estimate | at most 1 ps rms | 0.60 ps | `dll` |
| `dll_power` at 800 MHz | at most 2 mW | 1.87 mW | `dll` |
| `quarter_error`, 8 samples (stretch 2.5) | at most 5 degrees | 1.6 to 7.19 (missed) | `dll_mismatch` |
| `dqs_duty`, 8 samples | at most 2 % | 0.05 to 1.44 | `dll_mismatch` |

The quarter error under mismatch is missed. Most of it comes from the threshold
spread of each stage buffer's minimum-size input inverter, which switches on the
starved cell's slow edge, so its share grows with the period. A wider input
inverter brought seven samples within 4.06 degrees but left one sample's loop
wandering at N = 8, so it was not kept (failure note on the quarter error under
mismatch).

| N | band | `vctl` at lock, V | settled after release, ns |
|---|---|---|---|
| 8, 9 | 2 | 1.05, 1.14 | 62, 64 |
| 10 to 13 | 1 | 0.98 to 1.21 | 70 to 75 |
| 14 to 16 | 0 | 0.90 to 1.00 | 81 to 82 |

## Plots

![Tuning curves](img/tuning.png)

The ring's frequency against `vci` with `vcp` at VDD/2, for every band of the
low range at the four corners, from the `vco` bench on the extracted ring in the
CI sign-off run of commit 1c66453. Crosses mark the bands of the high range at
VDD/2 at `ss_cold`, and the shaded strip is the 400 to 800 MHz output range.

![Lock transient](img/lock_transient.png)

Both runs of the `lock` bench at `tt` in the same CI run. The top two panels
are the settling run, which keeps the detector, pumps, filter, phases and bias
as schematics with a behavioural oscillator and divider fitted to the extracted
ring. They show C2A, C2B and `vci`, and the phase error over 80 reference
cycles from a start with `fb` 2.3 ns late. The bottom panel is the last four
reference cycles of the transistor run, where C2A and C2B take turns. The held
one follows `vcp` for a reference period while the idle one resets to VDD/2.

![Phase noise by source](img/phase_noise.png)

The closed-loop phase noise of each source at `tt`, N = 16, from the noise
budget of the `model` bench in the CI run of commit 1c66453. It is an estimate
from `.noise` and the extracted ring's impulse sensitivity, not a simulated
spectrum. The dotted line is the free-running ring, the dashed line the
starving devices' own `.noise` through K_I (the closed form; at 100 kHz it
reads -85.9 dBc/Hz against the budget's ring at -84.5, and 72 % of its density
there is flicker), and the diamond the L(1 MHz) of the
seeded noise transient of the extracted ring, 800 cycles against a quiet twin.

![Ring layout](img/layout.png)

The ring as drawn in Magic, with its five stages, band capacitors, high current
range and decoupling capacitor, drawn by `layout/plot.py` from the GDS that
`layout/ring.tcl` writes at commit d174e24. The picture holds no simulated
figure.

## Integration notes

### Supply and decoupling

`pll_core` shares `vdd` with the controller logic. C1 and both C2 are MIM
capacitors to `vdd`, and the VDD/2 node is decoupled to `vdd`, so the control
voltages follow the supply. The core contains 5 pF of MIM on the ring's
virtual supply and 32 pF from the VDD/2 node to `vdd`. The project states no
requirement for the SoC's own decoupling. Every bench drives `vdd` from an
ideal voltage source, and supply noise was simulated only as a 20 mV
peak-to-peak 10 MHz sine and as a 90 mV step, both in the model.

### Reference

The jitter estimate assumes a plain 50 MHz crystal oscillator as the reference,
at -140 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor. That reference
contributed 0.31 ps rms of the 2.42 ps rms estimated at `tt` (noise budget,
`model` bench, CI run of commit 1c66453). A noisier reference is not covered.
In lock the slip windows need exactly 16 `fb` edges in 16 reference cycles. A
reference that jumps far enough in frequency to break that count is treated as
a slip (the logic bench checks this with a reference 30 % faster).

### Output clock

The benches load `clkout` with the input of a `sky130_fd_sc_hd__clkbuf_16` and
150 fF, and the duty figures hold for that load. `clkout` is valid while `oe`
is high.
The amplifier retimes `oe` on the falling edge of its own clock, so `clkout`
stops low and restarts without a runt pulse. `clkfb` stays inside the core to
clock the divider. The amplifier and the `clkout` buffer are outside the
jitter estimate.

### What the IP expects of the SoC

- Connect `pll_ctrl` to `pll_core` by name and feed `clk_ref` and `ref` from the
  same reference.
- Run `clk_host` whenever you access the registers or rely on `lost` and
  `ref_lost`.
- Release `rst_n` with the clocks running, write `NDIV`, then `CTRL` with enable
  set. A write to `CTRL` sets every field, so write 0x43 to enable the loop with
  auto_relock set and the reset relock window of 8 (256 reference cycles).
- Use `oe` as the qualifier of `clkout`. `lock` falls during a ride-through while
  `clkout` keeps running, so it is a lock indication, not a clock-valid signal.
- Watch `lost` for losses of lock, `ref_lost` for a missing reference and
  `cal_error` for a calibration that missed its target. Clear the sticky flags
  by writing 1 to their `STATUS` bits, and read `STATUS` to take and clear the
  loss count.
- Expect `oe` to fall for a new `NDIV`, for a new `BAND` code in manual mode, for
  a slip, for a reference loss and, with auto_relock set, at the end of the
  relock window.

### Known limits and open items

- The strobe DLL is built at tt only, on schematic cells. At ss_hot and ss_cold
  band 0 is longer than one period at 800 MHz, so the slow corners cannot reach
  the top of the range yet, and the line is not drawn.
- A part calibrated at -40 C and heated to `ss_hot` in lock keeps its codes,
  and its closed-loop bandwidth falls to 2.07 MHz at N = 16, below the 2.5 MHz
  of `heated_bw_low` (`heated` bench, model, CI run of commit 1c66453): the
  heated loop sits at a higher `vci`, where K_P is lower than at the cold
  calibration's gain step. The row stands in `signoff/pending`.
- The high current range's supply sensitivity at VDD/2 reaches 0.79 at `ss_hot`
  and 0.90 at the fast and hot crossing at 1.71 V (`vco` bench with its gains,
  extracted ring, outside CI), because there the ring runs far above 800 MHz
  and its starving devices work in triode. Where the loop holds the high range
  between 550 and 800 MHz it is 0.3 or less. A part calibrated cold and heated
  in lock keeps the high range, and the `tie_heated` row in Results holds its
  supply TIE.
- In manual mode from `OFF` the sequencer closes the loop after the 14
  precharge cycles, 280 ns after `en_bias`, before the pumps have settled
  (0.5 to 0.8 us, see Start-up), so the loop first pulls in on pumps below
  their current. The logic bench's manual cases take that start in the model,
  whose pumps follow the same rise, and lock; it is not run on transistors.
- The model takes the ring's supply sensitivity as a DC figure, at the table's
  `vci` points around each lock point, and holds it flat beyond them.
- Lock time, ride-through and reference loss come from the model. The closed
  loop on transistors is signed off in the two-run form described in the
  [README, section Transistor lock run](../README.md#transistor-lock-run),
  because a whole settling run on transistors would take about an hour a corner.
- The standing phase error at lock was measured outside CI on the version
  before the high range, and not at `ss_cold`.
- The logic bench case in which every band is too fast (`cal_fast`) is a listed
  miss. With the ring scaled three times, `fb` outruns the count clock in the
  first band window and the reference-loss monitor restarts the calibration. No
  ring of this design runs band 0 above 1.2 GHz at VDD/2.

# pll_ctrl

`pll_ctrl` is the control logic of anode-strobe. It powers the loop up, picks
the ring's current range and band, measures the proportional gain through the
pump, trims both pumps, closes the loop and watches the lock. Behind the
locked PLL it also runs the quarter-cycle DLL of the read strobe (`dll_ctrl`,
see Strobe DLL). It runs in three
clock domains, each released from the asynchronous `rst_n` by its own two-flop
synchroniser:

- the sequencer, lock detector, trim and the DLL's control on the 50 MHz
  reference `clk_ref`,
- the calibration windows on both edges of the divider's count bit `fbq`, in two
  domains of their own, whose clocks are gated off outside calibration,
- the slip windows and the reference-loss monitor on the divider output `fb`,
- the register block on the host clock `clk_host`.

Every control to the analog core is a flip-flop loaded from the sequencer's
state, so none can glitch. The exceptions are the reference-loss gate and
`hold`, described below. Multi-bit values cross between domains only through a
request and acknowledge handshake (`bus_sync`) or as counts that the `fb`
domain holds still until the sequencer has read them. The receiving side of
`bus_sync` takes the word from the sender's holding register in the cycle its
synchronised request toggles, and that synchronised request is the
acknowledge.

| file | module |
|---|---|
| `pll_ctrl.sv` | top level, domain crossings and the reference-loss gate |
| `pll_seq.sv` | sequencer, band search, gain measurement, lock detector |
| `pll_divide.sv` | rounding divider for the pump codes |
| `pll_count.sv` | count window on `fbq`, its inverse or `fb` |
| `count_gate.sv` | clock gate of the two calibration counters |
| `pll_refmon.sv` | reference-loss monitor on `fb` |
| `dll_ctrl.sv` | band check and lock detector of the strobe DLL |
| `pll_regs.sv` | host registers and sticky flags |
| `bus_sync.sv`, `sync_bit.sv`, `reset_sync.sv` | crossings and reset release |

## Ports

| port | direction | width | function |
|---|---|---|---|
| `rst_n` | in | 1 | asynchronous reset, active low |
| `clk_ref` | in | 1 | 50 MHz reference, the sequencer's clock |
| `fb` | in | 1 | divider output, high for one ring period, counted at N in lock |
| `fbq` | in | 1 | the divider's count bit 1, a square wave at the rate of `fb` at N_CAL, both edges counted during calibration |
| `wide` | in | 1 | the detector's last compare was wide |
| `clk_host` | in | 1 | register port clock |
| `host_sel`, `host_write` | in | 1 | access on a rising `clk_host` edge, a write when `host_write` is high |
| `host_addr` | in | 4 | register address |
| `host_wdata` | in | 8 | write data |
| `host_rdata` | out | 8 | read data, valid in the `clk_host` cycle after the access |
| `en_bias`, `pre`, `pfd_en`, `ph_run`, `ph_sel`, `cal_up`, `cal_dn`, `oe` | out | 1 | analog controls of `pll_core` |
| `range` | out | 1 | current range of the ring, 1 is the high range |
| `band` | out | 3 | band within the range, 0 is the fastest |
| `ip` | out | 7 | proportional pump code, 1 uA a step |
| `ii` | out | 6 | integral pump code, 1 uA a step |
| `nload` | out | 4 | divider load value, ratio minus 1 |
| `hold` | out | 1 | the monitor's flag, which closes both C2 resets in `phases` after a reference loss |
| `lim` | out | 1 | pulse limit of the detector, high in `LOCKED` and `RIDE` |
| `lock` | out | 1 | lock indication |
| `cal_error`, `lost`, `ref_lost` | out | 1 | status flags, as in `STATUS` |
| `early` | in | 1 | from `dll_core`, high while the master line's four cells are shorter than 0.8 T |
| `dwide` | in | 1 | from `dll_core`, the detector's last compare exceeded 2 degrees of quarter error, held between compares |
| `vwin` | in | 1 | from `dll_core`, the DLL's control voltage lies inside its window |
| `dtick` | in | 1 | from `dll_core`, toggles every 16 compares (6.25 to 12.5 MHz square wave) |
| `dll_en` | out | 1 | enables `dll_core` |
| `dll_pre` | out | 1 | holds the DLL's control at the minimum-delay end and disarms its detector |
| `dband` | out | 2 | band of the DLL's delay cells, 0 is the fastest |
| `dll_lock` | out | 1 | the DLL's lock indication |
| `dll_error` | out | 1 | the band check found no band short enough |

## Registers

Reads come from copies in the host domain, so you can read and write every
register while `clk_ref` is absent. Writes are passed to the sequencer by a
handshake, and the last write wins once the reference runs.

| address | name | bits | access | reset |
|---|---|---|---|---|
| 0 | `CTRL` | 0 enable, 1 auto_relock, 2 manual, 6 to 3 relock window | rw | enable 0, auto_relock 1, manual 0, relock window 8 |
| 1 | `NDIV` | N, 8 to 16 | rw | 16 |
| 2 | `BAND` | 2 to 0 band, 3 range | read: code in use, write: applies in manual mode | band 7, range 0 |
| 3 | `IP` | proportional pump code | read: code in use, write: applies in manual mode | 0 |
| 4 | `II` | integral pump code | read: code in use, write: applies in manual mode | 0 |
| 5 | `STATUS` | 0 lock, 1 lost, 2 ref_lost, 3 cal_error, 4 ndiv_error, 7 to 5 loss count | r, bits 1, 2 and 4 clear when written with 1, the loss count clears when read | 0 |
| 6 | `GAIN` | last Δcount, 0 to 255 | r | 0 |
| 7 | `STATE` | sequencer state, table below | r | 0 |
| 8 | `DLL_CTRL` | 0 enable, 1 manual, 3 to 2 band | rw | enable 0, manual 0, band 3 |
| 9 | `DLL_STATUS` | 0 dll_lock, 2 to 1 band in use, 3 dll_error | r | band 3, the rest 0 |

Addresses 10 to 15 read 0, and writes to them are ignored.

A write of any other value than 8 to 16 to `NDIV` is refused. The register
and the running loop are left as they were, and `ndiv_error` is set. `lost`,
`ref_lost` and `ndiv_error` are sticky. `cal_error` shows the result of the
last calibration and clears when a new one starts. The `lost` and `ref_lost`
outputs are the sticky flags of the host domain, so `clk_host` must run for
them to be set. The loss count and the relock window are described under Lock
and loss of lock.

The sequence restarts from precharge when `NDIV` takes a new value, when
enable is written from 0 to 1, when the manual bit changes, and when enable is
written 1 while the sequencer is parked. Writing enable 0 stops the loop.

## Start-up and calibration

| state | code | controls | cycles of `clk_ref` |
|---|---|---|---|
| `OFF` | 0 | everything low, band 7 of the low range, codes 0, divider at N_CAL | |
| `STOP` | 1 | `oe`, `lim` and `pfd_en` low, the rest held, so `oe` falls a cycle before the divider ratio or the ring changes | 1 |
| `PRECHARGE` | 2 | `en_bias` and `pre` high, band 7 of the low range, divider at N_CAL; C2B is held in the first half and C2A in the second | 14 |
| `BAND_COUNT` | 3 | the probe range and band with `pre` high, count window opened on the falling edge after the switch | 8 |
| `BAND_WAIT` | 4 | count read through the handshake | 3 to 4 |
| `GAIN_SELECT` | 5 | `ph_sel` picks the C2 of this step, `ip` = CAL_CODE; before the C2B step `pre` clears `vcp` and the first count is read | 2, then 4 |
| `GAIN_PULSE` | 6 | `cal_dn` (C2A) or `cal_up` (C2B) for one period | 1 |
| `GAIN_COUNT` | 7 | count window, opened on the rising edge of `clk_ref` | 40 |
| `GAIN_WAIT` | 8 | `pre` high, C2B reset, second count read | 3 to 4 |
| `TRIM` | 9 | pump codes divided out, C2B still reset | 5 |
| `CLOSE` | 10 | `pre` low, divider at N, `ph_run` and `pfd_en` high, lock detector running | until lock |
| `LOCKED` | 11 | `lock`, `oe` and `lim` high, slip windows running | |
| `PARK` | 12 | loop open after a reference loss with auto_relock clear | |
| `RIDE` | 13 | ride-through: `lock` low, `oe` and `lim` high, loop closed on the same codes, slip windows running | until 16 clean cycles or the end of the relock window |

Each control is loaded from the next state, so it changes on the same
`clk_ref` edge as the state. An enabling write reaches `PRECHARGE` about
100 ns after the host edge that takes it, because a start from `OFF` skips
`STOP`. The 14 cycles of precharge are 5 time constants of C1 at ss_hot
(55 ns, which includes recharging the 32 pF of the VDD/2 node). The steps
before `CLOSE` take about 157 reference cycles (3.1 us) with four band windows
and 169 (3.4 us) with five, and the loop then needs 1
to 3 us to settle and show 16 clean cycles, depending on the kept code's
frequency error at VDD/2.

A band window opens on the falling edge of `clk_ref` after the band has
switched, so the ring has half a reference period, and then the two `fbq`
edges of the synchroniser, to settle before the first counted edge. The gain
windows open on the rising edge one cycle after their pulse. When either gain
window closes, `pre` and the C2 swap move `vcp` while `fbq` is still counted
for its last two edges, so both counts end alike. The dividers are loaded on
the edge that reads the second count and find two quotient bits a cycle.

`pre` precharges C1 and both C2 in `srlf`, so it is held low while a gain
step is on C2. It is raised again before the second step to remove the part of
the first step that the `vcp` node's own capacitance carries across the swap.

Calibration counts both edges of `fbq`, the divider's count bit 1. At N_CAL =
4 it is a square wave at the rate of `fb`, so its edges lie half a period of
`fb` apart, and a window counts twice as many edges as `fb` gives with the
same spread of one count. `fb` itself is high for only one ring period, so
counting both of its edges would spread a window's count over two. One
counter takes the rising edges and one the falling edges, each in its own
domain with its own window synchroniser, and the sequencer adds the two
counts once both windows have closed. No path runs between the two halves.

The two counters are clocked only while the sequencer calibrates. Their clocks
are gated by `count_gate`, whose enable is a flip-flop of the sequencer, high
from `PRECHARGE` to `TRIM` and held through `STOP`, so that a restart in the
middle of a calibration does not stop a counter inside a window. The enable
crosses into the `fbq` domain through a two-flop synchroniser on the rising
edge. The rising edges are then counted on `fbq` AND a copy of the enable
retimed onto the falling edge, and the falling edges on the inverse of `fbq`
AND the synchronised enable, so each enable moves only while its gated clock
is low and no clock can glitch. The gate opens within three `fbq` edges of
`PRECHARGE`, well ahead of the first window, and closes within three edges of
`CLOSE`, after the last count has been read. In lock, therefore, `fbq` clocks
only the gate's three flip-flops, and the counters hold their last counts. The
counters' reset synchronisers run on the gated clocks too, so after a reset
the counters leave reset only once the first calibration opens the gate. The
gate's own flip-flops are cleared by `rst_n` directly, because the enable is
low whenever `rst_n` is and they leave reset with nothing to load.

The band search counts over 8 reference cycles at each probe and compares the
count with the target 2 x 8 N / N_CAL = 4 N. Its first window counts
band 0 of the low range. Where that count lies below the target by more than
the band tolerance, that is, where the low range alone would end in
`cal_error`, the search sets `range` and goes on in the high range.
Otherwise it stays in the low range. The high range is taken no more often
than that, because its supply sensitivity reaches 0.49 to 0.71 at ss_hot,
against 0.09 to 0.16 in the low range (model bench, extracted ring), as the
note Ring high current range: first sizes explains in its section What was
seen. In the
chosen range three binary steps find the slowest band that is still fast
enough. Both it and the next slower band have then been counted, except when
a search in the high range ends on its band 0, which gets a fifth window. In
the low range band 0 has already been counted, so the search there takes
four windows. Of the counted codes, band 0 of the low range among them, the
one nearest the target in ratio is kept. Every comparison is made by
products, so that no division is needed.

A near tie between a code above the target and one below it goes to the
slower code. The code below is kept unless the one above is nearer in ratio
by more than BAND_TIE_NUM / BAND_TIE_DEN (26/25), as long as the code below
lies inside the band tolerance. The margin covers a count's rounding on both
codes in a tie at N = 11 in the high range (3.5 %). A part that locks cold and then
heats runs faster, so the loop raises `vci`. The slower code locks below
VDD/2 and rises into the middle of the ring's control span, whereas the
faster code starts above VDD/2 and can run past the span's end. At ss_cold
(the ss_hot part at -40 C) the target at N = 11 lies within 0.3 % of the
middle between high bands 0 and 1, and heated to ss_hot band 0 would need
`vci` of about 1.30 V, past the span's end at 1.26 V and the integral
pump's range. At the other locked corners every target lies within 1.10 of
its nearest band at VDD/2 (`vco` bench), so a code can change there only
between two neighbouring bands less than 1.28 apart.

The gain step counts over 40 reference cycles after a one-period
`cal_dn` pulse on C2A and again after a `cal_up` pulse on C2B. Δcount is the
second count less the first. The codes are

    ip = round(G_P N / Δcount), clamped to 1 to 127
    ii = round(G_I N / Δcount), clamped to 1 to 63

`cal_error` is set, and the loop is still closed on the nearest code, when
the kept code's count is more than a ratio of BAND_TOL_NUM / BAND_TOL_DEN from
the target, when Δcount is under 6, or when a code clamps.

In manual mode the sequencer goes from precharge straight to `CLOSE` with the
range and band of `BAND` and the codes of `IP` and `II`, and later writes to
`IP` and `II` apply at once. A write of a new code to `BAND` while `oe` is high
(`LOCKED` or `RIDE`) goes through `STOP` and `CLOSE`, so `oe` falls a cycle
before the ring changes, and `lock` and `oe` return after 16 clean cycles on
the new code. In the other states a new `BAND` applies at once. `range` is low
in `OFF` and `PRECHARGE` and only follows the search, the kept code or `BAND`
from the first band window on. `STOP` holds it with the band for its one
cycle, so the ring does not change while `oe` falls.

## Lock and loss of lock

`lock` and `oe` rise after 16 consecutive reference cycles with `wide` low,
seen through a two-flop synchroniser. The lock counter is held clear whenever
`pfd_en` is low. In lock, `fb` is counted over windows of 16 reference cycles,
launched on the falling edge of `clk_ref` so that no window edge falls near an
`fb` edge. Gain windows are launched on the rising edge, which saves a cycle
in reading each count, and band windows on the falling edge as described
above.

A passing loss of lock does not stop `clkout`, which is the DRAM clock. Four
consecutive cycles with `wide` high, while every slip window still counts
exactly 16, take the sequencer from `LOCKED` to `RIDE`. `lock` falls and
`lost` is set, but the loop stays closed on the same range, band and codes,
and `oe` and `lim` stay high. `lock` returns after the next 16 clean cycles. A
window that does not count exactly 16 means that the frequency itself is lost.
It drops `oe` and `lock` at once, in `LOCKED` and in `RIDE` alike.

The relock window in `CTRL` bits 6 to 3 is given in units of 32 reference
cycles, and its reset value of 8 gives 256 cycles (5.1 us). With auto_relock
set, a ride-through that has not regained lock by the end of the window drops
`oe` and calibrates again through `STOP`. A window of 0 gives no ride-through
with auto_relock set, and four wide cycles then recalibrate at once. With
auto_relock clear the window does not apply, and a ride-through keeps `oe`
high and the loop closed for as long as the loss lasts. A window written
during a ride-through applies at once.

| event | `lock` | `oe` | sequence |
|---|---|---|---|
| four wide cycles in `LOCKED`, every window counts 16 | falls, `lost` set | stays high | `RIDE`, back to `LOCKED` after 16 clean cycles |
| ride-through outlasts the window, auto_relock set | low | falls | `STOP`, then precharge and a new calibration |
| ride-through outlasts the window, auto_relock clear | low | stays high | stays in `RIDE` until 16 clean cycles |
| slipped window in `LOCKED` or `RIDE`, auto_relock set | falls, `lost` set | falls | `STOP`, then precharge and a new calibration |
| slipped window in `LOCKED` or `RIDE`, auto_relock clear | falls, `lost` set | falls | `CLOSE`, `lock` and `oe` back after 16 clean cycles |
| manual `BAND` write with a new code in `LOCKED` or `RIDE` | falls | falls | `STOP`, then `CLOSE` on the new code |
| reference loss | gated low | gated low | see Reference loss |

Every ride-through and every slip adds one to the loss count in `STATUS`
bits 7 to 5, so a ride-through that ends in a slip counts two. The count
saturates at 7 and clears when you read `STATUS`. A reference loss, a band
write and the end of a relock window add nothing.

`lim` is high in `LOCKED` and `RIDE` and low in every other state. It drives
the detector's pulse limit, which ends a pump pulse after 3.5 ns (ff_cold) to
7.7 ns (ss_cold), so the limit holds through a ride-through as well as in
lock. The limit lies above the loop's own largest error after a 90 mV supply
step, so it bounds only the charge before the reference-loss monitor trips. Like the other
controls it is loaded from the next state and cannot glitch. It is not gated
by the reference-loss monitor.

## Strobe DLL

`dll_ctrl` runs the quarter-cycle DLL of the read strobe on `clk_ref`. Each
of its inputs from `dll_core` passes through a two-flop synchroniser. It
takes `DLL_CTRL` through a handshake of its own and starts only when the
DLL is enabled and the sequencer's `lock` and `oe` are both high. Its
controls to `dll_core` are flip-flops loaded from the next state.

| state | `dll_en` | `dll_pre` | `dband` | reference cycles |
|---|---|---|---|---|
| off | low | high | start band | |
| preset | high | high | start band, or the manual band | 8 with the PLL locked |
| band check | high | high | the start band, then one faster band at each step | 4 a band |
| tracking | high | low | the band kept | until the DLL is disabled or the PLL leaves lock |
| error | high | high | 0 | until the PLL leaves lock or `DLL_CTRL` is written |

The preset holds the control at the minimum-delay end. Its 8 cycles are
counted only while the PLL is locked, so the DLL waits there for the PLL
without a limit. The start band is the entry of `START_BAND` for the active N,
the slowest band that any corner needs at that N. Every entry is band 3 until
the cell's measured bands are known. The band check waits 4 cycles on each
band, which covers the line settling, the `d5` sampler in `dll_core` and the
synchroniser, and then reads `early`. With `early` high the line is shorter
than 0.8 T, so the loop is released on that band. Otherwise the check takes the
next faster band. When band 0 is reached without `early`, `dll_error` is set
and the DLL stays in the preset, because a longer line could lock at three
periods. A check from band 3 to band 0 takes 16 cycles.

A compare window is one half-period of `dtick`, 16 compares, which lasts 2 to
4 reference cycles from 800 down to 400 MHz. After the release the first
`dtick` edge opens a window, and a window counts as clean when no sample of it
sees `dwide` high or `vwin` low. `dll_lock` rises after 16 consecutive clean
windows. Any sample of `dwide` high or `vwin` low drops `dll_lock` at once and
starts the count again. Because compares are counted, 9 cycles without a
`dtick` edge (`TICK_TIMEOUT` = 8 after the first), over twice the slowest
window, also drop `dll_lock` and clear the count, while the loop stays
released. With the logic bench's stand-in for
`dll_core`, `dll_lock` rises 1.2 to 1.8 us after the PLL's lock.

When `lock` or `oe` falls (an `NDIV` write, a ride-through, a relock), the
DLL returns to the preset in the next cycle and `dll_lock` falls with it. It
runs the band check again at the new N once the PLL is locked. `dll_lock` is
gated by the reference-loss monitor's flag, as `lock` is. Every write of
`DLL_CTRL` restarts the DLL from the preset, and a write with enable 0 turns
it off. In manual mode the preset is followed by tracking on the band of
`DLL_CTRL`, with no band check. You must then choose a band whose minimum
delay lies under 0.8 T, because nothing guards against a lock at three
periods.

## Reference loss

The slip windows of `LOCKED` and `RIDE` count the rising edges of `fb` alone,
which must give exactly 16 in 16 reference cycles.

The monitor on `fb` watches a count of reference cycles that `clk_ref`
advances on every falling edge and that reaches the `fb` domain as a 3-bit
Gray code. While the sequencer calibrates it trips after N + 2 `fb` edges
without a new count, because `fb` then runs at up to several times the
reference rate. With the loop closed DN is on from the first missing edge, so
the monitor trips on the third `fb` edge without a new count. It registers
whether the count moved and counts one edge behind, with the edges left as a
one-hot pattern that shifts down, so that no compare lies in front of its
registers at 3.3 ns. Its limits are therefore one less (N + 1, and
MISS_CLOSED = 2). It then sets `ref_lost` and gates `pfd_en`, `oe` and
`lock` low at once. The gate is an AND of each registered output with the
monitor's registered flag, so it cannot glitch. The same flag leaves as
`hold`, which closes both reset switches of `phases`, so the held C2 and `vcp`
return to VDD/2 without a reference edge and the ring runs on `vci` alone.
The DN charge before the trip is bounded in the detector, which ends any pump
pulse that outlasts its limit while `lim` is high, in `LOCKED` and `RIDE` alike. The
gate and `hold` are the only paths to an analog output that do not start at a
`clk_ref` flip-flop.

The count looks still between two `fb` edges only when a multiple of eight
reference cycles lies between them, so `fb` may run up to seven reference
periods long without a false trip. That margin is needed: while a band that
is too slow pulls in, `fb` runs 1.5 to 2 reference periods long (about 30 ns
at ss_cold, N = 14), and a single toggle sampled at that rate can look still
for three edges.

When the reference returns, the sequencer sees the flag and acknowledges it
only after its own `pfd_en`, `oe` and `lock` are low, so the gate opens onto
safe values and `hold` falls. `lim` stays high while the reference is absent,
because the sequencer cannot leave `LOCKED` or `RIDE` without a reference
edge, and falls in `STOP`. With
auto_relock set the sequence restarts from precharge. With it clear the
sequencer parks in `PARK` with the loop open (`pfd_en` low, `ph_run` high,
codes and band held) until you write `CTRL` with enable 1 or write `NDIV`. A
reference loss inside a ride-through is handled in the same way.

## Timing

`clk_ref`, `fb`, `fbq` and `clk_host` are asynchronous to each other, and
the DLL's inputs `early`, `dwide`, `vwin` and `dtick` to all of them. `fb`
and `fbq` run at up to 1/3.3 ns. Only the slip counter and the monitor run on
`fb`, and only the two calibration counters and the clock gate on the edges
of `fbq`. The model
bench prints the shortest `fb` period from enable to lock as
`count_period_min_ns`. Every single-bit crossing ends in a two-flop
synchroniser. The multi-bit crossings (`bus_sync` words, the window counts and
the ratio N that the monitor takes) are held still by their handshakes and
need no timing across domains. The calibration count that the sequencer reads
is the sum of the two `fbq` counters, an adder between registers of both
edges of `fbq`, which settles before both synchronised done flags reach
`clk_ref`. The reference count moves while `fb` samples it, so it
crosses as a Gray code from flip-flops with a two-flop synchroniser on each
bit, and every sample is a whole count. The loss count crosses to
`clk_host` in the same way. It moves at most one bit a reference cycle, and
the register block adds the difference between successive samples to the count
in `STATUS` and sets `lost` on any change. The lock windows and the reference
count are launched on the falling edge of `clk_ref`. The gate from the
monitor's flag to `pfd_en`, `oe` and `lock`, and `hold`, are the paths from
the `fb` domain to an output.

## Parameters

| parameter | default | meaning |
|---|---|---|
| `N_CAL` | 4 | divider ratio while counting for calibration |
| `CAL_CODE` | 13 | `ip` during the gain step, about 0.2 V on 1.32 pF of `vcp` for one period |
| `W_BAND` | 8 | band window, reference cycles, both edges of `fbq` counted |
| `W_GAIN` | 40 | gain window, reference cycles, both edges of `fbq` counted |
| `LOCK_CYCLES` | 16 | clean cycles for lock |
| `BAND_TOL_NUM`, `BAND_TOL_DEN` | 4, 3 | largest ratio of the kept code's count to the target, and the shortfall of band 0 of the low range that takes the high range |
| `BAND_TIE_NUM`, `BAND_TIE_DEN` | 26, 25 | margin in ratio by which a code above the target must be nearer than one below it to be kept |
| `G_P` | 106 | 2 β_P E W_GAIN CAL_CODE / (h N_CAL k), for β_P = 0.27, h = 0.88 and k = 1.51 |
| `G_I` | 52 | 2 β_I E W_GAIN CAL_CODE (C1 / C_vcp) / (ρ N_CAL k), for β_I = 0.015, C1 / C_vcp = 30.3 and ρ = K_I / K_P = 3 |

E = 2 is the number of counted edges a period of `fbq` (localparam `EDGES` of
`pll_seq`).

The factor k = (h + a / (1 - a)) / h accounts for the share a = C_node / (C2 +
C_node) of each proportional step that the `vcp` node's own capacitance
carries into the next cycle. The constants are derived at tt in the low
range, where the model bench (`signoff sim signoff/pll.toml model`, extracted
ring, other blocks schematic) measures h = 0.88, 0.41 pF on the node beside
0.91 pF of C2 (a = 0.31) and 40.0 pF of C1, and 1.03 uA a pump code. Over the
four corners h runs from 0.83 at ss_cold to 0.91 at ff_cold, and a from 0.28
at ss_cold to 0.35 at ff_cold with the high range on, whose proportional
devices add their gates to the node. ρ runs from 1.9 to 3.2 over the lock
points, lowest where `vci` lies above VDD/2. G_P and G_I follow the ring's
measured gains and must be set again when those change.

CAL_CODE gives 0.20 V at tt, from 0.15 V at ss_hot to 0.27 V at ff_cold,
because the pump's unit current and C2 follow the corner. N_CAL keeps the
count clock's period at or above 3.3 ns. The fastest `fb` that the logic
counts is band 0 of the low range at VDD/2 in the first band window, 1153 MHz
at ff_cold, which gives 3.47 ns. The tolerance must
cover half of the widest band step at VDD/2 that the design review allows
(1.68, so 1.296) with one count in 32 to spare at N = 8, which gives 1.34. The
widest step measured is 1.64, between bands 0 and 1 of the low range at
ss_cold. The logic bench reads every parameter it needs from `pll_ctrl.sv`.

## Checks

`make synth` lints the RTL in Verilator (`-Wall`) and Icarus, then synthesises
it in Yosys and fails on a latch or a warning. `python3 benches/logic.py reset`
holds `rst_n` low with every clock running, with `clk_ref` stopped, and with
`clk_ref`, `fb` and `fbq` stopped, releases it and prints `unknown_outputs`, the
number of outputs with an x or z bit.

`python3 benches/logic.py` runs the reset test and then the logic bench, which
closes the loop through the real-number model's blocks (`model/`) and runs each
case in Icarus. The model's divider gives `fb` high for one ring period and
`fbq` from its count's bit 1, as the transistor divider does. The block figures come from `tests/cases/logic_nominal.txt`
(the model bench's fit at tt), `tests/cases/logic_ss_hot.txt` (at ss_hot) and
`tests/cases/logic_ss_cold.txt` (at ss_cold), and some cases scale the ring or
its K_P. The bench prints `cases`, `failures`, `listed_misses`,
`listed_passes` and `cal_fail_cases` (cases where calibration can't succeed
and `cal_error` is set), and the lock times at N = 8 and 16, at every N at
ss_cold, and of `range_clear`, `range_set` and `cal_slow_lock`.

A case that fails for a known reason is listed in `tests/cases/logic_misses.txt`,
one case name and its reason a line. The bench still runs it, prints it as a
listed miss with its reason and counts it in `listed_misses`, not in
`failures`. A listed case that passes is counted in `listed_passes`, so that
you can take it off the list. The bench stops if the file is missing, if a
line has no reason, or if it names a case that does not exist.

| case | what it checks |
|---|---|
| `n8`, `n9`, `n16` | lock within 7.2 us, the band that the search's rule keeps, Δcount within two counts of the model, codes as rounded from Δcount and not clamped, N in lock |
| `switch0` to `switch6` | the same with the ring scaled so that the target lies where the search turns from one band to the next (halfway in ratio, moved by the tie margin) |
| `n8_ss_hot`, `n16_ss_hot` | the same with the figures at ss_hot |
| `n8_ss_cold` to `n16_ss_cold` | the same with the figures at ss_cold, where band 0 of the low range falls short of the upper N by more than the tolerance, so those take the high range |
| `window_phase` | three calibrations started at random phases of `fb` (fixed seed) |
| `range_clear` | figures at tt with the ring scaled so that band 0 of the low range lies 1.25 below the target at N = 16: the search stays in the low range |
| `range_set` | figures at ss_cold scaled so that band 0 of the low range lies 1.45 below the target at N = 16: the search takes the high range |
| `cal_slow`, `cal_fast`, `cal_gain` | no code of either range reaches the target (figures at tt scaled so that the fastest code lies 1.45 below it at N = 16), every band is too fast, Δcount under 6: `cal_error` set and the loop closed on the nearest code |
| `cal_slow_lock` | figures at ss_cold scaled the same way, where the ring tunes far enough above VDD/2: `cal_error` set, the loop closed on the fastest code, and lock within 16 us |
| `ndiv_locked` | `NDIV` written in lock: `lock` falls, a new calibration at the new N |
| `ndiv_midway` | `NDIV` written during the gain step restarts the calibration at the new N |
| `ndiv_invalid` | out-of-range `NDIV` writes are refused and flagged, and lock holds |
| `disable` | enable written low in lock leaves every control idle |
| `lost_relock`, `lost_hold` | a 7 ns reference step in lock, with auto_relock set and clear: `lock` falls into a ride-through with `oe` high and no precharge, `lost` set, a loss count of 1 that the read clears, `lock` back within the relock window |
| `relock_zero` | the same step with a relock window of 0 and auto_relock set: `oe` falls with `lock` and the sequence restarts from precharge |
| `wide_count` | three wide cycles keep lock, four drop it and leave `oe` and `lim` high |
| `ride_through` | `wide` held for four cycles in lock: `oe` high throughout, `lost` set, no precharge, `lock` back 16 to 20 cycles after `wide` falls, a loss count of 1 that the read clears |
| `ride_relock`, `ride_hold` | `wide` held past the relock window: with auto_relock set `oe` falls at the end of the window and a new calibration locks within 7.2 us, and with it clear `oe` stays high and `lock` returns once `wide` falls |
| `slip` | a reference 30 % faster with `wide` held low is caught by the count window, and `oe` falls with `lock` |
| `ref_stop`, `ref_stop_park` | the reference stopped for 5 us in lock: `oe`, `lock` and `pfd_en` gated at once within six `fb` edges with `lim` still high, `ref_lost` set and no loss counted, then a restart or a park |
| `ref_stop_ride` | the same inside a ride-through with auto_relock set, where `lim` is high when the reference stops |
| `ref_absent` | registers written and read before the reference starts, the last write wins |
| `manual` | codes from the registers, no calibration |
| `manual_range` | the same at ss_cold, N = 16, with a code of the high range, which `BAND` reads back |
| `manual_band` | the ring scaled to the switch point of bands 3 and 4 at N = 12, locked on band 3 in manual mode, then band 4 written: `STOP` and `CLOSE` with `oe` low, no calibration, band 4 in use and read back, lock within 7.2 us of the write |
| `dll_n8`, `dll_n12`, `dll_n16` | the DLL's band check from the start band after the PLL's lock, ending on bands 2, 1 and 0, then `dll_lock` within 5 us with the stand-in's quarter error under 2 degrees, held for 1 us, and `DLL_STATUS` read back |
| `dll_band_slow` | the stand-in's delays scaled by 1.8 at N = 16, so that band 0 is too long: `dll_error` set, `dll_pre` held high and no `dll_lock` |
| `dll_ndiv` | `NDIV` written from 8 to 16 with the DLL locked: `dll_lock` falls, stays low until the PLL has relocked, and returns after a new band check on band 0 |
| `dll_noisy` | `dwide` forced on 250 compares in a thousand (fixed seed) for 4 us: no `dll_lock`, then 25 in a thousand for 4 us, then none: `dll_lock` |
| `dll_tick_stop` | `dtick` held still in lock: `dll_lock` falls within the timeout with the loop still released, and returns once the ticks resume |
| `dll_manual` | manual band 1 at N = 12: no band step, `dll_lock` on band 1 |

The DLL cases run `dll_core_model`, a stand-in for `dll_core` in the
testbench. It gives each band a four-cell delay at the minimum-delay end
(0.60, 1.05, 1.45 and 2.20 ns) and a span of 2.2 over the control, and moves
the delay a tenth of its error toward one period of `clkout` at every second
edge. `early`, `dwide`, `vwin` and `dtick` follow from that delay. Every case
also checks that `dll_lock` rises only while the DLL is released, that the DLL
is released only with `lock` and `oe` high, that it is back in its preset
25 ns after either falls, and that `dll_lock` rises only after the 17 `dtick`
edges since the last sample of `dwide` high or `vwin` low, which its
synchronisers show. The bench prints `dll_error_cases` (the error flagged),
`dll_band_dll_n8` to `dll_band_dll_n16`, each DLL case's lock time from the
PLL's lock as `dll_lock_us_` and the case name, `dll_relock_us_dll_ndiv`, and
`dll_quiet_lock_us_dll_noisy`, the lock time from the end of the noise.

Every calibration is also checked for the order of its band windows: band 0
of the low range first, then three or four windows in one range, the high
range exactly where the figures call for it, and four windows in all in the
low range. Every case also checks, throughout, that no output is unknown,
that `lock` is never high with `pfd_en` or `oe` low, that `lim` is high
whenever `lock` or `oe` is and never outside `LOCKED` and `RIDE`, that neither
the divider ratio nor the ring's range and band change with `oe` high or
within 15 ns of its fall, that `pfd_en` is low and the divider at N_CAL
whenever `pre` is high, and that `range` is low in `OFF` and `PRECHARGE`.

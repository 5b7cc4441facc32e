# dcp: net charge at lock far above the offset budget

The DLL's pump (`cells/dcp.sch`) mirrors the delay line's starving current. The sink M2 (nfet W = 2, L = 10) takes its gate from `vn` and the source M1 (pfet W = 1, L = 2) from `vp`. Against the assumed starving devices (nfet W = 4, L = 1 and pfet W = 10, L = 1) both are k = 1/20 by W/L. Minimum-size switches steer each current either to `vctl` or to a `dump` node that a lvt follower holds at `vctl`. A full-size dummy with the opposite gate sits on `vctl` beside each output switch. The loop capacitor is a 0.5 pF MIM, which reads 0.50 to 0.77 pF with the switch, follower and comparator loads. A pfet (W = 0.42, L = 0.5) holds `vctl` at `vdd` while `pre` is high. The window comparator compares `vctl` with 3/12 and 10/12 of `vdd` from a ladder of twelve equal `res_xhigh_po_0p35` segments, and its tails are 1/80 copies of the starving current.

Precharge, hold and DC currents are close to what the DLL needs. The charge that the pump delivers when `up` and `dn` are on together for 80 ps, which sets the loop's static offset, is not. It reaches 100 to 2000 aC, which is 1.5 to 265 ps of offset against a budget of well under 4 ps.

## Bench

`vn` and `vp` came from diode-connected devices of the assumed starving sizes, fed by ideal currents of 20, 60 and 200 uA. `up` and `dn` came from `sky130_fd_sc_hd__buf_2` cells driven by ideal pulses with 20 ps edges. For the charge figures `vctl` was set by an ideal source through an ideal bench switch that opened before the pulses, and each event's charge was read from the step of `vctl` against a 1 fC calibration from an ideal current source. The charge read from an ideal source's current, integrated with the trap method, differed from the gear method by up to 70 aC, so the source current was not used.

At 200 uA the pfet reference of W = 10, L = 1 pulls `vp` to within a few mV of ground at every corner. The 200 uA rows therefore give the pfet side at its largest current, not at 200 uA.

## Results

DC currents with `up` or `dn` held on, (up - dn) over the mean:

| corner | ref current | up, dn at 0.9 V (uA) | mismatch at 0.45, 0.9, 1.5 V |
|---|---|---|---|
| tt | 20 uA | 1.42, 1.39 | 3.5, 2.5, -1.3 % |
| tt | 60 uA | 3.63, 3.53 | 4.0, 2.7, -17 % |
| tt | 200 uA | 10.2, 10.8 | 10, -6.2, -65 % |
| ss_hot | 20 uA | 1.34, 1.31 | 2.9, 1.9, -19 % |
| ss_hot | 60 uA | 3.47, 3.36 | 6.5, 3.3, -50 % |
| ff_cold | 20 uA | 1.53, 1.48 | 4.4, 3.2, 1.5 % |
| ff_cold | 60 uA | 3.84, 3.73 | 3.8, 2.8, -2.0 % |
| ss_cold | 20 uA | 1.46, 1.43 | 2.9, 2.2, -9.3 % |
| ss_cold | 60 uA | 3.61, 3.63 | 0.3, -0.5, -39 % |

Near 1.5 V the source runs out of headroom because M1 has the starving device's own overdrive. This cannot be mended by the mirror's size, since the ratio must hold to the starving device.

Net charge with `up` and `dn` on together for 80 ps, and the offset it gives (net charge over the mean DC current):

| corner | ref current | 0.45 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| tt | 20 uA | 100 aC, 71 ps | -19 aC, -14 ps | -21 aC, -15 ps |
| tt | 60 uA | 26 aC, 7 ps | -134 aC, -37 ps | -243 aC, -75 ps |
| tt | 200 uA | 223 aC, 22 ps | -633 aC, -60 ps | -1236 aC, -151 ps |
| ss_hot | 20 uA | -2 aC, -1.5 ps | -10 aC, -7.9 ps | -8 aC, -6.6 ps |
| ss_hot | 60 uA | -15 aC, -4.4 ps | -41 aC, -12 ps | -104 aC, -39 ps |
| ss_hot | 200 uA | 35 aC, 4.1 ps | -103 aC, -11 ps | -428 aC, -64 ps |
| ff_cold | 20 uA | 136 aC, 91 ps | 34 aC, 23 ps | 28 aC, 19 ps |
| ff_cold | 60 uA | 75 aC, 20 ps | -62 aC, -16 ps | -112 aC, -30 ps |
| ff_cold | 200 uA | 172 aC, 15 ps | -438 aC, -38 ps | -842 aC, -87 ps |
| ss_cold | 20 uA | 45 aC, 31 ps | -150 aC, -104 ps | -155 aC, -113 ps |
| ss_cold | 60 uA | -146 aC, -40 ps | -347 aC, -96 ps | -567 aC, -187 ps |
| ss_cold | 200 uA | -1793 aC, -183 ps | -1172 aC, -117 ps | -2039 aC, -266 ps |

Single pulses of 100 and 300 ps on the `up` side deliver their DC current times their width within 10 % at tt, 0.45 and 0.9 V. The `dn` side delivers up to three times that at 60 and 200 uA. Pulses of 50 ps at the ideal source barely reach the switches. After the bench's `buf_2` the `dn` gate peaks at 0.52 V and the `up` gate falls only to 0.43 V (tt), so both deliver under 15 aC at tt and the ss corners. At ff_cold they pass and deliver 65 to 510 aC (`up`) and up to 1000 aC (`dn`).

Precharge and hold meet their targets at every corner:

| corner | precharge level | release kick | drift in 1 us at `vdd`, 0.45, 0.9, 1.5 V |
|---|---|---|---|
| tt | 1.800 V | 1.3 mV | -0.04, 0.007, 0.002, -0.006 mV |
| ss_hot | 1.710 V | 1.2 mV | -0.28, 0.019, 0.014, 0.007 mV |
| ff_cold | 1.890 V | 1.4 mV | -0.04, 0.008, 0.002, -0.006 mV |
| ss_cold | 1.710 V | 0.9 mV | -0.03, 0.005, 0.001, -0.005 mV |

The whole block draws 3.7 to 5.0 uA at the 20 uA reference and 15 to 20 uA at 200 uA, so the comparator's share is within its 20 uA.

The window is not met. With a 0.3 V/us ramp, `vwin` rises at 0.44 to 0.49 V and falls again at 0.37 to 0.46 V on the way down. At the 20 uA reference the upper limit reads 1.50 to 1.69 V on the way up and 1.22 to 1.39 V on the way down, because the first stage runs on tens of nA and lags by up to 1 us. At the 200 uA reference the upper limit drops to 1.05 to 1.34 V, because the second stage M32 gives way to its 1/80 sink before the pair has switched. At ff_cold with the 20 uA reference `vwin` never falls below 1.85 V. Widening M32 to W = 2, L = 0.5 kept `vwin` high to the top of the ramp at three corners with the 20 uA reference and at all four with 200 uA, so it was put back.

## Cause

Every term in the lock charge is fixed by switch edges and node capacitance, while the pump charge that it competes with is only 110 aC at the 20 uA reference (1.4 uA for 80 ps). A 4 ps offset then allows about 6 aC, which is a few percent of one minimum switch's channel charge.

The largest term grows with current and always favours `dn`. The `dn` output switch takes its gate from a NAND and an inverter, and its dump switch from the NAND alone. At turn-on the dump switch therefore opens one gate delay before the output switch closes, and the sink pulls its drain down by about 80 mV in that gap. The output switch then draws that charge back from `vctl`. On the `up` side the gap comes at turn-off, and the source current in the gap goes to `dump`. Both shift the balance towards `dn`. The remaining terms depend on `vctl`. They are the channel charge of the output switches, which the dummies do not cancel on average, and sharing between `dump` and `vctl` through the 2 to 3 fF on each mirror drain. The follower's offset is 15 mV at 0.45 V and 5 mV at 0.9 V (tt, 20 uA), and each mV shares about 5 aC.

## Attempts

| attempt | change | lock charge at tt, 20 uA, for 0.45, 0.9 and 1.5 V |
|---|---|---|
| 1 | mirrors as unit stacks, five nfet W = 1, L = 1 in series and two such pfet | not run. Body effect gave k = 1/28 (nfet) and 1/14 (pfet), 69 % DC mismatch |
| 2 | single mirrors sized by a geometry sweep so that both ratios follow the current alike, switches W = 0.84 with half-size dummies | +307, +99, +154 aC |
| 3 | attempt 2 with switches W = 0.42 and equal dummies | +93, -3, -12 aC |
| 4 | attempt 3 with transmission-gate switches and no dummies | +465, +317, +356 aC |
| 5 | attempt 3 with the follower's pair at L = 2, lvt loads at L = 2 and its tail at 1/8 (the file as it stands) | +100, -19, -21 aC, and up to -2039 aC at ss_cold, 200 uA |
| 6 | attempt 5 with lvt switches and a 290 fF `dump` capacitor | +107 and +49 aC at 0.45 and 0.9 V, and -77 aC at 60 uA, 0.9 V against -159 aC for attempt 5 read the same way |

Attempt 5 was read from the step of `vctl`, the others from the ideal source's current (trap method).

## Next steps

The gaps can be closed by timing the dump switch of each side from the same stage as its output switch, make-before-break at both edges. An option is a complementary output pair driven by one signal, or a delay matched to the NAND in the path that has one stage fewer. Each attempt must be checked with 50 ps pulses, which the present gating already loses. A pump current nearer a tenth of the stage current would halve every term relative to the signal, but it also doubles the loop's per-compare gain, so the capacitor would have to double with it. The window needs a second stage that does not ratio against a 1/80 copy, for example a current-limited inverter, and a first-stage current that does not fall to tens of nA at the lowest reference.

## Second design

The pump in `cells/dcp.sch` now switches two identical nfet cells in their sources. Each cell is a mirror device (nfet W = 4, L = 2, gate `vn`) under an lvt cascode (W = 4, L = 0.5) and over a switch (W = 2, L = 0.15) whose gate is `up` or `dn` itself. The `dn` cell sinks from `vctl`. The `up` cell sinks from `pg`, the diode of a pfet mirror (W = 40, L = 2, four fingers) whose output sources into `vctl`. Both currents are copies of `vn`, so `vp` carries only its wire load. Both gate paths are a single switch gate on the detector's `buf_2`, so the two sides open and close together by construction. While `pre` is high, one shared enable switch opens the cells' sources and the pfet (W = 0.42, L = 0.5) holds `vctl` at `vdd`.

A keep-alive (nfet W = 0.42, L = 4, about 1 uA) runs through the pfet mirror at all times, and an identical sink on `vctl` takes it out again. Without it the mirror falls fully off between pulses and returns its charge only over microseconds. In a trial without it, pulses of 50 to 300 ps delivered almost no charge on the `up` side within 25 ns.

The cascodes take their gate (`vcas`, 1.09 V at tt) from a long diode fed from the window's fixed bias. The window comparator has its own 1 uA bias from a 1.1 MOhm `res_xhigh_po_0p35` into an nfet diode, thresholds at 3/12 and 10/12 of `vdd` from a three-segment ladder, and a cross-coupled load in each first stage for hysteresis. The high comparator's loads are lvt, because standard pfet loads (about 1 V of Vsg) left its input pair in triode near 1.5 V, and `vwin` then never fell. The loop capacitor is 1 pF.

### Bench

The decks are in `/tmp/runs/dcp2` and each one includes the netlist of `cells/dcp.sch`. `vn` and `vp` come from diode references of the line's own starving devices (nfet W = 10, L = 0.7, nf = 2 and pfet W = 30, L = 0.7, nf = 6), which are fed by ideal currents of 60, 120 and 240 uA. `vn` carries 0.8 pF for the gates of the line. `up` and `dn` are ideal pulses with 20 ps edges, repeated every 2.5 ns (one compare at 800 MHz). `vctl` is held by an ideal source, and the charge per compare is that source's average current from 70 to 120 ns times 2.5 ns (gear method). The steady state includes every tail, so no integration window has to be chosen.

The detector's own runs (`/tmp/runs/dpd`) give a both-on time of 380 to 393 ps at tt and 800 MHz and 554 ps at ss_cold, not the 80 ps assumed. The lock rows below use 380 ps at every corner. At ss_cold the detector's 554 ps would add about half again to the mismatch part, which would put the 0.9 V figure near -5 ps (an estimate, not run).

| deck | figure |
|---|---|
| `dc.cir` | DC up and down current, `up` or `dn` held high |
| `p_n_*.cir` (tt), `p_c_*.cir` (other corners) | charge per compare for both on, single pulses and ±50 ps errors |
| `pk.cir` | precharge level, release kick, drift in 1 us |
| `win.cir` | `vwin` on a 0.3 V/us ramp up and down, supply current |

### Results at 120 uA

Current and mismatch (up less down, over the mean) against `vctl`:

| corner | up, dn at 0.9 V (uA) | 0.45 V | 0.6 V | 0.9 V | 1.2 V | 1.5 V |
|---|---|---|---|---|---|---|
| tt | 19.86, 19.91 | +0.9 % | +0.2 % | -0.3 % | -0.9 % | -2.2 % |
| ss_hot | 19.15, 19.21 | +2.1 % | +0.4 % | -0.3 % | -1.1 % | -5.1 % |
| ff_cold | 20.48, 20.53 | +0.6 % | +0.2 % | -0.3 % | -0.8 % | -1.7 % |
| ss_cold | 19.72, 19.87 | +0.1 % | -0.2 % | -0.8 % | -1.5 % | -3.8 % |

The ratio to the stage current is 1/5.3 at 60 uA, 1/6.0 at 120 uA and 1/7.0 at 240 uA (tt). At 240 uA the mismatch at 1.5 V is -3.4 % at tt, -7.3 % at ss_cold and -10 % at ss_hot, where the pfet mirror's output has 0.21 V left.

Net charge per compare with both sides on for 380 ps (the lock condition), and the static offset it gives (net charge over the pump current):

| corner | 0.45 V | 0.9 V | 1.5 V |
|---|---|---|---|
| tt | +163 aC, +8.2 ps | -28 aC, -1.4 ps | -275 aC, -13.8 ps |
| ss_hot | +287 aC, +15 ps | -17 aC, -0.9 ps | -433 aC, -23 ps |
| ff_cold | +127 aC, +6.2 ps | -29 aC, -1.4 ps | -236 aC, -12 ps |
| ss_cold | +38 aC, +1.9 ps | -79 aC, -4.0 ps | -388 aC, -20 ps |

Between a sixth and a quarter of the figures at 0.45 and 1.5 V is the keep-alive's own error, which flows in every compare (tt: +35, -2 and -44 aC with no pulses). The rest is the DC mismatch over the both-on time, which grows with the distance of `vctl` from the pfet diode's drain voltage near 0.9 V.

Charge per pulse at 0.9 V (tt): 8.01, 9.67 and 13.35 fC for `up` pulses of 50, 100 and 300 ps, and -8.03, -9.68 and -13.37 fC for `dn`. Between 100 and 300 ps both sides deliver 18.4 uA, and about 7.8 fC of each pulse is the source node's fixed tail. The tails of the two sides cancel at lock, as the 0.9 V lock figure shows. A 50 ps error (`up` 430 ps against `dn` 380 ps) moves +874 aC, and the reverse -874 aC, which is 0.88 of the pump current times the error at tt, 0.95 at ss_hot, 0.82 at ff_cold and 0.90 at ss_cold. The pulse slope between 100 and 300 ps is 19.2 uA at ss_hot, 18.4 uA at ff_cold and 18.5 uA at ss_cold. Note that the bench drives the switch gates directly. Behind the first attempt's `buf_2` driver, pulses of 50 ps did not reach the switches.

Precharge, hold and window:

| corner | precharge level | fall in 100 ns after release | drift in 1 us at `vdd`, 0.45, 0.9, 1.5 V | `vwin` up: rises, falls | `vwin` down: rises, falls | supply current |
|---|---|---|---|---|---|---|
| tt | 1.800 V | 38 mV | -73, +12, -0.8, -16 mV | 0.470, 1.534 V | 1.517, 0.393 V | 7.0 uA |
| ss_hot | 1.710 V | 37 mV | -73, +16, +0.7, -15 mV | 0.443, 1.468 V | 1.448, 0.362 V | 5.9 uA |
| ff_cold | 1.890 V | 41 mV | -79, +12, -1.9, -21 mV | 0.494, 1.606 V | 1.594, 0.423 V | 8.4 uA |
| ss_cold | 1.710 V | 31 mV | -64, +3.2, -4.4, -20 mV | 0.458, 1.467 V | 1.449, 0.366 V | 5.5 uA |

The supply current is that of the whole block with the pump idle, and it includes the keep-alive and the cascode bias (about 2 uA).

### Loop gain

With the loop capacitor at 1.05 pF (MIM and wire), the pump currents above and the line's slope from the `dbias` chain runs (band 1, tt), the per-compare gain is:

| `vctl` | line slope (ns/V) | pump current | gain |
|---|---|---|---|
| 0.75 to 0.9 V | 7.6 | 13 uA | 0.083 |
| 0.9 to 1.05 V | 3.2 | 20 uA | 0.053 |
| 1.05 to 1.2 V | 1.8 | 25 uA | 0.038 |
| 1.2 to 1.35 V | 1.0 | 30 uA | 0.025 |
| 1.35 to 1.5 V | 0.45 | 35 uA | 0.013 |

The 2 to 3 pF first proposed would give 0.005 to 0.035. The slope falls 17:1 over the range while the current rises only 2.7:1, so no capacitor keeps the gain within 0.05 to 0.15 everywhere.

### Not met

- The lock offset is within 4 ps only near 0.9 V, and at ss_cold it reaches -4.0 ps there. At 0.45 and 1.5 V it reaches +8 and -14 ps at tt and +15 and -23 ps at ss_hot. A pfet mirror whose diode drain is held at `vctl` (for example by an amplifier from `vctl` to the diode's drain) would remove most of the mismatch and the keep-alive error.
- After release, `vctl` falls from `vdd` by 96 to 120 mV over the first 1.1 us, because near `vdd` the pfet mirror cannot source the keep-alive that its sink removes. The run ended before it settled. It stays above the window's top, at the minimum-delay end, but the first attempt's kick was 1.3 mV.
- Hold drift is up to 21 mV/us, against 0.02 mV/us in the first attempt. It is the keep-alive error, and it is already part of the lock figures.
- The per-compare gain is 0.013 to 0.083, under the plan's 0.05 to 0.15 above 1.05 V.

## Where it stands

The pump was redrawn twice. Its cells are now nfet copies of the bias's own
pump diode `vq`, at about one cell's current, with the up current through a
pfet mirror that a keep-alive holds on. At tt the loop settles at every N with
the line within 15 ps of one period (`dll` bench).

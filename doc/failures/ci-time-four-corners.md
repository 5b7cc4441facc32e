# CI time at four corners

With `ss_cold` added and the ring's high current range in the `vco` and `model`
benches, the clean-clone CI run of that version took 101 minutes on 8 cores
(`signoff run signoff/pll.toml`: spec rows about 67 minutes, faults 34 minutes),
against the 60 minutes allowed.

## Cause

Profiles of each bench at tt, one bench a process on the 8-core machine with
the other benches beside it (`benches/run_local.sh`, extracted ring):

| bench | wall time | CPU time | where it went |
|---|---|---|---|
| `vco` | 13.1 min | 13.1 min | the probe's six points (4.0 min, steps sized for 3 GHz and settling of 15 to 50 ns), 32 supply-step points in every band of both ranges |
| `model` | 13.0 min | 24.9 min | the ring table of 16 band codes and both ranges' K_P (16 CPU minutes), although the search takes the high range at `ss_cold` alone |
| `duty`, one sample | 4.5 min | 4.5 min | 300 ns of settling and a 100-cycle window in each band, at 50 steps a period |
| `lock` | 20.8 min | 33.1 min | the tuning's band probe of all eight bands (4.3 min) before the settling run (16.5 min) |

The `duty` bench runs 32 times (8 samples at 4 corners) and the faults rerun
`vco` eight times and `model` four times. signoff starts the `lock` bench after
every `duty` sample has started, so the settling run at `ss_cold` ends the spec
part.

## Fix

- `model`: the high range's table is run only where the fastest low band at
  VDD/2 falls short of 800 MHz by more than the search's tolerance over 1.05
  (`ss_cold`); elsewhere the model stops if the logic selects a code without a
  table. At `ss_hot` the fastest low band runs 716 MHz, so the high range is
  left out there too. Figures at `ss_hot` and `ss_cold` were unchanged (9.8 and
  14.1 minutes wall).
- `vco`: supply steps only in band 0 and the bands nearest 400 and 800 MHz of
  each range, the probe sized for the corners' real spread with 6 to 20 ns of
  settling (the virtual supply settles within 10 ns from its start level), and
  band 7's probe sized for the slowest corner. At tt 10.5 minutes and at
  `ss_cold` 9.1 minutes under load, with the same figures.
- `duty`: a 50-cycle window after the same 300 ns of settling, and a longer
  first probe of the slow band. One sample at `ss_cold` took 3.4 minutes.
- `lock`: the tuning probes the three fastest bands first, and the slower ones
  only while every band so far runs above the target, each point in its own
  deck, three side by side. The tuning took 1.7 minutes at tt in place of 4.3.

Three changes to the settling run were tried at tt and left out. A 500 ps or
1 ns largest step took 10 to 13 % fewer time points. An event oscillator at the
divided rate took 2.4 times fewer time points, but the analog solver no longer
followed the control voltages between fb edges, and the residual read 182 ps
against 53 ps. `set xtrtol=7`, which keeps ngspice's default truncation
tolerance in a deck with XSPICE devices (ngspice lowers it to 1 for the whole
circuit), halved the run time and moved the residual to 223 ps. The pumps'
charge is sensitive to the truncation tolerance, so the transistor decks that
run at the default tolerance (the transistor run, the standing-error bench)
may carry an error of the same kind; that has not been measured.

## Outcome

The clean-clone CI run of this version (commit c9849d1, empty HOME) ended with
exit status 0 after 103 minutes: spec rows of `signoff/pll.toml` in 71 minutes,
its faults in 32 minutes, `signoff/ring.toml` beside them. The cuts above are
real, but under the full load of CI every simulation ran about twice as slowly
as in the profiles, which were run with a few other benches beside them: the
`vco` bench took 18 to 22 minutes a corner, the `model` bench 18 to 29, a
`duty` sample 4 to 6.5, and the `lock` bench 23 to 26 minutes, starting
43 minutes into the run. In the run before, the `model` bench was stopped at
20 minutes at every corner, so its spec part of about 73 minutes held less
work than this one. CI time stays open.

What is left to win lies in the order signoff runs things and in the settling
run. The lock bench starts after the last of 32 `duty` samples has started, and
its settling run takes about 16 minutes a corner alone at ngspice's truncation
tolerance of 1, which the run needs. The faults rerun the `vco` bench eight
times and the `model` bench four times, after the spec rows. The ring is
measured three times at each corner (`vco`, `model` and the lock bench's
tuning), which one shared table per corner would do once.

After that run, the settling deck of the tt lock bench (`benches/run_local.sh`,
run with two decks side by side) was run again with `set xtrtol=2` and
`set xtrtol=3`. Against the deck as it stands (truncation tolerance 1, 33 760
time points, residual 53.0 ps), tolerance 2 took 25 434 points in 573 s and
read 61.1 ps, and tolerance 3 took 21 019 points in 466 s and read 70.6 ps,
with the same start error of 2.29 ns. The settling run is not changed: a
tolerance of 2 would save about 40 % of its time for 8 ps of residual at tt,
and it would need the same check at the other corners first.

## Second round

The clean-clone run above set the order of work. signoff keeps eight benches
running and queues them by the locked rows (`vco`, `model`, `duty`, `lock`,
`logic`), then plants the faults once every spec row has ended. In that run
the `vco` and `model` benches held the eight slots for 19 to 30 minutes, the
32 `duty` samples followed until 49 minutes, the `lock` bench started at 43
minutes and ended the spec rows at 71, and the faults (the `model` bench four
times, the `vco` bench eight times) took 32 minutes more. Eight copies of one
ngspice deck side by side each took 1.0 to 1.7 times as long as one alone
(17.2 s alone, 17.9 to 29.0 s side by side), so the machine does about five
decks' work at once, and less when the benches' own threads crowd it.

Profiles at tt, one bench at a time, extracted ring:

| deck | before | after | change |
|---|---|---|---|
| `vco`, whole bench | 301 s | 170 s | gains and supply steps moved to `make vco-gains`; the probe only sizes the runs |
| `vco` probe, six points | 86 s | 27 s | five cycles of the slowest corner's rate, step left to the truncation error |
| `model` detector deck | 114 s | 69 s | five reference cycles in place of seven, ring left out |
| `model` equal-pulse deck | 52 s | 26 s | six cycles in place of seven, ring left out |

The detector and equal-pulse decks hold `vci` and `vcp` with sources, so the
ring that the standing-error deck carries as the load of `vcp` is no load
there. Without it every timing figure at tt was unchanged to 0.1 ps. The
charge into `vcp` with equal pulses moved from -1.279 to -1.296 fC, because
the ring's own displacement currents no longer reach the probe. The `vco`
figures moved by at most 0.2 % at tt, ff_cold and ss_cold. The whole `model`
bench took 547 s of CPU at tt in place of 649 s (290 s of wall time on its two
threads), and its figures moved by at most 0.1 % (bandwidth 3.497 to
4.227 MHz, peaking 0.798 dB, zero/bw 0.117, every lock time unchanged). The
`lock` bench, whose model fit uses the same two decks, took 788 s alone at tt
and gave the same figures (start 2.291 ns, residual 53.0 ps, agreement 4.50 %).

Four more cuts were tried and left out. The `duty` bench's probe with its
step left to the truncation error took 9 s in place of 17 s at tt and read
the same frequencies within 0.2 %, but the small change that this made to the
step and window of the duty runs moved the duty by up to 0.17 points (49.58 to
49.79 % against 49.74 to 49.75 %), so the probe stays. A first ring-table run
of 10 ns in place of 12.5 ns cut the table from 381 to 276 s at tt, but at
ss_cold the supply TIE read 72.6 ps against 81.9 ps, with the other rows'
figures within 0.5 %. The supply step is the small difference of two
frequencies, and the virtual supply has not settled as far in the shorter
run. The run length stays, and the TIE figure's dependence on it is open
(`signoff/pending`).

The settling run's event oscillator was replaced by a phase integrated against
the lock rate (a B-source current into a capacitor, so no event at the ring's
rate), with the truncation tolerance held at 1. Over the first 300 ns at tt it
took 5939 time points in 108 s against 6212 in 121 s, so the front end's
transistors, not the oscillator, set the run's step. A 100 ps or 400 ps
largest step in the detector deck cut its time by 60 %, but the detector delay
read 2.77 and 2.64 ns against 2.42 ns at 20 ps, so the step stays.

The clean-clone CI run of these cuts (commit ff8c647, empty HOME) ended with
exit status 0 after 63.6 minutes: spec rows in 43.4 minutes, with the `vco`
benches done after 7 to 10 minutes, the `model` benches after 10 to 17, the
last `duty` sample started at 24 and the `lock` benches ending at 43; then the
faults in 20 minutes. Every figure matched the run before within 0.5 %, except
the charge and TIE changes above. In the faults, signoff starts every fault's
tt and ss_hot runs first, so the `model` bench at ss_cold, the longest,
started 9 minutes into them and ran on two threads while six cores stood idle.
The `lock` bench ran three threads while its transistor run and model fit,
together shorter than the settling run, crowded the machine.

Three changes followed, none of which alters a deck. The `model` bench runs
four threads, and each ring group reruns its own short points as soon as its
first deck ends, in place of waiting for every group. Alone at ss_cold the
bench took 328 s of wall time for 1175 s of CPU, with the same decks as
before. The `lock` bench runs its transistor run and
model fit one after the other beside the settling run, on two threads, in
812 s at tt against 788 s on three, with the same figures.

The clean-clone CI run of those changes (commit e8043f7) ended with exit
status 0 after 60.5 minutes: spec rows in 42.4 minutes and faults in 17.9. The
`model` bench's four threads slowed the `vco` benches beside it (12 to 15
minutes in place of 7 to 10), the `lock` benches took 15 to 17 minutes on two
threads, and the last fault to end was a `vco` run at ff_cold, which had run
on one thread. The `vco` bench then ran its four sweeps side by side, with the
same decks (ss_hot alone: 66 s in place of 148 s, the same figures). The
clean-clone CI run of that version (commit 2d504d9) ended with exit status 0
after 63.1 minutes: spec rows in 42.4 minutes, the `vco` benches done after
6 to 9 minutes and the `lock` benches from 22 to 42 minutes, then the faults in
20.5 minutes. There the `vco` runs' extra threads slowed the `model` runs at
tt and ss_hot to 11 minutes, and signoff started the `model` bench at ff_cold
and ss_cold only as those ended, 12 minutes into the faults. The side-by-side
sweeps were therefore taken out again, so this version's benches are those of
commit e8043f7.

## Outcome

Three recorded rounds took CI from 103 minutes to 60.5 minutes at best, with
every figure within 0.5 % of where it was except the two noted above. The
whole of CI still does not fit under 60 minutes with a margin. What remains is
set by the order in which signoff runs the work, which the project does not
control: the `lock` bench (about 13 minutes alone, its settling run at the
truncation tolerance that its residual needs) starts only after the last of
32 `duty` samples, and the faults start only when every spec row has ended,
each in waves by corner, so the `model` bench at ss_cold, the longest fault
run, starts last. A shorter CI needs less work in the benches themselves: a
faster duty loop in the pva (300 ns of the `duty` bench's settling a band and
sample) or a front end with fewer devices for the settling run (the detector
alone holds 404 transistors, 30 of its cells in delay lines). CI time stays
open in `signoff/pending` with its best figure.

## With the flow bench

The logic's flow bench (commit fd5c481) took CI to 73.3 minutes on a clean
clone: spec rows in 50.1 minutes and faults in 22.9. Signoff queues it after
the `logic` bench, so it started 27 minutes into the run, and it took 23
minutes on two cores, most of them in the detailed router, which starts from
about 1400 to 2400 violations on met1 and met2 and needs five or more
iterations to clear them. It ended the spec rows 4 minutes after the last
`lock` bench, and every fault wave started that much later. The `vco` bench
took 11 to 14 minutes a corner in that run, against 6 to 9 minutes in the run
of commit 2d504d9. A floorplan or pin-access setting that lets the router
start with fewer violations is the first thing to try; none was tried here.

## With the duty at the lock codes, the heated bench and the noise transient

The clean-clone CI run of commit d174e24 (8 cores, empty HOME, exit status 0)
took 124.9 minutes: spec rows of `signoff/pll.toml` 101.1 minutes and its four
faults 23.4 minutes. The CI run that landed the same commit took 111 minutes.
Both are past or within 9 minutes of CI's limit of 120 minutes, against 79
minutes for commit 57ea2f5. From the files' times in `build/signoff/pll`:

| work | counts, four corners | wall time in that run |
|---|---|---|
| `model`, four threads | 154 runs, 2 401 332 points | 0.4 to 20.9, 23.4 and 27.3 minutes at ss_hot, ss_cold and ff_cold; at tt to 40.7, of which the supply sensitivity runs took 7 to 24 and the noise transient 27 to 40 |
| `spur`, 32 samples | 632 runs, 1 609 444 points | 9.6 to 71 minutes |
| `duty`, 32 samples | 708 runs, 3 184 783 points (848 000 for commit 57ea2f5) | 55.7 to 87.6 minutes, a sample 2 to 10.6 minutes, the longest at ss_cold |
| `lock` | 108 runs, 405 535 points | 80.7 to 98.8 minutes |
| `heated`, ss_hot | 78 runs, 560 750 points | 84.8 to 101.5 minutes, the last spec bench |
| faults | 210 runs, 2 778 492 points | 101.5 to 124.9 minutes |

### Cause

The duty bench's tuning of each sample to its kept codes and its runs at
reltol 1e-4 took its points from 0.85 to 3.2 million, and the `heated` bench,
queued after every bench with a locked row, ends the spec rows. In the faults,
the `c1_quarter` fault ran the `model` bench at ss_hot, ff_cold and ss_cold one
after another (7.7, 8.7 and 7.0 minutes) beside its tt run (20.1 minutes), so
that chain, not the tt run's noise transient, ended the run.

### Tried and left out

The noise budget's ring runs (the kicks, `.noise` and the 800-cycle
transient) need only the ring table and its lock point for N = 16, which the
table gives before the supply runs, so they were started beside the supply
and loop runs at tt, with a check that the model locks on the same code within
5 mV of that `vci` (0.2 mV in the run above). The change and its unit test were
written and passed `pytest`, but the bench was not run with it: the timeline
above shows that the `model` run at tt ends neither the spec rows (40.7
minutes, while `spur` and `duty` run to 88) nor the faults (121.6 against the
chain's 124.9), and the change moves CPU time without removing any. It was
taken out again.

### Duty bench settling in one run

Each tuned point of the `duty` bench now runs as one transient, held after
every window. ngspice runs in pipe mode (`ngspice -p`) towards the end of the
last window that the retries allow, after 1.2 us of settling. The bench stops
it with `stop when time` just past each window, reads the window, and resumes
the run only if the halves differ by more than 0.3 points. A retry therefore
goes on from the state in which the last window ended, in place of a new run
from the preset. The stop time of a transient adds only its own breakpoint,
so the steps up to each window are those of a run that ends there, and the
windows, the limit and the number of retries are unchanged. The bench fails a
window whose data run past its end, so a hold that does not stop the run is
caught.

Counts of one mismatch sample each, before and after, the tuning included:

| corner, seed | runs | accepted time points |
|---|---|---|
| ss_cold, 1 | 24 to 23 | 136 858 to 110 212 |
| ss_cold, 2 | 25 to 24 | 139 036 to 112 487 |
| tt, 1 | 25 to 25 | 91 803 to 91 807 |
| tt, 2 | 25 to 25 | 92 058 to 92 063 |

At ss_cold the N = 16 point took 26 662 points for its first 386 ns run and
47 412 for the rerun of 686 ns, and now takes 47 427 in all. The tuning (43 000
to 46 000 points a sample) is unchanged. Every figure matched the run before
except `duty_n16_pct` and `min_pct` at ss_cold, seed 1, which read 48.137 %
against 48.140 %. For the 32 samples of CI this removes about 8 runs and
213 000 points at ss_cold, and about 19 000 points more for each N = 8 point
there that needs a retry, out of 3.18 million.

An earlier second window was left out. In the ss_cold run of seed 1 the duty
loop still rings with a period near the window length, so a window after
350 ns has halves 0.07 points apart while its duty reads 48.43 %, against
48.14 % after 600 ns. A preset of `vb` nearer its level at 800 MHz was not
tried, because it changes the start from the pva's own preset and needs that
level for each corner and sample before the run.

### What is left

The machine is busy from start to end, so only less work shortens CI. The
largest shares are the `model` bench's supply sensitivity runs at reltol 1e-5
(about 17 of its 41 minutes at tt, and again in the `c1_quarter` fault at
every corner), the `duty` bench's settling at ss_cold (every N = 16 sample
runs 300 ns that do not settle, then 600 ns; a preset of the pva's `vb` nearer
its 800 MHz level would save the first run), and the 32 `spur` samples' ring
tuning. None of these was changed on this version. CI time stands in
`signoff/pending` as `ci_time`.

## Supply sensitivity runs of the model bench

The `model` bench measures the ring's supply sensitivity at every kept code and
vci point beside the lock points, at reltol 1e-5. Each point used to run one
deck of four transients, the base and the stepped supply for the first length
(40 ns, or 16 periods where that is longer) and for twice that length, each
read over its later half. Where the two lengths disagreed by more than 2 %, a
second deck ran both at four times the first length. The bench's figure is the
longest pair's sensitivity, and the first length serves only the settling
check.

The supply runs alone were repeated outside the bench on the ring table of each
corner (three ngspice runs side by side, extracted ring), with the kept points
of the bench's own rule: nine at tt and seven at ss_cold.

| work at tt, before the change | accepted time points |
|---|---|
| 40 ns pairs, the settling check only | 88 751 |
| 80 ns pairs (89 ns at code 3, vci point 3), the figure at six points | 179 242 |
| 160 ns pairs at vci point 2 of codes 1 to 3, whose first check read 3.8 to 4.3 % | 123 612 |

ngspice takes exactly the same time steps over the first length of a run
whether the run stops there or goes on, because the step is set by the
truncation error (6 to 11 ps on average against a largest step of 19 to 55 ps),
not by the stop time. The first window of every point, read from 20 to 40 ns of
the 80 ns run, gave the same base and stepped frequencies as the 40 ns run to
the last bit at both corners. `settle_code` therefore runs only the doubled
length and reads the first length from its first half, and the check and its
gate are unchanged.

| corner | ngspice runs | transients | accepted points before | after |
|---|---|---|---|---|
| tt | 12 | 42 before, 24 after | 391 605 | 302 854 |
| ss_cold | 7 | 28 before, 14 after | 213 555 | 143 400 |

Every sensitivity, every run length and both printed figures came out the same
(`supply_sens_max` 0.1724 at tt and 0.4035 at ss_cold, `supply_settle_gap_pct`
0.525 and 0.963). Because the ring model takes the same numbers, the bench's
other figures do not move, and the whole bench was not rerun. The heated bench
calls the same function, so its supply runs lose their first-length transients
too. That was not measured.

Two looser tolerances were tried on the supply runs and left out.

| supply runs | points at tt | largest move of a sensitivity at tt | gap figure at tt | points at ss_cold | largest move at ss_cold | gap figure at ss_cold |
|---|---|---|---|---|---|---|
| reltol 1e-5 | 302 854 | 0 | 0.525 % | 143 400 | 0 | 0.963 % |
| reltol 3e-5 | 205 765 | 0.66 % (code 0, vci point 4) | 1.410 % | 98 311 | 0.45 % | 1.532 % |
| reltol 1e-4 | 133 426 | 1.71 % (code 1, vci point 4) | 1.600 % | 129 296 | 4.0 % (code 0, vci point 2) | 1.735 % |

At 1e-4 three points at ss_cold failed their first check and ran the longer
pair. No other way to cut the supply runs was tried in the bench. A point whose
first check fails still runs its first two lengths again inside the longer pair
(123 612 points at tt), because the longer pair starts afresh from the
operating point. A held transient, as the `duty` bench now uses in pipe mode,
would let such a point go on from the end of its doubled length and save about
half of those points (about 61 000 at tt). This was tried in batch decks only,
not in the bench. The 160 ns pairs of codes 2 and 3 at vci point 2 were run
again with `stop when time > 80n`, `delete all` and `resume`. Their
sensitivities read 0.15951 and 0.17237 against 0.15947 and 0.17237, and their
windows from 40 to 80 ns 0.15905 and 0.17196 against 0.15890 and 0.17208, so a
hold moves these figures by less than 0.1 %. The bench's supply runs would need
the same pipe-mode driver as the `duty` bench, with a process for each of the
base and the stepped run.

## With the strobe DLL

The clean-clone CI run of commit 3cf5a52 added `signoff/dll.toml` beside the
loop's sign-off. Its two benches hold about 70 CPU minutes at tt, under a tenth
of the loop's, but beside the loop's eight busy slots their decks ran up to ten
times slower than alone, they hit their time-outs (failure note on the DLL
benches' time-out), and the loop's spec rows had not ended after 122 minutes.
CI time stays open.

## With the DLL on three cores and the quarter C1 on the heated part

Two changes went in before the next clean-clone run. The `c1_quarter` fault
is caught by the heated part's `heated_zero` row, the same zero-over-bandwidth
check, in place of `zero_position`, so the fault reruns the `heated` bench at
ss_hot alone and not the `model` bench at four corners. Run on its own with
the patch (`benches/run_local.sh ss_hot python3 benches/model.py heated`, beside
three other decks), the bench read a zero-over-bandwidth of 0.4665 against
0.2 in 17 minutes, with 76 ngspice runs and 406 326 accepted time points. The
DLL's sign-off is held to three cores, so that its eight mismatch samples run
two at a time beside the `dll` bench.

The clean-clone CI run of commit 14a1dfd (8 cores, empty HOME) ended with exit
status 0 after 129.9 minutes: spec rows of `signoff/pll.toml` 114.1 minutes,
faults 15.4 minutes (783 618 points in place of 2 778 492), and
`signoff/dll.toml` in 62.4 minutes beside them. Against the run of commit
d174e24, the faults took 8 minutes less, and the spec rows 13 minutes more.
The DLL's two benches hold only 488 602 accepted points against the loop's
7.5 million, but each point costs more, because the deck carries the whole
DLL, its detector's kit flip-flops among it, at a step of a 50th of the clock
period. The `dll` bench's lock run at N = 16 from that run (10 658 points),
run again alone on the idle machine, took 106 s, 10 ms a point, against 2.8 ms
a point for one of the loop's ring-tuning decks (5.7 s for 2013 points).
In CI, while the load stood at 13 to 26, the same lock run took about 9
minutes, and a `duty` sample of 90 000 points later in the run took 4 to 10.
The DLL kept about three cores busy for the first hour, and with it beside
them the `duty` samples started at 69 minutes in place of 56 and the spec rows
ended at 114 in place of 101.

Eight and 24 copies of one ring-tuning deck, each run three times side by side
on the idle machine, took 22.4 and 73.3 s (one copy alone 17.1 s), so running
three times as many threads as cores costs about 8 % of throughput. The benches'
own threads (three for each sample's ring tuning, four in the `model` and
`heated` benches) keep the load at 13 to 26 while the samples run, so part of
that 8 % is lost there.

CI time stays open. What is left to win lies in the DLL's decks (fewer devices
in the detector's stand-in loads, a longer step where the truncation error
allows, or fewer lock runs in the mismatch samples), in the benches' inner
threads under signoff, and in the sample tuning of the `spur` and `duty`
benches. In the run above, the `duty` bench's slow bands (30 ns runs) each
needed a longer rerun at N = 8, and the vci search opens with both ends of
the band, which the band table could replace.

## The DLL at the lowest priority

The DLL's sign-off was then run at the lowest priority (`nice -n 19`), so that
its decks would take only the cores that the loop's sign-off leaves idle, and
the `heated` bench was given eight threads. In the clean-clone CI run of
commit 3e398f6 the loop's sign-off ended after 102.6 minutes (spec rows
5301 s, faults 855 s), against 129.5 before, with the same verdicts. But the
loop's benches kept every core busy to the end, so the DLL's decks barely ran:
the `dll` bench's band checks, 20 s each alone, had not ended after 30
minutes, and the first two mismatch samples reached their 100-minute time-out.
That run was stopped at 104 minutes.

Commit bfd5557 gave both DLL benches time-outs of 150 minutes, queued the
`dll` bench's runs in one pool of six with the 800 MHz lock run first (alone
at tt it then took 10.5 minutes in place of about 19, with the same figures,
56 ngspice runs and 219 142 accepted time points), ran the mismatch sample's
three lock runs side by side and five DLL benches or samples at a time, and
made the single-deck ring tuning (`spur` and `duty` samples) probe the slow
bands one at a time, stopping at the first band below the target, with each
run sized from the step between the two bands before it. A `duty` sample at
tt (seed 1) then tuned in 15 runs and 31 060 points in place of 23 and
46 160, with the same bands, controls and duties.

Its clean-clone CI run (empty HOME, 8 cores) ended with exit status 0 after
120.05 minutes, past CI's limit of 120. The loop's sign-off ended after 106.4
minutes (spec rows 5623 s, faults 758 s; the `duty` bench now 610 runs and
2 802 733 points), and the DLL's after 120 minutes: with every core taken by
the loop's benches, almost all of its work, about 100 CPU minutes (the `dll`
bench alone takes 50), waited until the loop's faults, and the mismatch
samples ended at 116 minutes and the `dll` bench at 120. Every figure was as
before. The priority only moves the DLL's work behind the loop's: the two
sign-offs together hold about 120 minutes of the machine, so the work itself
must shrink. The DLL's lock decks, at 10 ms an accepted point, and the loop's
`spur` and `open` decks (about 10 ms a point too, against 2 ms for a ring
deck) hold most of it. CI time stays open.

The clean-clone CI run of commit 1c66453, whose pumps carry four times their
mirror and cascode bias current and whose `model` and `heated` benches run the
`rise` and `steps` decks (12 more ngspice runs and about 84 000 more points,
faults included), ended with exit status 0 after 142.4 minutes. The counts of
every other bench were within 0.2 % of the run of bfd5557, and the `vco`,
`model`, `spur` and `duty` benches ended within two minutes of their times
there, but the `lock`, `heated` and `flow` benches, which share the cores from
70 minutes on, ended 15, 8 and 8 minutes later, so the loop's sign-off took
121.5 minutes (spec rows 6326 s, faults 964 s) and the DLL's work behind it
ended at 142 minutes. The `lock` bench at tt, run outside CI on both versions
at once on this machine, took 558 s before the change and 582 s after it, with
the same counts, so the change costs about 4 % of that bench. The rest was not
traced further; the `flow` bench, which the change does not touch, slowed by
as much as the `heated` bench. CI time stays open.

## Slots and reused decks

The clean-clone CI run of commit 99a12b9 did not end within CI's 120 minutes.
Profiles at one corner each, with `signoff sim` on this machine, showed where
the rest of the time went.

### Cause

The loop's sign-off keeps eight benches running, but the `model` bench runs
four decks at once at each corner, the `heated` bench eight and the `lock`
bench two, so about twenty simulations of equal priority shared the eight
cores from the start to 28 minutes and again from 70 minutes to the end.
Sixteen copies of one 28 s transistor deck of the `spur` bench took 70.8 s side
by side against 29.1 s for eight, 18 % less work a second, while eight of them
beside eight more at nice 19 ended after 31.3 s and all sixteen after 57.7 s,
with nothing lost. Some benches also simulated decks that another bench had
already run: the `duty` bench's ring tuning for N = 16 gave the same output,
byte for byte, as the `spur` bench's on the same sample, the `heated` bench
measured the ss_hot blocks as the `model` bench does, and the `lock` bench
read the detector's pulse limit, C1 and C2, the pumps and the VDD/2 node as
the `model` bench does. In a run of the `heated` bench alone at ss_hot, 667 of
its 733 s of deck time went to decks that hold no `srlf`, which the `c1_quarter`
fault leaves as they are.

### Fix

Two changes to how the benches start their simulators, neither of which
changes a deck or a figure.

- `benchlib/slots.py`: with `SIM_SLOTS` set, each ngspice or Icarus run takes
  one of eight lock files (one a core) before it starts. CI gives the loop's
  and the ring's sign-offs one set and the DLL's, at nice 19, another.
- `benchlib/reuse.py`: with `DECK_REUSE_DIR` set, `run_deck` keys each deck by
  what ngspice reads (its start-up files, the deck less its title, output names
  and folder, the kit files' bytes, and the subcircuits that the deck places)
  and takes a stored log and outputs for a key that another bench has already
  run. CI sets a new folder for each run, for the sign-offs only.

The first clean-clone CI run of this change (commit 147d58e) failed in
`make test`: `.ci/run` exported `DECK_REUSE_DIR` before the tests, and eight
`run_deck` tests in `tests/test_loop.py`, which run one deck text on different
canned logs, took each other's stored logs. CI now sets both folders on the
`signoff run` command lines alone (commit 2765ffe), and those tests clear both
variables themselves.

With both, `signoff sim` gave the same printed figures as before for the `spur`
and `duty` benches at tt (two samples each) and for the `model` and `heated`
benches at ss_hot; the `duty` bench took 8 runs a sample and the `heated` bench
23 of its 78 from the others.

Two more changes were tried and left out. A DLL deck step of a tenth of the
clock period in place of a fiftieth took the `dll_mismatch` bench from 5.2 to
2.5 minutes for two samples, but moved sample 2's quarter error from 4.67 to
5.70 degrees, and at sample 1 one lock run did not settle. One ngspice thread a
deck, tried because the DLL's decks set none, changes nothing under signoff,
whose start-up file already sets `num_threads=1`.

### Outcome

The clean-clone CI run of commit 2765ffe (8 cores, empty HOME) ended with exit
status 0 after 105.3 minutes, against 142.4 for commit 1c66453: the loop's
spec rows in 85.4 minutes and its faults in 10.7, the DLL's sign-off in 105.2
at the lowest priority. The sign-offs' logs printed the same verdicts, failing
rows and figures as before, and each bench's runs and time points, simulated
and reused together, were the same as in the run of commit 1c66453 (the
README's table). The `duty` samples ended at 64 minutes in place of 76, the
`lock` benches at 86 in place of 106, and the faults took 60 of their 134
runs from the spec rows. The DLL's decks still run mostly on what the loop's
leave: when the loop's sign-off ended at 96.5 minutes, 5 of the 8 mismatch
samples and 21 of the `dll` bench's 56 runs had ended, and the rest took 9
minutes more.

#!/usr/bin/env python3
"""Strobe DLL bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import dll, spice  # noqa: E402
from benchlib.dll_runs import (PRE_CYCLES, QUARTER_BOUND_DEG, REF_MHZ, band_check, clamp_run,  # noqa: E402
                               forced_start, line_span, lock_run, log, supply_tie)
from benchlib.dll_noise import slave_jitter  # noqa: E402
from benchlib.rtl import read_start_bands  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402

N_VALUES = range(8, 17)
# Decks side by side; in CI the DLL's sign-off runs at the lowest priority, on the cores that
# the loop's sign-off leaves idle, so a wider pool takes more of them
THREADS = 6

# Corners at which the DLL is built; the others are listed as open
BUILT_CORNERS = ("tt",)

# D2: the ends of the temperature range, at the corner's process and supply
COLD = -40
HOT = 125

# D1: forced starts in the slowest band, at the preset delay over these multiples of T
FORCED_BAND = 3
FORCED_RATIOS = (1.1, 1.9)

# The logic's band check waits this many reference cycles in each band
CHECK_WAIT_CYCLES = 4
PRESET_CYCLES = 4


def main():
    corner = spice.Corner()
    log(f"corner {corner.name}, vdd {corner.vdd} V")
    if corner.name not in BUILT_CORNERS:
        raise BenchError(f"the DLL is not built yet at {corner.name}: its benches run at "
                         f"{', '.join(BUILT_CORNERS)} only")
    starts = read_start_bands()

    # One pool for every run, each queued once the runs that it needs have ended, with the
    # lock runs, the longest, ahead of the band checks at -40 and 125 C
    heat_keys = [(n, temp) for n in N_VALUES for temp in (COLD, HOT)]
    pool = ThreadPoolExecutor(THREADS)
    try:
        # Band check at every N, as the logic steps it, and D1's forced starts beyond one period
        check_jobs = {n: pool.submit(band_check, corner, n, starts[n]) for n in N_VALUES}
        forced_jobs = [pool.submit(forced_start, corner, FORCED_BAND, ratio) for ratio in FORCED_RATIOS]
        checks = {n: job.result() for n, job in check_jobs.items()}
        chosen = {}
        for n in N_VALUES:
            band, steps = dll.band_choice(checks[n], starts[n])
            log(f"N = {n}: early by band {dict(sorted(checks[n].items()))}, band {band} after {steps} steps")
            chosen[n] = (band, steps)

        # Lock from the preset in the chosen band, at 800 MHz first, since the runs at that
        # lock point wait for it; D2's band checks at each end of the range
        runnable = [n for n in N_VALUES if chosen[n][0] is not None]
        if 16 not in runnable:
            raise BenchError("no band at N = 16, so there is no power at 800 MHz and no clamp case")
        lock_jobs = {n: pool.submit(lock_run, corner, n, chosen[n][0]) for n in sorted(runnable, reverse=True)}
        heat_jobs = {key: pool.submit(band_check, corner, key[0], starts[key[0]], temp=key[1])
                     for key in heat_keys}

        # At the 800 MHz lock point: the clamp case, the supply sine, and the jitter estimate
        # from .noise of the slave path and the control
        lock = lock_jobs[16].result()
        clamp_job = pool.submit(clamp_run, corner, lock)
        tie_job = pool.submit(supply_tie, corner, lock["band"])
        jitter_job = pool.submit(slave_jitter, corner, lock["vctl_end"], lock["band"], lock["period"])

        # D2: each band that the check keeps at one end of the range, held at the other end
        kept = {key: dll.band_choice(job.result(), starts[key[0]])[0] for key, job in heat_jobs.items()}
        needed = sorted({(kept[(n, temp)], other) for n in N_VALUES for temp, other in ((COLD, HOT), (HOT, COLD))
                         if kept[(n, temp)] is not None})
        span_jobs = {key: pool.submit(line_span, corner, *key) for key in needed}
        runs = {n: lock_jobs[n].result() for n in runnable}
        forced = [job.result() for job in forced_jobs]
        spans = {key: job.result() for key, job in span_jobs.items()}
        clamp_early = clamp_job.result()
        tie, _ = tie_job.result()
        jitter = jitter_job.result()
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()

    unlocked = sum(1 for n in N_VALUES if chosen[n][0] is None)
    false_locks, early_locks, lock_times = 0, 0, []
    for n in runnable:
        run = runs[n]
        period = run["period"]
        check_time = (PRESET_CYCLES + CHECK_WAIT_CYCLES * (chosen[n][1] + 1)) / (REF_MHZ * 1e6)
        settled = run["settle"] is not None and run["final_quarter"] <= QUARTER_BOUND_DEG
        tail = [not wide and inside for _, wide, inside, _ in run["records"][-16:]]
        if dll.false_lock(run["line_delay"], period, tail):
            false_locks += 1
        if not settled:
            unlocked += 1
        else:
            lock_times.append(check_time + PRE_CYCLES * period + run["settle"])
        early = dll.early_compare(run["records"], QUARTER_BOUND_DEG)
        if early is not None:
            early_locks += 1
        when = "never" if run["settle"] is None else f"{run['settle'] * 1e9:.1f} ns after release"
        log(f"N = {n}: band {run['band']}, line {run['line_delay'] * 1e12:.1f} ps against "
            f"{period * 1e12:.1f} ps, vctl {run['vctl_end']:.3f} V, last quarter error "
            f"{run['final_quarter']:.2f} deg, settled {when}, "
            f"clean compare outside 5 deg {'none' if early is None else f'at {early * 1e9:.1f} ns'}, "
            f"{run['power'] * 1e3:.3f} mW")
        quarter = period / 4
        parts = [f"cell {index} {run['cells'][(index, True)] * 1e12 - quarter * 1e12:+.1f}/"
                 f"{run['cells'][(index, False)] * 1e12 - quarter * 1e12:+.1f}" for index in range(1, 5)]
        parts.append(f"slave {run['cells'][('slave', True)] * 1e12 - quarter * 1e12:+.1f}/"
                     f"{run['cells'][('slave', False)] * 1e12 - quarter * 1e12:+.1f}")
        log(f"N = {n}: against T/4 = {quarter * 1e12:.1f} ps, rising/falling in ps: {', '.join(parts)}; "
            f"d4 less the reference edge {run['d4_less_ref'] * 1e12:+.1f} ps")
    if clamp_early:
        early_locks += 1

    for ratio, (run, minimum, wrong) in zip(FORCED_RATIOS, forced):
        false_locks += int(wrong)
        log(f"forced start in band {FORCED_BAND} at {ratio:g} T (preset delay {minimum * 1e12:.1f} ps, "
            f"T {run['period'] * 1e12:.1f} ps): line ends at {run['line_delay'] / run['period']:.3f} T, "
            f"vctl {run['vctl_end']:.3f} V, {'false lock' if wrong else 'no false lock'}")

    for (band, temp), (fast, slow) in spans.items():
        log(f"band {band} at {temp:g} C spans {fast * 1e12:.1f} to {slow * 1e12:.1f} ps over vctl's window")
    heat_misses = 0
    for n in N_VALUES:
        period = 1 / (REF_MHZ * 1e6 * n)
        misses = []
        for temp, other in ((COLD, HOT), (HOT, COLD)):
            band = kept[(n, temp)]
            if band is None:
                misses.append(f"no band at {temp:g} C")
            elif not spans[(band, other)][0] <= period <= spans[(band, other)][1]:
                misses.append(f"band {band} kept at {temp:g} C misses T at {other:g} C")
        heat_misses += int(bool(misses))
        log(f"N = {n}: band {kept[(n, COLD)]} kept at {COLD} C, {kept[(n, HOT)]} at {HOT} C, "
            f"{'; '.join(misses) or 'each holds T at the other end'}")

    log(f"supply sine at N = 16: dqs90 less dqs_in moves {tie * 1e12:.2f} ps peak to peak")
    shares = ", ".join(f"{key[:-3]} {value:.3f}" for key, value in jitter.items()
                       if key.endswith("_ps") and key != "jitter_rms_ps" and isinstance(value, float))
    log(f"jitter estimate at N = 16: {jitter['jitter_rms_ps']:.3f} ps rms on the {jitter['edge']} edge ({shares})")
    if not lock_times:
        raise BenchError("no N settled, so there is no lock time")
    print(f"unlocked_points = {unlocked}")
    print(f"false_locks = {false_locks}")
    print(f"early_locks = {early_locks}")
    print(f"lock_time_us = {max(lock_times) * 1e6:.4f}")
    print(f"power_mw = {runs[16]['power'] * 1e3:.4f}")
    print(f"heat_band_misses = {heat_misses}")
    print(f"supply_tie_ps = {tie * 1e12:.3f}")
    print(f"jitter_rms_ps = {jitter['jitter_rms_ps']:.4f}")


if __name__ == "__main__":
    spice.run_command(main, "dll")

#!/usr/bin/env python3
"""Strobe DLL bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import dll, measure, spice  # noqa: E402
from benchlib.rtl import read_start_bands  # noqa: E402
from benchlib.bench import ROOT, BenchError, speaker  # noqa: E402

CORE = ROOT / "cells" / "dll_core.spice"
REF_MHZ = 50.0
N_VALUES = range(8, 17)
STEPS_PER_CYCLE = 50
THREADS = 2

# Band check: pre held, each band for a few periods before early is read
CHECK_CYCLES = 8

# Lock run: preset, then enough compares to settle and show the flag's windows
PRE_CYCLES = 12
COMPARES = 160
QUARTER_BOUND_DEG = 5.0

# The logic's band check waits this many reference cycles in each band
CHECK_WAIT_CYCLES = 4
PRESET_CYCLES = 4

log = speaker("dll")


def deck_lines(corner, name, n, bands, release_ns, stop_ns, probes, extra=()):
    """A transient of dll_core at clock N x 50 MHz, with (time, band) steps and pre released."""
    period_ns = 1e3 / (REF_MHZ * n)
    lines = corner.preamble(f"{name}: strobe DLL at N = {n}", core=False)
    lines += [f".include {CORE}"]

    # Clock and strobe from kit buffers, the strobe's of the line's own kind
    lines += [
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 20p 20p {period_ns / 2 - 0.02:.4f}n {period_ns:.4f}n)",
        "xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        f"vdqs dqs_src 0 pulse(0 {{vdd}} {period_ns / 3:.4f}n 20p 20p {period_ns / 2 - 0.02:.4f}n "
        f"{period_ns:.4f}n)",
        "xdqsbuf dqs_src vss vss vdd vdd dqs_in sky130_fd_sc_hd__clkbuf_2",
        "vss vss 0 0",
    ]

    # Controls
    lines += ["ven dll_en 0 {vdd}"]
    if release_ns is None:
        lines += ["vpre dll_pre 0 {vdd}"]
    else:
        lines += [f"vpre dll_pre 0 pwl(0 {{vdd}} {release_ns:.3f}n {{vdd}} {release_ns + 0.05:.3f}n 0)"]
    for bit in (1, 0):
        points, level = [], None
        for time_ns, band in bands:
            new = "{vdd}" if band >> bit & 1 else "0"
            if level is None:
                points.append(f"0 {new}")
            else:
                points += [f"{time_ns:.3f}n {level}", f"{time_ns + 0.05:.3f}n {new}"]
            level = new
        lines += [f"vband{bit} dband{bit} 0 pwl({' '.join(points)})"]

    # Core and its loads
    lines += [
        "xdll vdd vss clk dqs_in dll_en dll_pre dband1 dband0 clk90 dqs90 dwide early vwin dtick dll_core",
        *extra,
        ".control",
        f"tran {period_ns / STEPS_PER_CYCLE:.5f}n {stop_ns:.3f}n 0 {period_ns / STEPS_PER_CYCLE:.5f}n",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(probes)}",
        ".endc",
    ]
    return lines


def band_check(corner, n, start):
    """early in each band from start down to band 0, with pre held."""
    period_ns = 1e3 / (REF_MHZ * n)
    span = CHECK_CYCLES * period_ns
    bands = [(index * span, band) for index, band in enumerate(range(start, -1, -1))]
    stop = len(bands) * span
    name = f"check_n{n}"
    spice.run_deck(corner, name, deck_lines(corner, name, n, bands, None, stop, ["v(early)"]),
                   [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    early = {}
    for index, band in enumerate(range(start, -1, -1)):
        early[band] = measure.value_at(data["time"], data["v(early)"], (index + 1) * span - 0.1e-9) > corner.vdd / 2
    return early


def lock_run(corner, n, band, name=None, extra=()):
    """Release the loop in band after its preset, and read its compares and the strobe's delay."""
    period = 1 / (REF_MHZ * 1e6 * n)
    period_ns = period * 1e9
    release_ns = PRE_CYCLES * period_ns
    stop_ns = release_ns + 2 * COMPARES * period_ns
    name = name or f"lock_n{n}_b{band}"
    probes = ["v(xdll.d4)", "v(xdll.refb)", "v(xdll.l0)", "v(dqs_in)", "v(dqs90)", "v(xdll.vctl)",
              "v(dwide)", "v(vwin)", "v(dtick)", "i(vsupply)"]
    spice.run_deck(corner, name, deck_lines(corner, name, n, [(0, band)], release_ns, stop_ns, probes, extra),
                   [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    release = release_ns * 1e-9

    # Compares after release, and the four-cell delay at the end
    d4 = measure.crossings(t, data["v(xdll.d4)"], half)
    ref = measure.crossings(t, data["v(xdll.refb)"], half)
    line_in = measure.crossings(t, data["v(xdll.l0)"], half)
    compares = [(time, error) for time, error in dll.compare_errors(d4, ref, period) if time > release]
    delays = [lag for start, lag in dll.paired_lags(line_in[line_in > t[-1] - 6 * period], d4, 4 * period)]
    if not delays:
        raise BenchError(f"{name}: no line delay in the last cycles")
    line_delay = delays[-1]

    # Quarter error of the strobe, both edges
    rising = dll.quarter_errors_deg(measure.crossings(t, data["v(dqs_in)"], half),
                                    measure.crossings(t, data["v(dqs90)"], half), period)
    falling = dll.quarter_errors_deg(measure.crossings(t, data["v(dqs_in)"], half, rising=False),
                                     measure.crossings(t, data["v(dqs90)"], half, rising=False), period)
    quarter = sorted(rising + falling)
    try:
        settle = dll.settled_after([(time, error) for time, error in quarter if time > release],
                                   QUARTER_BOUND_DEG, release)
    except measure.MeasureError:
        settle = None

    # dwide against the quarter error at each compare
    wide = [measure.value_at(t, data["v(dwide)"], time + 0.5 * period) > half for time, _ in compares]
    inside = [measure.value_at(t, data["v(vwin)"], time + 0.5 * period) > half for time, _ in compares]
    power = measure.average_power_w(t, -data["i(vsupply)"], corner.vdd, t[-1] - 20 * period, t[-1])
    return {
        "n": n, "band": band, "period": period, "line_delay": line_delay, "compares": compares,
        "quarter": quarter, "settle": settle, "wide": wide, "inside": inside, "power": power,
        "final_quarter": max(abs(error) for time, error in quarter if time > t[-1] - 8 * period),
    }


def main():
    corner = spice.Corner()
    log(f"corner {corner.name}, vdd {corner.vdd} V")
    starts = read_start_bands()

    # Band check at every N, as the logic steps it
    with ThreadPoolExecutor(THREADS) as pool:
        checks = dict(zip(N_VALUES, pool.map(lambda n: band_check(corner, n, starts[n]), N_VALUES)))
    chosen = {}
    for n in N_VALUES:
        band, steps = dll.band_choice(checks[n], starts[n])
        log(f"N = {n}: early by band {dict(sorted(checks[n].items()))}, band {band} after {steps} steps")
        chosen[n] = (band, steps)

    # Lock from the preset in the chosen band
    runnable = [n for n in N_VALUES if chosen[n][0] is not None]
    with ThreadPoolExecutor(THREADS) as pool:
        runs = dict(zip(runnable, pool.map(lambda n: lock_run(corner, n, chosen[n][0]), runnable)))

    unlocked = sum(1 for n in N_VALUES if chosen[n][0] is None)
    false_locks, early_locks, lock_times = 0, 0, []
    for n in runnable:
        run = runs[n]
        period = run["period"]
        check_time = (PRESET_CYCLES + CHECK_WAIT_CYCLES * (chosen[n][1] + 1)) / (REF_MHZ * 1e6)
        settled = run["settle"] is not None and run["final_quarter"] <= QUARTER_BOUND_DEG
        if abs(run["line_delay"] - period) > 0.5 * period:
            false_locks += 1
        if not settled:
            unlocked += 1
        else:
            lock_times.append(check_time + PRE_CYCLES * period + run["settle"])

        # A compare that dwide passes while the strobe is off by more than the bound
        for (time, error), wide, inside in zip(run["compares"], run["wide"], run["inside"]):
            quarter_now = abs(error) / 4 / period * 360
            if not wide and inside and quarter_now > QUARTER_BOUND_DEG:
                early_locks += 1
                break
        when = "never" if run["settle"] is None else f"{run['settle'] * 1e9:.1f} ns after release"
        log(f"N = {n}: band {run['band']}, line {run['line_delay'] * 1e12:.1f} ps against "
            f"{period * 1e12:.1f} ps, last quarter error {run['final_quarter']:.2f} deg, settled {when}, "
            f"{run['power'] * 1e3:.3f} mW")
    if not lock_times:
        raise BenchError("no N settled, so there is no lock time")
    print(f"unlocked_points = {unlocked}")
    print(f"false_locks = {false_locks}")
    print(f"early_locks = {early_locks}")
    print(f"lock_time_us = {max(lock_times) * 1e6:.4f}")
    if 16 in runs:
        print(f"power_mw = {runs[16]['power'] * 1e3:.4f}")
    else:
        raise BenchError("no lock run at N = 16, so there is no power at 800 MHz")


if __name__ == "__main__":
    spice.run_command(main, "dll")

"""Strobe DLL decks: dll_core at a clock from kit buffers, its band check, lock runs and clamp case"""

import math
import threading

from benchlib import dll, measure, spice
from benchlib.bench import ROOT, BenchError, speaker

CORE = ROOT / "cells" / "dll_core.spice"
HELD_CORE_LOCK = threading.Lock()
HELD_CORES = set()
REF_MHZ = 50.0
STEPS_PER_CYCLE = 50

# Band check: pre held, each band for a few periods before early is read
CHECK_CYCLES = 8

# Lock run: preset, then enough compares to settle and show the flag's windows
PRE_CYCLES = 12
COMPARES = 64
QUARTER_BOUND_DEG = 5.0

# D5: vctl held in steps above its lock point; a clean compare at a step that leaves the
# line this far short counts as an early lock
CLAMP_ERROR_PS = 60
CLAMP_STEPS_MV = (35, 50)
CLAMP_SKIP = 12
CLAMP_COMPARES = 24


# Held-control runs: a slow clock, so that a long line cannot alias
HELD_N = 2
HELD_CYCLES = 6

# D1: forced starts run this many compares
FORCED_COMPARES = 48

# Supply sine in lock at 800 MHz: settle, then at least one period of the sine
TIE_AMPLITUDE_V = 0.02
TIE_FREQUENCY = 10e6
TIE_SETTLE_COMPARES = 60
TIE_COMPARES = 48
TIE_SKIP_S = 10e-9

log = speaker("dll")


def deck_lines(corner, name, n, bands, release_ns, stop_ns, probes, extra=(), core=CORE, ports=""):
    """A transient of dll_core at clock N x 50 MHz, with (time, band) steps and pre released."""
    period_ns = 1e3 / (REF_MHZ * n)
    lines = corner.preamble(f"{name}: strobe DLL at N = {n}", core=False)
    lines += [f".include {core}"]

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
        f"xdll vdd vss clk dqs_in dll_en dll_pre dband1 dband0 clk90 dqs90 dwide early vwin dtick{ports} dll_core",
        *extra,
        ".control",
        f"tran {period_ns / STEPS_PER_CYCLE:.5f}n {stop_ns:.3f}n 0 {period_ns / STEPS_PER_CYCLE:.5f}n",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(probes)}",
        ".endc",
    ]
    return lines


def band_check(corner, n, start, temp=None):
    """early in each band from start down to band 0, with pre held."""
    period_ns = 1e3 / (REF_MHZ * n)
    span = CHECK_CYCLES * period_ns
    bands = [(index * span, band) for index, band in enumerate(range(start, -1, -1))]
    stop = len(bands) * span
    name = f"check_n{n}" + ("" if temp is None else f"_t{temp:g}")
    extra = [] if temp is None else [f".temp {temp:g}"]
    spice.run_deck(corner, name, deck_lines(corner, name, n, bands, None, stop, ["v(early)"], extra),
                   [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    early = {}
    for index, band in enumerate(range(start, -1, -1)):
        when = ((index + 1) * span - 0.1) * 1e-9
        early[band] = measure.value_at(data["time"], data["v(early)"], when) > corner.vdd / 2
    return early


def lock_run(corner, n, band, name=None, core=CORE, extra=(), ports="", compares=None, vctl="v(xdll.vctl)",
             supply=None):
    """Release the loop in band after its preset, and read its compares and the strobe's delay."""
    period = 1 / (REF_MHZ * 1e6 * n)
    period_ns = period * 1e9
    release_ns = PRE_CYCLES * period_ns
    stop_ns = release_ns + 2 * (compares or COMPARES) * period_ns
    name = name or f"lock_n{n}_b{band}"
    probes = ["v(xdll.l0)", "v(xdll.d1)", "v(xdll.d2)", "v(xdll.d3)", "v(xdll.d4)", "v(xdll.refb)",
              "v(dqs_in)", "v(dqs90)", vctl, "v(dwide)", "v(vwin)", "v(dtick)", "i(vsupply)"]
    lines = deck_lines(corner, name, n, [(0, band)], release_ns, stop_ns, probes, extra, core=core, ports=ports)
    if supply:
        lines = [supply if line == "vsupply vdd 0 {vdd}" else line for line in lines]
    spice.run_deck(corner, name, lines, [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    release = release_ns * 1e-9

    # Compares after release, and the four-cell delay at the end
    d4 = measure.crossings(t, data["v(xdll.d4)"], half)
    ref = measure.crossings(t, data["v(xdll.refb)"], half)
    compares = [(time, error) for time, error in dll.compare_errors(d4, ref, period) if time > release]
    if not compares:
        raise BenchError(f"{name}: no compare after release")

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

    # dwide and the window at each compare, beside the strobe's latest quarter error
    records = []
    for time, _ in compares:
        before = [error for edge, error in quarter if edge <= time]
        if before:
            records.append((time, measure.value_at(t, data["v(dwide)"], time + 0.5 * period) > half,
                            measure.value_at(t, data["v(vwin)"], time + 0.5 * period) > half, before[-1]))
    power = measure.average_power_w(t, -data["i(vsupply)"], corner.vdd, t[-1] - 20 * period, t[-1])

    # Each cell's delay at the end, both edges (D3)
    cells = {}
    taps = ["v(xdll.l0)", "v(xdll.d1)", "v(xdll.d2)", "v(xdll.d3)", "v(xdll.d4)"]
    for rise in (True, False):
        edges = [measure.crossings(t, data[tap], half, rising=rise) for tap in taps]
        for index in range(4):
            lags = dll.paired_lags(edges[index][edges[index] > t[-1] - 6 * period], edges[index + 1],
                                   2 * period)
            if not lags:
                raise BenchError(f"{name}: no delay of cell {index + 1} in the last cycles")
            cells[(index + 1, rise)] = lags[-1][1]
        ins = measure.crossings(t, data["v(dqs_in)"], half, rising=rise)
        lags = dll.paired_lags(ins[ins > t[-1] - 6 * period], measure.crossings(t, data["v(dqs90)"], half,
                                                                             rising=rise), period)
        if not lags:
            raise BenchError(f"{name}: no slave delay in the last cycles")
        cells[("slave", rise)] = lags[-1][1]
    # Sum the cells, since d4 less l0 alone cannot tell a line of 3 T from one of T
    line_delay = sum(cells[(index, True)] for index in range(1, 5))
    last = compares[-4:]
    return {
        "n": n, "band": band, "period": period, "line_delay": line_delay, "compares": compares,
        "quarter": quarter, "settle": settle, "records": records, "power": power, "cells": cells,
        "d4_less_ref": sum(error for _, error in last) / len(last),
        "final_quarter": max(abs(error) for time, error in quarter if time > t[-1] - 8 * period),
        "vctl_end": measure.value_at(t, data[vctl], t[-1]),
        "vctl": (t, data[vctl]),
        "data": data,
    }


def core_with_vctl(corner):
    """A copy of dll_core with vctl brought out to a port, so that a bench source can hold it.

    The copy is written once a work folder, because held-line runs start side by side and
    one run's ngspice must never read a copy that another thread is rewriting.
    """
    core = corner.work / "dll_core_vctl.spice"
    with HELD_CORE_LOCK:
        if core not in HELD_CORES:
            text = CORE.read_text()
            header = ".subckt dll_core vdd vss clk dqs_in dll_en dll_pre dband1 dband0 clk90 dqs90 dwide early vwin dtick"
            if header not in text:
                raise BenchError(f"{CORE} has no dll_core header of the expected ports")
            core.write_text("* dll_core with vctl brought out, written by benchlib/dll_runs.py for held-control runs\n"
                            + text.replace(header, header + " vctl"))
            HELD_CORES.add(core)
    return core


def held_line(corner, band, level, temp=None):
    """Rising four-cell delay of the line with pre and vctl held, at a 100 MHz clock.

    Infinity when no edge leaves the line within HELD_CYCLES periods, as the current
    nearly stops at the bottom of vctl's window.
    """
    period_ns = 1e3 / (REF_MHZ * HELD_N)
    name = f"held_b{band}_{level:.3f}" + ("" if temp is None else f"_t{temp:g}")
    extra = [f"vclamp vctl_held 0 {level:.4f}"] + ([] if temp is None else [f".temp {temp:g}"])
    taps = ["v(xdll.l0)", "v(xdll.d1)", "v(xdll.d2)", "v(xdll.d3)", "v(xdll.d4)"]
    spice.run_deck(corner, name, deck_lines(corner, name, HELD_N, [(0, band)], None, HELD_CYCLES * period_ns,
                                            taps, extra, core=core_with_vctl(corner), ports=" vctl_held"),
                   [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    total = 0.0
    for index in range(4):
        starts = measure.crossings(t, data[taps[index]], half)
        if starts.size == 0:
            return float("inf")
        lags = dll.paired_lags(starts[starts > t[-1] / 2], measure.crossings(t, data[taps[index + 1]], half),
                               2 * period_ns * 1e-9)
        if not lags:
            return float("inf")
        total += lags[-1][1]
    return total


def line_span(corner, band, temp):
    """The line's rising delay with vctl at the top and at the bottom of its window, at temp."""
    return (held_line(corner, band, corner.vdd * 10 / 12, temp), held_line(corner, band, corner.vdd * 3 / 12, temp))


def forced_start(corner, band, ratio):
    """Release the loop in band at a clock whose period is the line's preset delay over ratio (D1)."""
    minimum = held_line(corner, band, corner.vdd)
    if not math.isfinite(minimum):
        raise BenchError(f"forced start: no preset delay in band {band}")
    n = 1 / (REF_MHZ * 1e6 * minimum / ratio)
    run = lock_run(corner, n, band, name=f"forced_b{band}_{ratio:g}t", compares=FORCED_COMPARES)
    tail = [not wide and inside for _, wide, inside, _ in run["records"][-16:]]
    return run, minimum, dll.false_lock(run["line_delay"], run["period"], tail)


def supply_tie(corner, band):
    """Peak-to-peak change of dqs90 less dqs_in at N = 16 under a 20 mV, 10 MHz supply sine in lock."""
    n = 16
    period = 1 / (REF_MHZ * 1e6 * n)
    start = (PRE_CYCLES + 2 * TIE_SETTLE_COMPARES) * period
    supply = f"vsupply vdd 0 sin({{vdd}} {TIE_AMPLITUDE_V / 2:g} {TIE_FREQUENCY:g} {start * 1e9:.3f}n 0 0)"
    run = lock_run(corner, n, band, name="tie_n16", compares=TIE_SETTLE_COMPARES + TIE_COMPARES, supply=supply)
    data = run["data"]
    t, half = data["time"], corner.vdd / 2
    read_from = start + TIE_SKIP_S
    swings = []
    for rise in (True, False):
        ins = measure.crossings(t, data["v(dqs_in)"], half, rising=rise)
        outs = measure.crossings(t, data["v(dqs90)"], half, rising=rise)
        delays = [lag for _, lag in dll.paired_lags(ins[ins > read_from], outs, period)]
        if len(delays) < TIE_COMPARES:
            raise BenchError(f"supply tie: {len(delays)} strobe delays read under the sine")
        swings.append(max(delays) - min(delays))
    return max(swings), run


def clamp_run(corner, lock):
    """The loop at N = 16 with vctl held in steps above its lock point, leaving the line short (D5).

    The bench copies dll_core with vctl brought out, so that a source can hold it. Each
    step holds for CLAMP_COMPARES compares, and the first CLAMP_SKIP of each are left for
    the bias to settle. Returns the clean compares at steps that leave CLAMP_ERROR_PS or more.
    """
    core = core_with_vctl(corner)
    period = lock["period"]
    release = PRE_CYCLES * period
    span = 2 * CLAMP_COMPARES * period
    points = []
    for index, step in enumerate(CLAMP_STEPS_MV):
        level = lock["vctl_end"] + step * 1e-3
        start = release + index * span
        points += [f"{start * 1e9:.3f}n {level:.4f}", f"{(start + span) * 1e9 - 0.05:.3f}n {level:.4f}"]
    run = lock_run(corner, 16, lock["band"], name="clamp_n16", core=core, ports=" vctl_held",
                   extra=[f"vclamp vctl_held 0 pwl(0 {{vdd}} {' '.join(points)})"],
                   compares=CLAMP_COMPARES * len(CLAMP_STEPS_MV), vctl="v(vctl_held)")
    caught = 0
    for index, step in enumerate(CLAMP_STEPS_MV):
        start = release + index * span + 2 * CLAMP_SKIP * period
        stop = release + (index + 1) * span
        errors = [error for time, error in run["compares"] if start < time < stop]
        clean = [not wide and inside for time, wide, inside, _ in run["records"] if start < time < stop]
        if not errors or len(clean) != len(errors):
            raise BenchError(f"clamp: no compares read at the {step} mV step")
        mean = sum(errors) / len(errors)
        far = abs(mean) >= CLAMP_ERROR_PS * 1e-12
        caught += sum(clean) if far else 0
        log(f"clamp: vctl {step:+d} mV from lock, line {mean * 1e12:+.1f} ps from one period, "
            f"{sum(clean)} of {len(clean)} compares clean")
    if all(abs(error) < CLAMP_ERROR_PS * 1e-12 for _, error in run["compares"][-4:]):
        raise BenchError(f"clamp: the last step leaves less than {CLAMP_ERROR_PS} ps")
    return caught

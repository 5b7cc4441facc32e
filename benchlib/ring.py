"""Ring tuning"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benchlib import measure
from benchlib.bench import BenchError, speaker
from benchlib.design import RANGE_HIGH
from benchlib.spice import run_deck

VVIRT_GUESS = 0.6
BAND_TOLERANCE = 4 / 3
BAND_TIE = 26 / 25

# Ring probe runs
BANDS_NS = 30
BANDS_FIRST = 3
TUNE_THREADS = 3
RING_SKIP = 4
RING_EDGES = 6
RING_SWING = 0.3
RING_TRIES = 4
RING_LONGEST_NS = 3000
RUN_MARGIN = 1.25
RUN_GROWTH = 1.5
RUN_BLIND = 3.0

say = speaker("loop")


# Oscillator at the corner
def ring_fixture(corner, title):
    """Ring loaded by the pva and its next stages, up to the start of the control block."""
    lines = corner.preamble(title, core=False)
    lines += [
        "xring rvdd 0 vci vcp rg b2 b1 b0 tap ring",
        "xpva rvdd 0 tap 0 rvdd clkout clkfb pva",
        "xdivin1 clkfb 0 0 rvdd rvdd div_in1 sky130_fd_sc_hd__inv_2",
        "xdivin2 clkfb 0 0 rvdd rvdd div_in2 sky130_fd_sc_hd__inv_2",
        "xload clkout 0 0 vbench vbench clkbuf_in sky130_fd_sc_hd__clkbuf_16",
        "xcl clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1",
        "xw_tap tap 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "vrvdd rvdd 0 {vdd}",
        "vvci vci 0 0.9",
        "vvcp vcp 0 0.9",
        "vrg rg 0 0",
        "vb2 b2 0 0",
        "vb1 b1 0 0",
        "vb0 b0 0 0",
        f".ic v(xring.s1)=0 v(xring.vvirt)={VVIRT_GUESS * corner.vdd:.3f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    return lines


def longer_run_ns(edges, stop_ns, needed):
    """Length of a rerun that gives needed rising edges, from the edges (s) of a run of stop_ns.

    The rerun keeps the start-up before the first edge and adds the periods seen, with a
    margin. With fewer than two edges there is no period to go by, so it is RUN_BLIND times
    longer. It is never less than RUN_GROWTH times the run it follows.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(stop_ns) and stop_ns > 0) or needed < 2:
        raise BenchError(f"rerun length: bad run length {stop_ns} ns or edge count {needed}")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BenchError("rerun length: edges are not a list of times")
    if edges.size and (edges[0] < 0 or edges[-1] > stop_ns * 1.001e-9 or np.any(np.diff(edges) <= 0)):
        raise BenchError("rerun length: edges are not rising times inside the run")
    if edges.size < 2:
        return RUN_BLIND * stop_ns
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    length = (edges[0] + RUN_MARGIN * (needed - 1) * period) * 1e9
    return max(length, RUN_GROWTH * stop_ns)


def ring_deck(corner, name, points, stop_ns=40):
    """Ring loaded by pva; one transient for each point, rerun longer where it gives too few edges.

    A point is a dict of the ring's controls (band, vci, vcp, vdd). The frequencies come back
    in the order of the points, and corner.last_vvirt holds each point's virtual supply.
    """
    def levels(point):
        yield "vrvdd", point["vdd"]
        yield "vvci", point["vci"]
        yield "vvcp", point["vcp"]
        for bit in (2, 1, 0):
            yield f"vb{bit}", point["vdd"] * (point["band"] >> bit & 1)
        yield "vrg", point["vdd"] * (point["band"] >> 3 & 1)

    def describe(point):
        return ", ".join(f"{key} {value:g}" for key, value in point.items())

    needed = RING_SKIP + RING_EDGES
    frequencies, vvirt = [None] * len(points), [None] * len(points)
    stops = dict.fromkeys(range(len(points)), float(stop_ns))
    for attempt in range(RING_TRIES):
        deck = name if attempt == 0 else f"{name}_longer{attempt}"
        lines = ring_fixture(corner, f"ring tuning {deck}")
        for index, stop in stops.items():
            lines += [f"alter {source} dc = {level}" for source, level in levels(points[index])]
            lines += [
                f"tran 20p {stop:.1f}n 0 20p",
                f"wrdata {deck}_{index}.txt v(tap) v(xring.vvirt)",
                "destroy all",
            ]
        lines += [".endc"]
        run_deck(corner, deck, lines, [f"{deck}_{index}.txt" for index in stops])

        # Count each run's edges, and size a rerun for those with too few
        longer = {}
        for index in stops:
            data = measure.read_wrdata(corner.work / f"{deck}_{index}.txt")
            t, tap = data["time"], data["v(tap)"]
            level = 0.5 * (tap.max() + tap.min())
            swings = tap.max() - tap.min() >= RING_SWING
            edges = measure.crossings(t, tap, level) if swings else np.array([])
            if edges.size < needed:
                longer[index] = longer_run_ns(edges, t[-1] * 1e9, needed)
                continue
            frequencies[index] = measure.frequency_hz(t, tap, level, skip=RING_SKIP)
            vvirt[index] = measure.mean_over(t, data["v(xring.vvirt)"], t[-1] / 2, t[-1])
        if not longer:
            corner.last_vvirt = vvirt
            return frequencies
        if attempt == RING_TRIES - 1:
            break

        # A ring this slow is broken, and its rerun would only eat the bench's time
        slow = [index for index, stop in longer.items() if stop > RING_LONGEST_NS]
        if slow:
            raise BenchError(f"{deck}: {len(slow)} runs would need more than {RING_LONGEST_NS} ns "
                             f"for {needed} edges: " + "; ".join(describe(points[i]) for i in slow))
        say(f"{deck}: {len(longer)} of {len(stops)} runs gave fewer than {needed} edges, "
            f"rerun at " + ", ".join(f"{stop:.0f}" for stop in longer.values()) + " ns")
        stops = longer
    raise BenchError(f"{name}: fewer than {needed} edges after {RING_TRIES} runs: "
                     + "; ".join(describe(points[i]) for i in longer))


def ring_points(corner, name, points, stop_ns=40):
    """Frequencies of points that need no virtual supply level, each in its own deck, side by side."""
    with ThreadPoolExecutor(TUNE_THREADS) as pool:
        jobs = [pool.submit(ring_deck, corner, f"{name}{index}", [point], stop_ns)
                for index, point in enumerate(points)]
        return [job.result()[0] for job in jobs]


def band_table(corner, target_hz, prefix="", table=None):
    """Frequencies (Hz) at mid control of the codes that the band search weighs for the target.

    The fastest bands of a range get a short run, and the slower ones only while every
    band so far runs above the target, since the nearest band in ratio is the last one
    above the target or the first one below it. The high current range is run, as the
    band search takes it, only where low band 0 falls short of the target by more than
    the tolerance. Codes already in table are not run again, so that a second target on
    the same part reuses the first one's runs.
    """
    half = corner.vdd / 2
    table = dict(table or {})

    def at(code):
        return {"band": code, "vci": half, "vcp": half, "vdd": corner.vdd}

    def probe(first, name):
        fast = [first + band for band in range(BANDS_FIRST) if first + band not in table]
        if fast:
            table.update(zip(fast, ring_points(corner, prefix + name, [at(code) for code in fast],
                                               stop_ns=BANDS_NS)))
        if not table[first + BANDS_FIRST - 1] > target_hz:
            return
        slow = range(first + BANDS_FIRST, first + 8)
        if TUNE_THREADS > 1:
            missing = [code for code in slow if code not in table]
            if missing:
                table.update(zip(missing, ring_points(corner, f"{prefix}{name}_slow",
                                                      [at(code) for code in missing], stop_ns=BANDS_NS)))
            return

        # One deck at a time, so stop at the first band below the target, each run sized from
        # the step between the two bands before it so that it holds enough edges
        for code in slow:
            if code not in table:
                step = table[code - 2] / table[code - 1]
                stop_ns = RUN_MARGIN * BANDS_NS * step * table[first + BANDS_FIRST - 1] / table[code - 1]
                (table[code],) = ring_deck(corner, f"{prefix}{name}_slow{code - first - BANDS_FIRST}",
                                           [at(code)], stop_ns)
            if not table[code] > target_hz:
                return

    probe(0, "bands")
    say("band frequencies at VDD/2: " + ", ".join(f"{table[band] / 1e6:.0f}" for band in range(8)
                                                  if band in table) + " MHz")
    if target_hz / table[0] > BAND_TOLERANCE:
        probe(RANGE_HIGH, "high_bands")
        say("high range at VDD/2: " + ", ".join(f"{table[code] / 1e6:.0f}"
                                                for code in range(RANGE_HIGH, RANGE_HIGH + 8)
                                                if code in table) + " MHz")
    return table


def search_rank(frequency, target, tolerance, tie):
    """Rank of a code in the band search: its ratio to the target, less the tie margin where it
    runs below the target and inside the tolerance."""
    ratio = max(frequency / target, target / frequency)
    return ratio / tie if frequency < target and ratio <= tolerance else ratio


def nearest_band(table, target_hz, tolerance=BAND_TOLERANCE, tie=BAND_TIE):
    """Code the band search keeps, the high range (codes from RANGE_HIGH) weighed only where
    low band 0 falls short of the target by more than the tolerance, and a near tie given to
    the slower code."""
    if 0 not in table:
        raise BenchError("band table has no low band 0")
    if any(not (math.isfinite(f) and f > 0) for f in table.values()) or not target_hz > 0:
        raise BenchError("band table: frequencies and target must be positive")
    codes = {code: f for code, f in table.items()
             if code < RANGE_HIGH or target_hz / table[0] > tolerance}
    return min(codes, key=lambda code: search_rank(codes[code], target_hz, tolerance, tie))


def search_vci(corner, band, target_hz, prefix=""):
    """Secant search on vci in one band for the target, vcp at mid control.

    Returns vci, the frequency there and the virtual supply of that run.
    """
    half = corner.vdd / 2

    def at(vci):
        return {"band": band, "vci": vci, "vcp": half, "vdd": corner.vdd}

    low, high = 0.45, corner.vdd - 0.45
    f_low, f_high = ring_points(corner, prefix + "ends", [at(low), at(high)])
    if not f_high < target_hz < f_low:
        raise BenchError(f"band {band} spans {f_high / 1e6:.0f} to {f_low / 1e6:.0f} MHz, "
                         f"not {target_hz / 1e6:.0f} MHz")
    x0, f0, x1, f1 = low, f_low, high, f_high
    for step in range(6):
        vci = x1 + (target_hz - f1) * (x1 - x0) / (f1 - f0)
        vci = min(max(vci, low), high)
        (frequency,) = ring_deck(corner, f"{prefix}search{step}", [at(vci)])
        vvirt = corner.last_vvirt[0]
        x0, f0, x1, f1 = x1, f1, vci, frequency
        if abs(frequency / target_hz - 1) < 2e-3:
            return vci, frequency, vvirt
    raise BenchError("vci search did not reach the target within 0.2 %")


def lock_point(corner, target_hz, prefix="", table=None):
    """Band and vci that the band search and the loop keep for the target, without gains."""
    table = band_table(corner, target_hz, prefix, table)
    band = nearest_band(table, target_hz)
    vci, frequency, vvirt = search_vci(corner, band, target_hz, prefix)
    return {"band": band, "vci": vci, "vvirt": vvirt, "f_hz": frequency, "table": table}


def tune(corner, target_hz):
    """Band nearest the target in ratio at mid control, then vci for the target, and the gains."""
    half = corner.vdd / 2
    point = lock_point(corner, target_hz)
    band, vci, frequency = point["band"], point["vci"], point["f_hz"]

    # Gains about the lock point
    def at(**changes):
        return {"band": band, "vci": vci, "vcp": half, "vdd": corner.vdd, **changes}

    dv = 0.02
    f_ci, f_cp, f_supply = ring_points(corner, "gains", [
        at(vci=vci + dv),
        at(vcp=half + dv),
        at(vci=vci + dv, vcp=half + dv, vdd=corner.vdd + dv),
    ])
    k_i = (frequency - f_ci) / dv
    k_p = (frequency - f_cp) / dv
    sensitivity = ((f_supply - frequency) / frequency) / (dv / corner.vdd)
    mid = [point["table"][band] for band in range(8) if band in point["table"]]
    return {"band": band, "vci": vci, "vvirt": point["vvirt"], "f_hz": frequency, "k_i": k_i,
            "k_p": k_p, "supply_sensitivity": sensitivity, "f_mid": mid}

#!/usr/bin/env python3
"""Loop model bench"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402
from benchlib.bench import ROOT, BenchError, speaker  # noqa: E402
from benchlib.blocks import (RIPPLE_MHZ, filter_caps, gain_steps, pump_currents,  # noqa: E402
                             pump_rise, settle_time_ns, vcp_node, vhalf_transfer)
from benchlib.blocks import ground_capacitance, held_transfer  # noqa: E402
from benchlib.design import BAND_BITS, II_BITS, IP_BITS, N_LOCK, RANGE_HIGH, REF_HZ, T_NS  # noqa: E402
from benchlib.front import front_timing, overlap_charge, pulse_limit  # noqa: E402
from benchlib.loop_math import (bandwidth_hz, betas, closed_loop, hold_fraction,  # noqa: E402
                                peaking_db, ring_gains, table_frequency, tie_pp_ps, zero_hz)
from benchlib.model import (MODEL_SOURCES, compile_model, errors_ns, gain_step_times,  # noqa: E402
                            model_params, run_model, write_params)
from benchlib.noise import budget  # noqa: E402
from benchlib.ring import ring_fixture, search_rank  # noqa: E402
from benchlib.rtl import rtl_parameter  # noqa: E402
from benchlib.spice import RUNS, Corner, code_nodes, run_command, run_deck  # noqa: E402

LEAD_SOURCES = MODEL_SOURCES[:5] + [ROOT / "model" / "lead_bench.sv"]

THREADS = 4
# The heated part starts after every sample bench of the loop has started, and runs again in
# the fault that plants the quarter C1, when most of the machine's cores stand idle
HEATED_THREADS = 8

# Ring table, band codes with the current range as their top bit
CODES = 2 ** BAND_BITS
RANGES = (0, RANGE_HIGH)
VCI_EDGE = 0.45
VCI_POINTS = 7
KP_BAND = 3
KP_STEP = 0.15
SUPPLY_STEP = 0.03
RING_STOP = 12.5e-9
RING_STEP = 15e-12
RING_STEPS_PER_PERIOD = 50
RING_SETTLE = 3e-9
RING_EDGES = 5
RING_DRIFT = 0.01
RING_RETRIES = 2
SIBLING_PERIODS = 8
RANGE_MARGIN = 1.05
# Ranks this close to the first code's may go either way by one count of the search
RIVAL_MARGIN = 0.03

# Supply steps, read over the later half of runs that double until two agree
SUPPLY_RUN = 40e-9
SUPPLY_PERIODS = 16
SUPPLY_AGREEMENT = 0.02
SUPPLY_LENGTHENINGS = 2

# Solve the supply steps at reltol 1e-5. At the default the frequency wanders by about 2e-4
# from one window to the next, a fifth of what a 3 % step with a sensitivity of 0.3 moves it.
SUPPLY_OPTIONS = (".option reltol=1e-5",)

# Heated part: the corner's part calibrated at the lowest specified temperature
HEATED_CORNER = "ss_hot"
CALIBRATION_TEMP = -40.0
# Heat over 400 us. Over 20 us the ring's free frequency moved by 2.2 % a microsecond, which the
# integral path follows only with about 1 ns of phase error, so lock fell at every N.
HEAT_NS = 400000.0
HEATED_N_VALUES = tuple(range(8, 17))
FORCED_N = 11

# Detector, pumps and phases
NOMINAL_IP = 40
NOMINAL_II = 30
PRECHARGE_STOP = 400e-9

# Loop runs
N_VALUES = tuple(range(8, 17))
STEP_NS = 0.25
REF_STOP_NS = 5000.0
II_SCALE_TOP = 1.25
RESPONSE_CYCLES = 150
RIPPLE_MV = 20.0
SUPPLY_STEP_MV = 90.0
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_CYCLES = 150
STEP_N_VALUES = (8, 16)
RIDE_NS = 5.0
LEADS_NS = (0.5, 1.0, 2.0, 4.0)
LEAD_IP = 40
LEAD_CYCLES = 8

say = speaker("model")


# Ring, pva and divider
def ring_deck(corner, name, points, options=()):
    """Ring loaded by pva; one transient for each point, each with its own length.

    A point is a dict with band, vci, vcp, vdd and stop; each gets frequency and pva_delay. A
    point with a window start gets its frequency from there to the end, and early_frequency
    from half that start to the start.
    """
    lines = ring_fixture(corner, f"ring table {name}")
    control = lines.index(".control")
    lines[control:control] = list(options)
    for index, point in enumerate(points):
        lines += [
            f"alter vrvdd dc = {point['vdd']:.5f}",
            f"alter vvci dc = {point['vci']:.5f}",
            f"alter vvcp dc = {point['vcp']:.5f}",
        ]
        lines += [f"alter vb{bit} dc = {point['vdd'] * (point['band'] >> bit & 1):.5f}"
                  for bit in (2, 1, 0)]
        lines.append(f"alter vrg dc = {point['vdd'] * (point['band'] >> 3 & 1):.5f}")
        lines += [
            f"tran {point['step']:.2e} {point['stop']:.4e} 0 {point['step']:.2e}",
            f"wrdata {name}_{index}.txt v(tap) v(clkfb)",
            "destroy all",
        ]
    lines += [".endc"]
    outputs = [f"{name}_{index}.txt" for index in range(len(points))]
    text = run_deck(corner, name, lines, outputs)
    check_temperature(corner, name, text)
    for point, output in zip(points, outputs):
        if "window" in point:
            point["frequency"] = window_frequency(corner.work / output, point["window"])
            point["early_frequency"] = window_frequency(corner.work / output, point["window"] / 2,
                                                        point["window"])
            point["pva_delay"] = None
        else:
            point["frequency"], point["pva_delay"] = ring_frequency_of(corner.work / output)


def check_temperature(corner, name, text):
    """Stop where a deck meant for another temperature ran at the header's own."""
    wanted = getattr(corner, "temperature", None)
    if wanted is None:
        return
    found = deck_temperatures(text)
    if found != {wanted}:
        raise BenchError(f"{name}: the deck ran at {sorted(found)} C, not {wanted:g} C")


def deck_temperatures(text):
    """Temperatures at which an ngspice log says its analyses ran."""
    return {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}


def window_frequency(path, start, stop=None):
    """Frequency from the tap's rising edges after start, up to stop where given (s)."""
    data = measure.read_wrdata(path)
    t, tap = data["time"], data["v(tap)"]
    stop = math.inf if stop is None else stop
    late = (t >= start) & (t <= stop)
    if not late.any():
        raise BenchError(f"{path.name}: the run ends before {start * 1e9:.1f} ns")
    low, high = float(tap[late].min()), float(tap[late].max())
    if high - low < 0.15 * (high + low):
        raise BenchError(f"{path.name}: the tap swings only {high - low:.3f} V")
    edges = measure.crossings(t, tap, 0.5 * (low + high), rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < RING_EDGES:
        raise BenchError(f"{path.name}: only {edges.size} edges after {start * 1e9:.1f} ns")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def ring_frequency_of(path):
    """Frequency and tap-to-clkfb delay after start-up.

    A run too short to count gives no frequency and a rough one in place of the delay.
    """
    data = measure.read_wrdata(path)
    t, tap = data["time"], data["v(tap)"]
    late = t >= RING_SETTLE
    if not late.any():
        raise BenchError(f"{path.name}: the run ends before {RING_SETTLE * 1e9:.0f} ns")
    low, high = float(tap[late].min()), float(tap[late].max())
    if high - low < 0.15 * (high + low):
        raise BenchError(f"{path.name}: the tap swings only {high - low:.3f} V")
    level = 0.5 * (low + high)
    edges = measure.crossings(t, tap, level, rising=True)
    edges = edges[edges >= RING_SETTLE]
    rough = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 1 else None
    edges = edges[2:]
    if edges.size < RING_EDGES:
        return None, rough
    half = edges.size // 2
    early = half / (edges[half] - edges[0])
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(early / whole - 1) > RING_DRIFT:
        return None, rough

    # Delay from the nearest earlier tap crossing of either sense to each clkfb rise
    both = np.sort(np.concatenate([edges, measure.crossings(t, tap, level, rising=False)]))
    clkfb = data["v(clkfb)"]
    fb = measure.crossings(t, clkfb, 0.5 * float(clkfb.max() + clkfb.min()), rising=True)
    delays = [edge - both[both < edge][-1] for edge in fb if edge > edges[0]]
    return whole, (float(np.median(delays)) if delays else None)


def measure_group(corner, name, points):
    """Run one group of ring points, lengthening those too short to count."""
    pending = points
    for attempt in range(RING_RETRIES + 1):
        ring_deck(corner, f"{name}_{attempt}", pending)
        pending = [point for point in pending if point["frequency"] is None]
        if not pending:
            return

        # Size the next run from the rough frequency where there is one
        for point in pending:
            rough = point["pva_delay"]
            longer = RING_SETTLE + 1.3 * (RING_EDGES + 4) / rough if rough else 0.0
            point["stop"] = max(longer, 1.5 * point["stop"]) if rough else 3 * point["stop"]
            if rough:
                point["step"] = max(point["step"], 1 / (RING_STEPS_PER_PERIOD * rough))
        say(f"{name}: lengthening {len(pending)} ring points")
    raise BenchError("ring points never gave a steady frequency: " + ", ".join(
        f"band {p['band']} vci {p['vci']:.3f}" for p in pending))


def measure_ring(corner, pool, groups):
    """Run groups of ring points side by side, each rerunning its own short points at once."""
    jobs = [pool.submit(measure_group, corner, name, points) for name, points in groups.items()]
    for job in jobs:
        job.result()


def sibling_of(name):
    """The low-range group run at the same points as a high-range group, or None."""
    if name.startswith("band") and int(name[4:]) >= RANGE_HIGH:
        return f"band{int(name[4:]) - RANGE_HIGH}"
    if name.startswith(f"kp{RANGE_HIGH}_"):
        return "kp0_" + name.split("_", 1)[1]
    return None


def measure_table(corner, pool, groups):
    """Measure the low range, then the high range where the search can take it.

    Each high-range run is sized from its low sibling. The high range runs 1.2 to 2.2 times as
    fast as the low range at the same band and controls (extracted ring at tt and ss_cold), so
    eight periods of the sibling after the settling time, at 50 steps a sibling period, always
    count enough edges. A corner whose fastest low band stays within the search's tolerance of
    the highest target, with a margin for the count's rounding, never leaves the low range, so
    its high range is not run and the model stops if the logic ever selects it.
    """
    high = {name: points for name, points in groups.items() if sibling_of(name)}
    measure_ring(corner, pool, {name: points for name, points in groups.items() if name not in high})
    fastest = groups["band0"][VCI_POINTS // 2]["frequency"]
    if max(N_VALUES) * REF_HZ / fastest <= band_tolerance() / RANGE_MARGIN:
        say(f"low band 0 runs {fastest / 1e6:.0f} MHz at VDD/2, so the search stays in the low "
            f"range and the high range is not run")
        for name in high:
            del groups[name]
        return
    size_from_siblings(high, groups)
    measure_ring(corner, pool, high)


def size_from_siblings(high, groups):
    """Size each high-range point from its measured low-range sibling."""
    for name, points in high.items():
        for point, sibling in zip(points, groups[sibling_of(name)]):
            point["stop"] = RING_SETTLE + SIBLING_PERIODS / sibling["frequency"]
            point["step"] = 1 / (RING_STEPS_PER_PERIOD * sibling["frequency"])


def ring_groups(corner):
    """Code table over vci at vcp = VDD/2, and vcp steps in one band of each range."""
    half = corner.vdd / 2
    grid = [float(v) for v in np.linspace(VCI_EDGE, corner.vdd - VCI_EDGE, VCI_POINTS)]

    # Stretch the first run and its step alike for the slower bands and the
    # slow end of vci, so every point gets about the same number of cycles
    def point(code, vci, vcp, vdd):
        band = code % RANGE_HIGH
        slower = (1 + 0.5 * band) * (1 + 2.5 * (vci - VCI_EDGE) / (corner.vdd - 2 * VCI_EDGE))
        return {"band": code, "vci": vci, "vcp": vcp, "vdd": vdd,
                "stop": RING_STOP * slower, "step": RING_STEP * slower}

    groups = {}
    for code in range(CODES):
        groups[f"band{code}"] = [point(code, vci, half, corner.vdd) for vci in grid]
    for high in RANGES:
        for sign, name in ((1, "up"), (-1, "down")):
            groups[f"kp{high}_{name}"] = [point(high + KP_BAND, vci, half + sign * KP_STEP,
                                                corner.vdd) for vci in grid]
    return grid, groups


def ring_table(corner, grid, groups):
    """Frequency per code and vci, and relative K_P of each range and its bend over vci. The K_P
    tables are keyed by the range's first code. The supply sensitivity is added later, over vci
    in the codes that the search keeps."""
    middle = VCI_POINTS // 2
    if abs(grid[middle] - corner.vdd / 2) > 1e-9:
        raise BenchError("the vci grid has no point at VDD/2")
    table = {"grid": grid, "f": {}, "supply": {}, "supply_vci": {}, "kp": {}, "kp2": {}}
    for code in range(CODES):
        if f"band{code}" not in groups:
            continue
        points = groups[f"band{code}"]
        frequencies = [p["frequency"] for p in points[:VCI_POINTS]]
        if not all(a > b for a, b in zip(frequencies, frequencies[1:])):
            raise BenchError(f"band code {code} does not slow as vci rises: "
                             + ", ".join(f"{f / 1e6:.0f}" for f in frequencies))
        table["f"][code] = frequencies
    for high in RANGES:
        if high + KP_BAND not in table["f"]:
            continue
        base = table["f"][high + KP_BAND]
        up = [p["frequency"] for p in groups[f"kp{high}_up"]]
        down = [p["frequency"] for p in groups[f"kp{high}_down"]]
        table["kp"][high] = [(d - u) / (2 * KP_STEP * f) for u, d, f in zip(up, down, base)]
        table["kp2"][high] = [(u + d - 2 * f) / (2 * KP_STEP ** 2 * f)
                              for u, d, f in zip(up, down, base)]
        if min(table["kp"][high]) <= 0:
            raise BenchError("the ring does not slow as vcp rises in the "
                             + ("high" if high else "low") + " range")
    return table


def band_tolerance():
    """The band search's tolerance in ratio, from pll_ctrl."""
    return rtl_parameter("BAND_TOL_NUM") / rtl_parameter("BAND_TOL_DEN")


def band_tie():
    """The band search's tie margin in ratio, from pll_ctrl."""
    return rtl_parameter("BAND_TIE_NUM") / rtl_parameter("BAND_TIE_DEN")


def search_codes(table, target, vdd_nominal, tolerance):
    """Codes the band search counts: the high range only where band 0 of the low range falls
    short of the target by more than the tolerance, and then with that band 0 beside it."""
    middle = int(np.argmin(np.abs(np.asarray(table["grid"]) - vdd_nominal / 2)))
    if target / table["f"][0][middle] > tolerance:
        return [0] + [RANGE_HIGH + band for band in range(RANGE_HIGH)]
    return list(range(RANGE_HIGH))


def search_ranks(table, target, vdd_nominal, tolerance, tie=None):
    """The search's rank at VDD/2 of each code that it counts, lowest first in its choice."""
    middle = int(np.argmin(np.abs(np.asarray(table["grid"]) - vdd_nominal / 2)))
    tie = band_tie() if tie is None else tie
    return {code: search_rank(table["f"][code][middle], target, tolerance, tie)
            for code in search_codes(table, target, vdd_nominal, tolerance)}


def lock_point(table, target, vdd_nominal, tolerance, tie=None):
    """Code first in the search's rank at VDD/2 among those the search counts, and the vci
    that reaches it."""
    ranks = search_ranks(table, target, vdd_nominal, tolerance, tie)
    band = min(ranks, key=ranks.get)
    vci = vci_for(table, band, target, vdd_nominal)
    f, k_i, k_p = ring_gains(table, band, vci, vdd_nominal)
    return {"band": band, "vci": vci, "f_hz": f, "k_i": k_i, "k_p": k_p}


def rival_codes(table, target, vdd_nominal, tolerance, tie=None):
    """Codes whose rank lies within RIVAL_MARGIN of the first one's. The logic ranks codes by
    whole counts, so it can take any of these, and each needs its supply sensitivity."""
    ranks = search_ranks(table, target, vdd_nominal, tolerance, tie)
    best = min(ranks.values())
    return sorted(code for code, rank in ranks.items() if rank <= best * (1 + RIVAL_MARGIN))


def vci_for(table, band, target, vdd_nominal):
    """The vci at which a code runs the target at vcp = VDD/2."""
    frequencies = table["f"][band]
    if not frequencies[-1] < target < frequencies[0]:
        raise BenchError(f"band {band} spans {frequencies[-1] / 1e6:.0f} to "
                         f"{frequencies[0] / 1e6:.0f} MHz, not {target / 1e6:.0f} MHz")
    low, high = table["grid"][0], table["grid"][-1]
    for _ in range(60):
        vci = 0.5 * (low + high)
        if table_frequency(table, band, vci, vdd_nominal / 2, vdd_nominal) > target:
            low = vci
        else:
            high = vci
    return vci


# Supply sensitivity
def supply_pair(corner, code, frequency, length, vci=None):
    """Points at vci (VDD/2 unless given) and vcp = VDD/2, and one supply step up with both
    controls following it, as C1 and C2 are tied to the supply; each is read over the later
    half of its run."""
    half, dv = corner.vdd / 2, SUPPLY_STEP * corner.vdd
    vci = half if vci is None else vci
    step = 1 / (RING_STEPS_PER_PERIOD * frequency)
    return [{"band": code, "vci": vci + shift, "vcp": half + shift, "vdd": corner.vdd + shift,
             "stop": length, "step": step, "window": length / 2}
            for shift in (0.0, dv)]


def pair_sensitivity(points, key="frequency"):
    base, stepped = (point[key] for point in points)
    return (stepped - base) / base / SUPPLY_STEP


def supply_gap(shorter, longer):
    """Change of a sensitivity from one run length to the next, relative to the longer."""
    if longer == 0:
        raise BenchError("a supply sensitivity of exactly zero has no relative gap")
    return abs(longer - shorter) / abs(longer)


def settle_code(corner, code, frequency, vci=None, name=None):
    """Supply sensitivity of one code from runs of doubling length, until two lengths agree."""
    name = name or f"supply{code}"
    lengths = [max(SUPPLY_RUN, SUPPLY_PERIODS / frequency)]
    lengths.append(2 * lengths[0])

    # Read the first length from the first half of the doubled run. ngspice takes the same
    # steps there as in a run of that length alone, so the edges match to the last bit.
    pair = supply_pair(corner, code, frequency, lengths[1], vci)
    ring_deck(corner, f"{name}_0", pair, SUPPLY_OPTIONS)
    values = [pair_sensitivity(pair, "early_frequency"), pair_sensitivity(pair)]
    for attempt in range(1, SUPPLY_LENGTHENINGS + 2):
        if supply_gap(values[-2], values[-1]) <= SUPPLY_AGREEMENT:
            return {"sensitivity": values[-1], "values": values[-2:], "lengths": lengths[-2:]}
        if attempt > SUPPLY_LENGTHENINGS:
            break
        lengths.append(2 * lengths[-1])
        pair = supply_pair(corner, code, frequency, lengths[-1], vci)
        ring_deck(corner, f"{name}_{attempt}", pair, SUPPLY_OPTIONS)
        values.append(pair_sensitivity(pair))
    raise BenchError(f"{name}: the supply sensitivity moved from {values[-2]:.4f} to "
                     f"{values[-1]:.4f} between runs of {lengths[-2] * 1e9:.0f} and "
                     f"{lengths[-1] * 1e9:.0f} ns")


def supply_over_vci(corner, pool, table, points):
    """Settled supply sensitivity at the given vci points of the table, a list for each code.

    Beyond the measured points of a code the sensitivity is held at the nearest measured one.
    The points are those around the lock points, because far from them, at the slow end of
    vci, the virtual supply settles over microseconds.
    """
    jobs = {(code, k): pool.submit(settle_code, corner, code, table["f"][code][k],
                                   table["grid"][k], f"supply{code}_vci{k}")
            for code, indices in points.items() for k in indices}
    found = {key: job.result() for key, job in jobs.items()}
    table["supply_vci"] = {}
    for code, indices in points.items():
        measured = sorted(indices)
        table["supply_vci"][code] = [
            found[code, min(max(k, measured[0]), measured[-1])]["sensitivity"]
            for k in range(len(table["grid"]))]
    return found


def bracket(grid, vci):
    """Indices of the two table points around vci, as the model's ring interpolates."""
    k = 0
    while k < len(grid) - 2 and vci > grid[k + 1]:
        k += 1
    return {k, k + 1}


def kept_points(table, codes_of, vdd_nominal, targets):
    """The codes kept for the targets, each with the table points around its lock points.

    codes_of gives the code kept for a target, or a list of codes that it may keep; the lock
    point's vci is taken on table.
    """
    points = {}
    for target, code in ((target, code) for target in targets
                         for code in np.atleast_1d(codes_of(target)).tolist()):
        frequencies, grid = table["f"][code], table["grid"]
        if frequencies[-1] < target < frequencies[0]:
            vci = vci_for(table, code, target, vdd_nominal)
        else:
            vci = grid[0] if target >= frequencies[0] else grid[-1]
            say(f"code {code} runs {target / 1e6:.0f} MHz only beyond the table, which spans "
                f"{frequencies[-1] / 1e6:.0f} to {frequencies[0] / 1e6:.0f} MHz, so the model "
                f"extrapolates its frequency over vci there")
        points.setdefault(code, set()).update(bracket(grid, vci))
    return points


def report_supply(supply, where=""):
    gaps = {key: supply_gap(*found["values"]) for key, found in supply.items()}
    worst = max(gaps, key=gaps.get)
    label = f"code {worst[0]} at vci point {worst[1]}" if isinstance(worst, tuple) else f"code {worst}"
    lengths = [length for found in supply.values() for length in found["lengths"]]
    say(f"supply steps{where}: lengths of {min(lengths) * 1e9:.0f} to {max(lengths) * 1e9:.0f} ns, "
        f"the two longest of each code agree within {100 * gaps[worst]:.2f} % ({label}: "
        + " and ".join(f"{value:.4f} over {length * 1e9:.0f} ns" for value, length
                       in zip(supply[worst]["values"], supply[worst]["lengths"])) + ")")
    return 100 * gaps[worst]


def divider_deck(corner, n=N_LOCK, frequency=800e6):
    """Delay from a clkfb rise to the fb rise it makes, at the lock frequency."""
    period = 1 / frequency
    edge = 60e-12
    nload = code_nodes("nload", n - 1, 4)
    lines = corner.preamble("divider delay", core=False)
    lines += [
        f"vclk clksrc 0 pulse(0 {{vdd}} 1n {edge:.1e} {edge:.1e} {period / 2 - edge:.4e} {period:.4e})",
        "xclk1 clksrc 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_4",
        "xclk2 clk_b 0 0 vdd vdd clkfb sky130_fd_sc_hd__inv_4",
        "xdivider vdd 0 clkfb " + " ".join(nload) + " fb fbq divider",
        "xw_fbq fbq 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xw_clkfb clkfb 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        "xw_fb fb 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xfbload fb 0 0 vbench vbench fb_in sky130_fd_sc_hd__inv_2",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 5p {1e-9 + 4 * n * period:.4e} 0 10p",
        "wrdata divider.txt v(clkfb) v(fb)",
        ".endc",
    ]
    run_deck(corner, "divider", lines, ["divider.txt"])
    data = measure.read_wrdata(corner.work / "divider.txt")
    clock = measure.crossings(data["time"], data["v(clkfb)"], corner.vdd / 2, rising=True)
    fb = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2, rising=True)
    delays = [edge - clock[clock < edge][-1] for edge in fb if (clock < edge).any()]
    if len(delays) < 2:
        raise BenchError(f"divider: only {len(delays)} fb edges")
    counts = [measure.count_between(clock, a, b) for a, b in zip(fb[:-1], fb[1:])]
    if any(count != n for count in counts):
        raise BenchError(f"divider: counts {counts}, not {n}")
    return float(np.median(delays))


def precharge_tau(corner):
    """Time constant of C1 charging to VDD/2 from 0 V while pre is high, in ns."""
    lines = corner.preamble("precharge", core=False)
    lines += [
        "xbias vdd 0 vdd vdd ibias vhalf bias",
        "xsrlf vdd 0 vci vcp vhalf vdd vdd 0 0 vdd srlf",
        "xw_vci vci 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        ".ic v(vci)=0",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 1n {PRECHARGE_STOP:.4e} 0 2n",
        "wrdata precharge.txt v(vci) v(vhalf)",
        ".endc",
    ]
    run_deck(corner, "precharge", lines, ["precharge.txt"])
    data = measure.read_wrdata(corner.work / "precharge.txt")
    final = float(data["v(vhalf)"][-1])
    if abs(data["v(vci)"][-1] - final) > 0.01:
        raise BenchError(f"precharge: vci ends at {data['v(vci)'][-1]:.3f} V, not {final:.3f} V")
    reached = measure.crossings(data["time"], data["v(vci)"], final * (1 - math.exp(-1)), rising=True)
    if reached.size == 0:
        raise BenchError("precharge: vci never reached 63 % of VDD/2")
    return float(reached[0]) * 1e9


def loop_figures(trace, still, n, table, pumps, caps, timing, gains, vdd):
    """Lock time, trimmed codes, step response, zero and supply TIE of one N.

    still is the same run without the step or the ripple; the difference of the
    two error sequences is the loop's own response to the step.
    """
    for run in (trace, still):
        if run["timeout"]:
            raise BenchError(f"N = {n}: no lock within {run['timeout'][0][0] / 1e3:.1f} us")
        if run["unlock"]:
            raise BenchError(f"N = {n}: lock dropped at {run['unlock'][0][0] / 1e3:.3f} us")
        for key in ("enable", "lock", "fb_period", "trim", "step", "state", "ripple"):
            if len(run[key]) != 1:
                raise BenchError(f"N = {n}: {len(run[key])} '{key}' lines in the trace")
    ip, ii, code, dcount, cal_error = (int(value) for value in trace["trim"][0])
    stepped, step = trace["step"][0]
    vci, _ = trace["state"][0]

    # Step response from the difference of the traced errors
    ref = trace["ref"]
    if ref.size != still["ref"].size or ref.size == 0:
        raise BenchError(f"N = {n}: the runs with and without the step trace "
                         f"{ref.size} and {still['ref'].size} reference edges")
    first = int(np.count_nonzero(ref < stepped - 1e-3))
    if first < 10 or np.abs(ref[:first] - still["ref"][:first]).max() > 1e-6:
        raise BenchError(f"N = {n}: the runs with and without the step part before it")
    try:
        moved = errors_ns(trace, ref[0]) - errors_ns(still, ref[0])
    except measure.MeasureError as error:
        raise BenchError(f"N = {n}: {error}") from None
    frequencies, transfer = closed_loop(0.0, moved[first:], step)
    bandwidth = bandwidth_hz(frequencies, transfer)

    # Loop constants at the lock point
    _, k_i, k_p = ring_gains(table, code, vci, vdd)
    beta_p, beta_i = betas(n, ip * pumps["i_p_per_code"], ii * pumps["i_i_per_code"], k_p, k_i,
                           caps, hold_fraction(timing))
    ip_raw = gains[0] * n / dcount if dcount else math.inf
    ii_raw = gains[1] * n / dcount if dcount else math.inf
    return {
        "lock_time_us": (trace["lock"][0][0] - trace["enable"][0][0]) / 1e3,
        "ip": ip, "ii": ii, "range": code // RANGE_HIGH, "band": code % RANGE_HIGH,
        "dcount": dcount, "cal_error": cal_error, "fb_period_ns": trace["fb_period"][0][0],
        "clamped": not (0.5 <= ip_raw < 2 ** IP_BITS - 0.5
                        and 0.5 <= ii_raw < 2 ** II_BITS - 0.5),
        "bw_mhz": bandwidth / 1e6,
        "peaking_db": peaking_db(transfer),
        "beta_p": beta_p, "beta_i": beta_i,
        "zero_ratio": zero_hz(beta_p, beta_i) / bandwidth,
        "tie_ps": tie_pp_ps(trace["out"], T_NS / n),
        "vci": vci,
    }


def summarise(per_n):
    """Worst of each loop figure over N, and the codes at both ends of the range."""
    missing = [n for n in N_VALUES if n not in per_n]
    if missing:
        raise BenchError(f"no model result for N = {missing}")
    results = [per_n[n] for n in N_VALUES]

    def worst(key, pick):
        return measure.worst([result[key] for result in results], pick)

    low, high = per_n[N_VALUES[0]], per_n[N_VALUES[-1]]
    return {
        "bw_min_mhz": worst("bw_mhz", "min"),
        "bw_max_mhz": worst("bw_mhz", "max"),
        "peaking_max_db": worst("peaking_db", "max"),
        "zero_bw_ratio_max": worst("zero_ratio", "max"),
        "lock_time_max_us": worst("lock_time_us", "max"),
        "tie_pp_ps": worst("tie_ps", "max"),
        f"ip_n{N_VALUES[0]}": low["ip"],
        f"ii_n{N_VALUES[0]}": low["ii"],
        f"ip_n{N_VALUES[-1]}": high["ip"],
        f"ii_n{N_VALUES[-1]}": high["ii"],
        "codes_clamped": int(any(result["clamped"] for result in results)),
        f"dcount_n{N_VALUES[0]}": low["dcount"],
        f"dcount_n{N_VALUES[-1]}": high["dcount"],
        "count_period_min_ns": worst("fb_period_ns", "min"),
    }


# Bench
def measure_blocks(corner, supply=True):
    """Every block figure the model needs, decks side by side; the supply sensitivity over vci
    in the kept codes only where asked."""
    half = corner.vdd / 2
    nominal = {"ip": NOMINAL_IP, "ii": NOMINAL_II}
    pumps = pump_currents(corner, NOMINAL_IP, NOMINAL_II)
    caps = filter_caps(corner)
    i_p = NOMINAL_IP * pumps["i_p_per_code"]
    grid, groups = ring_groups(corner)
    with ThreadPoolExecutor(THREADS) as pool:
        jobs = {
            "timing": pool.submit(front_timing, corner, nominal, half, i_p),
            "charges": pool.submit(overlap_charge, corner, nominal, half),
            "divider": pool.submit(divider_deck, corner),
            "limit": pool.submit(pulse_limit, corner),
            "pre_tau": pool.submit(precharge_tau, corner),
            "rise": pool.submit(pump_rise, corner),
            "vhalf": pool.submit(vhalf_transfer, corner),
        }
        measure_table(corner, pool, groups)
        found = {name: job.result() for name, job in jobs.items()}
    found["timing"]["pfd_limit_ns"] = found.pop("limit")
    table = ring_table(corner, grid, groups)
    supply_vci = {}
    if supply:
        kept = kept_points(table, lambda target: rival_codes(table, target, corner.vdd,
                                                             band_tolerance()),
                           corner.vdd, [n * REF_HZ for n in N_VALUES])
        with ThreadPoolExecutor(THREADS) as pool:
            supply_vci = supply_over_vci(corner, pool, table, kept)
    lock = lock_point(table, N_LOCK * REF_HZ, corner.vdd, band_tolerance())
    caps["c2"], caps["vcp_parasitic"] = vcp_node(corner, lock["band"], lock["vci"])
    held = held_transfer(corner, lock["band"], lock["vci"], nominal)
    caps.update(ground_capacitance(held, caps))
    pva = [p["pva_delay"] for p in groups[f"band{lock['band']}"][:VCI_POINTS] if p["pva_delay"]]
    if not pva:
        raise BenchError("no pva delay in the lock band")
    delays = {"pva": float(np.median(pva)) * 1e9, "divider": found["divider"] * 1e9}
    return {"table": table, "lock": lock, "pumps": pumps, "caps": caps, "delays": delays,
            "groups": groups, "supply_vci": supply_vci, "held": held, **found}


def report_blocks(blocks):
    table, lock, timing = blocks["table"], blocks["lock"], blocks["timing"]
    middle = VCI_POINTS // 2
    for high in RANGES:
        if high not in table["kp"]:
            continue
        name = "high" if high else "low"
        codes = range(high, high + RANGE_HIGH)
        say(f"{name} range, bands at VDD/2: "
            + ", ".join(f"{table['f'][c][middle] / 1e6:.0f}" for c in codes) + " MHz")
        say(f"{name} range, relative K_P over vci: "
            + ", ".join(f"{k:.3f}" for k in table["kp"][high]) + " /V")
    gap = report_supply(blocks["supply_vci"], " over vci in the kept codes") if blocks["supply_vci"] else None
    for code, sensitivities in table["supply_vci"].items():
        say(f"code {code}, supply sensitivity over vci: " + ", ".join(
            f"{value:.3f}" if (code, k) in blocks["supply_vci"] else "-"
            for k, value in enumerate(sensitivities)) + " (- held from the nearest)")
    say(f"800 MHz: range {lock['band'] // RANGE_HIGH}, band {lock['band'] % RANGE_HIGH}, "
        f"vci {lock['vci']:.4f} V, K_I {lock['k_i'] / 1e6:.0f} MHz/V, "
        f"K_P {lock['k_p'] / 1e6:.0f} MHz/V")
    say(", ".join(f"{key} {value:.4f}" for key, value in timing.items()))
    caps, charges = blocks["caps"], blocks["charges"]
    vhalf = blocks["vhalf"]
    say(f"VDD/2 node from VDD: {vhalf['follow_dc']:.3f} at DC, {vhalf['follow_ripple']:.3f} at "
        f"{RIPPLE_MHZ:.0f} MHz; reset level against VDD: {vhalf['drop_dc']:.3f} at DC, "
        f"{vhalf['drop_ripple']:.3f} at {RIPPLE_MHZ:.0f} MHz, time constant {vhalf['tau_ns']:.1f} ns")
    rise = blocks["rise"]
    say(f"pumps within 2 % of their settled current {settle_time_ns(rise, 'dn'):.0f} ns (dn) and "
        f"{settle_time_ns(rise, 'up'):.0f} ns (up) after the bias enable; share at 1 us "
        f"{rise['dn'][int(1000 / rise['step_ns'])]:.3f} (dn), "
        f"{rise['up'][int(1000 / rise['step_ns'])]:.3f} (up)")
    say(f"C1 {caps['c1'] * 1e12:.2f} pF, C2 {caps['c2'] * 1e12:.3f} pF, "
        f"vcp node {caps['vcp_parasitic'] * 1e12:.3f} pF, precharge tau {blocks['pre_tau']:.1f} ns")
    held = blocks["held"]
    say(f"held vcp node from VDD: {held['vcp_follow_dc']:.3f} at DC, {held['vcp_follow_ripple']:.3f} "
        f"at {RIPPLE_MHZ:.0f} MHz, so {caps['vcp_ground'] * 1e15:.1f} fF to ground; vci from VDD "
        f"{held['vci_follow_ripple']:.4f} at {RIPPLE_MHZ:.0f} MHz, {caps['vci_ground'] * 1e15:.1f} fF "
        f"to ground")
    say(f"overlap charge at ip {charges['codes'][0]}, ii {charges['codes'][1]}: "
        f"C1 {charges['ci'] * 1e15:.3f} fC, vcp {charges['cp'] * 1e15:.3f} fC; "
        f"pva {blocks['delays']['pva']:.3f} ns, divider {blocks['delays']['divider']:.3f} ns")
    return gap


def clip_ratios(work, params, caps, pumps):
    """Held proportional step over I_P lead / C2 with fb leading by each lead, as dr5.py reads it."""
    image = compile_model(work, True, LEAD_SOURCES, top="lead_bench")
    i_p = LEAD_IP * pumps["i_p_per_code"]
    ratios = {}
    for lead in LEADS_NS:
        output = run_model(work, image, f"lead_{lead:.1f}", params,
                           {"lead_ns": lead, "cycles": LEAD_CYCLES}, parse=False)
        held = [line.split() for line in output.splitlines() if line.startswith("held ")]
        if len(held) != LEAD_CYCLES - 1 or any(len(words) != 2 for words in held):
            raise BenchError(f"lead {lead} ns: {len(held)} held steps in the output")
        step = float(held[-2][1])
        ratios[lead] = step * caps["c2"] / (i_p * lead * 1e-9)
    return ratios


def supply_step_mv(vdd):
    """A step of SUPPLY_STEP_MV that stays inside the supply range from the corner's own."""
    if vdd + SUPPLY_STEP_MV / 1e3 <= SUPPLY_RANGE[1] + 1e-9:
        return SUPPLY_STEP_MV
    if vdd - SUPPLY_STEP_MV / 1e3 >= SUPPLY_RANGE[0] - 1e-9:
        return -SUPPLY_STEP_MV
    raise BenchError(f"no {SUPPLY_STEP_MV:.0f} mV step from {vdd} V stays inside the range")


def loop_runs(corner, blocks, params):
    """The model with the logic from enable, for each N."""
    image = compile_model(corner.work, preset=False)
    plusargs = {"cycles": RESPONSE_CYCLES, "step_ns": STEP_NS, "ripple_mv": RIPPLE_MV,
                "ripple_mhz": RIPPLE_MHZ, "ref_stop_ns": 0.0, "supply_step_mv": 0.0,
                "supply_cycles": SUPPLY_CYCLES, "ride_ns": 0.0}
    still = {**plusargs, "step_ns": 0.0, "ripple_mv": 0.0}
    stopped = {**still, "n": N_VALUES[-1], "ref_stop_ns": REF_STOP_NS, "ii_scale": II_SCALE_TOP}
    stepped_supply = {**still, "supply_step_mv": supply_step_mv(corner.vdd)}
    with ThreadPoolExecutor(THREADS) as pool:
        loss = pool.submit(run_model, corner.work, image, "ref_loss", params, stopped)
        ride = pool.submit(run_model, corner.work, image, "ref_loss_ride", params,
                           {**stopped, "ride_ns": RIDE_NS})
        steps = {n: pool.submit(run_model, corner.work, image, f"supply_n{n}", params,
                                {**stepped_supply, "n": n})
                 for n in STEP_N_VALUES}
        jobs = {n: (pool.submit(run_model, corner.work, image, f"loop_n{n}", params,
                                {"n": n, **plusargs}),
                    pool.submit(run_model, corner.work, image, f"still_n{n}", params,
                                {"n": n, **still}))
                for n in N_VALUES}
        traces = {n: (stepped.result(), steady.result()) for n, (stepped, steady) in jobs.items()}
        loss_traces = {"lock": loss.result(), "ride": ride.result()}
        step_traces = {n: job.result() for n, job in steps.items()}
    per_n = {}
    for n, (trace, steady) in traces.items():
        if len(trace["gains"]) != 1:
            raise BenchError(f"N = {n}: the trace does not give the trim constants")
        per_n[n] = result = loop_figures(trace, steady, n, blocks["table"], blocks["pumps"],
                                         blocks["caps"], blocks["timing"], trace["gains"][0],
                                         corner.vdd)
        say(f"N = {n}: lock {result['lock_time_us']:.2f} us, range {result['range']}, "
            f"band {result['band']}, "
            f"dcount {result['dcount']}, ip {result['ip']}, ii {result['ii']}, "
            f"beta_P {result['beta_p']:.3f}, beta_I {result['beta_i']:.4f}, "
            f"bandwidth {result['bw_mhz']:.2f} MHz, peaking {result['peaking_db']:.2f} dB, "
            f"zero/bw {result['zero_ratio']:.3f}, TIE {result['tie_ps']:.1f} ps"
            + (", cal_error" if result["cal_error"] else ""))
    unmeasured = {n: result["range"] * RANGE_HIGH + result["band"] for n, result in per_n.items()
                  if result["range"] * RANGE_HIGH + result["band"] not in blocks["table"]["supply_vci"]}
    if unmeasured:
        raise BenchError(f"the search kept codes {unmeasured} (by N), whose supply sensitivity "
                         f"was not measured over vci")
    steps = {n: supply_step(trace, n) for n, trace in step_traces.items()}
    times = gain_step_times([trace for pair in traces.values() for trace in pair]
                            + list(loss_traces.values()) + list(step_traces.values()))
    return (per_n, ref_losses(loss_traces), supply_steps(steps, blocks["timing"]["pfd_limit_ns"]),
            times)


def supply_step(trace, n):
    """Largest phase error, oe falls, restarts and missing clkout pulses while the supply
    steps in lock and back."""
    if trace["timeout"] or len(trace["lock"]) != 1:
        raise BenchError(f"supply step, N = {n}: the run did not lock")
    if len(trace["supply"]) != 2:
        raise BenchError(f"supply step, N = {n}: {len(trace['supply'])} 'supply' lines")
    start, step_mv = trace["supply"][0]
    first = int(np.count_nonzero(trace["ref"] < start - 1e-6))
    every = errors_ns(trace, trace["ref"][0])
    errors, settled = every[first:], every[:first]
    if settled.size < 10:
        raise BenchError(f"supply step, N = {n}: only {settled.size} cycles before the step")
    result = {
        "error_ns": float(np.abs(errors).max()),
        "standing_ns": float(settled.mean()),
        "oe_drops": len(trace["oe_fall"]),
        "restarts": len(trace["recal"]),
        "unlocks": len(trace["unlock"]),
        "missing": missing_pulses(trace["out"], T_NS / n),
    }
    say(f"supply step {step_mv:+.0f} mV and back at N = {n}: largest error "
        f"{result['error_ns']:.3f} ns (standing {result['standing_ns']:.3f} ns), lock dropped "
        f"{result['unlocks']} times, oe fell {result['oe_drops']} times, "
        f"{result['restarts']} restarts, {result['missing']} missing clkout pulses")
    return result


def missing_pulses(edges_ns, period_ns):
    """clkout periods longer than one and a half nominal periods."""
    edges = np.asarray(edges_ns, dtype=float)
    if edges.size < 20:
        raise BenchError(f"clkout: only {edges.size} edges traced")
    return int(np.count_nonzero(np.diff(edges) > 1.5 * period_ns))


def supply_steps(steps, limit_ns):
    """Worst of the supply-step cases, and the pulse limit over the largest error."""
    error = measure.worst([step["error_ns"] for step in steps.values()], "max")
    figures = {
        "step_error_ns": error,
        "step_oe_drops": sum(step["oe_drops"] for step in steps.values()),
        "step_restarts": sum(step["restarts"] for step in steps.values()),
        "step_missing_pulses": sum(step["missing"] for step in steps.values()),
        "limit_over_step": limit_ns / error,
    }
    say(f"pulse limit {limit_ns:.2f} ns over the largest step error: {figures['limit_over_step']:.2f}")
    return figures


def ref_loss(trace, case):
    """fb period REF_STOP_NS after the reference stops, against its locked period, and
    the time to lock again once the reference returns."""
    if len(trace["lock"]) != 1 or len(trace["refloss"]) != 1:
        raise BenchError(f"reference loss {case}: the run did not lock, or did not stop "
                         f"the reference")
    if trace["timeout"] or len(trace["relock"]) != 1:
        raise BenchError(f"reference loss {case}: no relock after the reference returned")
    _, before, after = trace["refloss"][0]
    drift = 100 * abs(after - before) / before
    say(f"reference loss {case} at N = {N_VALUES[-1]}, integral pump x {II_SCALE_TOP}: fb period "
        f"{before:.3f} ns in lock, {after:.3f} ns {REF_STOP_NS / 1e3:.0f} us later ({drift:.2f} %), "
        f"lock again {trace['relock'][0][0] / 1e3:.2f} us after the reference returns")
    return {"drift": drift, "relock": trace["relock"][0][0] / 1e3}


def ref_losses(traces):
    """Reference loss in lock and inside a ride-through; the worst of both is the figure."""
    if len(traces["ride"]["ride"]) != 1:
        raise BenchError("reference loss in a ride-through: lock did not drop before the stop")
    found = {"lock": ref_loss(traces["lock"], "in lock"),
             "ride": ref_loss(traces["ride"], "inside a ride-through")}
    return {"ref_loss_drift_pct": measure.worst([f["drift"] for f in found.values()], "max"),
            "ref_loss_relock_us": measure.worst([f["relock"] for f in found.values()], "max"),
            "ref_loss_lock_drift_pct": found["lock"]["drift"],
            "ref_loss_ride_drift_pct": found["ride"]["drift"]}


# Heated part
class CalibrationCorner:
    """The corner's part at another temperature, with the same models, supply and header."""

    def __init__(self, corner, temperature):
        self.corner, self.temperature = corner, temperature
        self.name = f"{corner.name} at {temperature:g} C"
        self.vdd = corner.vdd
        self.work = corner.work / "calibration"
        self.work.mkdir(exist_ok=True)

    def preamble(self, title, core=True):
        return self.corner.preamble(title, core) + [f".temp {self.temperature:g}"]


def check_temperatures(folder, wanted):
    """Stop unless every ngspice log in the folder ran each analysis at the wanted temperature."""
    logs = sorted(path for path in folder.glob("*.log") if path.with_suffix(".sp").is_file())
    if not logs:
        raise BenchError(f"no ngspice logs in {folder}")
    for log in logs:
        found = deck_temperatures(log.read_text(errors="replace"))
        if found != {wanted}:
            raise BenchError(f"{log.name}: the deck ran at {sorted(found)} C, not {wanted:g} C")
    return len(logs)


def start_params(table):
    """The ring's table at calibration, under the names the model's ring reads as its start."""
    values = {"ring_start_points": len(table["grid"])}
    for high, gains in table["kp"].items():
        name = "high_" if high else ""
        for k, (kp, kp2) in enumerate(zip(gains, table["kp2"][high])):
            values[f"ring_start_kp_{name}{k}"] = kp
            values[f"ring_start_kp2_{name}{k}"] = kp2
    for code, frequencies in table["f"].items():
        for k, frequency in enumerate(frequencies):
            values[f"ring_start_f_{code}_{k}"] = frequency
    return values


def neighbours(table, target, vdd_nominal, tolerance):
    """The codes just above and just below the target at VDD/2 among those the search counts."""
    middle = int(np.argmin(np.abs(np.asarray(table["grid"]) - vdd_nominal / 2)))
    codes = search_codes(table, target, vdd_nominal, tolerance)
    above = [code for code in codes if table["f"][code][middle] >= target]
    below = [code for code in codes if table["f"][code][middle] < target]
    if not above or not below:
        raise BenchError(f"no code on each side of {target / 1e6:.0f} MHz")
    return (min(above, key=lambda code: table["f"][code][middle]),
            max(below, key=lambda code: table["f"][code][middle]))


def span_margin(grid, points):
    """Smallest distance in V of the lock points (vci by case) from the ends of the table's vci
    span, negative outside it, and the case that sets it."""
    if not points:
        raise BenchError("no lock points to hold against the table's span")
    margins = {case: min(vci - grid[0], grid[-1] - vci) for case, vci in points.items()}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def check_span(grid, points, what):
    """The span margin, or a failure where a lock point lies outside the table's span."""
    margin, worst = span_margin(grid, points)
    say(f"{what}: smallest distance of a lock point from the ends of the table, "
        f"{grid[0]:.3f} to {grid[-1]:.3f} V, is {margin:.3f} V (N = {worst}, vci "
        f"{points[worst]:.3f} V)")
    if margin < 0:
        raise BenchError(f"{what}: the lock point at N = {worst} lies at vci {points[worst]:.3f} V, "
                         f"outside the ring table's span of {grid[0]:.3f} to {grid[-1]:.3f} V")
    return margin


def table_vci(table, code, target, vdd_nominal):
    """The vci at which a code runs the target on a table, or None beyond its span."""
    frequencies = table["f"][code]
    if not frequencies[-1] < target < frequencies[0]:
        return None
    return vci_for(table, code, target, vdd_nominal)


def calibration_codes(trace, n):
    """Codes and lock point of a run from enable."""
    if trace["timeout"] or len(trace["lock"]) != 1 or trace["unlock"]:
        raise BenchError(f"calibration at {CALIBRATION_TEMP:g} C, N = {n}: the run did not lock")
    for key in ("trim", "state"):
        if len(trace[key]) != 1:
            raise BenchError(f"calibration at {CALIBRATION_TEMP:g} C, N = {n}: "
                             f"{len(trace[key])} '{key}' lines in the trace")
    ip, ii, code, dcount, cal_error = (int(value) for value in trace["trim"][0])
    return {"ip": ip, "ii": ii, "code": code, "dcount": dcount, "cal_error": cal_error,
            "vci": trace["state"][0][0]}


def heated_counts(trace, n):
    """Lock drops, oe falls and restarts of a heated run, which must have heated once."""
    if trace["timeout"] or len(trace["lock"]) != 1:
        raise BenchError(f"heated part, N = {n}: the run did not lock")
    for key, count in (("heat", 2), ("trim", 1), ("state", 1), ("ripple", 1)):
        if len(trace[key]) != count:
            raise BenchError(f"heated part, N = {n}: {len(trace[key])} '{key}' lines in the trace")
    return {"unlocks": len(trace["unlock"]), "oe_drops": len(trace["oe_fall"]),
            "restarts": len(trace["recal"]), "vci": trace["state"][0][0]}


def calibrate_cold(corner, cold, blocks):
    """The model on every block's figures at the calibration temperature from enable, for each
    N: the codes that the calibration keeps and the cold lock point."""
    params = corner.work / "model_params_cold.txt"
    write_params(params, model_params(cold, blocks["table"], blocks["timing"], blocks["pumps"],
                                      blocks["caps"], blocks["charges"], blocks["delays"],
                                      blocks["vhalf"], blocks["pre_tau"], blocks["rise"]))
    image = compile_model(corner.work, preset=False)
    plusargs = {"cycles": RESPONSE_CYCLES, "step_ns": 0.0, "ripple_mv": 0.0,
                "ripple_mhz": RIPPLE_MHZ, "ref_stop_ns": 0.0, "supply_step_mv": 0.0,
                "supply_cycles": SUPPLY_CYCLES, "ride_ns": 0.0}
    with ThreadPoolExecutor(THREADS) as pool:
        jobs = {n: pool.submit(run_model, corner.work, image, f"calibrate_n{n}", params,
                               {**plusargs, "n": n})
                for n in HEATED_N_VALUES}
        codes = {n: calibration_codes(job.result(), n) for n, job in jobs.items()}
    for n, found in codes.items():
        say(f"heated part, calibration at {CALIBRATION_TEMP:g} C, N = {n}: range "
            f"{found['code'] // RANGE_HIGH}, band {found['code'] % RANGE_HIGH}, ip {found['ip']}, "
            f"ii {found['ii']}, dcount {found['dcount']}, vci {found['vci']:.3f} V"
            + (", cal_error" if found["cal_error"] else ""))
    check_span(blocks["table"]["grid"], {n: found["vci"] for n, found in codes.items()},
               f"heated part, calibration at {CALIBRATION_TEMP:g} C")
    return codes


def heated_table(corner, blocks, codes):
    """The corner's table with the given high-range codes, and the band that carries K_P."""
    names = {f"band{code}" for code in codes if code >= RANGE_HIGH}
    if names:
        names.add(f"band{RANGE_HIGH + KP_BAND}")
    grid, groups = ring_groups(corner)
    high = {name: points for name, points in groups.items()
            if sibling_of(name) and name not in blocks["groups"]
            and (name in names or (names and name.startswith("kp")))}
    if high:
        size_from_siblings(high, blocks["groups"])
        with ThreadPoolExecutor(THREADS) as pool:
            measure_ring(corner, pool, high)
    return ring_table(corner, grid, {**blocks["groups"], **high})


def cooled_part(corner, hot_table, cold_table):
    """Lock points of the corner's own calibration cooled to CALIBRATION_TEMP, from the tables,
    with and without the search's tie margin; the worst margin to the span's ends."""
    points = {}
    for n in HEATED_N_VALUES:
        target = n * REF_HZ
        code = lock_point(hot_table, target, corner.vdd, band_tolerance())["band"]
        plain = lock_point(hot_table, target, corner.vdd, band_tolerance(), tie=1.0)["band"]
        vci = table_vci(cold_table, code, target, corner.vdd)
        say(f"cooled part, N = {n}: calibrated at the corner on code {code}"
            + (f" (code {plain} without the tie margin)" if plain != code else "")
            + (f", at {CALIBRATION_TEMP:g} C it runs {target / 1e6:.0f} MHz at vci {vci:.3f} V"
               if vci is not None else f", at {CALIBRATION_TEMP:g} C it runs "
               f"{target / 1e6:.0f} MHz only beyond the table"))
        if vci is not None:
            points[n] = vci
    if len(points) < len(HEATED_N_VALUES):
        return -1.0
    return span_margin(cold_table["grid"], points)[0]


def heated_runs(corner, params, codes, neighbour):
    """Heated runs on the calibration's codes forced in manual mode: one with the phase step and
    the supply sine and one still, for each N, and the still run on the other code beside the
    target at FORCED_N."""
    image = compile_model(corner.work, preset=False)
    stepped = {"cycles": RESPONSE_CYCLES, "step_ns": STEP_NS, "ripple_mv": RIPPLE_MV,
               "ripple_mhz": RIPPLE_MHZ, "ref_stop_ns": 0.0, "supply_step_mv": 0.0,
               "supply_cycles": SUPPLY_CYCLES, "ride_ns": 0.0, "heat_ns": HEAT_NS}
    still = {**stepped, "step_ns": 0.0, "ripple_mv": 0.0}

    def forced(n, code):
        return {"n": n, "manual_band": code, "manual_ip": codes[n]["ip"],
                "manual_ii": codes[n]["ii"]}
    with ThreadPoolExecutor(THREADS) as pool:
        jobs = {n: (pool.submit(run_model, corner.work, image, f"heated_n{n}", params,
                                {**stepped, **forced(n, found["code"])}),
                    pool.submit(run_model, corner.work, image, f"heated_still_n{n}", params,
                                {**still, **forced(n, found["code"])}))
                for n, found in codes.items()}
        other = pool.submit(run_model, corner.work, image, f"heated_forced_n{FORCED_N}_{neighbour}",
                            params, {**still, **forced(FORCED_N, neighbour)})
        traces = {n: (first.result(), second.result()) for n, (first, second) in jobs.items()}
        return traces, other.result()


def heated_part(corner, blocks):
    """A part calibrated at CALIBRATION_TEMP on every block's figures there, then locked on those
    codes with the corner's own figures while its ring moves from the cold table to the
    corner's over HEAT_NS; then the phase step and the supply sine, and a still run beside."""
    before = (RUNS.runs, RUNS.points)
    cold = CalibrationCorner(corner, CALIBRATION_TEMP)
    say(f"heated part: measuring every block at {CALIBRATION_TEMP:g} C")
    cold_blocks = measure_blocks(cold, supply=False)
    decks = check_temperatures(cold.work, CALIBRATION_TEMP)
    say(f"heated part: {decks} decks ran at {CALIBRATION_TEMP:g} C; the blocks there:")
    report_blocks(cold_blocks)
    cold_table = cold_blocks["table"]
    codes = calibrate_cold(corner, cold, cold_blocks)
    target = FORCED_N * REF_HZ
    pair = neighbours(cold_table, target, corner.vdd, band_tolerance())
    if codes[FORCED_N]["code"] not in pair:
        raise BenchError(f"heated part, N = {FORCED_N}: the calibration kept code "
                         f"{codes[FORCED_N]['code']}, neither of the codes {pair} beside the target")
    neighbour = pair[1] if codes[FORCED_N]["code"] == pair[0] else pair[0]

    # The corner's table in the kept codes, and where the loop should hold them heated
    hot_table = heated_table(corner, blocks, {found["code"] for found in codes.values()} | set(pair))
    middle = VCI_POINTS // 2
    for name, table, keys in ((f"at {CALIBRATION_TEMP:g} C", cold_table, sorted(cold_table["f"])),
                              ("at the corner", hot_table, sorted(hot_table["f"]))):
        say(f"heated part, {name}: codes at VDD/2 " + ", ".join(
            f"{code} {table['f'][code][middle] / 1e6:.0f} MHz" for code in keys))
    for n in HEATED_N_VALUES:
        high = codes[n]["code"] // RANGE_HIGH * RANGE_HIGH
        found = [(code, table_vci(hot_table, code, n * REF_HZ, corner.vdd))
                 for code in sorted(hot_table["f"]) if high <= code < high + RANGE_HIGH]
        say(f"heated part, N = {n}, vci in the corner's table by code: " + ", ".join(
            f"{code} {vci:.3f}" if vci is not None else f"{code} -" for code, vci in found))
    cooled = cooled_part(corner, blocks["table"], cold_table)

    # Supply sensitivity over vci in the kept codes, hot
    kept = kept_points(hot_table, lambda target: codes[round(target / REF_HZ)]["code"],
                       corner.vdd, [n * REF_HZ for n in HEATED_N_VALUES])
    with ThreadPoolExecutor(THREADS) as pool:
        over = supply_over_vci(corner, pool, hot_table, kept)
    over_gap = report_supply(over, " over vci in the heated part's codes")

    # Take the vcp node where the part holds the top target, hot
    top = max(HEATED_N_VALUES)
    vci = table_vci(hot_table, codes[top]["code"], top * REF_HZ, corner.vdd)
    if vci is None:
        raise BenchError(f"heated part: code {codes[top]['code']} does not run "
                         f"{top * REF_HZ / 1e6:.0f} MHz inside the corner's table")
    caps = dict(blocks["caps"])
    caps["c2"], caps["vcp_parasitic"] = vcp_node(corner, codes[top]["code"], vci)
    say(f"heated part: C2 {caps['c2'] * 1e12:.3f} pF, vcp node {caps['vcp_parasitic'] * 1e12:.3f} pF "
        f"at code {codes[top]['code']}, vci {vci:.3f} V")

    params = corner.work / "model_params_heated.txt"
    values = model_params(corner, hot_table, blocks["timing"], blocks["pumps"], caps,
                          blocks["charges"], blocks["delays"], blocks["vhalf"], blocks["pre_tau"],
                          blocks["rise"])
    write_params(params, {**values, **start_params(cold_table)})
    traces, other = heated_runs(corner, params, codes, neighbour)

    # Both codes beside the target at FORCED_N
    forced = {codes[FORCED_N]["code"]: heated_counts(traces[FORCED_N][1], FORCED_N),
              neighbour: heated_counts(other, FORCED_N)}
    grid = hot_table["grid"]
    for code, found in sorted(forced.items()):
        margin = min(found["vci"] - grid[0], grid[-1] - found["vci"])
        say(f"heated part, N = {FORCED_N}, code {code} forced"
            + (" (the calibration's)" if code == codes[FORCED_N]["code"] else "")
            + f": vci {found['vci']:.3f} V, {margin:+.3f} V inside the table's span, lock "
            f"dropped {found['unlocks']} times, oe fell {found['oe_drops']} times")

    # Span first, then the loop's figures on each N
    counts = {n: [heated_counts(trace, n) for trace in pair] for n, pair in traces.items()}
    margin = check_span(grid, {n: min((found["vci"] for found in both),
                                      key=lambda v: min(v - grid[0], grid[-1] - v))
                               for n, both in counts.items()}, "heated part")
    unmeasured = {n: found["code"] for n, found in codes.items() if found["code"] not in kept}
    if unmeasured:
        raise BenchError(f"heated part: codes {unmeasured} (by N) have no supply sensitivity")
    results = {}
    for n, (trace, still) in traces.items():
        both = counts[n]
        drops = [sum(found[key] for found in both) for key in ("unlocks", "oe_drops", "restarts")]
        if drops[0]:
            raise BenchError(f"heated part, N = {n}: lock dropped {drops[0]} times, oe fell "
                             f"{drops[1]} times, {drops[2]} restarts")
        result = loop_figures(trace, still, n, hot_table, blocks["pumps"], caps, blocks["timing"],
                              trace["gains"][0], corner.vdd)
        result.update(zip(("unlocks", "oe_drops", "restarts"), drops))
        results[n] = result
        say(f"heated part, N = {n}: calibrated at {CALIBRATION_TEMP:g} C on range "
            f"{result['range']}, band {result['band']}, ip {result['ip']}, ii {result['ii']}; "
            f"after {HEAT_NS / 1e3:.0f} us of heating vci {result['vci']:.3f} V, "
            f"beta_P {result['beta_p']:.3f}, beta_I {result['beta_i']:.4f}, bandwidth "
            f"{result['bw_mhz']:.2f} MHz, peaking {result['peaking_db']:.2f} dB, zero/bw "
            f"{result['zero_ratio']:.3f}, supply TIE {result['tie_ps']:.1f} ps, oe fell "
            f"{result['oe_drops']} times")
    say(f"heated part: {RUNS.runs - before[0]} ngspice runs, {RUNS.points - before[1]} accepted "
        f"time points, {len(HEATED_N_VALUES) * 3 + 1} Icarus runs")

    def worst(key, pick):
        return measure.worst([result[key] for result in results.values()], pick)
    used = {found["code"] for found in codes.values()}
    return {
        "heated_vci_margin_v": margin,
        "cooled_vci_margin_v": cooled,
        "heated_bw_min_mhz": worst("bw_mhz", "min"),
        "heated_bw_max_mhz": worst("bw_mhz", "max"),
        "heated_peaking_max_db": worst("peaking_db", "max"),
        "heated_zero_bw_ratio_max": worst("zero_ratio", "max"),
        "tie_heated_ps": worst("tie_ps", "max"),
        "heat_oe_drops": sum(result["oe_drops"] for result in results.values()),
        "heat_lock_drops": sum(result["unlocks"] for result in results.values()),
        "heat_restarts": sum(result["restarts"] for result in results.values()),
        "heat_cal_errors": sum(found["cal_error"] for found in codes.values()),
        "heated_supply_sens_max": measure.worst(
            [abs(found["sensitivity"]) for (code, _), found in over.items() if code in used], "max"),
        "supply_settle_gap_heated_pct": over_gap,
    }


def heated_main(corner):
    """The heated part alone, as a bench of its own beside the corner's model runs."""
    if corner.name != HEATED_CORNER:
        say(f"the heated part is the {HEATED_CORNER} corner's part, so {corner.name} runs nothing")
        return
    blocks = measure_blocks(corner, supply=False)
    report_blocks(blocks)
    for name, value in heated_part(corner, blocks).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    global THREADS
    corner = Corner()
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("", "heated"):
        raise BenchError("usage: model.py [heated]")
    if mode == "heated":
        THREADS = HEATED_THREADS
    say(f"corner {corner.name}, {THREADS} threads" + (", heated part" if mode else ""))
    if mode == "heated":
        heated_main(corner)
        return
    blocks = measure_blocks(corner)
    supply_gap = report_blocks(blocks)
    params = corner.work / "model_params.txt"
    write_params(params, model_params(corner, blocks["table"], blocks["timing"], blocks["pumps"],
                                      blocks["caps"], blocks["charges"], blocks["delays"],
                                      blocks["vhalf"], blocks["pre_tau"], blocks["rise"]))
    say(f"parameters in {params}")
    ratios = clip_ratios(corner.work, params, blocks["caps"], blocks["pumps"])
    say("held charge over I_P lead with fb leading: " + ", ".join(
        f"{lead} ns {ratio:.3f}" for lead, ratio in ratios.items()))
    per_n, loss, steps, times = loop_runs(corner, blocks, params)
    figures = {**summarise(per_n), **loss, **steps}

    # Take the logic's earliest gain steps on transistors
    shares = gain_steps(corner, times)
    say(f"gain steps {times['dn_ns']:.0f} and {times['up_ns']:.0f} ns after the bias enable, the "
        f"code {times['code_ns']:.0f} ns ahead: {shares['dn']:.4f} (cal_dn) and {shares['up']:.4f} "
        f"(cal_up) of their settled current, {shares['delta']:.4f} of their settled sum")
    figures.update({"gain_step_error_pct": shares["error_pct"], "gain_step_dn_share": shares["dn"],
                    "gain_step_up_share": shares["up"], "gain_step_sum_share": shares["delta"]})
    vhalf = blocks["vhalf"]
    figures.update({"vhalf_follow_dc": vhalf["follow_dc"], "vhalf_follow_10mhz": vhalf["follow_ripple"],
                    "vhalf_drop_10mhz": vhalf["drop_ripple"], "vhalf_tau_ns": vhalf["tau_ns"]})
    held = blocks["held"]
    figures.update({"vcp_follow_dc": held["vcp_follow_dc"], "vcp_follow_10mhz": held["vcp_follow_ripple"],
                    "vcp_drop_10mhz": held["vcp_drop_ripple"], "vci_drop_10mhz": held["vci_drop_ripple"]})
    figures["hold_fraction"] = hold_fraction(blocks["timing"])
    figures["supply_sens_max"] = measure.worst(
        [abs(found["sensitivity"]) for found in blocks["supply_vci"].values()], "max")
    figures["supply_settle_gap_pct"] = supply_gap
    for lead, ratio in ratios.items():
        figures[f"clip_ratio_{lead:.1f}ns".replace(".", "p")] = ratio

    # Add the noise budget at the typical corner, where the jitter row applies
    if corner.name == "tt":
        figures.update(budget(corner, blocks, per_n[N_LOCK]))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    run_command(main, "model")

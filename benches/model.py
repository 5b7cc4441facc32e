#!/usr/bin/env python3
"""Loop model bench"""

import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / f"{name}.sv" for name in
                 ("params", "pfd", "cp", "srlf", "phases", "ring", "pva", "divider", "pll_core",
                  "host_bus", "pll_model")]
RTL_TOP = ROOT / "rtl" / "pll_ctrl.sv"
LEAD_SOURCES = MODEL_SOURCES[:5] + [ROOT / "model" / "lead_bench.sv"]

THREADS = 4
T_NS = loop.T_REF * 1e9

# Ring table, band codes with the current range as their top bit
CODES = 2 ** loop.BAND_BITS
RANGES = (0, loop.RANGE_HIGH)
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
RING_FLOOR_HZ = 1e6
SIBLING_PERIODS = 8
RANGE_MARGIN = 1.05

# Detector, pumps and phases
NOMINAL_IP = 40
NOMINAL_II = 30
FRONT_LATE = 1.0e-9
FRONT_CYCLES = 5
PULSE_CYCLES = 6
FRONT_SKIP = 2
LIMIT_ERROR = 12e-9
LIMIT_CYCLES = 4
PRECHARGE_STOP = 400e-9

# Loop runs
TICK_NS = 0.02
N_VALUES = tuple(range(8, 17))
STEP_NS = 0.25
REF_STOP_NS = 5000.0
II_SCALE_TOP = 1.25
RESPONSE_CYCLES = 150
RIPPLE_MV = 20.0
RIPPLE_MHZ = 10.0
SUPPLY_STEP_MV = 90.0
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_CYCLES = 150
STEP_N_VALUES = (8, 16)
RIDE_NS = 5.0
LEADS_NS = (0.5, 1.0, 2.0, 4.0)
LEAD_IP = 40
LEAD_CYCLES = 8


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Ring, pva and divider
def ring_deck(corner, name, points):
    """Ring loaded by pva; one transient for each point, each with its own length.

    A point is a dict with band, vci, vcp, vdd and stop; each gets frequency and pva_delay.
    """
    lines = loop.ring_fixture(corner, f"ring table {name}")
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
    loop.run_deck(corner, name, lines, outputs)
    for point, output in zip(points, outputs):
        point["frequency"], point["pva_delay"] = ring_frequency_of(corner.work / output)


def ring_frequency_of(path):
    """Frequency and tap-to-clkfb delay after start-up.

    A run too short to count gives no frequency and a rough one in place of the delay.
    """
    data = measure.read_wrdata(path)
    t, tap = data["time"], data["v(tap)"]
    late = t >= RING_SETTLE
    if not late.any():
        raise loop.BenchError(f"{path.name}: the run ends before {RING_SETTLE * 1e9:.0f} ns")
    low, high = float(tap[late].min()), float(tap[late].max())
    if high - low < 0.15 * (high + low):
        raise loop.BenchError(f"{path.name}: the tap swings only {high - low:.3f} V")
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
    raise loop.BenchError("ring points never gave a steady frequency: " + ", ".join(
        f"band {p['band']} vci {p['vci']:.3f}" for p in pending))


def measure_ring(corner, pool, groups):
    """Run groups of ring points side by side, each rerunning its own short points at once."""
    jobs = [pool.submit(measure_group, corner, name, points) for name, points in groups.items()]
    for job in jobs:
        job.result()


def sibling_of(name):
    """The low-range group run at the same points as a high-range group, or None."""
    if name.startswith("band") and int(name[4:]) >= loop.RANGE_HIGH:
        return f"band{int(name[4:]) - loop.RANGE_HIGH}"
    if name.startswith(f"kp{loop.RANGE_HIGH}_"):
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
    if max(N_VALUES) * loop.REF_HZ / fastest <= band_tolerance() / RANGE_MARGIN:
        say(f"low band 0 runs {fastest / 1e6:.0f} MHz at VDD/2, so the search stays in the low "
            f"range and the high range is not run")
        for name in high:
            del groups[name]
        return
    for name, points in high.items():
        for point, sibling in zip(points, groups[sibling_of(name)]):
            point["stop"] = RING_SETTLE + SIBLING_PERIODS / sibling["frequency"]
            point["step"] = 1 / (RING_STEPS_PER_PERIOD * sibling["frequency"])
    measure_ring(corner, pool, high)


def ring_groups(corner):
    """Code table over vci at vcp = VDD/2, supply steps, and vcp steps in one band of each range."""
    half = corner.vdd / 2
    grid = [float(v) for v in np.linspace(VCI_EDGE, corner.vdd - VCI_EDGE, VCI_POINTS)]
    dv = SUPPLY_STEP * corner.vdd

    # Stretch the first run and its step alike for the slower bands and the
    # slow end of vci, so every point gets about the same number of cycles
    def point(code, vci, vcp, vdd):
        band = code % loop.RANGE_HIGH
        slower = (1 + 0.5 * band) * (1 + 2.5 * (vci - VCI_EDGE) / (corner.vdd - 2 * VCI_EDGE))
        return {"band": code, "vci": vci, "vcp": vcp, "vdd": vdd,
                "stop": RING_STOP * slower, "step": RING_STEP * slower}

    # Controls follow the supply, as C1 and C2 are tied to it
    groups = {}
    for code in range(CODES):
        groups[f"band{code}"] = [point(code, vci, half, corner.vdd) for vci in grid]
        groups[f"band{code}"].append(point(code, half + dv, half + dv, corner.vdd + dv))
    for high in RANGES:
        for sign, name in ((1, "up"), (-1, "down")):
            groups[f"kp{high}_{name}"] = [point(high + KP_BAND, vci, half + sign * KP_STEP,
                                                corner.vdd) for vci in grid]
    return grid, groups


def ring_table(corner, grid, groups):
    """Frequency per code and vci, relative K_P of each range and its bend over vci, supply
    sensitivity per code. The K_P tables are keyed by the range's first code."""
    middle = VCI_POINTS // 2
    if abs(grid[middle] - corner.vdd / 2) > 1e-9:
        raise loop.BenchError("the vci grid has no point at VDD/2")
    table = {"grid": grid, "f": {}, "supply": {}, "kp": {}, "kp2": {}}
    for code in range(CODES):
        if f"band{code}" not in groups:
            continue
        points = groups[f"band{code}"]
        frequencies = [p["frequency"] for p in points[:VCI_POINTS]]
        if not all(a > b for a, b in zip(frequencies, frequencies[1:])):
            raise loop.BenchError(f"band code {code} does not slow as vci rises: "
                                  + ", ".join(f"{f / 1e6:.0f}" for f in frequencies))
        table["f"][code] = frequencies
        base = frequencies[middle]
        table["supply"][code] = (points[-1]["frequency"] - base) / base / SUPPLY_STEP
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
            raise loop.BenchError("the ring does not slow as vcp rises in the "
                                  + ("high" if high else "low") + " range")
    return table


def range_of(code):
    """First code of the code's current range, the key of its K_P table."""
    return code // loop.RANGE_HIGH * loop.RANGE_HIGH


def table_frequency(table, code, vci, vcp, vdd_nominal):
    """The model ring's own interpolation, in Hz."""
    grid = table["grid"]
    k = 0
    while k < len(grid) - 2 and vci > grid[k + 1]:
        k += 1
    w = (vci - grid[k]) / (grid[k + 1] - grid[k])

    def along(values):
        return values[k] * (1 - w) + values[k + 1] * w

    dv = vcp - vdd_nominal / 2
    kp, kp2 = table["kp"][range_of(code)], table["kp2"][range_of(code)]
    return along(table["f"][code]) * (1 - along(kp) * dv + along(kp2) * dv * dv)


def ring_gains(table, band, vci, vdd_nominal):
    """Frequency, K_I and K_P in Hz and Hz/V at a control point, from the table."""
    half, step = vdd_nominal / 2, 1e-3
    f = table_frequency(table, band, vci, half, vdd_nominal)
    k_i = (table_frequency(table, band, vci - step, half, vdd_nominal)
           - table_frequency(table, band, vci + step, half, vdd_nominal)) / (2 * step)
    k_p = (table_frequency(table, band, vci, half - step, vdd_nominal)
           - table_frequency(table, band, vci, half + step, vdd_nominal)) / (2 * step)
    return f, k_i, k_p


def band_tolerance():
    """The band search's tolerance in ratio, from pll_ctrl."""
    return logic.rtl_parameter("BAND_TOL_NUM") / logic.rtl_parameter("BAND_TOL_DEN")


def search_codes(table, target, vdd_nominal, tolerance):
    """Codes the band search counts: the high range only where band 0 of the low range falls
    short of the target by more than the tolerance, and then with that band 0 beside it."""
    middle = int(np.argmin(np.abs(np.asarray(table["grid"]) - vdd_nominal / 2)))
    if target / table["f"][0][middle] > tolerance:
        return [0] + [loop.RANGE_HIGH + band for band in range(loop.RANGE_HIGH)]
    return list(range(loop.RANGE_HIGH))


def lock_point(table, target, vdd_nominal, tolerance):
    """Code nearest the target in ratio at VDD/2 among those the search counts, and the vci
    that reaches it."""
    middle = int(np.argmin(np.abs(np.asarray(table["grid"]) - vdd_nominal / 2)))
    band = min(search_codes(table, target, vdd_nominal, tolerance),
               key=lambda b: abs(math.log(table["f"][b][middle] / target)))
    frequencies = table["f"][band]
    if not frequencies[-1] < target < frequencies[0]:
        raise loop.BenchError(f"band {band} spans {frequencies[-1] / 1e6:.0f} to "
                              f"{frequencies[0] / 1e6:.0f} MHz, not {target / 1e6:.0f} MHz")
    low, high = table["grid"][0], table["grid"][-1]
    for _ in range(60):
        vci = 0.5 * (low + high)
        if table_frequency(table, band, vci, vdd_nominal / 2, vdd_nominal) > target:
            low = vci
        else:
            high = vci
    f, k_i, k_p = ring_gains(table, band, vci, vdd_nominal)
    return {"band": band, "vci": vci, "f_hz": f, "k_i": k_i, "k_p": k_p}


def divider_deck(corner, n=loop.N_LOCK, frequency=800e6):
    """Delay from a clkfb rise to the fb rise it makes, at the lock frequency."""
    period = 1 / frequency
    edge = 60e-12
    nload = loop.code_nodes("nload", n - 1, 4)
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
    loop.run_deck(corner, "divider", lines, ["divider.txt"])
    data = measure.read_wrdata(corner.work / "divider.txt")
    clock = measure.crossings(data["time"], data["v(clkfb)"], corner.vdd / 2, rising=True)
    fb = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2, rising=True)
    delays = [edge - clock[clock < edge][-1] for edge in fb if (clock < edge).any()]
    if len(delays) < 2:
        raise loop.BenchError(f"divider: only {len(delays)} fb edges")
    counts = [measure.count_between(clock, a, b) for a, b in zip(fb[:-1], fb[1:])]
    if any(count != n for count in counts):
        raise loop.BenchError(f"divider: counts {counts}, not {n}")
    return float(np.median(delays))


# Detector, phases, pumps and filter
def without_ring(lines):
    """The standing-error deck without its ring.

    With vcp held by a source the ring is no load, but its displacement currents
    reach the vcp probe, and its switching costs time points.
    """
    kept = [line for line in lines if not line.startswith("xring ")]
    if len(kept) != len(lines) - 1:
        raise loop.BenchError("front deck: the standing-error deck changed shape")
    return kept


def front_deck(corner, name, codes, vci, late):
    """Detector, pumps, filter, phases and bias with fb late, vci and vcp held."""
    lines = without_ring(offset.front_deck(corner, name, codes, vci, late))
    stop = offset.REF_DELAY + (FRONT_CYCLES + 0.5) * loop.T_REF
    held = ["evcp vcp_hold 0 vhalf 0 1", "vvcp vcp vcp_hold 0"]
    probes = ("v(ref) v(fb) v(up) v(dn) v(xpfd.up_fast) v(xpfd.dn_fast) v(xpfd.ref_late) "
              "v(sa) v(sb) v(ra) v(rb) i(vvcp)")
    edited = []
    for line in lines:
        if line.startswith(".ic"):
            edited += held
        if line.startswith("tran "):
            line = f"tran 5p {stop:.4e} 0 20p"
        if line.startswith("wrdata "):
            line = f"wrdata {name}.txt {probes}"
        edited.append(line)
    if edited.count(held[1]) != 1 or sum(line.startswith("tran ") for line in edited) != 1:
        raise loop.BenchError("front deck: the standing-error deck changed shape")
    return edited


def edges_after(data, node, level, rising, start):
    edges = measure.crossings(data["time"], data[node], level, rising=rising)
    return edges[edges > start]


def paired_delay(starts, ends, limit):
    """Mean time from each start to the first end after it, within limit."""
    ends = np.asarray(ends, dtype=float)
    delays = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + limit)]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < 3:
        raise measure.MeasureError(f"only {len(delays)} paired edges")
    return float(np.mean(delays))


def front_timing(corner, codes, vci, i_p):
    """Detector delay, reset delay, width offset and wide delay; phase edges; pump delay."""
    name = "front"
    loop.run_deck(corner, name, front_deck(corner, name, codes, vci, FRONT_LATE), [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    level = corner.vdd / 2
    ref = loop.edges_of(data, "v(ref)", corner.vdd)
    if ref.size < FRONT_CYCLES:
        raise loop.BenchError(f"front deck: only {ref.size} reference edges")
    start = ref[FRONT_SKIP] - 1e-9
    ref = ref[FRONT_SKIP:]

    def rise(node):
        return edges_after(data, node, level, True, start)

    def fall(node):
        return edges_after(data, node, level, False, start)

    def either(edges_a, edges_b):
        return np.sort(np.concatenate([edges_a, edges_b]))

    # The model's flops switch on the input edge, so their clock-to-output delay joins the
    # delay to the pumps and comes off the wide sampling delay
    fb = rise("v(fb)")
    error = float(np.mean(measure.phase_errors(ref, fb, loop.T_REF / 2)))
    clock_to_q = paired_delay(ref, rise("v(xpfd.up_fast)"), 2e-9)
    timing = {
        "pfd_delay_ns": 0.5 * (paired_delay(ref, rise("v(up)"), 5e-9)
                               + paired_delay(fb, rise("v(dn)"), 5e-9)),
        "pfd_reset_ns": paired_delay(rise("v(xpfd.dn_fast)"), fall("v(xpfd.dn_fast)"), 5e-9),
        "pfd_width_offset_ns": (paired_delay(rise("v(up)"), fall("v(up)"), 10e-9)
                                - paired_delay(rise("v(dn)"), fall("v(dn)"), 10e-9) - error),
        "pfd_wide_ns": paired_delay(ref, rise("v(xpfd.ref_late)"), 5e-9) - clock_to_q,
        "phases_select_off_ns": paired_delay(ref, either(fall("v(sa)"), fall("v(sb)")), 5e-9),
        "phases_select_on_ns": paired_delay(ref, either(rise("v(sa)"), rise("v(sb)")), 5e-9),
        "phases_reset_off_ns": paired_delay(ref, either(fall("v(ra)"), fall("v(rb)")), 5e-9),
        "phases_reset_on_ns": paired_delay(ref, either(rise("v(ra)"), rise("v(rb)")), 5e-9),
    }

    # Pump delay: half the proportional current reached after UP rises
    t, current = data["time"], data["i(vvcp)"]
    delays = []
    for edge in rise("v(up)"):
        before = measure.value_at(t, current, edge - 0.2e-9)
        window = (t > edge) & (t < edge + 2e-9)
        moved = np.abs(current[window] - before) >= 0.5 * i_p
        if moved.any():
            delays.append(t[window][np.argmax(moved)] - edge)
    if len(delays) < 3:
        raise loop.BenchError(f"front deck: the proportional pump answered {len(delays)} UP pulses")
    timing["cp_delay_ns"] = float(np.mean(delays))
    timing = {key: value * 1e9 for key, value in timing.items()}
    timing["late_ns"] = error * 1e9
    return timing


def limit_deck(corner, name):
    """Two detectors with lim high, one with fb late and one with fb early by LIMIT_ERROR.

    Each gets its own fb. The early one is enabled only after the first reference edge, so
    that its first edge is an fb edge and it settles into DN pulses.
    """
    period, edge = loop.T_REF, 60e-12
    ref_times = [offset.REF_DELAY + k * period for k in range(LIMIT_CYCLES + 1)]
    lines = corner.preamble("detector limit", core=False)
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {offset.REF_DELAY:.4e} {edge:.1e} {edge:.1e} "
        f"{period / 2 - edge:.4e} {period:.4e})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        f"vensrc ensrc 0 pwl(0 0 {ref_times[0] + 3e-9:.4e} 0 {ref_times[0] + 3e-9 + edge:.4e} {{vdd}})",
        "xenbuf ensrc 0 0 vbench vbench en_early sky130_fd_sc_hd__buf_2",
    ]
    for side, shift, compared in (("late", LIMIT_ERROR, ref_times[:-1]),
                                  ("early", -LIMIT_ERROR, ref_times[1:])):
        points = ["0 0"]
        for t in compared:
            start = t + shift
            points.append(f"{start:.4e} 0 {start + edge:.4e} {{vdd}} {start + 1e-9:.4e} {{vdd}} "
                          f"{start + 1e-9 + edge:.4e} 0")
        lines += [
            f"vfb{side} fbsrc_{side} 0 pwl(" + " ".join(points) + ")",
            f"xfb1{side} fbsrc_{side} 0 0 vbench vbench fb_b_{side} sky130_fd_sc_hd__inv_2",
            f"xfb2{side} fb_b_{side} 0 0 vbench vbench fb_{side} sky130_fd_sc_hd__inv_2",
            f"xpfd{side} vdd 0 ref fb_{side} {'vdd' if side == 'late' else 'en_early'} "
            f"up_{side} dn_{side} wide_{side} vdd pfd",
        ]
        for pin in ("up", "dn"):
            node = f"{pin}_{side}"
            lines.append(f"xw_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1")
            lines += [f"x{node}load{k} {node} 0 0 vbench vbench {node}_in{k} sky130_fd_sc_hd__inv_2"
                      for k in range(4)]
    stop = ref_times[-1] + period
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata {name}.txt v(up_late) v(dn_early)",
        ".endc",
    ]
    return lines


def pulse_limit(corner):
    """Length of a pump pulse that the detector ends while lim is high."""
    name = "limit"
    loop.run_deck(corner, name, limit_deck(corner, name), [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    return limited_width(data, corner.vdd / 2) * 1e9


def limited_width(data, level):
    """Mean width of the first long UP and the first long DN pulse, which the limit must have
    ended well short of LIMIT_ERROR.

    Only the first counts, because the limit's capacitor discharges through its own resistor
    and a long pulse in the next cycle starts from some charge left on it.
    """
    firsts, longest = [], 0.0
    for node in ("v(up_late)", "v(dn_early)"):
        rises = measure.crossings(data["time"], data[node], level, rising=True)
        falls = measure.crossings(data["time"], data[node], level, rising=False)
        widths = [falls[falls > t][0] - t for t in rises if (falls > t).any()]
        long_widths = [w for w in widths if w > 1e-9]
        if len(long_widths) < LIMIT_CYCLES - 1:
            raise loop.BenchError(f"limit deck: only {len(long_widths)} long pulses on {node}")
        firsts.append(long_widths[0])
        longest = max(longest, *long_widths)
    if longest > 0.8 * LIMIT_ERROR:
        raise loop.BenchError(f"limit deck: a pulse of {longest * 1e9:.2f} ns was not ended")
    return float(np.mean(firsts))


def overlap_charge(corner, codes, vci):
    """Net charge per compare cycle into C1 and vcp with equal UP and DN pulses."""
    name = "pulses"
    stop = offset.REF_DELAY + (PULSE_CYCLES + 1.5) * loop.T_REF
    lines = [f"tran 5p {stop:.4e} 0 20p" if line.startswith("tran ") else line
             for line in without_ring(offset.front_deck(corner, name, codes, vci, 0.0,
                                                         detector=False))]
    loop.run_deck(corner, name, lines, [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    ref = loop.edges_of(data, "v(ref)", corner.vdd)
    if ref.size < PULSE_CYCLES:
        raise loop.BenchError(f"pulses deck: only {ref.size} reference edges")
    return {"ci": offset.charge_per_cycle(data, ref, "i(vvci)"),
            "cp": offset.charge_per_cycle(data, ref, "i(vvcp)"),
            "codes": (codes["ip"], codes["ii"])}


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
    loop.run_deck(corner, "precharge", lines, ["precharge.txt"])
    data = measure.read_wrdata(corner.work / "precharge.txt")
    final = float(data["v(vhalf)"][-1])
    if abs(data["v(vci)"][-1] - final) > 0.01:
        raise loop.BenchError(f"precharge: vci ends at {data['v(vci)'][-1]:.3f} V, not {final:.3f} V")
    reached = measure.crossings(data["time"], data["v(vci)"], final * (1 - math.exp(-1)), rising=True)
    if reached.size == 0:
        raise loop.BenchError("precharge: vci never reached 63 % of VDD/2")
    return float(reached[0]) * 1e9


def vhalf_transfer(corner):
    """Transfer of the supply onto the VDD/2 node, and of the reset level against VDD, at DC
    and at the ripple frequency, with one C2 in reset as in lock."""
    half = corner.vdd / 2
    lines = corner.preamble("VDD/2 node against the supply", core=False)
    lines = [line.replace("vsupply vdd 0 {vdd}", "vsupply vdd 0 dc {vdd} ac 1") for line in lines]
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xsrlf vdd 0 vci vcp vhalf 0 0 vdd vdd 0 srlf",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"vvci vci 0 {half:.5f}",
        f"vvcp vcp 0 {half:.5f}",
        ".control",
        "set num_threads=1",
    ]
    for name, hertz in (("dc", 1.0), ("ripple", RIPPLE_MHZ * 1e6)):
        lines += [
            f"ac lin 1 {hertz:.6e} {hertz:.6e}",
            f"let follow_{name} = abs(v(vhalf))",
            f"let drop_{name} = abs(1 - v(vhalf))",
            f"echo vhalf_{name} $&follow_{name} $&drop_{name}",
        ]
    lines.append(".endc")
    text = loop.run_deck(corner, "vhalf", lines, [])
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("vhalf_dc", "vhalf_ripple"):
            found[words[0]] = (float(words[1]), float(words[2]))
    if set(found) != {"vhalf_dc", "vhalf_ripple"}:
        raise loop.BenchError("vhalf deck: the transfer was not printed at both frequencies")
    return vhalf_follow(found["vhalf_dc"], found["vhalf_ripple"], RIPPLE_MHZ * 1e6)


def vhalf_follow(dc, ripple, hertz):
    """First-order fit of the reset level's drop against VDD from its magnitude at DC and at
    one frequency: drop(s) = g / (1 + s tau)."""
    follow_dc, drop_dc = dc
    follow_ripple, drop_ripple = ripple
    if not 0 < drop_ripple < drop_dc < 1:
        raise loop.BenchError(f"vhalf deck: drop {drop_dc:.4f} at DC and {drop_ripple:.4f} at "
                              f"{hertz / 1e6:.0f} MHz do not fall as one pole would")
    tau = math.sqrt((drop_dc / drop_ripple) ** 2 - 1) / (2 * math.pi * hertz)
    return {"follow_dc": follow_dc, "follow_ripple": follow_ripple, "drop_dc": drop_dc,
            "drop_ripple": drop_ripple, "tau_ns": tau * 1e9}


def vcp_node(corner, band, vci):
    """Capacitance on vcp with both C2 switches open, and with C2A held.

    The first stays on the node across a swap; the difference is the held C2
    as vcp sees it, switches included.
    """
    half = corner.vdd / 2
    found = {}
    for name, switches in (("open", "0 0 vdd vdd"), ("held", "vdd 0 0 vdd")):
        lines = corner.preamble(f"vcp node, C2 switches {name}", core=False)
        lines += [
            "xring vdd 0 vci vcp " + " ".join(loop.code_nodes("band", band, loop.BAND_BITS)) + " tap ring",
            "xbias vdd 0 vdd 0 ibias vhalf bias",
            "xcp vdd 0 ibias 0 0 0 0 " + " ".join(["0"] * (loop.IP_BITS + loop.II_BITS))
            + " vci vcp cp",
            f"xsrlf vdd 0 vci vcp vhalf 0 {switches} srlf",
            "xw_vcp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
            f"vvci vci 0 {vci:.5f}",
            f"vvcp vcp 0 dc {half:.5f} ac 1",
            ".control",
            "set num_threads=1",
            "ac lin 1 1meg 1meg",
            "let c = abs(imag(i(vvcp)))/(2*pi*1e6)",
            "echo vcp_node $&c",
            ".endc",
        ]
        text = loop.run_deck(corner, f"vcp_{name}", lines, [])
        values = [line.split() for line in text.splitlines() if line.startswith("vcp_node ")]
        if len(values) != 1 or len(values[0]) != 2:
            raise loop.BenchError(f"vcp node ({name}) was not printed")
        found[name] = float(values[0][1])
    if not 0 < found["open"] < found["held"]:
        raise loop.BenchError(f"vcp node: {found['open']:.3e} F open, {found['held']:.3e} F held")
    return found["held"] - found["open"], found["open"]


def hold_fraction(timing):
    """Share of the period that the held C2 keeps a step landing from a late fb."""
    landing = timing["pfd_delay_ns"] + timing["cp_delay_ns"]
    return (T_NS + timing["phases_select_off_ns"] - landing) / T_NS


# Parameter file
def write_params(path, values):
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise loop.BenchError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def model_params(corner, table, timing, pumps, caps, charges, delays, vhalf, pre_tau=None):
    """Every parameter of the model; the fixed overlap charge is given per code."""
    values = {"vdd": corner.vdd, "ref_period_ns": T_NS, "tick_ns": TICK_NS,
              "ring_points": len(table["grid"]), "ring_floor_hz": RING_FLOOR_HZ,
              "vhalf_supply_dc": vhalf["drop_dc"], "vhalf_supply_tau_ns": vhalf["tau_ns"]}
    for k, vci in enumerate(table["grid"]):
        values[f"ring_vci_{k}"] = vci
    for high, gains in table["kp"].items():
        name = "high_" if high else ""
        for k, (kp, kp2) in enumerate(zip(gains, table["kp2"][high])):
            values[f"ring_kp_{name}{k}"] = kp
            values[f"ring_kp2_{name}{k}"] = kp2
    for band, frequencies in table["f"].items():
        values[f"ring_supply_{band}"] = table["supply"][band]
        for k, frequency in enumerate(frequencies):
            values[f"ring_f_{band}_{k}"] = frequency
    for key in ("pfd_delay_ns", "pfd_reset_ns", "pfd_width_offset_ns", "pfd_wide_ns",
                "pfd_limit_ns", "phases_select_off_ns", "phases_select_on_ns", "phases_reset_off_ns",
                "phases_reset_on_ns", "cp_delay_ns"):
        values[key] = timing[key]

    # The model adds the mismatch over its own overlap, so the fixed charge leaves it out
    ip, ii = charges["codes"]
    mismatch = pumps["up_dn_mismatch_pct"] / 100
    charge_p = charges["cp"] + mismatch * ip * pumps["i_p_per_code"] * offset.PULSE
    values.update({
        "cp_ip_per_code": pumps["i_p_per_code"],
        "cp_ii_per_code": pumps["i_i_per_code"],
        "cp_mismatch_p": mismatch,
        "cp_charge_ci_per_code": charges["ci"] / ii,
        "cp_charge_cp_per_code": charge_p / ip,
        "c1": caps["c1"],
        "c2": caps["c2"],
        "c_vcp": caps["vcp_parasitic"],
        "pva_delay_ns": delays["pva"],
        "divider_delay_ns": delays["divider"],
    })
    if pre_tau is not None:
        values["pre_tau_ns"] = pre_tau
    return values


# Model simulation
def compile_model(work, preset, sources=None, top="pll_model"):
    """Compile the model, around the logic unless preset."""
    if sources is None:
        if not preset and not RTL_TOP.is_file():
            raise loop.BenchError(f"missing source {RTL_TOP}")
        logic = [] if preset else sorted(RTL_TOP.parent.glob("*.sv"))
        sources = logic + MODEL_SOURCES
    for source in sources:
        if not source.is_file():
            raise loop.BenchError(f"missing source {source}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise loop.BenchError("iverilog or vvp is not installed")
    image = work / f"{top}{'_preset' if preset else ''}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)]
    if top == "pll_model":
        command[2:2] = ["-P", f"pll_model.PRESET={int(preset)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{image.stem}_compile.log").write_text(output)
    if result.returncode != 0 or not image.is_file():
        raise loop.BenchError(f"iverilog failed: {output.strip()[:2000]}")
    return image


def run_model(work, image, name, params, plusargs, parse=True):
    """Run one model simulation and return its parsed trace, or its output."""
    work = Path(work).resolve()
    trace = work / f"{name}.trace"
    trace.unlink(missing_ok=True)
    arguments = [f"+params={Path(params).resolve()}", f"+trace={trace}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *arguments],
                            capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise loop.BenchError(f"{name}: vvp exited {result.returncode}: {output.strip()[-1500:]}")
    for marker in ("ERROR", "FATAL", "Assertion", "error:"):
        if marker in output:
            raise loop.BenchError(f"{name}: the model reported '{marker}', see {work / name}.log")
    return parse_trace(trace) if parse else output


TRACE_FIELDS = {"ref": 1, "fb": 1, "out": 1, "compare": 1, "enable": 1, "lock": 1, "unlock": 1,
                "timeout": 1, "fb_period": 1, "trim": 5, "gains": 2, "step": 2, "state": 2,
                "ripple": 3, "refloss": 3, "relock": 1, "supply": 2, "oe_fall": 1, "recal": 1,
                "ride": 1, "done": 0}


def parse_trace(path):
    """Read a model trace; an unknown, short or unparsed line, or no end, fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise loop.BenchError(f"cannot read model trace {path}: {error}") from None
    trace = {key: [] for key in TRACE_FIELDS}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in TRACE_FIELDS or len(words) != TRACE_FIELDS[words[0]] + 1:
            raise loop.BenchError(f"{path}:{number}: garbled line '{line}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise loop.BenchError(f"{path}:{number}: garbled line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise loop.BenchError(f"{path}:{number}: non-finite value")
        trace[words[0]].append(values)
    if not lines or trace["done"] != [[]] or lines[-1].strip() != "done":
        raise loop.BenchError(f"{path}: the model run did not finish")
    for key in ("ref", "fb", "out"):
        trace[key] = np.array([value[0] for value in trace[key]])
    return trace


def errors_ns(trace, start):
    """Error of fb at each traced ref edge from start on, in ns, positive when fb is late."""
    ref = trace["ref"][trace["ref"] >= start - 1e-6]
    if ref.size == 0 or trace["fb"].size == 0:
        raise loop.BenchError("the model trace has no ref or fb edges to compare")
    return measure.phase_errors(ref, trace["fb"], T_NS / 2)


# Loop figures
def closed_loop(baseline, errors, step):
    """Closed-loop transfer on a frequency grid, from the error after a reference step.

    errors[0] is the first compare after ref moves step ns earlier; the fb
    shift that follows, over the step, is the loop's step response.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 20:
        raise loop.BenchError(f"step response: only {errors.size} cycles")
    if abs(errors[0] - baseline - step) > 0.2 * abs(step):
        raise loop.BenchError(f"step response: first error {errors[0]:.4f} ns, expected "
                              f"{baseline + step:.4f} ns")
    response = 1 - (errors - baseline) / step
    if abs(response[-10:].mean() - 1) > 0.02:
        raise loop.BenchError(f"step response has not settled: {response[-10:].mean():.3f}")
    impulse = np.diff(np.concatenate([[0.0], response]))
    frequencies = np.logspace(4, math.log10(0.5 / loop.T_REF), 3000)
    phasor = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(impulse.size)) * loop.T_REF)
    return frequencies, phasor @ impulse


def bandwidth_hz(frequencies, transfer):
    """Lowest frequency where the magnitude falls through -3 dB, interpolated in log f."""
    db = 20 * np.log10(np.abs(transfer))
    below = np.nonzero(db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise loop.BenchError("no -3 dB point in the closed-loop response")
    k = below[0]
    w = (db[k - 1] + 3.0103) / (db[k - 1] - db[k])
    low, high = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    return float(10 ** (low + w * (high - low)))


def peaking_db(transfer):
    return max(0.0, float(20 * np.log10(np.max(np.abs(transfer)))))


def tie_pp_ps(edges_ns, period_ns):
    """Peak-to-peak time interval error of edges against an ideal clock of the given period."""
    edges = np.asarray(edges_ns, dtype=float)
    if edges.size < 20:
        raise loop.BenchError(f"TIE: only {edges.size} output edges")
    if np.abs(np.diff(edges) / period_ns - 1).max() > 0.5:
        raise loop.BenchError("TIE: an output edge is missing or extra")
    error = edges - period_ns * np.arange(edges.size)
    return float(error.max() - error.min()) * 1e3


def betas(n, i_p, i_i, k_p, k_i, caps, hold):
    """beta_P and beta_I of the loop equations, with the vcp node beside the held C2."""
    t2 = loop.T_REF ** 2
    beta_p = hold * k_p * i_p * t2 / (n * (caps["c2"] + caps["vcp_parasitic"]))
    beta_i = k_i * i_i * t2 / (n * caps["c1"])
    return beta_p, beta_i


def zero_hz(beta_p, beta_i):
    return beta_i / (2 * math.pi * beta_p * loop.T_REF)


def agreement_pct(model_errors, transistor_errors):
    """Largest cycle-by-cycle gap of two error sequences over the start error, in percent."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    count = min(model_errors.size, transistor_errors.size)
    if count < 10:
        raise loop.BenchError(f"agreement: only {count} common cycles")
    if transistor_errors[0] == 0:
        raise loop.BenchError("agreement: the transistor run starts with no error")
    gap = np.abs(model_errors[:count] - transistor_errors[:count])
    return float(100 * gap.max() / abs(transistor_errors[0]))


def loop_figures(trace, still, n, table, pumps, caps, timing, gains, vdd):
    """Lock time, trimmed codes, step response, zero and supply TIE of one N.

    still is the same run without the step or the ripple; the difference of the
    two error sequences is the loop's own response to the step.
    """
    for run in (trace, still):
        if run["timeout"]:
            raise loop.BenchError(f"N = {n}: no lock within {run['timeout'][0][0] / 1e3:.1f} us")
        if run["unlock"]:
            raise loop.BenchError(f"N = {n}: lock dropped at {run['unlock'][0][0] / 1e3:.3f} us")
        for key in ("enable", "lock", "fb_period", "trim", "step", "state", "ripple"):
            if len(run[key]) != 1:
                raise loop.BenchError(f"N = {n}: {len(run[key])} '{key}' lines in the trace")
    ip, ii, code, dcount, cal_error = (int(value) for value in trace["trim"][0])
    stepped, step = trace["step"][0]
    vci, _ = trace["state"][0]

    # Step response from the difference of the traced errors
    ref = trace["ref"]
    if ref.size != still["ref"].size or ref.size == 0:
        raise loop.BenchError(f"N = {n}: the runs with and without the step trace "
                              f"{ref.size} and {still['ref'].size} reference edges")
    first = int(np.count_nonzero(ref < stepped - 1e-3))
    if first < 10 or np.abs(ref[:first] - still["ref"][:first]).max() > 1e-6:
        raise loop.BenchError(f"N = {n}: the runs with and without the step part before it")
    try:
        moved = errors_ns(trace, ref[0]) - errors_ns(still, ref[0])
    except measure.MeasureError as error:
        raise loop.BenchError(f"N = {n}: {error}") from None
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
        "ip": ip, "ii": ii, "range": code // loop.RANGE_HIGH, "band": code % loop.RANGE_HIGH,
        "dcount": dcount, "cal_error": cal_error, "fb_period_ns": trace["fb_period"][0][0],
        "clamped": not (0.5 <= ip_raw < 2 ** loop.IP_BITS - 0.5
                        and 0.5 <= ii_raw < 2 ** loop.II_BITS - 0.5),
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
        raise loop.BenchError(f"no model result for N = {missing}")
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
def measure_blocks(corner):
    """Every block figure the model needs, decks side by side."""
    half = corner.vdd / 2
    nominal = {"ip": NOMINAL_IP, "ii": NOMINAL_II}
    pumps = loop.pump_currents(corner, NOMINAL_IP, NOMINAL_II)
    caps = loop.filter_caps(corner)
    i_p = NOMINAL_IP * pumps["i_p_per_code"]
    grid, groups = ring_groups(corner)
    with ThreadPoolExecutor(THREADS) as pool:
        jobs = {
            "timing": pool.submit(front_timing, corner, nominal, half, i_p),
            "charges": pool.submit(overlap_charge, corner, nominal, half),
            "divider": pool.submit(divider_deck, corner),
            "limit": pool.submit(pulse_limit, corner),
            "pre_tau": pool.submit(precharge_tau, corner),
            "vhalf": pool.submit(vhalf_transfer, corner),
        }
        measure_table(corner, pool, groups)
        found = {name: job.result() for name, job in jobs.items()}
    found["timing"]["pfd_limit_ns"] = found.pop("limit")
    table = ring_table(corner, grid, groups)
    lock = lock_point(table, loop.N_LOCK * loop.REF_HZ, corner.vdd, band_tolerance())
    caps["c2"], caps["vcp_parasitic"] = vcp_node(corner, lock["band"], lock["vci"])
    pva = [p["pva_delay"] for p in groups[f"band{lock['band']}"][:VCI_POINTS] if p["pva_delay"]]
    if not pva:
        raise loop.BenchError("no pva delay in the lock band")
    delays = {"pva": float(np.median(pva)) * 1e9, "divider": found["divider"] * 1e9}
    return {"table": table, "lock": lock, "pumps": pumps, "caps": caps, "delays": delays, **found}


def report_blocks(blocks):
    table, lock, timing = blocks["table"], blocks["lock"], blocks["timing"]
    middle = VCI_POINTS // 2
    for high in RANGES:
        if high not in table["kp"]:
            continue
        name = "high" if high else "low"
        codes = range(high, high + loop.RANGE_HIGH)
        say(f"{name} range, bands at VDD/2: "
            + ", ".join(f"{table['f'][c][middle] / 1e6:.0f}" for c in codes) + " MHz")
        say(f"{name} range, supply sensitivity: "
            + ", ".join(f"{table['supply'][c]:.3f}" for c in codes))
        say(f"{name} range, relative K_P over vci: "
            + ", ".join(f"{k:.3f}" for k in table["kp"][high]) + " /V")
    say(f"800 MHz: range {lock['band'] // loop.RANGE_HIGH}, band {lock['band'] % loop.RANGE_HIGH}, "
        f"vci {lock['vci']:.4f} V, K_I {lock['k_i'] / 1e6:.0f} MHz/V, "
        f"K_P {lock['k_p'] / 1e6:.0f} MHz/V")
    say(", ".join(f"{key} {value:.4f}" for key, value in timing.items()))
    caps, charges = blocks["caps"], blocks["charges"]
    vhalf = blocks["vhalf"]
    say(f"VDD/2 node from VDD: {vhalf['follow_dc']:.3f} at DC, {vhalf['follow_ripple']:.3f} at "
        f"{RIPPLE_MHZ:.0f} MHz; reset level against VDD: {vhalf['drop_dc']:.3f} at DC, "
        f"{vhalf['drop_ripple']:.3f} at {RIPPLE_MHZ:.0f} MHz, time constant {vhalf['tau_ns']:.1f} ns")
    say(f"C1 {caps['c1'] * 1e12:.2f} pF, C2 {caps['c2'] * 1e12:.3f} pF, "
        f"vcp node {caps['vcp_parasitic'] * 1e12:.3f} pF, precharge tau {blocks['pre_tau']:.1f} ns")
    say(f"overlap charge at ip {charges['codes'][0]}, ii {charges['codes'][1]}: "
        f"C1 {charges['ci'] * 1e15:.3f} fC, vcp {charges['cp'] * 1e15:.3f} fC; "
        f"pva {blocks['delays']['pva']:.3f} ns, divider {blocks['delays']['divider']:.3f} ns")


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
            raise loop.BenchError(f"lead {lead} ns: {len(held)} held steps in the output")
        step = float(held[-2][1])
        ratios[lead] = step * caps["c2"] / (i_p * lead * 1e-9)
    return ratios


def supply_step_mv(vdd):
    """A step of SUPPLY_STEP_MV that stays inside the supply range from the corner's own."""
    if vdd + SUPPLY_STEP_MV / 1e3 <= SUPPLY_RANGE[1] + 1e-9:
        return SUPPLY_STEP_MV
    if vdd - SUPPLY_STEP_MV / 1e3 >= SUPPLY_RANGE[0] - 1e-9:
        return -SUPPLY_STEP_MV
    raise loop.BenchError(f"no {SUPPLY_STEP_MV:.0f} mV step from {vdd} V stays inside the range")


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
            raise loop.BenchError(f"N = {n}: the trace does not give the trim constants")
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
    steps = {n: supply_step(trace, n) for n, trace in step_traces.items()}
    return per_n, ref_losses(loss_traces), supply_steps(steps, blocks["timing"]["pfd_limit_ns"])


def supply_step(trace, n):
    """Largest phase error, oe falls, restarts and missing clkout pulses while the supply
    steps in lock and back."""
    if trace["timeout"] or len(trace["lock"]) != 1:
        raise loop.BenchError(f"supply step, N = {n}: the run did not lock")
    if len(trace["supply"]) != 2:
        raise loop.BenchError(f"supply step, N = {n}: {len(trace['supply'])} 'supply' lines")
    start, step_mv = trace["supply"][0]
    first = int(np.count_nonzero(trace["ref"] < start - 1e-6))
    every = errors_ns(trace, trace["ref"][0])
    errors, settled = every[first:], every[:first]
    if settled.size < 10:
        raise loop.BenchError(f"supply step, N = {n}: only {settled.size} cycles before the step")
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
        raise loop.BenchError(f"clkout: only {edges.size} edges traced")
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
        raise loop.BenchError(f"reference loss {case}: the run did not lock, or did not stop "
                              f"the reference")
    if trace["timeout"] or len(trace["relock"]) != 1:
        raise loop.BenchError(f"reference loss {case}: no relock after the reference returned")
    _, before, after = trace["refloss"][0]
    drift = 100 * abs(after - before) / before
    say(f"reference loss {case} at N = {N_VALUES[-1]}, integral pump x {II_SCALE_TOP}: fb period "
        f"{before:.3f} ns in lock, {after:.3f} ns {REF_STOP_NS / 1e3:.0f} us later ({drift:.2f} %), "
        f"lock again {trace['relock'][0][0] / 1e3:.2f} us after the reference returns")
    return {"drift": drift, "relock": trace["relock"][0][0] / 1e3}


def ref_losses(traces):
    """Reference loss in lock and inside a ride-through; the worst of both is the figure."""
    if len(traces["ride"]["ride"]) != 1:
        raise loop.BenchError("reference loss in a ride-through: lock did not drop before the stop")
    found = {"lock": ref_loss(traces["lock"], "in lock"),
             "ride": ref_loss(traces["ride"], "inside a ride-through")}
    return {"ref_loss_drift_pct": measure.worst([f["drift"] for f in found.values()], "max"),
            "ref_loss_relock_us": measure.worst([f["relock"] for f in found.values()], "max"),
            "ref_loss_lock_drift_pct": found["lock"]["drift"],
            "ref_loss_ride_drift_pct": found["ride"]["drift"]}


def main():
    corner = loop.Corner()
    say(f"corner {corner.name}, {THREADS} threads")
    blocks = measure_blocks(corner)
    report_blocks(blocks)
    params = corner.work / "model_params.txt"
    write_params(params, model_params(corner, blocks["table"], blocks["timing"], blocks["pumps"],
                                      blocks["caps"], blocks["charges"], blocks["delays"],
                                      blocks["vhalf"], blocks["pre_tau"]))
    say(f"parameters in {params}")
    ratios = clip_ratios(corner.work, params, blocks["caps"], blocks["pumps"])
    say("held charge over I_P lead with fb leading: " + ", ".join(
        f"{lead} ns {ratio:.3f}" for lead, ratio in ratios.items()))
    per_n, loss, steps = loop_runs(corner, blocks, params)
    figures = {**summarise(per_n), **loss, **steps}
    vhalf = blocks["vhalf"]
    figures.update({"vhalf_follow_dc": vhalf["follow_dc"], "vhalf_follow_10mhz": vhalf["follow_ripple"],
                    "vhalf_drop_10mhz": vhalf["drop_ripple"], "vhalf_tau_ns": vhalf["tau_ns"]})
    figures["hold_fraction"] = hold_fraction(blocks["timing"])
    figures["supply_sens_max"] = measure.worst([abs(value) for value in blocks["table"]["supply"].values()],
                                               "max")
    for lead, ratio in ratios.items():
        figures[f"clip_ratio_{lead:.1f}ns".replace(".", "p")] = ratio

    # Add the noise budget at the typical corner, where the jitter row applies
    if corner.name == "tt":
        import noise
        figures.update(noise.budget(corner, blocks, per_n[loop.N_LOCK]))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


# Agreement with the transistor settling run
def lock_parameters(corner, ring, caps, pumps, codes):
    """Model parameters for the lock bench's preset run, from its own figures at N = 16.

    The ring is the line through the lock point that the behavioural oscillator of
    the settling run also uses; the detector, pumps and phases are measured here.
    """
    timing = front_timing(corner, codes, ring["vci"], codes["ip"] * pumps["i_p_per_code"])
    timing["pfd_limit_ns"] = pulse_limit(corner)
    charges = overlap_charge(corner, codes, ring["vci"])
    caps = dict(caps)
    caps["c2"], caps["vcp_parasitic"] = vcp_node(corner, ring["band"], ring["vci"])
    span = 0.1
    grid = [ring["vci"] - span, ring["vci"] + span]
    frequencies = [ring["f_hz"] + ring["k_i"] * span, ring["f_hz"] - ring["k_i"] * span]
    high = range_of(ring["band"])
    table = {"grid": grid, "f": {ring["band"]: frequencies},
             "supply": {ring["band"]: ring["supply_sensitivity"]},
             "kp": {high: [ring["k_p"] / f for f in frequencies]}, "kp2": {high: [0.0, 0.0]}}

    # The preset run aims its first compare at the model's own fb, so output delays drop out
    values = model_params(corner, table, timing, pumps, caps, charges, {"pva": 0.0, "divider": 0.0},
                          vhalf_transfer(corner))
    params = corner.work / "model_params_lock.txt"
    write_params(params, values)
    say("lock run parameters: " + ", ".join(f"{key} {value:.4f}" for key, value in timing.items()))
    return params


def lock_agreement(corner, params, ring, codes, transistor_errors):
    """Model errors after the same phase step from the same codes and vci, and their gap."""
    image = compile_model(corner.work, preset=True)
    transistor = np.asarray(transistor_errors, dtype=float) * 1e9
    plusargs = {"n": loop.N_LOCK, "cycles": transistor.size, "band": ring["band"],
                "ip": codes["ip"], "ii": codes["ii"], "vci": f"{ring['vci']:.6f}",
                "error_ns": f"{transistor[0]:.6f}"}
    trace = run_model(corner.work, image, "model_step", params, plusargs)
    if len(trace["compare"]) != 1:
        raise loop.BenchError("the preset model run gave no first compare")
    errors = errors_ns(trace, trace["compare"][0][0])
    return errors, agreement_pct(errors, transistor)


def run():
    loop.run_command(main, "model")


if __name__ == "__main__":
    run()

#!/usr/bin/env python3
"""Strobe DLL under mismatch"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure, spice  # noqa: E402
from benchlib.bench import BenchError, speaker  # noqa: E402
from benchlib.dll_mismatch import (compare_drift_deg, compare_spread_deg, duty_change_pct,  # noqa: E402
                                   extreme, tail_quarter_deg, worst_abs)
from benchlib.dll_runs import lock_run  # noqa: E402

# All three lock runs side by side; in CI the DLL's sign-off runs at the lowest priority, on the
# cores that the loop's sign-off leaves idle
THREADS = 3
BUILT_CORNERS = ("tt",)

# Lock points as (N, band, compares), the bands as the check leaves them at tt (nominal, every N).
# In the nominal runs the last eight compares first hold within half the settling spread after
# 33 compares at N = 8, 54 at N = 16 and 44 at N = 14.
CLOCK_POINTS = ((8, 2, 56), (16, 0, 68))

# Lowest-current lock point, from the nominal band check and lock runs at tt: N = 14, band 0, vctl 0.896 V
LOW_CURRENT_POINT = (14, 0, 64)

# Read the figures over the last cycles, once the last compares hold still. The settled loop
# still wanders: at N = 8 with seed 1 its last eight compares spread 0.5 deg of the strobe and
# their halves' means drift up to 0.26 deg, so both bounds sit above that.
TAIL_CYCLES = 8
TAIL_EDGES = 6
SETTLE_COMPARES = 8
SETTLE_SPREAD_DEG = 1.0
SETTLE_DRIFT_DEG = 0.4

# A loop that settles away from one period has not locked
LINE_TOLERANCE = 0.1


log = speaker("dll_mismatch")


def strobe_edges(corner, name):
    """dqs_in and dqs90 edges of a finished lock run, rising and falling."""
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    edges = {}
    for node in ("dqs_in", "dqs90"):
        for rise in (True, False):
            edges[(node, rise)] = measure.crossings(t, data[f"v({node})"], half, rising=rise)
    return t[-1], edges


def measure_point(corner, point):
    """Lock from the preset at one point and read the strobe once the loop holds still."""
    n, band, compares = point
    name = f"mismatch_n{n}_b{band}"
    run = lock_run(corner, n, band, name=name, compares=compares)
    period = run["period"]

    # Check the loop's own settling before any figure is read
    spread = compare_spread_deg(run["compares"], period, SETTLE_COMPARES)
    drift = compare_drift_deg(run["compares"], period, SETTLE_COMPARES)
    if spread > SETTLE_SPREAD_DEG or abs(drift) > SETTLE_DRIFT_DEG:
        raise BenchError(f"{name}: the last {SETTLE_COMPARES} compares spread {spread:.2f} deg of the strobe "
                         f"and drift {drift:+.2f} deg, against {SETTLE_SPREAD_DEG} and {SETTLE_DRIFT_DEG} "
                         f"allowed, so the loop has not settled in {compares} compares")
    if abs(run["line_delay"] - period) > LINE_TOLERANCE * period:
        raise BenchError(f"{name}: the line settled at {run['line_delay'] * 1e12:.1f} ps against a "
                         f"{period * 1e12:.1f} ps period")

    # Quarter errors and duties over the tail
    end, edges = strobe_edges(corner, name)
    since = end - TAIL_CYCLES * period
    rising = tail_quarter_deg(edges[("dqs_in", True)], edges[("dqs90", True)], period, since, TAIL_EDGES)
    falling = tail_quarter_deg(edges[("dqs_in", False)], edges[("dqs90", False)], period, since, TAIL_EDGES)
    change, duty_in, duty_out = duty_change_pct(edges[("dqs_in", True)], edges[("dqs_in", False)],
                                                edges[("dqs90", True)], edges[("dqs90", False)], since,
                                                TAIL_EDGES)
    result = {"rising": rising, "falling": falling, "duty_change": change}
    log(f"N = {n}, band {band}: vctl {run['vctl_end']:.4f} V, quarter error rising "
        f"{extreme(rising):+.2f} deg, falling {extreme(falling):+.2f} deg, duty {duty_in:.2f} % in, "
        f"{duty_out:.2f} % out ({change:+.2f}), last compares spread {spread:.2f} deg, "
        f"drift {drift:+.2f} deg")
    return result


def main():
    corner = spice.Corner()
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    log(f"corner {corner.name}, seed {seed}, vdd {corner.vdd} V")
    if corner.name not in BUILT_CORNERS:
        raise BenchError(f"the DLL is not built yet at {corner.name}: its benches run at "
                         f"{', '.join(BUILT_CORNERS)} only")

    # Lock at the lowest-current point first, the longest run, then at 400 and 800 MHz
    started = time.monotonic()
    with ThreadPoolExecutor(THREADS) as pool:
        low = pool.submit(measure_point, corner, LOW_CURRENT_POINT)
        clocks = list(pool.map(lambda point: measure_point(corner, point), CLOCK_POINTS))
        low = low.result()
    log(f"{len(CLOCK_POINTS) + 1} lock runs in {time.monotonic() - started:.0f} s")

    # Take the worst over the runs, the duty at 400 and 800 MHz only
    quarter = worst_abs(*(result[edge] for result in (*clocks, low) for edge in ("rising", "falling")))
    duty = worst_abs([result["duty_change"] for result in clocks])
    print(f"quarter_error_deg = {quarter:.3f}")
    print(f"duty_error_pct = {duty:.3f}")


if __name__ == "__main__":
    spice.run_command(main, "dll_mismatch")

"""Strobe DLL mismatch measurements"""

import math

import numpy as np

from benchlib import dll, measure
from benchlib.measure import MeasureError


def edge_times(name, edges):
    """Edge times as an array, finite and rising in order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times out of order")
    return edges


def tail_quarter_deg(in_edges, out_edges, period, since, count):
    """Quarter errors in degrees of the clock for the input edges at or after since.

    Each input edge is paired with the first output edge within a period, and at
    least count pairs must be found.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"quarter: period {period} is not a time")
    in_edges = edge_times("quarter input", in_edges)
    out_edges = edge_times("quarter output", out_edges)
    errors = [error for _, error in dll.quarter_errors_deg(in_edges[in_edges >= since], out_edges, period)]
    if len(errors) < count:
        raise MeasureError(f"quarter: {len(errors)} paired edges after {since:.4e} s, {count} needed")
    return errors


def worst_abs(*groups):
    """Largest magnitude over every group, each of which must hold finite values."""
    if not groups:
        raise MeasureError("worst: no groups")
    values = []
    for group in groups:
        group = [float(value) for value in group]
        if not group:
            raise MeasureError("worst: an empty group")
        values += group
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("worst: non-finite value")
    return max(abs(value) for value in values)


def extreme(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("extreme: no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("extreme: non-finite value")
    return max(values, key=abs)


def duty_pct(rising, falling, since, count):
    """High time over the whole periods that start at rising edges from since on, in percent.

    At least count periods must be found, each with one falling edge inside.
    """
    rising = edge_times("duty rising", rising)
    falling = edge_times("duty falling", falling)
    starts = rising[rising >= since]
    if starts.size < count + 1:
        raise MeasureError(f"duty: {max(starts.size - 1, 0)} whole periods after {since:.4e} s, "
                           f"{count} needed")
    return measure.edge_duty_pct(starts, falling)


def duty_change_pct(in_rising, in_falling, out_rising, out_falling, since, count):
    """Duty of the output less the duty of the input, in percentage points, with both duties."""
    duty_in = duty_pct(in_rising, in_falling, since, count)
    duty_out = duty_pct(out_rising, out_falling, since, count)
    return duty_out - duty_in, duty_in, duty_out


def compare_spread_deg(compares, period, count):
    """Spread of the loop's last count compare errors, as the strobe's share in degrees.

    The slave is a quarter of the line, so a line error e moves dqs90 by e / 4, which is
    90 e / T in degrees of the clock. A loop that still slews spreads its last compares.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"settling: period {period} is not a time")
    compares = sorted(compares)
    if len(compares) < count:
        raise MeasureError(f"settling: {len(compares)} compares, {count} needed")
    errors = [error for _, error in compares[-count:]]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("settling: non-finite compare error")
    return (max(errors) - min(errors)) * 90.0 / period


def compare_drift_deg(compares, period, count):
    """Mean of the later half of the last count compare errors less the earlier half, as the
    strobe's share in degrees.

    A loop that wanders about its lock point drifts less than its spread, while one that
    still slews drifts by about half of it.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"drift: period {period} is not a time")
    if count < 2 or count % 2:
        raise MeasureError(f"drift: {count} compares do not split in halves")
    compares = sorted(compares)
    if len(compares) < count:
        raise MeasureError(f"drift: {len(compares)} compares, {count} needed")
    errors = [error for _, error in compares[-count:]]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("drift: non-finite compare error")
    half = count // 2
    return (sum(errors[half:]) - sum(errors[:half])) / half * 90.0 / period

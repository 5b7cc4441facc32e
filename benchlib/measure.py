"""Waveform measurements"""

import math
import re
import threading

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: time and value differ in length or are too short")
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_hz(t, v, level, skip=0):
    """Mean frequency from the rising crossings after the first skip edges."""
    edges = crossings(t, v, level, rising=True)[skip:]
    if edges.size < 3:
        raise MeasureError(f"frequency: only {edges.size} rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_pct(t, v, level, skip=0):
    """Mean high time over whole periods, in percent, after skipping edges."""
    rise = crossings(t, v, level, rising=True)[skip:]
    fall = crossings(t, v, level, rising=False)
    if rise.size < 3:
        raise MeasureError(f"duty: only {rise.size} rising edges after skipping {skip}")
    return edge_duty_pct(rise, fall)


def edge_duty_pct(rise, fall):
    """High time over the whole periods between the first and last rising edge, in percent.

    Every period must hold exactly one falling edge.
    """
    if rise.size < 2:
        raise MeasureError(f"duty: {rise.size} rising edges, no whole period")
    high = 0.0
    for start, end in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > start) & (fall < end)]
        if falls.size != 1:
            raise MeasureError(f"duty: {falls.size} falling edges in the period at {start:.4e} s")
        high += falls[0] - start
    return 100.0 * high / (rise[-1] - rise[0])


def overlap_min_pct(bands):
    """Smallest overlap of adjacent bands as a share of the faster band's bottom.

    bands holds (f_bottom, f_top) for codes 0 (fastest) to 7 (slowest).
    """
    if len(bands) < 2:
        raise MeasureError("overlap: fewer than two bands")
    for bottom, top in bands:
        if not (math.isfinite(bottom) and math.isfinite(top)) or bottom <= 0 or top <= bottom:
            raise MeasureError(f"overlap: band ({bottom}, {top}) is not a range")
    worst = None
    for (faster_bottom, _), (_, slower_top) in zip(bands[:-1], bands[1:]):
        overlap = 100.0 * (slower_top - faster_bottom) / faster_bottom
        worst = overlap if worst is None else min(worst, overlap)
    return worst


def phase_errors(ref_edges, fb_edges, window):
    """Time error of fb against ref at each reference edge, positive when fb is late.

    Each ref edge is paired with the nearest fb edge within +-window seconds.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase errors: no edges")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > window:
            raise MeasureError(f"phase errors: no fb edge within {window:.3e} s of ref at {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def count_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"mean: window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, t, v)))


def value_at(t, v, when):
    """v at time when, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"value: {when:.3e} s lies outside the run")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def average_power_w(t, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn from vdd."""
    return vdd * mean_over(t, current, start, stop)


def worst(values, pick):
    """The largest (pick='max') or smallest (pick='min') of values, refusing NaN."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError("worst: empty or non-finite values")
    if pick == "max":
        return max(values)
    if pick == "min":
        return min(values)
    raise MeasureError(f"worst: unknown pick '{pick}'")


def outer_reach_pct(mid, low_target, high_target):
    """How far the outer bands at mid control reach past the range, half a step allowed.

    mid holds each band's frequency at mid control, code 0 (fastest) first.
    Returns (high, low) in percent; each is negative when the outer band's
    centre stands more than half its step inside the range.
    """
    if len(mid) < 2 or any(not math.isfinite(f) or f <= 0 for f in mid):
        raise MeasureError("reach: need two or more positive band frequencies")
    if not (mid[0] > mid[1] and mid[-2] > mid[-1]):
        raise MeasureError("reach: bands are not ordered fastest first")
    fast_edge = mid[0] * math.sqrt(mid[0] / mid[1])
    slow_edge = mid[-1] / math.sqrt(mid[-2] / mid[-1])
    return 100.0 * (fast_edge / high_target - 1), 100.0 * (low_target / slow_edge - 1)


def step_max(mid):
    """Largest ratio between bands next to each other in frequency.

    The bands are taken in frequency order, because the gap that the search's
    tolerance must bridge lies between neighbours in frequency. Bands out of
    code order are judged by order_min.
    """
    if len(mid) < 2 or any(not math.isfinite(f) or f <= 0 for f in mid):
        raise MeasureError("step: need two or more positive band frequencies")
    ordered = sorted(mid, reverse=True)
    return max(faster / slower for faster, slower in zip(ordered, ordered[1:]))


def order_min(mid):
    """Smallest ratio of a band to the next code's band, code 0 (fastest) first.

    It is below 1 where a code runs faster than the code before it, which turns
    the band search's binary steps the wrong way.
    """
    if len(mid) < 2 or any(not math.isfinite(f) or f <= 0 for f in mid):
        raise MeasureError("order: need two or more positive band frequencies")
    return min(faster / slower for faster, slower in zip(mid, mid[1:]))


def target_ratio_max(bands, targets):
    """Worst, over the targets, of the ratio from a target to its nearest band.

    A ratio is taken the larger way round, so it is 1 where a band hits its
    target and grows either side.
    """
    bands, targets = list(bands), list(targets)
    if not bands or not targets or any(not math.isfinite(f) or f <= 0 for f in bands + targets):
        raise MeasureError("target: need positive band and target frequencies")
    return max(min(max(f / target, target / f) for f in bands) for target in targets)


def cycles_over(edges, start, length):
    """Oscillator edges in a window of the given length that opens near start.

    The window's ends are moved to half a period after the edge nearest start,
    so an edge near a reference edge is never counted twice or missed.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("cycles: fewer than three oscillator edges")
    inside = edges[(edges >= start) & (edges <= start + length)]
    if inside.size < 2:
        raise MeasureError("cycles: the window holds fewer than two edges")
    period = float(np.median(np.diff(inside)))
    nearest = edges[np.argmin(np.abs(edges - start))]
    opening = nearest + period / 2
    if opening + length > edges[-1]:
        raise MeasureError("cycles: the run ends inside the window")
    return count_between(edges, opening, opening + length)


def accepted_points(text, transient):
    """Time points that one ngspice run accepted, from the 'Accepted timepoints' lines of its log.

    ngspice counts over every analysis since the circuit was loaded, so the last line
    holds the run's total. A run with a transient must have accepted points, and a run
    of only .op or .ac must have accepted none.
    """
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("Accepted timepoints"):
            continue
        found = re.fullmatch(r"Accepted timepoints\s*=\s*(\d+)", line)
        if not found:
            raise MeasureError(f"unparsed statistic: {line!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise MeasureError("the log has no 'Accepted timepoints' line")

    # A reset between two lines would drop the points before it from the total
    if any(later < earlier for earlier, later in zip(counts, counts[1:])):
        raise MeasureError(f"accepted time points went down between lines: {counts}")
    if transient and counts[-1] == 0:
        raise MeasureError("a run with a transient accepted no time points")
    if not transient and counts[-1] != 0:
        raise MeasureError(f"a run without a transient accepted {counts[-1]} time points")
    return counts[-1]


class RunCount:
    """ngspice runs of a bench and the time points that they accepted, counted from any thread."""

    def __init__(self):
        self._lock = threading.Lock()
        self.runs = 0
        self.points = 0

    def add(self, text, transient):
        """Count one run from its log, which must hold its accepted time points."""
        points = accepted_points(text, transient)
        with self._lock:
            self.runs += 1
            self.points += points
        return points

    def lines(self):
        with self._lock:
            return [f"ngspice_runs = {self.runs}", f"accepted_points = {self.points}"]

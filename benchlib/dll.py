"""Strobe DLL measurements"""

import math

import numpy as np

from benchlib.measure import MeasureError

BANDS = 4


def paired_lags(starts, ends, limit):
    """For each start edge, the first end edge at or after it, if it comes within limit."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    lags = []
    for start in starts:
        later = ends[ends >= start]
        if later.size and later[0] - start <= limit:
            lags.append((start, later[0] - start))
    return lags


def compare_errors(d4_edges, ref_edges, period):
    """Signed error of each compare, d4 less its reference edge, in seconds.

    Each reference edge is paired with the nearest d4 edge within one period, so a
    line that is short by e gives -e and one that is long by e gives +e.
    """
    d4_edges = np.asarray(d4_edges, dtype=float)
    if d4_edges.size == 0:
        raise MeasureError("compares: no d4 edges")
    errors = []
    for ref in np.asarray(ref_edges, dtype=float):
        nearest = d4_edges[np.argmin(np.abs(d4_edges - ref))]
        if abs(nearest - ref) < period:
            errors.append((ref, nearest - ref))
    if not errors:
        raise MeasureError("compares: no d4 edge within a period of any reference edge")
    return errors


def quarter_errors_deg(in_edges, out_edges, period):
    """Error of each delayed edge against a quarter period, in degrees of the clock."""
    lags = paired_lags(in_edges, out_edges, period)
    if not lags:
        raise MeasureError("quarter: no output edge within a period of an input edge")
    return [(start, (lag - period / 4) / period * 360.0) for start, lag in lags]


def settled_after(points, bound, start):
    """Time after which every |error| stays within bound, from the (time, error) pairs.

    Raises when the last error lies outside the bound, since the run then ends
    before the loop has settled.
    """
    points = sorted(points)
    if not points:
        raise MeasureError("settling: no points")
    if any(not math.isfinite(error) for _, error in points):
        raise MeasureError("settling: non-finite error")
    if abs(points[-1][1]) > bound:
        raise MeasureError(f"settling: the last error {points[-1][1]:.3g} lies outside {bound:g}")
    settled = start
    for time, error in points:
        if abs(error) > bound:
            settled = time
    return max(settled, start) - start


def band_choice(early, start_band):
    """The band that the logic's check leaves, and the steps it took.

    The check starts in start_band and steps to faster bands (lower codes) until
    early reads high. None is the logic's error: band 0 reached without early.
    """
    if not 0 <= start_band < BANDS:
        raise MeasureError(f"band check: start band {start_band} outside 0 to {BANDS - 1}")
    for band in range(start_band, -1, -1):
        if band not in early:
            raise MeasureError(f"band check: no early reading in band {band}")
        if early[band]:
            return band, start_band - band
    return None, start_band + 1


def early_compare(records, bound):
    """First time at which a compare reads clean while the strobe's quarter error exceeds bound.

    records holds (time, wide, inside, quarter_error_deg) for each compare; a clean compare
    has dwide low and vctl inside its window, so the logic counts it toward dll_lock. None
    when no such compare occurs.
    """
    records = list(records)
    if not records:
        raise MeasureError("early lock: no compares")
    for time, wide, inside, error in sorted(records):
        if not math.isfinite(error):
            raise MeasureError("early lock: non-finite quarter error")
        if not wide and inside and abs(error) > bound:
            return time
    return None


def false_lock(line_delay, period, clean_tail, tolerance=0.1):
    """True when the last compares all read clean on a line delay away from one period.

    clean_tail holds the clean flags of the run's last compares; the loop has then
    settled where the logic would raise dll_lock, on the wrong delay.
    """
    clean_tail = list(clean_tail)
    if not clean_tail:
        raise MeasureError("false lock: no compares at the end of the run")
    if not (math.isfinite(line_delay) and period > 0):
        raise MeasureError("false lock: no line delay or period")
    return all(clean_tail) and abs(line_delay - period) > tolerance * period

"""Strobe DLL mismatch measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import dll_mismatch  # noqa: E402
from benchlib.measure import MeasureError  # noqa: E402

PERIOD = 1.25e-9


def square(duty, cycles=12, delay=0.0, period=PERIOD):
    """Rising and falling edges of a square wave of the given duty, from delay on."""
    rising = delay + np.arange(cycles) * period
    return rising, rising + duty * period


# Quarter errors over the tail
def test_quarter_of_a_late_edge_reads_plus_10_and_an_eighth_minus_45():
    inputs, _ = square(0.5)
    late = dll_mismatch.tail_quarter_deg(inputs, inputs + PERIOD / 4 + PERIOD / 36, PERIOD, 0.0, 10)
    short = dll_mismatch.tail_quarter_deg(inputs, inputs + PERIOD / 8, PERIOD, 0.0, 10)
    assert late == pytest.approx([10.0] * len(late))
    assert short == pytest.approx([-45.0] * len(short))


def test_quarter_reads_only_the_edges_after_since():
    inputs, _ = square(0.5)
    delays = np.where(np.arange(inputs.size) < 6, PERIOD / 4 + PERIOD / 18, PERIOD / 4 - PERIOD / 120)
    errors = dll_mismatch.tail_quarter_deg(inputs, inputs + delays, PERIOD, 6 * PERIOD, 4)
    assert errors == pytest.approx([-3.0] * 6)


def test_quarter_of_falling_inputs_against_rising_outputs_is_far_off():
    # A 40 % strobe delayed by a quarter: its falling edges lie 0.85 T before the next rise
    rising, falling = square(0.4)
    right = dll_mismatch.tail_quarter_deg(falling, falling + PERIOD / 4, PERIOD, 0.0, 10)
    crossed = dll_mismatch.tail_quarter_deg(falling, rising + PERIOD / 4, PERIOD, 0.0, 10)
    assert right == pytest.approx([0.0] * len(right), abs=1e-9)
    assert crossed == pytest.approx([216.0] * len(crossed))


def test_quarter_with_too_few_edges_fails():
    inputs, _ = square(0.5, cycles=4)
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(inputs, inputs + PERIOD / 4, PERIOD, 0.0, 6)


def test_quarter_with_missing_or_garbled_edges_fails():
    inputs, _ = square(0.5)
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(inputs, np.array([]), PERIOD, 0.0, 1)
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(np.array([]), inputs, PERIOD, 0.0, 1)
    garbled = inputs + PERIOD / 4
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(inputs, garbled, PERIOD, 0.0, 1)
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(inputs, inputs[::-1] + PERIOD / 4, PERIOD, 0.0, 1)
    with pytest.raises(MeasureError):
        dll_mismatch.tail_quarter_deg(inputs, inputs + PERIOD / 4, float("nan"), 0.0, 1)


# Worst of several groups
def test_worst_is_the_largest_magnitude_in_either_order():
    assert dll_mismatch.worst_abs([1.0, -3.0], [2.0]) == 3.0
    assert dll_mismatch.worst_abs([2.0], [1.0, -3.0]) == 3.0
    assert dll_mismatch.worst_abs([-2.5], [3.5]) == 3.5
    assert dll_mismatch.worst_abs([3.5], [-2.5]) == 3.5


def test_worst_of_an_empty_or_garbled_group_fails():
    with pytest.raises(MeasureError):
        dll_mismatch.worst_abs([1.0], [])
    with pytest.raises(MeasureError):
        dll_mismatch.worst_abs([1.0], [float("nan")])
    with pytest.raises(MeasureError):
        dll_mismatch.worst_abs()


def test_extreme_keeps_the_sign_in_either_order():
    assert dll_mismatch.extreme([1.0, -3.0, 2.0]) == -3.0
    assert dll_mismatch.extreme([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(MeasureError):
        dll_mismatch.extreme([])
    with pytest.raises(MeasureError):
        dll_mismatch.extreme([1.0, float("nan")])


# Duty from edges
def test_duty_of_a_40_pct_wave_is_40_and_swapped_edges_give_60():
    rising, falling = square(0.4)
    assert dll_mismatch.duty_pct(rising, falling, 0.0, 10) == pytest.approx(40.0)
    assert dll_mismatch.duty_pct(falling, rising, 0.0, 10) == pytest.approx(60.0)


def test_duty_reads_only_the_periods_after_since():
    early_rising, early_falling = square(0.3, cycles=6)
    late_rising, late_falling = square(0.45, cycles=6, delay=6 * PERIOD)
    rising = np.concatenate([early_rising, late_rising])
    falling = np.concatenate([early_falling, late_falling])
    assert dll_mismatch.duty_pct(rising, falling, 6 * PERIOD, 5) == pytest.approx(45.0)


def test_duty_without_one_fall_a_period_fails():
    rising, falling = square(0.5)
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(rising, np.delete(falling, 4), 0.0, 6)
    doubled = np.sort(np.append(falling, falling[4] + PERIOD / 10))
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(rising, doubled, 0.0, 6)


def test_duty_with_missing_or_garbled_edges_fails():
    rising, falling = square(0.5)
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(np.array([]), falling, 0.0, 1)
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(rising, np.array([]), 0.0, 1)
    garbled = falling.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(rising, garbled, 0.0, 1)
    with pytest.raises(MeasureError):
        dll_mismatch.duty_pct(rising, falling, 0.0, rising.size)


def test_duty_change_is_output_less_input_in_either_order():
    in_rising, in_falling = square(0.5)
    out_rising, out_falling = square(0.47, delay=PERIOD / 4)
    change, duty_in, duty_out = dll_mismatch.duty_change_pct(in_rising, in_falling, out_rising,
                                                             out_falling, 0.0, 10)
    assert (change, duty_in, duty_out) == pytest.approx((-3.0, 50.0, 47.0))
    change, duty_in, duty_out = dll_mismatch.duty_change_pct(out_rising, out_falling, in_rising,
                                                             in_falling, 0.0, 10)
    assert (change, duty_in, duty_out) == pytest.approx((3.0, 47.0, 50.0))


# Settling of the loop's compares
def test_compare_spread_takes_the_last_compares_by_time():
    compares = [(3e-9, 12e-12), (1e-9, 40e-12), (4e-9, 11e-12), (2e-9, 10e-12), (5e-9, 14e-12)]
    assert dll_mismatch.compare_spread_deg(compares, PERIOD, 3) == pytest.approx(90 * 3e-12 / PERIOD)
    assert dll_mismatch.compare_spread_deg(compares, PERIOD, 5) == pytest.approx(90 * 30e-12 / PERIOD)


def test_compare_spread_with_too_few_or_garbled_compares_fails():
    with pytest.raises(MeasureError):
        dll_mismatch.compare_spread_deg([(1e-9, 1e-12)], PERIOD, 2)
    with pytest.raises(MeasureError):
        dll_mismatch.compare_spread_deg([(1e-9, 1e-12), (2e-9, float("nan"))], PERIOD, 2)
    with pytest.raises(MeasureError):
        dll_mismatch.compare_spread_deg([(1e-9, 1e-12), (2e-9, 2e-12)], 0.0, 2)


def test_compare_drift_is_the_later_half_less_the_earlier():
    compares = [(5e-9, 14e-12), (1e-9, 40e-12), (4e-9, 11e-12), (2e-9, 10e-12), (3e-9, 12e-12)]
    assert dll_mismatch.compare_drift_deg(compares, PERIOD, 4) == pytest.approx(90 * 1.5e-12 / PERIOD)
    falling = [(time, -error) for time, error in compares]
    assert dll_mismatch.compare_drift_deg(falling, PERIOD, 4) == pytest.approx(-90 * 1.5e-12 / PERIOD)


def test_compare_drift_of_a_slew_is_half_its_spread_and_of_a_wander_less():
    slew = [(k * 1e-9, k * 2e-12) for k in range(8)]
    wander = [(k * 1e-9, (-1) ** k * 5e-12) for k in range(8)]
    assert dll_mismatch.compare_drift_deg(slew, PERIOD, 8) == pytest.approx(90 * 8e-12 / PERIOD)
    assert dll_mismatch.compare_spread_deg(slew, PERIOD, 8) == pytest.approx(90 * 14e-12 / PERIOD)
    assert dll_mismatch.compare_drift_deg(wander, PERIOD, 8) == pytest.approx(0.0, abs=1e-12)


def test_compare_drift_with_too_few_odd_or_garbled_compares_fails():
    compares = [(k * 1e-9, 1e-12) for k in range(4)]
    with pytest.raises(MeasureError):
        dll_mismatch.compare_drift_deg(compares, PERIOD, 6)
    with pytest.raises(MeasureError):
        dll_mismatch.compare_drift_deg(compares, PERIOD, 3)
    with pytest.raises(MeasureError):
        dll_mismatch.compare_drift_deg(compares[:3] + [(4e-9, float("nan"))], PERIOD, 4)
    with pytest.raises(MeasureError):
        dll_mismatch.compare_drift_deg(compares, float("nan"), 4)

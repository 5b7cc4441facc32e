"""Strobe DLL measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import dll  # noqa: E402
from benchlib.measure import MeasureError  # noqa: E402

PERIOD = 1.25e-9


# Compares of d4 against the reference
def test_short_line_reads_negative_and_long_line_positive():
    ref = np.arange(1, 6) * 2 * PERIOD
    short = dll.compare_errors(ref - 40e-12, ref, PERIOD)
    long = dll.compare_errors(ref + 25e-12, ref, PERIOD)
    assert [error for _, error in short] == pytest.approx([-40e-12] * 5)
    assert [error for _, error in long] == pytest.approx([25e-12] * 5)


def test_compare_pairs_the_nearest_d4_edge():
    # A d4 edge half a period early and one 10 ps late: the late one is the pair
    ref = np.array([5e-9])
    errors = dll.compare_errors(np.array([5e-9 - PERIOD / 2, 5e-9 + 10e-12]), ref, PERIOD)
    assert errors[0][1] == pytest.approx(10e-12)


def test_compares_without_edges_fail():
    with pytest.raises(MeasureError):
        dll.compare_errors(np.array([]), np.array([1e-9]), PERIOD)
    with pytest.raises(MeasureError):
        dll.compare_errors(np.array([1e-9]), np.array([10e-9]), PERIOD)


# Quarter error of the strobe
def test_quarter_delay_reads_zero_and_an_eighth_reads_minus_45():
    inputs = np.arange(4) * PERIOD
    assert [error for _, error in dll.quarter_errors_deg(inputs, inputs + PERIOD / 4, PERIOD)] == \
        pytest.approx([0.0] * 4, abs=1e-9)
    assert [error for _, error in dll.quarter_errors_deg(inputs, inputs + PERIOD / 8, PERIOD)] == \
        pytest.approx([-45.0] * 4)


def test_quarter_error_of_a_late_edge_is_positive():
    inputs = np.array([0.0])
    late = dll.quarter_errors_deg(inputs, inputs + PERIOD / 4 + PERIOD / 36, PERIOD)
    assert late[0][1] == pytest.approx(10.0)


def test_quarter_error_without_output_fails():
    with pytest.raises(MeasureError):
        dll.quarter_errors_deg(np.array([0.0]), np.array([]), PERIOD)


# Settling to the bound
def test_settling_time_is_the_last_point_outside():
    points = [(1e-9, 20.0), (2e-9, -8.0), (3e-9, 4.0), (4e-9, -6.0), (5e-9, 1.0), (6e-9, 0.5)]
    assert dll.settled_after(points, 5.0, 0.5e-9) == pytest.approx(3.5e-9)


def test_settling_reads_the_same_in_either_order():
    points = [(1e-9, 20.0), (4e-9, -6.0), (5e-9, 1.0), (2e-9, 3.0)]
    assert dll.settled_after(points, 5.0, 0.0) == dll.settled_after(points[::-1], 5.0, 0.0)


def test_settling_that_ends_outside_fails():
    with pytest.raises(MeasureError):
        dll.settled_after([(1e-9, 1.0), (2e-9, 7.0)], 5.0, 0.0)
    with pytest.raises(MeasureError):
        dll.settled_after([], 5.0, 0.0)
    with pytest.raises(MeasureError):
        dll.settled_after([(1e-9, float("nan"))], 5.0, 0.0)


# The logic's band check
def test_band_check_steps_down_until_early():
    assert dll.band_choice({3: False, 2: False, 1: True, 0: True}, 3) == (1, 2)
    assert dll.band_choice({2: True, 1: True, 0: True}, 2) == (2, 0)


def test_band_check_without_early_is_the_error():
    assert dll.band_choice({1: False, 0: False}, 1) == (None, 2)


def test_band_check_with_a_missing_reading_fails():
    with pytest.raises(MeasureError):
        dll.band_choice({3: False, 1: True}, 3)
    with pytest.raises(MeasureError):
        dll.band_choice({0: True}, 4)


def test_early_compare_finds_the_first_clean_compare_outside_the_bound():
    records = [(1e-9, True, True, 9.0), (2e-9, False, True, 6.0), (3e-9, False, True, 1.0)]
    assert dll.early_compare(records, 5.0) == pytest.approx(2e-9)
    assert dll.early_compare(records[::-1], 5.0) == pytest.approx(2e-9)
    # a wide compare, or vctl outside its window, is not clean
    assert dll.early_compare([(1e-9, True, True, 9.0), (2e-9, False, False, -9.0)], 5.0) is None
    assert dll.early_compare([(1e-9, False, True, -6.0)], 5.0) == pytest.approx(1e-9)
    assert dll.early_compare([(1e-9, False, True, 2.4)], 5.0) is None


def test_early_compare_refuses_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        dll.early_compare([], 5.0)
    with pytest.raises(MeasureError):
        dll.early_compare([(1e-9, False, True, float("nan"))], 5.0)


def test_false_lock_needs_a_clean_tail_away_from_one_period():
    assert dll.false_lock(2 * PERIOD, PERIOD, [True] * 16)
    assert not dll.false_lock(PERIOD * 1.02, PERIOD, [True] * 16)
    assert not dll.false_lock(2 * PERIOD, PERIOD, [True] * 15 + [False])
    assert dll.false_lock(0.5 * PERIOD, PERIOD, [True] * 4)
    with pytest.raises(MeasureError):
        dll.false_lock(PERIOD, PERIOD, [])
    with pytest.raises(MeasureError):
        dll.false_lock(float("nan"), PERIOD, [True])

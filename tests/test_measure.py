"""Measurement known answers"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, duty, cycles, steps=200, delay=0.0):
    t = np.linspace(0.0, cycles / frequency, cycles * steps + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def sine(frequency, cycles, steps=100):
    t = np.linspace(0.0, cycles / frequency, cycles * steps + 1)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)


# Edges
def test_rising_edges_of_a_sine_sit_at_whole_periods():
    t, v = sine(100e6, 5)
    edges = measure.crossings(t, v, 0.9, rising=True)
    assert np.allclose(np.diff(edges), 10e-9, rtol=1e-6)
    assert abs(edges[0] - 10e-9) < 1e-12


def test_falling_edges_are_half_a_period_after_rising():
    t, v = sine(100e6, 5)
    rise = measure.crossings(t, v, 0.9, rising=True)
    fall = measure.crossings(t, v, 0.9, rising=False)
    assert abs(fall[0] - 5e-9) < 1e-12
    assert abs((fall[1] - rise[0]) - 5e-9) < 1e-12


def test_crossings_refuse_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# Frequency and duty
def test_frequency_known_answer():
    t, v = sine(800e6, 20)
    assert measure.frequency_hz(t, v, 0.9, skip=2) == pytest.approx(800e6, rel=1e-6)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(measure.MeasureError):
        measure.frequency_hz(t, np.zeros_like(t), 0.9)


def test_duty_known_answer_and_not_its_complement():
    t, v = square(100e6, 0.30, 10, steps=1000)
    assert measure.duty_pct(t, v, 0.9, skip=1) == pytest.approx(30.0, abs=0.2)


def test_edge_duty_known_answer_both_orders():
    rise = np.arange(6) * 10e-9
    fall = rise + 3e-9
    assert measure.edge_duty_pct(rise, fall) == pytest.approx(30.0)
    assert measure.edge_duty_pct(fall, rise + 10e-9) == pytest.approx(70.0)


def test_edge_duty_refuses_a_missing_or_doubled_fall():
    rise = np.arange(6) * 10e-9
    fall = rise + 3e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_duty_pct(rise, np.delete(fall, 2))
    with pytest.raises(measure.MeasureError):
        measure.edge_duty_pct(rise, np.sort(np.append(fall, 24e-9)))
    with pytest.raises(measure.MeasureError):
        measure.edge_duty_pct(rise[:1], fall)


def test_duty_needs_whole_periods():
    t, v = square(100e6, 0.5, 1, steps=1000)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(t, v, 0.9)


# Band overlap
def test_overlap_known_answer():
    bands = [(600.0, 1000.0), (500.0, 690.0), (400.0, 540.0)]
    assert measure.overlap_min_pct(bands) == pytest.approx(8.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    small_first = [(600.0, 1000.0), (500.0, 606.0), (400.0, 600.0)]
    small_last = [(600.0, 1000.0), (500.0, 700.0), (400.0, 505.0)]
    assert measure.overlap_min_pct(small_first) == pytest.approx(1.0)
    assert measure.overlap_min_pct(small_last) == pytest.approx(1.0)


def test_overlap_gap_is_negative():
    assert measure.overlap_min_pct([(600.0, 1000.0), (400.0, 570.0)]) == pytest.approx(-5.0)


def test_overlap_refuses_a_reversed_band():
    with pytest.raises(measure.MeasureError):
        measure.overlap_min_pct([(600.0, 1000.0), (700.0, 500.0)])


# Phase error and count
def test_phase_error_sign_late_fb_is_positive():
    ref = np.arange(5) * 20e-9
    late = measure.phase_errors(ref, ref + 2e-9, window=10e-9)
    early = measure.phase_errors(ref, ref - 1e-9, window=10e-9)
    assert np.allclose(late, 2e-9)
    assert np.allclose(early, -1e-9)


def test_phase_error_refuses_a_missing_fb_edge():
    ref = np.arange(5) * 20e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, ref[:2] + 1e-9, window=5e-9)


def test_count_between_is_half_open():
    edges = np.arange(10) * 1.0
    assert measure.count_between(edges, 2.0, 5.0) == 3


# Power
def test_power_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, 1e-3, 3e-3)
    assert measure.average_power_w(t, current, 1.8, 60e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-6)
    assert measure.average_power_w(t, current, 1.8, 0.0, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_power_refuses_a_window_outside_the_run():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power_w(t, np.ones_like(t), 1.8, 50e-9, 200e-9)


# Worst of a set
def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0


def test_worst_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


# ngspice wrdata files
def test_read_wrdata_case():
    data = measure.read_wrdata(CASES / "wrdata_two_vectors.txt")
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"][2] == pytest.approx(1.8)


def test_read_wrdata_refuses_a_garbled_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt")


def test_read_wrdata_refuses_a_missing_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt")


# Means and samples
def test_mean_over_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert measure.mean_over(t, t * 1e9, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-6)


def test_value_at_refuses_a_time_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    assert measure.value_at(t, t * 1e9, 2.5e-9) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(t, t * 1e9, 11e-9)


# Reach of the outer bands
def test_outer_reach_known_answer():
    mid = [900.0, 900.0 / 1.21, 400.0 * 1.21, 400.0]
    high, low = measure.outer_reach_pct(mid, 400.0, 800.0)
    assert high == pytest.approx(100 * (900 * 1.1 / 800 - 1))
    assert low == pytest.approx(100 * (400 / (400 / 1.1) - 1))


def test_outer_reach_short_band_is_negative():
    high, low = measure.outer_reach_pct([700.0, 600.0, 500.0, 450.0], 400.0, 800.0)
    assert high < 0 and low < 0


def test_outer_reach_refuses_reversed_bands():
    with pytest.raises(measure.MeasureError):
        measure.outer_reach_pct([400.0, 600.0, 800.0], 400.0, 800.0)


# Band steps and targets
def test_step_max_known_answer():
    assert measure.step_max([900.0, 600.0, 500.0, 450.0]) == pytest.approx(1.5)


def test_step_max_finds_the_largest_step_anywhere():
    assert measure.step_max([600.0, 500.0, 250.0]) == pytest.approx(2.0)
    assert measure.step_max([1000.0, 500.0, 450.0]) == pytest.approx(2.0)


def test_step_max_takes_bands_in_frequency_order():
    assert measure.step_max([450.0, 900.0, 500.0, 600.0]) == pytest.approx(1.5)
    assert measure.step_max([400.0, 600.0]) == pytest.approx(1.5)
    assert measure.step_max([600.0, 400.0]) == pytest.approx(1.5)


def test_order_min_known_answer():
    assert measure.order_min([880.0, 800.0, 640.0, 512.0]) == pytest.approx(1.1)


def test_order_min_finds_a_code_out_of_order_anywhere():
    assert measure.order_min([900.0, 600.0, 750.0, 450.0]) == pytest.approx(0.8)
    assert measure.order_min([900.0, 1125.0, 750.0, 450.0]) == pytest.approx(0.8)


def test_order_min_refuses_missing_bands():
    with pytest.raises(measure.MeasureError):
        measure.order_min([600.0])
    with pytest.raises(measure.MeasureError):
        measure.order_min([600.0, float("inf")])


def test_step_max_refuses_missing_bands():
    with pytest.raises(measure.MeasureError):
        measure.step_max([600.0])
    with pytest.raises(measure.MeasureError):
        measure.step_max([600.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.step_max([600.0, 0.0])


def test_target_ratio_known_answer():
    # 800 lies 800/700 from its nearest band, 400 exactly on one
    assert measure.target_ratio_max([700.0, 400.0], [400.0, 800.0]) == pytest.approx(8 / 7)


def test_target_ratio_either_side_and_either_order():
    assert measure.target_ratio_max([1000.0, 500.0], [400.0, 800.0]) == pytest.approx(1.25)
    assert measure.target_ratio_max([500.0, 1000.0], [800.0, 400.0]) == pytest.approx(1.25)
    assert measure.target_ratio_max([1600.0], [800.0]) == pytest.approx(2.0)
    assert measure.target_ratio_max([400.0], [800.0]) == pytest.approx(2.0)


def test_target_ratio_refuses_empty_or_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.target_ratio_max([], [400.0])
    with pytest.raises(measure.MeasureError):
        measure.target_ratio_max([500.0, -1.0], [400.0])


# Oscillator cycles over reference periods
def test_cycles_over_ten_periods_with_an_edge_on_the_boundary():
    edges = np.arange(400) * 1.25e-9
    assert measure.cycles_over(edges, 20e-9, 200e-9) == 160


def test_cycles_over_a_fast_oscillator_counts_one_more():
    edges = np.arange(400) * (200e-9 / 161)
    assert measure.cycles_over(edges, 20e-9, 200e-9) == 161


def test_cycles_over_refuses_a_short_run():
    edges = np.arange(100) * 1.25e-9
    with pytest.raises(measure.MeasureError):
        measure.cycles_over(edges, 20e-9, 200e-9)


# ngspice statistics
def two_transients():
    return (CASES / "ngspice_two_transients.log").read_text()


def test_accepted_points_cover_both_transients():
    text = two_transients()
    rows = [int(line.split(":")[1]) for line in text.splitlines() if line.startswith("No. of Data Rows")]
    assert rows == [5068, 3044]
    assert measure.accepted_points(text, transient=True) == 5068 + 3044


def test_accepted_points_take_the_last_running_total():
    text = "Accepted timepoints = 5068\nNo. of Data Rows : 3044\nAccepted timepoints = 8112\n"
    assert measure.accepted_points(text, transient=True) == 8112


def test_accepted_points_of_a_run_without_a_transient():
    text = (CASES / "ngspice_op_ac.log").read_text()
    assert measure.accepted_points(text, transient=False) == 0
    with pytest.raises(measure.MeasureError):
        measure.accepted_points(text, transient=True)


def test_accepted_points_refuse_points_where_no_transient_ran():
    with pytest.raises(measure.MeasureError):
        measure.accepted_points(two_transients(), transient=False)


def test_accepted_points_refuse_a_garbled_number():
    for garbled in ("= 81x2", "= 8112.5", "= -8112", "="):
        text = two_transients().replace("= 8112", garbled)
        with pytest.raises(measure.MeasureError):
            measure.accepted_points(text, transient=True)


def test_accepted_points_refuse_a_missing_line():
    text = "\n".join(line for line in two_transients().splitlines()
                     if not line.startswith("Accepted timepoints"))
    with pytest.raises(measure.MeasureError):
        measure.accepted_points(text, transient=True)
    with pytest.raises(measure.MeasureError):
        measure.accepted_points("", transient=False)


def test_accepted_points_refuse_a_total_that_went_down():
    text = "Accepted timepoints = 8112\nAccepted timepoints = 3044\n"
    with pytest.raises(measure.MeasureError):
        measure.accepted_points(text, transient=True)


def test_run_count_sums_runs_from_many_threads():
    count = measure.RunCount()
    logs = ["Accepted timepoints = 100\n", "Accepted timepoints = 250\n"] * 20
    with ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda text: count.add(text, transient=True), logs))
    assert count.lines() == ["ngspice_runs = 40", "accepted_points = 7000"]


def test_run_count_refuses_a_log_without_its_statistic():
    count = measure.RunCount()
    count.add("Accepted timepoints = 0\n", transient=False)
    with pytest.raises(measure.MeasureError):
        count.add("Transient timepoints = 10\n", transient=True)
    assert count.lines() == ["ngspice_runs = 1", "accepted_points = 0"]

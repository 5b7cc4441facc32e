"""Strobe DLL jitter arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import dll_noise  # noqa: E402
from benchlib.measure import MeasureError  # noqa: E402


# Band power
def test_white_density_gives_density_times_band():
    grid = np.logspace(3, 11, 81)
    density = np.full(grid.size, 3e-16)
    assert dll_noise.band_power(grid, density, 1e6, 2e9) == pytest.approx(3e-16 * (2e9 - 1e6), rel=1e-9)


def test_flicker_density_gives_a_logarithm():
    grid = np.logspace(3, 9, 31)
    density = 2e-10 / grid
    exact = 2e-10 * math.log(1e8 / 1e4)
    assert dll_noise.band_power(grid, density, 1e4, 1e8) == pytest.approx(exact, rel=1e-9)


def test_single_pole_gives_its_noise_bandwidth():
    grid = np.logspace(3, 12, 181)
    pole = 1e8
    density = 1e-15 / (1 + (grid / pole) ** 2)
    exact = 1e-15 * pole * (math.atan(1e12 / pole) - math.atan(1e3 / pole))
    assert dll_noise.band_power(grid, density, 1e3, 1e12) == pytest.approx(exact, rel=2e-3)


def test_band_edges_between_table_points():
    grid = np.array([1e3, 1e5, 1e7])
    density = np.full(3, 1.0)
    assert dll_noise.band_power(grid, density, 2e3, 5e6) == pytest.approx(5e6 - 2e3, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e2, 1e6), (1e4, 1e12), (1e6, 1e6), (1e7, 1e6), (math.nan, 1e6)])
def test_a_band_outside_the_table_or_empty_fails(low, high):
    grid = np.logspace(3, 9, 31)
    with pytest.raises(MeasureError):
        dll_noise.band_power(grid, np.ones(grid.size), low, high)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-20, 0.0])
def test_a_bad_density_fails(bad):
    grid = np.logspace(3, 9, 31)
    density = np.full(grid.size, 1e-20)
    density[5] = bad
    with pytest.raises(MeasureError):
        dll_noise.band_power(grid, density, 1e3, 1e9)


@pytest.mark.parametrize("grid", [np.logspace(9, 3, 31), np.array([1e3, 1e4, 1e4, 1e5]),
                                  np.array([1e3, math.nan, 1e5])])
def test_frequencies_that_do_not_rise_fail(grid):
    with pytest.raises(MeasureError):
        dll_noise.band_power(grid, np.ones(grid.size), 1e3, 1e4)


@pytest.mark.parametrize("grid, density", [([], []), ([1e3], [1.0]), ([1e3, 1e4], [1.0])])
def test_an_empty_or_short_table_fails(grid, density):
    with pytest.raises(MeasureError):
        dll_noise.band_power(grid, density, 1e3, 1e4)


# Crossing jitter
def test_jitter_is_sigma_over_slew():
    # 4 mV rms at 20 mV/ps is 0.2 ps
    assert dll_noise.edge_jitter(16e-6, 2e10) == pytest.approx(0.2e-12, rel=1e-12)
    assert dll_noise.edge_jitter(16e-6, -2e10) == pytest.approx(0.2e-12, rel=1e-12)
    assert dll_noise.edge_jitter(64e-6, 2e10) == pytest.approx(0.4e-12, rel=1e-12)


@pytest.mark.parametrize("variance, slew", [(1e-6, 0.0), (1e-6, math.nan), (math.nan, 1e10),
                                            (-1e-6, 1e10), (1e-6, math.inf)])
def test_jitter_without_a_slew_or_variance_fails(variance, slew):
    with pytest.raises(MeasureError):
        dll_noise.edge_jitter(variance, slew)


def test_node_bandwidth_of_a_single_pole():
    # A pole of tau crosses vdd/2 at vdd / (2 tau)
    tau = 20e-12
    slew = 1.8 / (2 * tau)
    assert dll_noise.node_bandwidth(slew, 1.8) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-12)
    assert dll_noise.node_bandwidth(-slew, 1.8) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-12)


@pytest.mark.parametrize("slew, vdd", [(0.0, 1.8), (math.nan, 1.8), (1e10, 0.0)])
def test_node_bandwidth_without_a_slew_fails(slew, vdd):
    with pytest.raises(MeasureError):
        dll_noise.node_bandwidth(slew, vdd)


# Shares
def test_root_sum_square():
    assert dll_noise.root_sum_square([0.3, 0.4]) == pytest.approx(0.5, rel=1e-12)
    assert dll_noise.root_sum_square([0.4, 0.3]) == pytest.approx(0.5, rel=1e-12)
    assert dll_noise.root_sum_square([0.5, 0.0, 1.2]) == pytest.approx(1.3, rel=1e-12)


@pytest.mark.parametrize("shares", [[], [0.1, math.nan], [0.1, -0.2], [math.inf]])
def test_root_sum_square_of_bad_shares_fails(shares):
    with pytest.raises(MeasureError):
        dll_noise.root_sum_square(shares)


def test_worst_edge_in_both_orders():
    assert dll_noise.worst_edge({"rise": 0.6, "fall": 0.5}) == "rise"
    assert dll_noise.worst_edge({"rise": 0.5, "fall": 0.6}) == "fall"


@pytest.mark.parametrize("totals", [{"rise": 0.5}, {"rise": 0.5, "fall": math.nan}, {}])
def test_worst_edge_without_both_edges_fails(totals):
    with pytest.raises(MeasureError):
        dll_noise.worst_edge(totals)


# Control
def test_sensitivity_is_a_central_difference_with_its_sign():
    # 290 ps at -5 mV and 300 ps at +5 mV is +1 ps/mV
    assert dll_noise.sensitivity(290e-12, 300e-12, 5e-3) == pytest.approx(1e-9, rel=1e-9)
    assert dll_noise.sensitivity(300e-12, 290e-12, 5e-3) == pytest.approx(-1e-9, rel=1e-9)


@pytest.mark.parametrize("minus, plus, step", [(math.nan, 1e-10, 5e-3), (1e-10, 1e-10, 0.0)])
def test_sensitivity_without_delays_fails(minus, plus, step):
    with pytest.raises(MeasureError):
        dll_noise.sensitivity(minus, plus, step)


def test_loop_bandwidth():
    # 0.07 per compare, a compare every 2.5 ns
    assert dll_noise.loop_bandwidth(1.25e-9) == pytest.approx(0.07 / (2 * math.pi * 2.5e-9), rel=1e-12)
    with pytest.raises(MeasureError):
        dll_noise.loop_bandwidth(0.0)


def test_high_pass_halves_at_its_corner():
    shares = dll_noise.high_pass(np.array([1e4, 4e6, 4e8]), 4e6)
    assert shares[0] == pytest.approx(1e4 ** 2 / (1e4 ** 2 + 4e6 ** 2), rel=1e-12)
    assert shares[1] == pytest.approx(0.5, rel=1e-12)
    assert shares[2] == pytest.approx(1 / (1 + 1e-4), rel=1e-12)


def test_white_pump_current_gives_a_bounded_delay():
    # White current i^2 into C, pulled back at w_L: the variance is K^2 i^2 / (4 C^2 w_L)
    grid = np.logspace(0, 13, 261)
    current, capacitance, slope, corner = 1e-24, 1e-12, -3e-10, 4e6
    density = dll_noise.pump_delay_density(grid, np.full(grid.size, current), capacitance, slope, corner)
    exact = slope ** 2 * current / (4 * capacitance ** 2 * 2 * math.pi * corner)
    assert dll_noise.band_power(grid, density, 1.0, 1e13) == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("capacitance, corner", [(0.0, 4e6), (1e-12, 0.0), (math.nan, 4e6)])
def test_pump_density_without_a_capacitance_or_loop_fails(capacitance, corner):
    grid = np.logspace(3, 9, 31)
    with pytest.raises(MeasureError):
        dll_noise.pump_delay_density(grid, np.ones(grid.size), capacitance, 1e-10, corner)


# Waveforms
def ramp(rising):
    t = np.linspace(0, 100e-12, 101)
    v = 1.8 * t / 100e-12
    return t, (v if rising else 1.8 - v)


def test_slew_at_a_crossing_keeps_its_sign():
    t, v = ramp(True)
    assert dll_noise.crossing_slew(t, v, 0.9, True, 0.0) == pytest.approx(1.8e10, rel=1e-9)
    t, v = ramp(False)
    assert dll_noise.crossing_slew(t, v, 0.9, False, 0.0) == pytest.approx(-1.8e10, rel=1e-9)


def test_slew_without_a_crossing_fails():
    t, v = ramp(True)
    with pytest.raises(MeasureError):
        dll_noise.crossing_slew(t, v, 0.9, False, 0.0)
    with pytest.raises(MeasureError):
        dll_noise.crossing_slew(t, v, 0.9, True, 80e-12)


def test_edge_delay_from_input_to_output():
    t = np.linspace(0, 1e-9, 1001)
    start = np.where(t > 200e-12, 1.8, 0.0)
    end = np.where(t > 500e-12, 1.8, 0.0)
    assert dll_noise.edge_delay(t, start, end, 0.9, True, 0.0) == pytest.approx(300e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        dll_noise.edge_delay(t, start, end, 0.9, False, 0.0)
    with pytest.raises(MeasureError):
        dll_noise.edge_delay(t, end, start, 0.9, True, 0.0)

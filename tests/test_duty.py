"""Duty bench arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty  # noqa: E402
from benchlib import measure  # noqa: E402


# Probe rerun length
def test_probe_rerun_holds_the_edges_in_its_last_two_thirds():
    # 10 ns period, six edges with the margin in the last two thirds
    length = duty.probe_run_ns(np.array([4e-9, 14e-9, 24e-9]), 30.0, 6)
    assert length == pytest.approx(1.5 * duty.RUN_MARGIN * 6 * 10)
    assert 100 < length < 125


def test_probe_rerun_follows_the_period():
    fast = duty.probe_run_ns(np.array([2e-9, 7e-9, 12e-9, 17e-9]), 20.0, 6)
    slow = duty.probe_run_ns(np.array([2e-9, 12e-9, 22e-9]), 30.0, 6)
    assert slow == pytest.approx(2 * fast)


def test_probe_rerun_grows_at_least_by_the_growth_factor():
    edges = np.arange(1, 30) * 1e-9
    assert duty.probe_run_ns(edges, 30.0, 6) == pytest.approx(duty.RUN_GROWTH * 30.0)


def test_probe_rerun_without_a_period_is_blind():
    assert duty.probe_run_ns(np.array([]), 30.0, 6) == pytest.approx(duty.RUN_BLIND * 30.0)
    assert duty.probe_run_ns(np.array([12e-9]), 30.0, 6) == pytest.approx(duty.RUN_BLIND * 30.0)


@pytest.mark.parametrize("edges, stop_ns, needed", [
    ([14e-9, 4e-9, 24e-9], 30.0, 6),
    ([4e-9, 4e-9], 30.0, 6),
    ([4e-9, float("inf")], 30.0, 6),
    ([4e-9, 34e-9], 30.0, 6),
    ([-2e-9, 4e-9], 30.0, 6),
    ([4e-9, 14e-9], -30.0, 6),
    ([4e-9, 14e-9], 30.0, 0),
    ([[4e-9, 14e-9]], 30.0, 6),
])
def test_probe_rerun_of_garbled_edges_fails(edges, stop_ns, needed):
    with pytest.raises(measure.MeasureError):
        duty.probe_run_ns(np.array(edges), stop_ns, needed)


# Control pins
def test_band_bits_most_significant_first():
    assert list(duty.control_bits({"band": 1}).items()) == [("range", 0), ("band2", 0), ("band1", 0),
                                                             ("band0", 1)]
    assert list(duty.control_bits({"band": 6}).items()) == [("range", 0), ("band2", 1), ("band1", 1),
                                                             ("band0", 0)]
    assert list(duty.control_bits({"band": 9}).items()) == [("range", 1), ("band2", 0), ("band1", 0),
                                                             ("band0", 1)]


def test_point_without_a_band_fails():
    with pytest.raises(KeyError):
        duty.control_bits({})

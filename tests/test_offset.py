"""Standing-error bench arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset  # noqa: E402
from benchlib import design, front, measure  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402

PERIOD = design.T_REF


def pump_current(cycles, up, dn, current=10e-6, start=3e-9, step=5e-12):
    """Reference edges and the current into C1 for UP and DN pulses each period."""
    t = np.arange(0.0, cycles * PERIOD, step)
    phase = t % PERIOD
    into = np.where((phase >= start) & (phase < start + dn), current, 0.0)
    out = np.where((phase >= start) & (phase < start + up), current, 0.0)
    return t, into - out, np.arange(1, cycles) * PERIOD


# Charge per period
def test_longer_dn_puts_charge_on_c1():
    t, i, ref = pump_current(10, up=0.4e-9, dn=0.5e-9)
    charge = front.charge_per_cycle({"time": t, "i(vvci)": i}, ref)
    assert charge == pytest.approx(1e-15, rel=0.02)


def test_longer_up_takes_charge_off_c1():
    t, i, ref = pump_current(10, up=0.7e-9, dn=0.5e-9)
    charge = front.charge_per_cycle({"time": t, "i(vvci)": i}, ref)
    assert charge == pytest.approx(-2e-15, rel=0.02)


def test_charge_needs_whole_periods():
    t, i, ref = pump_current(5, up=0.5e-9, dn=0.5e-9)
    with pytest.raises(measure.MeasureError):
        front.charge_per_cycle({"time": t, "i(vvci)": i}, ref[:4])


# Zero of the charge
def test_standing_error_of_a_linear_pump():
    # 1.5 fC toward DN at zero error and 15 uA of UP per second of late fb
    def run(error):
        return {"error": error, "charge": 1.5e-15 - 15e-6 * error}
    standing, slope = offset.standing_error(run(-10e-12), run(90e-12))
    assert standing == pytest.approx(100e-12, rel=1e-6)
    assert slope == pytest.approx(-15e-6, rel=1e-6)


def test_standing_error_in_either_order():
    def run(error):
        return {"error": error, "charge": -0.6e-15 - 12e-6 * error}
    one = offset.standing_error(run(0.0), run(80e-12))[0]
    other = offset.standing_error(run(80e-12), run(0.0))[0]
    assert one == pytest.approx(-50e-12, rel=1e-6)
    assert other == pytest.approx(one, rel=1e-6)


def test_charge_rising_with_late_fb_fails():
    with pytest.raises(BenchError):
        offset.standing_error({"error": 0.0, "charge": 0.0}, {"error": 1e-10, "charge": 1e-15})


def test_equal_errors_fail():
    with pytest.raises(BenchError):
        offset.standing_error({"error": 5e-11, "charge": 0.0}, {"error": 5e-11, "charge": 1e-15})


# Pulse widths
def test_pulse_width_of_a_known_train():
    t = np.arange(0.0, 5 * PERIOD, 2e-12)
    v = np.where((t % PERIOD >= 2e-9) & (t % PERIOD < 2.55e-9), 1.8, 0.0)
    assert offset.pulse_widths({"time": t, "v(up)": v}, "v(up)", 0.9, 0.0) == \
        pytest.approx(0.55e-9, abs=5e-12)


def test_missing_pulses_fail():
    t = np.arange(0.0, 5 * PERIOD, 2e-12)
    with pytest.raises(measure.MeasureError):
        offset.pulse_widths({"time": t, "v(up)": np.zeros_like(t)}, "v(up)", 0.9, 0.0)

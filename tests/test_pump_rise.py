"""Pump current after the bias enable"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import blocks  # noqa: E402
from benchlib.bench import ROOT, BenchError  # noqa: E402
from benchlib.design import T_REF  # noqa: E402
from benchlib.model import compile_model, gain_step_times, run_model, write_params  # noqa: E402

SETTLED_A = 12e-6


def pulse_run(pulses, stop, step=0.5e-9):
    """Held-node currents of rectangular pulses: (node, start, width, current) each."""
    time = np.arange(0.0, stop, step)
    data = {"time": time, "i(vvcp)": np.zeros_like(time), "i(vvci)": np.zeros_like(time)}
    for node, start, width, current in pulses:
        data[node][(time >= start) & (time < start + width)] += current
    return data


def rise_run(dn_share, up_share, stop_offset=0.0):
    """The rise deck's pulses, each side's share a function of time from the enable; the
    proportional pump carries two thirds of each pulse and the integral pump one third."""
    pulses = []
    for side, offset, sign, share in (("dn", 0.0, 1, dn_share), ("up", blocks.RISE_STEP / 2, -1,
                                                                  up_share)):
        for k in range(blocks.RISE_POINTS):
            start = blocks.RISE_ON + offset + k * blocks.RISE_STEP
            for shift, factor in ((0.0, share(k * blocks.RISE_STEP)), (blocks.RISE_SETTLED, 1.0)):
                current = sign * SETTLED_A * factor
                pulses += [("i(vvcp)", start + shift, blocks.RISE_PULSE, current * 2 / 3),
                           ("i(vvci)", start + shift, blocks.RISE_PULSE, current / 3)]
    return pulse_run(pulses, blocks.RISE_ON + blocks.RISE_SETTLED + 4.2e-6 + stop_offset)


def slow_dn(t):
    return 0.5 if t < 2e-6 else 1.0


def overshooting_up(t):
    return 2.0 if t < 1e-6 else 1.0


# Rise table
def test_rise_table_gives_each_side_its_own_share():
    table = blocks.rise_table(rise_run(slow_dn, overshooting_up))
    assert table["step_ns"] == pytest.approx(100.0)
    assert len(table["dn"]) == len(table["up"]) == blocks.RISE_POINTS
    assert table["dn"][5] == pytest.approx(0.5, abs=1e-3)
    assert table["dn"][30] == pytest.approx(1.0, abs=1e-3)
    assert table["up"][3] == pytest.approx(2.0, abs=1e-3)
    assert table["up"][20] == pytest.approx(1.0, abs=1e-3)


def test_settle_time_takes_the_last_point_outside_the_span():
    # A grid point reads the pulses on both sides of it, so 2 us still lies outside for dn
    table = blocks.rise_table(rise_run(slow_dn, overshooting_up))
    assert blocks.settle_time_ns(table, "dn") == pytest.approx(2100.0)
    assert blocks.settle_time_ns(table, "up") == pytest.approx(1100.0)


def test_rise_table_with_a_swapped_sign_fails():
    data = rise_run(slow_dn, overshooting_up)
    data["i(vvcp)"] = -data["i(vvcp)"]
    data["i(vvci)"] = -data["i(vvci)"]
    with pytest.raises(BenchError):
        blocks.rise_table(data)


def test_rise_table_that_has_not_settled_fails():
    with pytest.raises(BenchError):
        blocks.rise_table(rise_run(lambda t: 0.9, overshooting_up))


def test_rise_table_without_the_integral_pump_fails():
    data = rise_run(slow_dn, overshooting_up)
    del data["i(vvci)"]
    with pytest.raises(BenchError):
        blocks.rise_table(data)


# Gain steps
FIRST, SECOND, SHIFT = 1.4e-6, 2.3e-6, blocks.RISE_SETTLED


def step_run(dn_share, up_share):
    return pulse_run([("i(vvcp)", FIRST, T_REF, 13e-6 * dn_share),
                      ("i(vvcp)", SECOND, T_REF, -13e-6 * up_share),
                      ("i(vvcp)", FIRST + SHIFT, T_REF, 13e-6),
                      ("i(vvcp)", SECOND + SHIFT, T_REF, -13e-6)], SECOND + SHIFT + 100e-9)


def test_step_shares_of_a_slow_dn_side():
    shares = blocks.step_shares(step_run(0.6, 1.0), FIRST, SECOND, SHIFT)
    assert shares["dn"] == pytest.approx(0.6, abs=1e-3)
    assert shares["up"] == pytest.approx(1.0, abs=1e-3)
    assert shares["delta"] == pytest.approx(0.8, abs=1e-3)
    assert shares["error_pct"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("dn, up", [(0.97, 1.1), (1.1, 0.97)])
def test_step_error_is_the_worse_side_in_either_order(dn, up):
    shares = blocks.step_shares(step_run(dn, up), FIRST, SECOND, SHIFT)
    assert shares["error_pct"] == pytest.approx(10.0, abs=0.1)


def test_step_shares_with_the_steps_swapped_fail():
    data = step_run(1.0, 1.0)
    with pytest.raises(BenchError):
        blocks.step_shares(data, SECOND, FIRST, SHIFT)


def test_step_shares_without_the_current_fail():
    data = step_run(1.0, 1.0)
    del data["i(vvcp)"]
    with pytest.raises(BenchError):
        blocks.step_shares(data, FIRST, SECOND, SHIFT)


# Gain step times from the model's traces
def trace_of(*steps):
    return {"gain_step": [list(step) for step in steps]}


def test_gain_step_times_take_the_earliest_calibration_in_either_order():
    early = trace_of((0, 1300.0, 40.0), (1, 2200.0, 940.0))
    late = trace_of((0, 1540.0, 40.0), (1, 2440.0, 940.0))
    for traces in ([early, late], [late, early]):
        assert gain_step_times(traces) == {"dn_ns": 1300.0, "up_ns": 2200.0, "code_ns": 40.0}


def test_gain_step_times_need_both_steps_of_each_run():
    with pytest.raises(BenchError):
        gain_step_times([trace_of((0, 1300.0, 40.0))])
    with pytest.raises(BenchError):
        gain_step_times([trace_of()])
    with pytest.raises(BenchError):
        gain_step_times([])


def test_gain_step_times_refuse_a_code_change_between_the_steps():
    with pytest.raises(BenchError):
        gain_step_times([trace_of((0, 1300.0, 40.0), (1, 2200.0, 80.0))])


# Pump model after the enable
RISE_PARAMS = {"cp_ip_per_code": 1e-6, "cp_ii_per_code": 1e-6, "cp_mismatch_p": 0.0,
               "cp_charge_ci_per_code": 0.0, "cp_charge_cp_per_code": 0.0, "cp_delay_ns": 1.0,
               "cp_rise_step_ns": 100.0, "cp_rise_points": 3, "cp_rise_dn_0": 0.0,
               "cp_rise_dn_1": 0.5, "cp_rise_dn_2": 0.9, "cp_rise_up_0": 0.0, "cp_rise_up_1": 2.0,
               "cp_rise_up_2": 1.0}


def pump_currents_after(tmp_path, params, enable_ns):
    """Proportional current of cal_dn 150 ns and cal_up 151 ns after an enable at enable_ns, and
    of both again 150 ns later, at code 10."""
    write_params(tmp_path / "pumps.txt", params)
    source = tmp_path / "probe.sv"
    source.write_text(
        "`timescale 1ns/1fs\nmodule probe;\n  import model_params::*;\n"
        "  logic up = 0, dn = 0, cal_up = 0, cal_dn = 0, en_bias = 0, kick;\n"
        "  logic [6:0] ip = 7'd10;\n  logic [5:0] ii = 6'd10;\n"
        "  real i_ci, i_cp, kick_ci, kick_cp;\n  string path;\n"
        "  cp_model pumps (.up, .dn, .cal_up, .cal_dn, .en_bias, .ip, .ii, .i_ci, .i_cp, .kick,\n"
        "                  .kick_ci, .kick_cp);\n"
        "  initial begin\n    void'($value$plusargs(\"params=%s\", path));\n    load(path);\n"
        f"    #({enable_ns}) en_bias = 1;\n"
        "    #150 cal_dn = 1;\n    #1 $display(\"dn %.9e\", i_cp);\n"
        "    cal_dn = 0;\n    cal_up = 1;\n    #1 $display(\"up %.9e\", i_cp);\n"
        "    cal_up = 0;\n    #148 cal_dn = 1;\n    #1 $display(\"dn %.9e\", i_cp);\n"
        "    cal_dn = 0;\n    cal_up = 1;\n    #1 $display(\"up %.9e\", i_cp);\n"
        "    $finish;\n  end\nendmodule\n")
    sources = [ROOT / "model" / "params.sv", ROOT / "model" / "cp.sv", source]
    image = compile_model(tmp_path, True, sources, top="probe")
    output = run_model(tmp_path, image, "probe", tmp_path / "pumps.txt", {}, parse=False)
    return [(line.split()[0], float(line.split()[1])) for line in output.splitlines()
            if line.startswith(("dn ", "up "))]


def test_pump_model_follows_each_side_of_the_rise(tmp_path):
    # 150 and 151 ns after the enable: dn 0.5 + 0.5 x 0.4, up 2.0 - 0.51 x 1.0 of 10 uA
    found = pump_currents_after(tmp_path, RISE_PARAMS, 10.0)
    assert found[0] == ("dn", pytest.approx(10e-6 * (0.5 + 0.5 * 0.4), rel=1e-6))
    assert found[1] == ("up", pytest.approx(-10e-6 * (2.0 - 0.51 * 1.0), rel=1e-6))
    assert found[2] == ("dn", pytest.approx(10e-6, rel=1e-9))
    assert found[3] == ("up", pytest.approx(-10e-6, rel=1e-9))


def test_pump_model_enabled_from_the_start_is_settled(tmp_path):
    found = pump_currents_after(tmp_path, RISE_PARAMS, 0.0)
    assert [current for _, current in found] == pytest.approx([10e-6, -10e-6] * 2, rel=1e-9)


def test_pump_model_without_a_rise_table_stops(tmp_path):
    params = {key: value for key, value in RISE_PARAMS.items() if not key.startswith("cp_rise")}
    with pytest.raises(BenchError):
        pump_currents_after(tmp_path, params, 10.0)

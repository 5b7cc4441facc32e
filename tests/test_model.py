"""Model bench arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T_NS = 20.0


def linear_loop(beta_p, beta_i, start, cycles=200):
    """e_{k+1} = e_k - beta_P e_k - beta_I sum_{j<=k} e_j, from e_0 = start."""
    errors = np.zeros(cycles)
    errors[0] = start
    total = 0.0
    for k in range(cycles - 1):
        total += errors[k]
        errors[k + 1] = errors[k] - beta_p * errors[k] - beta_i * total
    return errors


def response(beta_p, beta_i, step=0.25, baseline=0.01):
    errors = baseline + linear_loop(beta_p, beta_i, step)
    frequencies, transfer = model.closed_loop(baseline, errors, step)
    return model.bandwidth_hz(frequencies, transfer), model.peaking_db(transfer)


# Closed-loop figures against the discrete loop of the design point
def test_design_point_bandwidth_peaking_and_zero():
    bandwidth, peaking = response(0.30, 0.015)
    assert 3.3e6 < bandwidth < 3.6e6
    assert 0.85 < peaking < 1.1
    assert model.zero_hz(0.30, 0.015) == pytest.approx(0.398e6, rel=0.01)


def test_bandwidth_follows_beta_p():
    low, _ = response(0.15, 0.0075)
    high, _ = response(0.60, 0.03)
    assert low < 2.2e6
    assert high > 6.0e6


def test_peaking_grows_with_the_integral_path():
    _, peaking = response(0.30, 0.06)
    assert peaking > 2.5


def test_step_of_the_wrong_sign_fails():
    errors = 0.01 + linear_loop(0.30, 0.015, 0.25)
    with pytest.raises(loop.BenchError):
        model.closed_loop(0.01, errors, -0.25)


def test_unsettled_response_fails():
    errors = 0.01 + linear_loop(0.30, 0.015, 0.25, cycles=25)
    with pytest.raises(loop.BenchError):
        model.closed_loop(0.01, errors, 0.25)


# Trace files
def loop_trace(path, beta_p=0.30, beta_i=0.015, step=0.25, baseline=0.01, n=16):
    """A model trace whose fb follows the linear loop after ref steps earlier."""
    before = 20
    errors = np.concatenate([np.full(before, baseline),
                             baseline + linear_loop(beta_p, beta_i, step, 160)])
    ref = 10000.0 + T_NS * np.arange(errors.size)
    ref[before:] -= step
    lines = ["enable 1000.000000", "lock 7500.000000", f"trim 40 30 1 22 0", "gains 178 78"]
    for time, error in zip(ref, errors):
        lines += [f"ref {time:.6f}", f"fb {time + error:.6f}"]
    lines.insert(4 + 2 * before, f"step {ref[before]:.6f} {step:.6f}")
    lines += ["state 0.900000 0.900000", "ripple 14000.000000 20.000 10.000"]
    period = 1.25
    lines += [f"out {20000 + k * period:.6f}" for k in range(400)]
    lines.append("done")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_round_trip_gives_the_loop(tmp_path):
    trace = model.parse_trace(loop_trace(tmp_path / "loop.trace"))
    stepped, step = trace["step"][0]
    errors = model.errors_ns(trace, trace["ref"][0])
    ref = trace["ref"]
    before, after = errors[ref < stepped - 1e-3], errors[ref >= stepped - 1e-3]
    assert before.size == 20
    frequencies, transfer = model.closed_loop(before.mean(), after, step)
    assert 3.3e6 < model.bandwidth_hz(frequencies, transfer) < 3.6e6


@pytest.mark.parametrize("name", ["model_trace_garbled.txt", "model_trace_unfinished.txt",
                                  "model_trace_unknown.txt", "no_such_trace.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(loop.BenchError):
        model.parse_trace(CASES / name)


# Supply TIE
def test_tie_of_a_phase_modulated_clock():
    period, amplitude = 1.25, 0.030
    k = np.arange(800)
    edges = k * period + amplitude * np.sin(2 * np.pi * 10e-3 * k * period)
    assert model.tie_pp_ps(edges, period) == pytest.approx(2e3 * amplitude, rel=0.01)
    assert model.tie_pp_ps(edges + 0.002 * k, period) > 1e3


def test_tie_with_a_missing_edge_fails():
    edges = np.delete(np.arange(100) * 1.25, 50)
    with pytest.raises(loop.BenchError):
        model.tie_pp_ps(edges, 1.25)


# Loop constants
def test_betas_at_the_design_point():
    caps = {"c2": 0.8e-12, "vcp_parasitic": 0.0, "c1": 40e-12}
    beta_p, beta_i = model.betas(16, 40e-6, 30e-6, 270e6, 800e6, caps, 0.875)
    assert beta_p == pytest.approx(0.875 * 270e6 * 40e-6 * 4e-16 / (16 * 0.8e-12))
    assert beta_p == pytest.approx(0.295, abs=0.005)
    assert beta_i == pytest.approx(0.015)
    caps["vcp_parasitic"] = 0.8e-12
    halved, _ = model.betas(16, 40e-6, 30e-6, 270e6, 800e6, caps, 0.875)
    assert halved == pytest.approx(beta_p / 2)


def test_hold_fraction_from_the_timing():
    timing = {"pfd_delay_ns": 2.4, "cp_delay_ns": 0.1, "phases_select_off_ns": 0.5}
    assert model.hold_fraction(timing) == pytest.approx(0.9)


# Ring table
def ring_table():
    return {"grid": [0.45, 0.9, 1.35], "f": {2: [1.2e9, 0.8e9, 0.5e9]},
            "kp": [0.5, 0.6, 0.7], "kp2": [0.0, 0.0, 0.0], "supply": {2: 0.2}}


def test_table_interpolates_and_applies_vcp():
    table = ring_table()
    assert model.table_frequency(table, 2, 0.9, 0.9, 1.8) == pytest.approx(0.8e9)
    assert model.table_frequency(table, 2, 0.675, 0.9, 1.8) == pytest.approx(1.0e9)
    assert model.table_frequency(table, 2, 0.9, 1.0, 1.8) == pytest.approx(0.8e9 * (1 - 0.06))


def test_gains_and_lock_point():
    table = ring_table()
    _, k_i, k_p = model.ring_gains(table, 2, 1.1, 1.8)
    assert k_i == pytest.approx(0.3e9 / 0.45, rel=1e-6)
    lock = model.lock_point(table, 0.9e9, 1.8)
    assert lock["band"] == 2
    assert lock["vci"] == pytest.approx(0.675 + 0.225 / 2, abs=1e-6)
    assert k_p > 0


def test_target_outside_the_band_fails():
    with pytest.raises(loop.BenchError):
        model.lock_point(ring_table(), 1.5e9, 1.8)


def test_non_finite_parameter_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        model.write_params(tmp_path / "p.txt", {"c1": math.nan})


# Worst over N
def per_n(values):
    results = {}
    for n, (bw, lock_time) in zip(model.N_VALUES, values):
        results[n] = {"bw_mhz": bw, "peaking_db": bw / 4, "zero_ratio": bw / 30,
                      "lock_time_us": lock_time, "tie_ps": 10 * lock_time, "ip": n, "ii": n + 1,
                      "dcount": 3 * n, "clamped": False}
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    bandwidths = list(np.linspace(2.6, 4.8, len(model.N_VALUES)))[::order]
    lock_times = list(np.linspace(6.0, 7.5, len(model.N_VALUES)))[::-order]
    figures = model.summarise(per_n(list(zip(bandwidths, lock_times))))
    assert figures["bw_min_mhz"] == pytest.approx(2.6)
    assert figures["bw_max_mhz"] == pytest.approx(4.8)
    assert figures["peaking_max_db"] == pytest.approx(1.2)
    assert figures["zero_bw_ratio_max"] == pytest.approx(0.16)
    assert figures["lock_time_max_us"] == pytest.approx(7.5)
    assert figures["tie_pp_ps"] == pytest.approx(75)
    assert (figures["ip_n8"], figures["ii_n16"], figures["dcount_n16"]) == (8, 17, 48)
    assert figures["codes_clamped"] == 0


def test_one_clamped_code_is_reported():
    results = per_n([(3.0, 7.0)] * len(model.N_VALUES))
    results[12]["clamped"] = True
    assert model.summarise(results)["codes_clamped"] == 1


def test_missing_n_fails():
    results = per_n([(3.0, 7.0)] * len(model.N_VALUES))
    del results[11]
    with pytest.raises(loop.BenchError):
        model.summarise(results)


# Agreement with the transistors
def test_agreement_is_the_largest_gap_over_the_start():
    transistor = np.array([2.0, 1.4, 0.9, 0.4, 0.1, -0.1] + [0.0] * 10)
    shifted = transistor.copy()
    shifted[3] += 0.1
    shifted[8] -= 0.05
    assert model.agreement_pct(shifted, transistor) == pytest.approx(5.0)
    assert model.agreement_pct(transistor, shifted) == pytest.approx(100 * 0.1 / 2.0)


def test_agreement_uses_the_common_cycles():
    transistor = np.linspace(2.0, 0.0, 30)
    assert model.agreement_pct(transistor[:20] + 0.04, transistor) == pytest.approx(2.0)


def test_agreement_needs_cycles_and_a_start_error():
    with pytest.raises(loop.BenchError):
        model.agreement_pct(np.ones(5), np.ones(5))
    with pytest.raises(loop.BenchError):
        model.agreement_pct(np.ones(20), np.zeros(20))


# Ring runs
def ring_file(path, frequency, stop, delay=0.2e-9):
    t = np.arange(0, stop, 5e-12)
    tap = 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t)
    clkfb = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (t - delay))
    lines = ["time v(tap) v(clkfb)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, tap, clkfb)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_frequency_and_delay(tmp_path):
    frequency, delay = model.ring_frequency_of(ring_file(tmp_path / "r.txt", 800e6, 25e-9))
    assert frequency == pytest.approx(800e6, rel=1e-3)
    assert delay == pytest.approx(0.2e-9, abs=5e-12)


def test_short_ring_run_gives_a_rough_frequency(tmp_path):
    frequency, rough = model.ring_frequency_of(ring_file(tmp_path / "r.txt", 250e6, 25e-9))
    assert frequency is None
    assert rough == pytest.approx(250e6, rel=0.02)


def test_dead_ring_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time v(tap) v(clkfb)\n" + "".join(f"{k * 1e-10:.3e} 1.2 0.0\n" for k in range(300)))
    with pytest.raises(loop.BenchError):
        model.ring_frequency_of(path)


def test_paired_delay_takes_the_first_later_edge():
    starts = np.array([10.0, 30.0, 50.0, 70.0])
    ends = np.array([10.4, 10.9, 30.4, 50.4, 70.4, 75.0])
    assert model.paired_delay(starts, ends, 2.0) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        model.paired_delay(starts, ends + 3.0, 2.0)


# Model runs
def small_model(tmp_path, body):
    source = tmp_path / "probe.sv"
    source.write_text("module probe;\n  integer fd;\n  string path;\n  initial begin\n"
                      "    void'($value$plusargs(\"trace=%s\", path));\n"
                      "    fd = $fopen(path, \"w\");\n" + body + "    $fclose(fd);\n    $finish;\n"
                      "  end\nendmodule\n")
    return model.compile_model(tmp_path, True, [source], top="probe")


def test_a_model_assertion_fails_the_run(tmp_path):
    image = small_model(tmp_path, '    $error("vcp outside the rails");\n    $fdisplay(fd, "done");\n')
    with pytest.raises(loop.BenchError):
        model.run_model(tmp_path, image, "probe", tmp_path / "p.txt", {})


def test_a_clean_model_run_is_read(tmp_path):
    image = small_model(tmp_path, '    $fdisplay(fd, "ref 20.0");\n    $fdisplay(fd, "done");\n')
    trace = model.run_model(tmp_path, image, "probe", tmp_path / "p.txt", {})
    assert list(trace["ref"]) == [20.0]


def test_a_missing_model_source_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        model.compile_model(tmp_path, True, [tmp_path / "absent.sv"], top="probe")
